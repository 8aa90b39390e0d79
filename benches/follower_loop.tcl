source [file join [file dirname [file normalize [info script]]] lib loop.tcl]

# LOOP BREAK
# The follower's feedback input, the device with its gate on out, moves to a net of its
# own (out_loop), and the deck closes the loop again through a probe.
proc any_device {drain source body} {
    return 1
}

set dir [loop::env DIR]
set copy [file join $dir loop_netlist.spice]
loop::break_gate [loop::env NETLIST] $copy {plate_follower} out any_device

# DECK
set deck [file join $dir follower_loop.sp]
set file [open $deck w]
puts $file "follower_loop: loop gain of the plate follower with the steered drains as its load"
puts $file ".include [loop::env HEADER]"
puts $file ".include $copy"
puts $file {
* SUPPLY, REFERENCE AND TRIM CODES AT THE CENTRE
Vvdda vdda 0 {vdd}
.csparam vsupply={vdd}
Iref 0 iref 1.6u
Rref iref 0 100meg
Cref iref 0 1p
Vcode_hi code_hi_s 0 {vdd}
Rcode_hi code_hi_s code_hi 1k
Xtrim iref src_ref snk_ref code_hi 0 0 0 0 code_hi 0 0 0 vdda 0 trim_mirror

* MIRRORS BETWEEN THE PLATE AND THE DUMP NODE
* Lhold sets the plate level at DC and leaves the 4 pF plate alone at the loop frequencies.
* An enable high steers that mirror's drain to the plate, so that the follower carries
* the other mirror's current and one drain; both low leave both drains on the dump node.
Venable_src en_src 0 0
Venable_snk en_snk 0 0
Xsource plate dump en_src src_ref vdda 0 rccm_p
Xsink plate dump en_snk snk_ref vdda 0 rccm_n
Xplate plate 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Vhold hold 0 0.85
Lhold hold plate 1e15
Cwire_dump dump 0 15f
Xfollow plate plate dump iref vdda 0 plate_follower

* LOOP CLOSED AGAIN THROUGH THE PROBES
* Vprobe carries the output (out) to the feedback gate (out_loop) and Iprobe injects into
* the gate side, both zero at DC. The voltage and the current run give the loop gain by
* Middlebrook's double injection.
Vprobe xfollow.out_loop dump DC 0 AC 0
Iprobe 0 xfollow.out_loop DC 0 AC 0

.control
set num_threads=1
setplot const
let pm = vector(9)
let ugf = vector(9)
let gain = vector(9)
let settled = 1
let k = 0
* Loads in turn: both drains dumping, the source pulsing, the sink pulsing.
foreach load 0 1 2
  if $load = 1
    alter venable_src dc = $&vsupply
    alter venable_snk dc = 0
  end
  if $load = 2
    alter venable_src dc = 0
    alter venable_snk dc = $&vsupply
  end
  foreach level 0.45 0.85 1.25
    alter vhold dc = $level
    op
    set lastplot = $curplot
    setplot const
    let error = abs({$lastplot}.dump - {$lastplot}.plate)
    if error gt 10m
      let settled = 0
    end

* VOLTAGE INJECTION
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 100 1k 1g
    set vplot = $curplot
    setplot const
    let tv = -{$vplot}.dump / {$vplot}.xfollow.out_loop

* CURRENT INJECTION
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 100 1k 1g
    set iplot = $curplot
    setplot const
    let ti = {$iplot}.vprobe#branch / (1 - {$iplot}.vprobe#branch)
    let freq = real({$iplot}.frequency)

    let loop = (tv * ti - 1) / (tv + ti + 2)
    let magnitude = mag(loop)
    let phase = 180 / pi * cph(loop)
    let crossing = 0
    let phase_at = 0
    let i = 0
    while i lt length(freq) - 1
      if crossing = 0 & magnitude[i] ge 1 & magnitude[i + 1] lt 1
        let crossing = freq[i]
        let phase_at = phase[i]
      end
      let i = i + 1
    end
    if crossing = 0
      let settled = 0
    end
    let pm[k] = 180 + phase_at
    let ugf[k] = crossing
    let gain[k] = db(magnitude[0])
    let k = k + 1
  end
end
print pm ugf gain

* WORST OVER THE SPAN AND THE LOADS
let follower_pm_deg = minimum(pm)
let follower_ugf_mhz = minimum(ugf) / 1e6
let follower_dc_gain_db = minimum(gain)
if settled gt 0
  echo "follower_pm_deg = $&follower_pm_deg"
  echo "follower_ugf_mhz = $&follower_ugf_mhz"
  echo "follower_dc_gain_db = $&follower_dc_gain_db"
  echo "loop_bench_done"
else
  echo "the follower did not settle or never crossed unity gain"
end
.endc
.end}
close $file

# RUN
if {[catch {loop::run $deck {follower_pm_deg follower_ugf_mhz follower_dc_gain_db}} message]} {
    puts stderr $message
    exit 1
}
