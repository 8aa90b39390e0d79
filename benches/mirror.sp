mirror: output regulation and charge per pulse of rccm_p and rccm_n
.param vdd=1.62
.param periods=1
.param tclk=7.8125n

* SUPPLY AND REFERENCE
Vvdda vdda 0 {vdd}
Iref 0 iref 1.6u
Rref iref 0 100meg
Cref iref 0 1p

* TRIM CODES AT THE CENTRE (GAIN 16, RATIO 8)
Vgain4 g4s 0 {vdd}
Vgain3 g3s 0 0
Vgain2 g2s 0 0
Vgain1 g1s 0 0
Vgain0 g0s 0 0
Vratio3 r3s 0 {vdd}
Vratio2 r2s 0 0
Vratio1 r1s 0 0
Vratio0 r0s 0 0
Rgain4 g4s g4 1k
Rgain3 g3s g3 1k
Rgain2 g2s g2 1k
Rgain1 g1s g1 1k
Rgain0 g0s g0 1k
Rratio3 r3s r3 1k
Rratio2 r2s r2 1k
Rratio1 r1s r1 1k
Rratio0 r0s r0 1k
Xtrim iref src_ref snk_ref g4 g3 g2 g1 g0 r3 r2 r1 r0 vdda 0 trim_mirror

* ENABLE THROUGH A KIT BUFFER
* The source is high for the DC sweeps and pulses for periods * tclk (50 % to 50 %) in the transient.
Venable drive 0 DC {vdd} PULSE(0 {vdd} 20n 100p 100p {periods*tclk-100p} 10u)
Rdrive drive drive_in 1k
Xbuffer drive_in 0 0 vdda vdda en sky130_fd_sc_hd__buf_2

* MIRRORS INTO 4 PF PLATES
Xsource out_src en src_ref vdda 0 rccm_p
Xsink out_snk en snk_ref vdda 0 rccm_n
Vsource out_src plate_src 0
Vsink out_snk plate_snk 0
Xplate_src plate_src 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Xplate_snk plate_snk 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1

* Each plate is held at its level through Rhold. The DC sweeps set Rhold to 1 ohm, and the
* transient to 100 Mohm, which moves less than 0.2 fC during a pulse and is not measured.
Vhold_src hold_src 0 0.85
Vhold_snk hold_snk 0 0.85
Rhold_src hold_src plate_src 1
Rhold_snk hold_snk plate_snk 1

.control
set num_threads=1
setplot const
let nlist = vector(7)
let qsrc = vector(7)
let qsnk = vector(7)
let k = 0

* REGULATION
dc vhold_src 0.45 1.25 0.01
set lastplot = $curplot
setplot const
let isrc = {$lastplot}.vsource#branch
let src_at = {$lastplot}.vsource#branch[40]
let source_reg_pct = (maximum(isrc) - minimum(isrc)) / src_at * 100
let source_ua = src_at * 1e6
dc vhold_snk 0.45 1.25 0.01
set lastplot = $curplot
setplot const
let isnk = -{$lastplot}.vsink#branch
let snk_at = -{$lastplot}.vsink#branch[40]
let sink_reg_pct = (maximum(isnk) - minimum(isnk)) / snk_at * 100
let sink_ua = snk_at * 1e6

* LEAKAGE WITH THE MIRRORS OFF
alter venable dc = 0
dc vhold_src 0.45 1.25 0.1
set lastplot = $curplot
setplot const
let source_off_na = maximum(abs({$lastplot}.vsource#branch)) * 1e9
dc vhold_snk 0.45 1.25 0.1
set lastplot = $curplot
setplot const
let sink_off_na = maximum(abs({$lastplot}.vsink#branch)) * 1e9

* CHARGE PER PULSE, A FRESH START FOR EACH WIDTH
alter rhold_src = 100meg
alter rhold_snk = 100meg
foreach width 1 2 4 8 16 32 64
  alterparam periods = $width
  reset
  let tend = 100n + $width * 7.8125n
  tran 2p $&tend 0 20p
  meas tran qsrc_now integ vsource#branch from=15n to=$&tend
  meas tran qsnk_now integ vsink#branch from=15n to=$&tend
  set lastplot = $curplot
  setplot const
  let nlist[k] = $width
  let qsrc[k] = {$lastplot}.qsrc_now * 1e15
  let qsnk[k] = -{$lastplot}.qsnk_now * 1e15
  let k = k + 1
end

* LEAST-SQUARES FIT Q(N) = A N + Q
let count = length(nlist)
let sx = mean(nlist) * count
let sxx = mean(nlist * nlist) * count
let det = count * sxx - sx * sx
let sy = mean(qsrc) * count
let sxy = mean(nlist * qsrc) * count
let slope_src = (count * sxy - sx * sy) / det
let source_q_fc = (sy - slope_src * sx) / count
let source_q_resid_fc = maximum(abs(qsrc - slope_src * nlist - source_q_fc))
let sy = mean(qsnk) * count
let sxy = mean(nlist * qsnk) * count
let slope_snk = (count * sxy - sx * sy) / det
let sink_q_fc = (sy - slope_snk * sx) / count
let sink_q_resid_fc = maximum(abs(qsnk - slope_snk * nlist - sink_q_fc))
let source_pulse_ua = slope_src / 7.8125
let sink_pulse_ua = slope_snk / 7.8125
print nlist qsrc qsnk

echo "source_reg_pct = $&source_reg_pct"
echo "sink_reg_pct = $&sink_reg_pct"
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
echo "source_off_na = $&source_off_na"
echo "sink_off_na = $&sink_off_na"
echo "source_q_fc = $&source_q_fc"
echo "sink_q_fc = $&sink_q_fc"
echo "source_q_resid_fc = $&source_q_resid_fc"
echo "sink_q_resid_fc = $&sink_q_resid_fc"
echo "source_pulse_ua = $&source_pulse_ua"
echo "sink_pulse_ua = $&sink_pulse_ua"
.endc
.end
