sample_switch: on-resistance, settling, twin pedestal difference and hold leakage
.param vin_level=0.85 step_from=0.85

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* TRACK THROUGH A KIT BUFFER
* High from the start, low at 600 ns: 64 clocks (500 ns) of tracking after the step at 100 ns.
vtrack track_source 0 pwl(0 {vddd} 600n {vddd} 600.1n 0)
xtrack track_source 0 0 vddd vddd track sky130_fd_sc_hd__buf_2

* TWIN SWITCHES INTO THEIR PLATES
* The input steps by 0.4 V at 100 ns; the threshold source stays at 0.85 V.
vin input_source 0 pwl(0 {step_from} 100n {step_from} 100.1n {vin_level})
rin input_source input 1k
vth threshold_source 0 0.85
rth threshold_source threshold 1k
xdac input plate_dac track vdda 0 sample_switch
xref threshold plate_ref track vdda 0 sample_switch
xdac0 plate_dac 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac1 plate_dac 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac2 plate_dac 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac3 plate_dac 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref0 plate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref1 plate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref2 plate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref3 plate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwire_dac plate_dac 0 40f
cwire_ref plate_ref 0 40f

* ON-RESISTANCE AND LEAKAGE
* A separate switch between two bench sources: the input sits 1 mV above the output.
vlevel level 0 0.85
eabove above 0 level 0 1
vprobe_in above_in above 0.001
vprobe_out out_side level 0
xprobe above_in out_side track_probe vdda 0 sample_switch
vtrack_probe track_probe 0 {vddd}

.control
set num_threads=1
setplot const
let lsb = 0.8 / 256

* ON-RESISTANCE OVER THE INPUT SPAN
dc vlevel 0.45 1.25 0.01
set lastplot = $curplot
setplot const
let ron = 0.001 / abs({$lastplot}.vprobe_in#branch)
let ron_max_kohm = maximum(ron) / 1e3

* HOLD LEAKAGE, PLATE SIDE AT ONE END OF THE SPAN AND INPUT AT THE OTHER
alter vtrack_probe dc = 0
alter vprobe_in dc = 0.8
dc vlevel 0.45 0.45 0.1
set lastplot = $curplot
setplot const
let leak_low = abs({$lastplot}.vprobe_out#branch)
alter vprobe_in dc = -0.8
dc vlevel 1.25 1.25 0.1
set lastplot = $curplot
setplot const
let leak_high = abs({$lastplot}.vprobe_out#branch)
let leak_na = maximum(leak_low) * 1e9
if leak_high gt leak_low
  let leak_na = maximum(leak_high) * 1e9
end

* SETTLING AND PEDESTAL AT THREE INPUTS
* Each step is 0.4 V toward the level, so both ends of the span are reached.
* The pedestal difference is the DAC plate's hold step less the reference
* plate's. Its straight part acts as a gain error and is trimmed; the bow at
* mid-span against the line through the ends is left in the transfer curve.
compose levels values 0.45 0.85 1.25
compose starts values 0.85 0.45 0.85
let pedestal = vector(3)
let settle_worst = 0
let k = 0
while k lt 3
  let level_now = levels[k]
  let start_now = starts[k]
  alterparam vin_level = $&level_now
  alterparam step_from = $&start_now
  reset
  tran 0.1n 700n
  meas tran tracked find v(plate_dac) at=599n
  meas tran held_dac find v(plate_dac) at=690n
  meas tran held_ref find v(plate_ref) at=690n
  set lastplot = $curplot
  setplot const
  let settle_now = abs({$lastplot}.tracked - level_now) / lsb
  let pedestal[k] = (({$lastplot}.held_dac - level_now) - ({$lastplot}.held_ref - 0.85)) / lsb
  if settle_now gt settle_worst
    let settle_worst = settle_now
  end
  let k = k + 1
end
let pedestal_low = pedestal[0]
let pedestal_mid = pedestal[1]
let pedestal_high = pedestal[2]
let pedestal_bow = abs((pedestal[0] + pedestal[2]) / 2 - pedestal[1])

echo "ron_max_kohm = $&ron_max_kohm"
echo "leak_na = $&leak_na"
echo "settle_lsb = $&settle_worst"
echo "pedestal_low_lsb = $&pedestal_low"
echo "pedestal_mid_lsb = $&pedestal_mid"
echo "pedestal_high_lsb = $&pedestal_high"
echo "pedestal_bow_lsb = $&pedestal_bow"
.endc
.end
