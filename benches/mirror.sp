mirror: regulation, leakage, drift and matching of rccm_p and rccm_n
.param vdd=1.62
.param high=1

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
Vdrive drive 0 {high*vdd}
Rdrive drive drive_in 1k
Xbuffer drive_in 0 0 vdda vdda en sky130_fd_sc_hd__buf_2

* MIRRORS INTO 4 PF PLATES
* Each plate and its mirror's dump pin are held at the same level through 1 ohm.
Xsource out_src dump_src en src_ref vdda 0 rccm_p
Xsink out_snk dump_snk en snk_ref vdda 0 rccm_n
Vsource out_src plate_src 0
Vsink out_snk plate_snk 0
Xplate_src plate_src 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Xplate_snk plate_snk 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Vhold_src hold_src 0 0.85
Vhold_snk hold_snk 0 0.85
Rhold_src hold_src plate_src 1
Rhold_snk hold_snk plate_snk 1
Rdump_src hold_src dump_src 1
Rdump_snk hold_snk dump_snk 1

.control
set num_threads=1
setplot const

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
* Each mirror's current then flows into its dump pin, which sits at the plate level.
alterparam high = 0
reset
dc vhold_src 0.45 1.25 0.1
set lastplot = $curplot
setplot const
let source_off_na = maximum(abs({$lastplot}.vsource#branch)) * 1e9
dc vhold_snk 0.45 1.25 0.1
set lastplot = $curplot
setplot const
let sink_off_na = maximum(abs({$lastplot}.vsink#branch)) * 1e9

* DRIFT AGAINST 27 C AND 1.8 V OF THE SAME PROCESS
* Last, because it leaves the circuit at the reference condition. Copy drifts compare the
* output against the reference pin current, so they leave the trim mirror out.
alterparam high = 1
reset
alter vvdda dc = 1.8
alter vdrive dc = 1.8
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
