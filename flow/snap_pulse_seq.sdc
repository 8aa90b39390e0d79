# CLOCK
set period 7.8125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [get_ports {clk rst_n start cmp}]
set outputs [get_ports {track src_en snk_en strobe code[*] done busy}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.010 $outputs

# Port delays count from the mean clock arrival at the registers, because the
# strobe and cmp loop closes on the same registers and their tree cancels.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# STROBE TO READ
# The strobe rises on edge k and cmp is read on edge k + 2 (S4), so the loop
# owns two periods, 15.625 ns, split as below in ns at the slow corner.
set strobe_out 2.0   ;# clock to strobe at its port
set wire_out 1.0     ;# strobe port to the comparator
set comparator 5.0   ;# decision of 1 mV
set wire_back 1.0    ;# comparator to the cmp port
set cmp_in 2.0       ;# cmp port to its register, setup included
set loop_margin [expr {2 * $period - $strobe_out - $wire_out - $comparator - $wire_back - $cmp_in}]  ;# 4.625

set_output_delay {*}$outside -max [expr {$period - $strobe_out}] [get_ports strobe]
set_output_delay {*}$outside -min 0.0 [get_ports strobe]
set_input_delay {*}$outside -max [expr {$strobe_out + $wire_out + $comparator + $wire_back + $loop_margin}] [get_ports cmp]

# cmp changes only after a strobe, which the next read is two edges away from,
# so setup is checked on edge k + 2 and hold goes back to edge k. A decision
# is never faster than the clock to strobe, so 0 ns is a safe earliest arrival.
set_multicycle_path -setup 2 -from [get_ports cmp]
set_multicycle_path -hold 1 -from [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# OTHER PORTS
# Half a period outside for the control inputs and the switch, enable and code outputs
set half [expr {$period / 2}]
set_input_delay {*}$outside -max $half [get_ports {rst_n start}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n start}]
set_output_delay {*}$outside -max $half [get_ports {track src_en snk_en code[*] done busy}]
set_output_delay {*}$outside -min 0.0 [get_ports {track src_en snk_en code[*] done busy}]
