source [file join [file dirname [file normalize [info script]]] lib loop.tcl]

# LOOP BREAK
# The output cascode's gate moves to a net of its own (amp_loop) inside rccm_p and rccm_n,
# and the deck closes the loop again through a probe. The cascode is the device with its
# gate on amp and its source (or drain) on b.
proc cascode {drain source body} {
    expr {$source eq "b" || $drain eq "b"}
}

set dir [loop::env DIR]
set copy [file join $dir loop_netlist.spice]
loop::break_gate [loop::env NETLIST] $copy {rccm_p rccm_n} amp cascode

# DECK
set deck [file join $dir mirror_loop.sp]
set file [open $deck w]
puts $file "mirror_loop: loop gain of the regulation loops in rccm_p and rccm_n"
puts $file ".include [loop::env HEADER]"
puts $file ".include $copy"
puts $file {
* SUPPLY, REFERENCE AND TRIM CODES AT THE CENTRE
Vvdda vdda 0 {vdd}
Iref 0 iref 1.6u
Rref iref 0 100meg
Cref iref 0 1p
Vcode_hi code_hi_s 0 {vdd}
Rcode_hi code_hi_s code_hi 1k
Xtrim iref src_ref snk_ref code_hi 0 0 0 0 code_hi 0 0 0 vdda 0 trim_mirror
Venable en_s 0 {vdd}
Renable en_s en 1k

* MIRRORS INTO THEIR PLATES
* Lhold sets the plate level at DC and leaves the 4 pF plate alone at the loop frequencies.
Xsource out_src dump_src en src_ref vdda 0 rccm_p
Xsink out_snk dump_snk en snk_ref vdda 0 rccm_n
Xplate_src out_src 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Xplate_snk out_snk 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Vhold hold 0 0.85
Lhold_src hold out_src 1e15
Lhold_snk hold out_snk 1e15
Rdump_src hold dump_src 1
Rdump_snk hold dump_snk 1

* LOOP CLOSED AGAIN THROUGH THE PROBES
* Vprobe carries the amplifier output (amp) to the cascode gate (amp_loop) and Iprobe injects into
* the gate side, both zero at DC, so the operating point is that of the closed loop. The voltage and
* the current run give the loop gain by Middlebrook's double injection, free of the gate's loading.
Vprobe_src xsource.amp_loop xsource.amp DC 0 AC 0
Iprobe_src 0 xsource.amp_loop DC 0 AC 0
Vprobe_snk xsink.amp_loop xsink.amp DC 0 AC 0
Iprobe_snk 0 xsink.amp_loop DC 0 AC 0

.control
set num_threads=1
setplot const
let source_pm = vector(3)
let sink_pm = vector(3)
let source_ugf = vector(3)
let sink_ugf = vector(3)
let source_gain = vector(3)
let sink_gain = vector(3)
let settled = 1
let k = 0
foreach out 0.45 0.85 1.25
  alter vhold dc = $out
  op
  set lastplot = $curplot
  setplot const
  let src_error = abs({$lastplot}.xsource.b - {$lastplot}.xsource.a)
  let snk_error = abs({$lastplot}.xsink.b - {$lastplot}.xsink.a)
  let src_amp = {$lastplot}.xsource.amp
  let snk_amp = {$lastplot}.xsink.amp
  let vtop = {$lastplot}.vdda
* A loop that has not settled leaves b away from a or amp at a rail.
  if src_error gt 10m | snk_error gt 10m | src_amp lt 0.1 | src_amp gt vtop - 0.1 | snk_amp lt 0.1 | snk_amp gt vtop - 0.1
    let settled = 0
  end

* VOLTAGE INJECTION
  alter vprobe_src acmag = 1
  alter vprobe_snk acmag = 1
  alter iprobe_src acmag = 0
  alter iprobe_snk acmag = 0
  ac dec 100 0.1 1g
  set vplot = $curplot
  setplot const
  let tv_src = -{$vplot}.xsource.amp / {$vplot}.xsource.amp_loop
  let tv_snk = -{$vplot}.xsink.amp / {$vplot}.xsink.amp_loop

* CURRENT INJECTION
* The probe's branch current flows from the gate side to the amplifier side.
  alter vprobe_src acmag = 0
  alter vprobe_snk acmag = 0
  alter iprobe_src acmag = 1
  alter iprobe_snk acmag = 1
  ac dec 100 0.1 1g
  set iplot = $curplot
  setplot const
  let ti_src = {$iplot}.vprobe_src#branch / (1 - {$iplot}.vprobe_src#branch)
  let ti_snk = {$iplot}.vprobe_snk#branch / (1 - {$iplot}.vprobe_snk#branch)
  let freq = real({$iplot}.frequency)

  let loop_src = (tv_src * ti_src - 1) / (tv_src + ti_src + 2)
  let loop_snk = (tv_snk * ti_snk - 1) / (tv_snk + ti_snk + 2)
  let mag_src = mag(loop_src)
  let mag_snk = mag(loop_snk)
  let phase_src = 180 / pi * cph(loop_src)
  let phase_snk = 180 / pi * cph(loop_snk)

* The unity-gain crossing is found by a search, because meas misreported it inside the loop.
  let ugf_src = 0
  let ugf_snk = 0
  let ph_src = 0
  let ph_snk = 0
  let i = 0
  while i lt length(freq) - 1
    if ugf_src = 0 & mag_src[i] ge 1 & mag_src[i + 1] lt 1
      let ugf_src = freq[i]
      let ph_src = phase_src[i]
    end
    if ugf_snk = 0 & mag_snk[i] ge 1 & mag_snk[i + 1] lt 1
      let ugf_snk = freq[i]
      let ph_snk = phase_snk[i]
    end
    let i = i + 1
  end
  if ugf_src = 0 | ugf_snk = 0
    let settled = 0
  end
  let source_pm[k] = 180 + ph_src
  let sink_pm[k] = 180 + ph_snk
  let source_ugf[k] = ugf_src
  let sink_ugf[k] = ugf_snk
* The plate floats, so the loop gain falls below a few hundred hertz, and its plateau stands for the DC gain.
  let source_gain[k] = db(maximum(mag_src))
  let sink_gain[k] = db(maximum(mag_snk))
  let k = k + 1
end
print source_pm sink_pm source_ugf sink_ugf
print source_gain sink_gain

* WORST OVER THE OUTPUT RANGE
let source_pm_deg = minimum(source_pm)
let sink_pm_deg = minimum(sink_pm)
let source_ugf_mhz = maximum(source_ugf) / 1e6
let sink_ugf_mhz = maximum(sink_ugf) / 1e6
let source_dc_gain_db = minimum(source_gain)
let sink_dc_gain_db = minimum(sink_gain)
if settled gt 0
  echo "source_pm_deg = $&source_pm_deg"
  echo "sink_pm_deg = $&sink_pm_deg"
  echo "source_ugf_mhz = $&source_ugf_mhz"
  echo "sink_ugf_mhz = $&sink_ugf_mhz"
  echo "source_dc_gain_db = $&source_dc_gain_db"
  echo "sink_dc_gain_db = $&sink_dc_gain_db"
  echo "loop_bench_done"
else
  echo "a regulation loop did not settle or never crossed unity gain"
end
.endc
.end}
close $file

# RUN
if {[catch {loop::run $deck {source_pm_deg sink_pm_deg source_ugf_mhz sink_ugf_mhz source_dc_gain_db sink_dc_gain_db}} message]} {
    puts stderr $message
    exit 1
}
