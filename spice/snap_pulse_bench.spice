* Parameters, each set by a .param after this file, or by alterparam and reset before the run:
*   vin_v, vth_v            input and threshold behind their 1 kohm sources (V)
*   gain_code, ratio_code   trim codes (0 to 31, 0 to 15)
*   reset_clocks            clock edges while rst_n is low
*   conversions             number of start pulses, frame_clocks apart
* Clock edge n rises at n * clk_period. The first start is taken on edge reset_clocks + 65
* and its done rises on edge reset_clocks + 224 (1.781 us with the defaults).
* Nodes code7 to code0, done and busy are at vddd levels. i(vdda) is the analog supply current,
* the reference current included.
* Icarus can be started only once in an ngspice process. A second analysis (an op before the
* tran, a second tran, a reset after a run) leaves every sequencer output at 0, so further
* conversions in one process must use stop when, alter and resume within one tran.

* The latch regenerates from a difference of a few millivolts inside the comparator,
* below what the default reltol of 1e-3 resolves: with it, decisions at 1 to 2 mV
* came out wrong. 1e-4 gives the decisions of a 20 ps reference run.
.option reltol=1e-4

* ngspice cuts trtol to 1 when XSPICE devices are present, which took a quarter of
* the run time here. xtrtol = 7 restores the default for the analog part, and KLU
* factors the matrix faster. The held difference before the last strobe moved by
* 0.009 LSB, within the 0.03 LSB spread of that figure over solver settings.
.option xtrtol=7 klu

.param clk_period = 7.8125n
.param reset_clocks = 4
.param frame_clocks = 1280
.param conversions = 1
.param vin_v = 0.85
.param vth_v = 0.85
.param gain_code = 16
.param ratio_code = 8

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0

* CLOCK, RESET AND START
* rst_n starts high and falls a quarter period in, so the sequencer sees an asserted edge.
* It is released half a period after edge reset_clocks, away from any clock edge.
vclk clk 0 pulse(0 {vddd} {clk_period} 100p 100p {clk_period/2 - 100p} {clk_period})
vrst_n rst_n 0 pulse({vddd} 0 {clk_period/4} 100p 100p {(reset_clocks + 0.25)*clk_period - 100p})
vstart start 0 pulse(0 {vddd} {(reset_clocks + 64.5)*clk_period} 100p 100p {clk_period - 100p}
+ {frame_clocks*clk_period} {conversions})

* ANALOG INPUTS
vvin vin_source 0 {vin_v}
rvin vin_source vin 1k
vvth vth_source 0 {vth_v}
rvth vth_source vth 1k
iiref vdda iref 1.6u
riref vdda iref 100Meg
ciref vdda iref 1p

* TRIM CODES
vgain4 gain_code4 0 {vddd*(floor(gain_code/16)%2)}
vgain3 gain_code3 0 {vddd*(floor(gain_code/8)%2)}
vgain2 gain_code2 0 {vddd*(floor(gain_code/4)%2)}
vgain1 gain_code1 0 {vddd*(floor(gain_code/2)%2)}
vgain0 gain_code0 0 {vddd*(gain_code%2)}
vratio3 ratio_code3 0 {vddd*(floor(ratio_code/8)%2)}
vratio2 ratio_code2 0 {vddd*(floor(ratio_code/4)%2)}
vratio1 ratio_code1 0 {vddd*(floor(ratio_code/2)%2)}
vratio0 ratio_code0 0 {vddd*(ratio_code%2)}

* SEQUENCER
* in_low equals in_high, so cmp is always read as 0 or 1 (the threshold itself reads 0).
* The output delay stands for the clock-to-output time of a kit flip-flop.
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
* ngspice lowercases this line, so the sequencer image is named relative to the run
* folder, where the runner puts a copy of build/rtl/snap_pulse_seq.vvp.
.model seq_logic d_cosim simulation="ivlng" delay=300p sim_args=["snap_pulse_seq.vvp"]
aseq_in [clk rst_n start cmp] [clk_d rst_n_d start_d cmp_d] seq_in
aseq [clk_d rst_n_d start_d cmp_d] [track_d src_en_d snk_en_d strobe_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d busy_d] seq_logic
aseq_out [track_d src_en_d snk_en_d strobe_d code7_d code6_d code5_d code4_d code3_d code2_d
+ code1_d code0_d done_d busy_d] [track_seq src_en_seq snk_en_seq strobe_seq
+ code7 code6 code5 code4 code3 code2 code1 code0 done busy] seq_out

* OUTPUT BUFFERS
* buf_2 is the drive a placed sequencer has at its pins, about 100 ps edges into a core input.
xbuf_track track_seq vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xbuf_src_en src_en_seq vssd vssd vddd vddd src_en sky130_fd_sc_hd__buf_2
xbuf_snk_en snk_en_seq vssd vssd vddd vddd snk_en sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_seq vssd vssd vddd vddd strobe sky130_fd_sc_hd__buf_2

* CORE
xcore vin vth iref track src_en snk_en strobe cmp
+ gain_code4 gain_code3 gain_code2 gain_code1 gain_code0
+ ratio_code3 ratio_code2 ratio_code1 ratio_code0
+ vdda vssa vssd snap_pulse_core

* PLATES AT THE START
* A run stands for a converter that has been tracking, so both plates and the dump node
* start at their source levels. Left to the operating point, the open DAC plate sat near
* vdda at ff, the follower took the dump node there, the source mirror left compliance,
* and its loop had not recovered when the first conversion began.
.ic v(xcore.vc)={vin_v} v(xcore.vr)={vth_v} v(xcore.dump)={vin_v}
