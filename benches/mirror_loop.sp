mirror_loop: loop gain of the regulation loops in rccm_p and rccm_n
.param vdd=1.62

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
Xsource out_src en src_ref vdda 0 rccm_p
Xsink out_snk en snk_ref vdda 0 rccm_n
Xplate_src out_src 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Xplate_snk out_snk 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Vhold hold 0 0.85
Lhold_src hold out_src 1e15
Lhold_snk hold out_snk 1e15

* LOOP BREAK
* Forcing ao low and aob high opens the switch between the amplifier output (amp) and the output
* cascode gate (go), which no other switch drives while en is high; the dummy path stays off.
* Lbreak then closes the loop at DC only, so the operating point is that of the closed loop, and
* Cinject drives go with the test signal. The replica cascode restores the gate load that amp
* loses; its channel sits at the level of b.
Vbreak_src xsource.ao 0 0
Vbreakb_src xsource.aob 0 {vdd}
Vbreak_snk xsink.ao 0 0
Vbreakb_snk xsink.aob 0 {vdd}
Lbreak_src xsource.amp xsource.go 1e12
Lbreak_snk xsink.amp xsink.go 1e12
Vinject_src inject_src 0 0 AC 1
Vinject_snk inject_snk 0 0 AC 1
Cinject_src inject_src xsource.go 1e3
Cinject_snk inject_snk xsink.go 1e3
Vchannel_src channel_src 0 1.4
Vchannel_snk channel_snk 0 0.2
Xreplica_src channel_src xsource.amp channel_src vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1
Xreplica_snk channel_snk xsink.amp channel_snk 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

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
  let src_b = {$lastplot}.xsource.b
  let snk_b = {$lastplot}.xsink.b
  let vtop = {$lastplot}.vdda
* A loop that has not settled leaves b away from a or amp at a rail; no figure is printed then.
  if src_error > 10m | snk_error > 10m | src_amp < 0.1 | src_amp > vtop - 0.1 | snk_amp < 0.1 | snk_amp > vtop - 0.1
    let settled = 0
  end
  alter vchannel_src dc = src_b
  alter vchannel_snk dc = snk_b
  ac dec 100 0.1 1g
  let loop_src = -xsource.amp / xsource.go
  let loop_snk = -xsink.amp / xsink.go
  let mag_src = mag(loop_src)
  let mag_snk = mag(loop_snk)
  let phase_src = 180 / pi * cph(loop_src)
  let phase_snk = 180 / pi * cph(loop_snk)
  let freq = real(frequency)
  let ugf_src = 0
  let ugf_snk = 0
  let ph_src = 0
  let ph_snk = 0
  let i = 0
  while i < length(freq) - 1
    if ugf_src = 0 & mag_src[i] >= 1 & mag_src[i + 1] < 1
      let ugf_src = freq[i]
      let ph_src = phase_src[i]
    end
    if ugf_snk = 0 & mag_snk[i] >= 1 & mag_snk[i + 1] < 1
      let ugf_snk = freq[i]
      let ph_snk = phase_snk[i]
    end
    let i = i + 1
  end
  set lastplot = $curplot
  setplot const
  let source_pm[k] = 180 + {$lastplot}.ph_src
  let sink_pm[k] = 180 + {$lastplot}.ph_snk
  let source_ugf[k] = {$lastplot}.ugf_src
  let sink_ugf[k] = {$lastplot}.ugf_snk
* The plate floats, so the loop gain falls below a few hundred hertz; its plateau stands for the DC gain.
  let source_gain[k] = db(maximum({$lastplot}.mag_src))
  let sink_gain[k] = db(maximum({$lastplot}.mag_snk))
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
if settled > 0
  echo "source_pm_deg = $&source_pm_deg"
  echo "sink_pm_deg = $&sink_pm_deg"
  echo "source_ugf_mhz = $&source_ugf_mhz"
  echo "sink_ugf_mhz = $&sink_ugf_mhz"
  echo "source_dc_gain_db = $&source_dc_gain_db"
  echo "sink_dc_gain_db = $&sink_dc_gain_db"
else
  echo "a regulation loop did not settle at its operating point"
end
.endc
.end
