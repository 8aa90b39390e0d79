mirror: regulation, charge per pulse, memory, drift and matching of rccm_p and rccm_n
.param vdd=1.62
.param tclk=7.8125n
.param periods=1
.param single=1
.param train=0
.param high=1
.param pulses=1
.csparam pulses={pulses}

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
Xtrim iref src_tap snk_tap g4 g3 g2 g1 g0 r3 r2 r1 r0 vdda 0 trim_mirror

* Ammeters on the reference pins: the source reference flows out of rccm_p into the trim
* mirror, the sink reference out of the trim mirror into rccm_n.
Vsrc_ref src_ref src_tap 0
Vsnk_ref snk_tap snk_ref 0

* ENABLE THROUGH A KIT BUFFER
* High for the DC analyses and low at the transients' operating points. In a transient, Vsingle
* gives one pulse of periods * tclk and Vtrain a full-scale train: 64, 32, 16, 8, 4, 2 and 1
* periods with 3 clocks between them, then an 8-period probe, all 50 % to 50 % with 100 ps edges.
* The train points sit 3.7 ps late because the 4-period fall at 1087.45 ns stalled the solver.
Vsingle drive train_out DC {high*vdd} PULSE(0 {single*vdd} 20n 100p 100p {periods*tclk-100p} 10u)
Vtrain train_out 0 DC 0 PWL(
+ 24.9537n 0 25.0537n {train*vdd} 524.9537n {train*vdd} 525.0537n 0
+ 548.3912n 0 548.4912n {train*vdd} 798.3912n {train*vdd} 798.4912n 0
+ 821.8287n 0 821.9287n {train*vdd} 946.8287n {train*vdd} 946.9287n 0
+ 970.2662n 0 970.3662n {train*vdd} 1032.7662n {train*vdd} 1032.8662n 0
+ 1056.2037n 0 1056.3037n {train*vdd} 1087.4537n {train*vdd} 1087.5537n 0
+ 1110.8912n 0 1110.9912n {train*vdd} 1126.5162n {train*vdd} 1126.6162n 0
+ 1149.9537n 0 1150.0537n {train*vdd} 1157.7662n {train*vdd} 1157.8662n 0
+ 1181.2037n 0 1181.3037n {train*vdd} 1243.7037n {train*vdd} 1243.8037n 0)
Rdrive drive drive_in 1k
Xbuffer drive_in 0 0 vdda vdda en sky130_fd_sc_hd__buf_2

* MIRRORS INTO 4 PF PLATES
Xsource out_src en src_ref vdda 0 rccm_p
Xsink out_snk en snk_ref vdda 0 rccm_n
Vsource out_src plate_src 0
Vsink out_snk plate_snk 0
Xplate_src plate_src 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Xplate_snk plate_snk 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1

* Each plate is held at 0.85 V through 1 ohm in every analysis, so the charge and the memory
* figures see no regulation error.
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

* MATCHING AT THE POINT, PLATES AT 0.85 V
op
set lastplot = $curplot
setplot const
let src_out = {$lastplot}.vsource#branch
let snk_out = -{$lastplot}.vsink#branch
let src_in = {$lastplot}.vsrc_ref#branch
let snk_in = {$lastplot}.vsnk_ref#branch
let source_copy_pct = (src_out / src_in - 1) * 100
let sink_copy_pct = (snk_out / snk_in - 1) * 100
let trim_ratio_pct = (snk_in / src_in - 1) * 100
let ratio_pct = (snk_out / src_out - 1) * 100

