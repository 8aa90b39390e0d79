snap-pulse analog supply power over two 10 us frames
.include $ROOT/spice/snap_pulse_core.spice
.include $ROOT/spice/snap_pulse_bench.spice
* Two conversions 1280 clocks apart, at a mid-scale input
.param conversions=2 frame_clocks=1280 vin_v=0.85

.control
set num_threads=1
save i(vdda) v(vdda) v(done)
tran 1n 20.6u
* From the first start edge (edge 69) over two frames
let power = -i(vdda) * v(vdda)
meas tran power_avg avg power from=539.0625n to=20539.0625n
* Both conversions must finish, or the figure means nothing.
meas tran first_done when v(done)=0.9 rise=1
meas tran second_done when v(done)=0.9 rise=2
let frames_done = second_done gt first_done
let vdda_uw = power_avg * 1e6
echo "conversions_done = $&frames_done"
echo "vdda_uw = $&vdda_uw"
.endc
.end
