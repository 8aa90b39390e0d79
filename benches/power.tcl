source [file join [file dirname [file normalize [info script]]] lib point.tcl]

# Two conversions 1280 clocks apart at a mid-scale input, averaged from the
# first start edge (edge 69) over two frames
set params ".param conversions=2 frame_clocks=1280 vin_v=0.85 gain_code=16 ratio_code=8"
set control [string map [list @HALF@ [expr {[point::env VDDD] / 2}]] {
save i(vdda) v(vdda) v(done)
tran 1n 20.6u
let power = -i(vdda) * v(vdda)
meas tran power_avg avg power from=539.0625n to=20539.0625n
meas tran first_done when v(done)=@HALF@ rise=1
meas tran second_done when v(done)=@HALF@ rise=2
let frames_done = second_done gt first_done
let vdda_uw = power_avg * 1e6
echo @@power $&frames_done $&vdda_uw
}]

set tester [tester_spice::open [dict create dir [point::env DIR] header [point::env HEADER] \
    netlist [point::env NETLIST] root $root vddd [point::env VDDD]]]
set lines [{*}$tester run power $params $control]
lassign [tester_spice::fields $lines @@power 2 power] done power
{*}$tester close

# Both conversions must finish, or the figure means nothing.
puts "conversions_done = $done"
if {$done != 1} {
    puts stderr "the two conversions of the power run did not both finish"
    exit 1
}
puts "vdda_uw = $power"