* LEAKAGE WITH THE MIRRORS OFF
alter vsingle dc = 0
dc vhold_src 0.45 1.25 0.1
set lastplot = $curplot
setplot const
let source_off_na = maximum(abs({$lastplot}.vsource#branch)) * 1e9
dc vhold_snk 0.45 1.25 0.1
set lastplot = $curplot
setplot const
let sink_off_na = maximum(abs({$lastplot}.vsink#branch)) * 1e9

* The pulse transients take most of the run; the matching rows over mismatch samples leave them out.
if pulses > 0

* MEMORY OVER A FULL-SCALE TRAIN
* The mean plate current from 5 to 60 ns after the enable edge of the probe is compared with the
* same window of the first pulse; the figure is signed, in % of the first. The step is held to
* 10 ps, because at 20 ps the same edge still stalled at some corners.
alterparam high = 0
alterparam single = 0
alterparam train = 1
reset
tran 10p 1265n 0 10p
meas tran src_first integ vsource#branch from=30n to=85n
meas tran src_probe integ vsource#branch from=1186.25n to=1241.25n
meas tran snk_first integ vsink#branch from=30n to=85n
meas tran snk_probe integ vsink#branch from=1186.25n to=1241.25n
set lastplot = $curplot
setplot const
let source_memory_pct = ({$lastplot}.src_probe / {$lastplot}.src_first - 1) * 100
let sink_memory_pct = ({$lastplot}.snk_probe / {$lastplot}.snk_first - 1) * 100

* CHARGE PER PULSE, A FRESH START FOR EACH WIDTH
alterparam single = 1
alterparam train = 0
foreach width 1 2 4 8 16 32 64
  alterparam periods = $width
  reset
  let tend = 100n + $width * 7.8125n
  tran 10p $&tend 0 20p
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
end

* DRIFT AGAINST 27 C AND 1.8 V OF THE SAME PROCESS
* Last, because it leaves the circuit at the reference condition. Copy drifts compare the
* output against the reference pin current, so they leave the trim mirror out.
alterparam high = 1
alterparam single = 0
reset
alter vsingle dc = 1.8
alter vvdda dc = 1.8
alter vgain4 dc = 1.8
alter vratio3 dc = 1.8
option temp=27
op
set lastplot = $curplot
setplot const
let src_nom = {$lastplot}.vsource#branch
let snk_nom = -{$lastplot}.vsink#branch
let src_in_nom = {$lastplot}.vsrc_ref#branch
let snk_in_nom = {$lastplot}.vsnk_ref#branch
let source_drift_pct = (src_out / src_nom - 1) * 100
let sink_drift_pct = (snk_out / snk_nom - 1) * 100
let ratio_drift_pct = ((snk_out / src_out) / (snk_nom / src_nom) - 1) * 100
let source_copy_drift_pct = ((src_out / src_in) / (src_nom / src_in_nom) - 1) * 100
let sink_copy_drift_pct = ((snk_out / snk_in) / (snk_nom / snk_in_nom) - 1) * 100

echo "source_reg_pct = $&source_reg_pct"
echo "sink_reg_pct = $&sink_reg_pct"
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
echo "source_off_na = $&source_off_na"
echo "sink_off_na = $&sink_off_na"
if pulses > 0
  echo "source_q_fc = $&source_q_fc"
  echo "sink_q_fc = $&sink_q_fc"
  echo "source_q_resid_fc = $&source_q_resid_fc"
  echo "sink_q_resid_fc = $&sink_q_resid_fc"
  echo "source_pulse_ua = $&source_pulse_ua"
  echo "sink_pulse_ua = $&sink_pulse_ua"
  echo "source_memory_pct = $&source_memory_pct"
  echo "sink_memory_pct = $&sink_memory_pct"
end
echo "source_copy_pct = $&source_copy_pct"
echo "sink_copy_pct = $&sink_copy_pct"
echo "trim_ratio_pct = $&trim_ratio_pct"
echo "ratio_pct = $&ratio_pct"
echo "source_drift_pct = $&source_drift_pct"
echo "sink_drift_pct = $&sink_drift_pct"
echo "ratio_drift_pct = $&ratio_drift_pct"
echo "source_copy_drift_pct = $&source_copy_drift_pct"
echo "sink_copy_drift_pct = $&sink_copy_drift_pct"
.endc
.end
