trim_mirror: gain and ratio codes with both current mirrors as the load
.param vdd=1.8

* SUPPLY AND REFERENCE
Vvdda vdda 0 {vdd}
Iref 0 iref 1.6u
Rref iref 0 100meg
Cref iref 0 1p

* CODE PINS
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
Ven ens 0 {vdd}
Ren ens en 1k

* DEVICES UNDER TEST
Xtrim iref src_trim snk_trim g4 g3 g2 g1 g0 r3 r2 r1 r0 vdda 0 trim_mirror
Vsrcref src_ref src_trim 0
Vsnkref snk_trim snk_ref 0
Xsource out_src dump en src_ref vdda 0 rccm_p
Xsink out_snk dump en snk_ref vdda 0 rccm_n
Vsource out_src 0 0.85
Vsink out_snk 0 0.85
Vdump dump 0 0.85

.control
set num_threads=1
setplot const
let gain_ua = vector(32)
let ratio = vector(16)
let trim_ratio = vector(16)
let source_copy = vector(16)
let sink_copy = vector(16)
let code = 0
op
set lastplot = $curplot
setplot const
let vhi = {$lastplot}.vdda

* GAIN SWEEP AT RATIO CODE 8
while code < 32
  let bit = code
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vgain0 dc = level
  let bit = floor(bit / 2)
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vgain1 dc = level
  let bit = floor(bit / 2)
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vgain2 dc = level
  let bit = floor(bit / 2)
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vgain3 dc = level
  let bit = floor(bit / 2)
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vgain4 dc = level
  op
  set lastplot = $curplot
  setplot const
  let gain_ua[code] = ({$lastplot}.vsource#branch - {$lastplot}.vsink#branch) / 2 * 1e6
  let code = code + 1
end

* RATIO SWEEP AT GAIN CODE 16
alter vgain4 dc = vhi
alter vgain3 dc = 0
alter vgain2 dc = 0
alter vgain1 dc = 0
alter vgain0 dc = 0
let code = 0
while code < 16
  let bit = code
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vratio0 dc = level
  let bit = floor(bit / 2)
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vratio1 dc = level
  let bit = floor(bit / 2)
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vratio2 dc = level
  let bit = floor(bit / 2)
  let level = vhi * (bit - 2 * floor(bit / 2))
  alter vratio3 dc = level
  op
  set lastplot = $curplot
  setplot const
  let ratio[code] = -{$lastplot}.vsink#branch / {$lastplot}.vsource#branch
  let trim_ratio[code] = {$lastplot}.vsnkref#branch / {$lastplot}.vsrcref#branch
  let source_copy[code] = {$lastplot}.vsource#branch / {$lastplot}.vsrcref#branch
  let sink_copy[code] = -{$lastplot}.vsink#branch / {$lastplot}.vsnkref#branch
  let code = code + 1
end
print gain_ua ratio

* FIGURES
let gain_mid = (gain_ua[15] + gain_ua[16]) / 2
let gain_steps = (gain_ua[1,31] - gain_ua[0,30]) / gain_mid * 100
let gain_low_pct = (gain_ua[0] / gain_mid - 1) * 100
let gain_high_pct = (gain_ua[31] / gain_mid - 1) * 100
let gain_step_pct = maximum(gain_steps)
let gain_step_min_pct = minimum(gain_steps)
let ratio_mid = (ratio[7] + ratio[8]) / 2
let ratio_steps = (ratio[1,15] - ratio[0,14]) / ratio_mid * 100
let ratio_low_pct = (ratio[0] / ratio_mid - 1) * 100
let ratio_high_pct = (ratio[15] / ratio_mid - 1) * 100
let ratio_step_pct = maximum(ratio_steps)
let ratio_step_min_pct = minimum(ratio_steps)
echo "gain_low_pct = $&gain_low_pct"
echo "gain_high_pct = $&gain_high_pct"
echo "gain_step_pct = $&gain_step_pct"
echo "gain_step_min_pct = $&gain_step_min_pct"
echo "ratio_low_pct = $&ratio_low_pct"
echo "ratio_high_pct = $&ratio_high_pct"
echo "ratio_step_pct = $&ratio_step_pct"
echo "ratio_step_min_pct = $&ratio_step_min_pct"
echo "centre_ua = $&gain_mid"

* STAGE RATIOS AT THE CENTRE CODES, for the mismatch runs
let trim_ratio_pct = ((trim_ratio[7] + trim_ratio[8]) / 2 - 1) * 100
let source_copy_pct = ((source_copy[7] + source_copy[8]) / 2 - 1) * 100
let sink_copy_pct = ((sink_copy[7] + sink_copy[8]) / 2 - 1) * 100
let mirror_ratio_pct = (ratio_mid - 1) * 100
echo "trim_ratio_pct = $&trim_ratio_pct"
echo "source_copy_pct = $&source_copy_pct"
echo "sink_copy_pct = $&sink_copy_pct"
echo "mirror_ratio_pct = $&mirror_ratio_pct"
.endc
.end
