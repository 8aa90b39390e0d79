# snap-pulse

snap-pulse is an 8-bit, 100 kS/s successive-approximation ADC hard macro on SKY130 for the housekeeping inputs of a microcontroller. Its DAC is a single 4 pF MIM plate. After each decision a regulated clocked current mirror charges or discharges the plate for 64, 32, ... down to 1 clock period of 128 MHz, so one LSB (3.125 mV) is one period of about 1.7 uA on the plate. The threshold (0.85 V) is held on a twin plate, so the comparator's kick, the switches' pedestal and their leakage are common-mode. Two trim codes set the mirror current (gain, 5 bits) and the sink-to-source ratio (4 bits), which also nulls the comparator offset.

```
           track                      src_en    snk_en            strobe
             |                          |         |                 |
  vin --[sample_switch]--+---- vc ----[rccm_p]  [rccm_n]    +--[comparator]--> cmp
                         |     |       |  ^      |  ^       |    |
                      4 pF MIM |  dump +--|------+  |       |    | vr
                               |       |  |         |       |    |
                               +--[plate_follower]--|-------+----+ (twin input)
                                          |         |            |
                                    src_ref   snk_ref       4 pF MIM
  vth --[sample_switch]---------------------------------------------+
  iref (1.6 uA) --[trim_mirror]<-- gain_code[4:0], ratio_code[3:0]

  clk, rst_n, start --[snap_pulse_seq]--> track, src_en, snk_en, strobe, code[7:0], done, busy
```

Each mirror's output cascode conducts all the time with its gate on the regulation amplifier. Two switches at its drain steer the current to the plate (out) or to the dump node, make-before-break, so no enable edge reaches the regulation loop. The plate follower holds the dump node at the plate's voltage, and its twin input device puts the same capacitance on the reference plate.

## Results

The figures come from the CI run of commit 451d8db on a clean clone (`bash .ci/run` with an empty HOME), with the three drawn blocks extracted. trim_mirror, rccm_p and rccm_n each ended SIGNOFF PASS with their own `signoff run` (DRC, LVS, extraction and their rows). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 125 C, R and C low), and the trim is found at 27 C and 1.8 V of each process. In the Level column, "extracted" means that the trim mirror and both mirrors run from their extracted layouts, with the sample switches, the comparator and the plate follower from their schematics; "schematic" that the block of the row is simulated from its schematic; "model" that the figure comes from the real-number model with parameters extracted from those blocks at the same corner. Every miss stands in `signoff/pending` with its reason.

| Row | Limit | Worst figure | Where | Level | Verdict |
|---|---|---|---|---|---|
| static_typical | 1 LSB | 1 LSB (code 1 reads 0) | tt | extracted | met, at the limit |
| static_corners | 3 LSB | 1 LSB | every corner | extracted | met |
| model_agreement | 1 LSB | 1 LSB | every corner | model against extracted | met, at the limit |
| source_regulation | 1 % | 0.0041 % | ff_hot, 1.62 V | extracted | met (stretch 0.2 % met) |
| sink_regulation | 1 % | 0.0010 % | ss_cold, 1.62 V | extracted | met (stretch 0.2 % met) |
| source_loop_stability | 45 deg | 74.8 deg | ff_hot | extracted | met |
| sink_loop_stability | 45 deg | 84.9 deg | ff_hot | extracted | met |
| follower_loop_stability | 45 deg | 51.3 deg | ff_hot | schematic follower, extracted mirrors | met |
| gain_trim_low / high | -15 % / +15 % | -15.04 % / +15.04 % | ff_hot | extracted | met |
| gain_trim_step | 1 % | 0.980 % | ss_cold | extracted | met |
| ratio_trim_low / high | -4.5 % / +4.5 % | -4.58 % / +4.79 % | ss_cold | extracted | met |
| ratio_trim_step | 0.7 % | 0.664 % | ff_hot | extracted | met |
| comparator_resolve | 5 ns | 3.02 ns | ss_cold | schematic | met |
| offset_trimmed | +-0.5 LSB | 0.80 LSB | ff_hot | extracted | missed, pending |
| offset_drift | +-1 LSB | 0.84 LSB | ff_hot, 125 C, 1.62 V | extracted | met, within 20 % of the limit |
| gain_error_drift | +-4 LSB | -3.49 LSB | ss_cold, 125 C, 1.62 V | extracted | met, within 20 % of the limit |
| trim_covers_mismatch | +-0.5 LSB | no value: the ratio search ran off its range in sample 1 | tt | extracted | missed, pending |
| analog_power | 60 uW | 32.3 uW | tt | extracted | met |
| dnl | 0.9 LSB | 0.85 LSB (nominal model 0.25 to 0.30) | ff_hot | model | met, within 20 % of the limit |
| inl | 1.5 LSB | 0.68 LSB | ff_hot | model | met |
| missing_codes | 0 | 0 | every corner | model | met |
| sndr_stretch | 46 dB | 48.49 dB | ff_hot | model | met (stretch) |
| trim_procedure | 1 code | 0 over ten planted cases | | model | met |
| trim_procedure_bad_reading | 0 | 0 injected readings accepted | | model | met |
| sequencer_bench | 0 | 0 failed checks | | RTL in Icarus | met |
| sequencer_reset | 0 | 0 unknown outputs | | RTL in Icarus | met |
| flow_setup_slack | 0 ns | 0.569 ns | slow Liberty | routed layout | met |
| flow_hold_slack | 0 ns | 0.150 ns | fast Liberty | routed layout | met |
| flow_route_violations | 0 | 0 | | routed layout | met |

The project's own rows, the block budgets that the converter's rows rest on:

| Row | Limit | Worst figure | Where | Level | Verdict |
|---|---|---|---|---|---|
| comparator_charge_left | 0.005 LSB | 0.0039 LSB | tt | schematic | met |
| comparator_kick | 0.3125 mV | 0.244 mV, the follower on both plates | ff_hot | schematic | met |
| comparator_offset_sigma | 0.3 mV | 0.385 mV over 30 samples | tt | schematic | missed, out of reach, pending |
| source_memory | +-0.1 % | +0.047 % | ff_hot, 1.98 V | extracted | met |
| sink_memory | +-0.1 % | -0.19 % | ff_hot, 1.62 V | extracted | missed, pending |
| source_charge_error | +-0.15 fC | -1.10 fC | ff_hot, 1.62 V | extracted | missed, pending |
| sink_charge_error | +-0.15 fC | -1.09 fC | ff_hot, 1.98 V | extracted | missed, pending |
| mirror_ratio_drift | +-0.2 % | 0.020 % | ff_hot, 1.62 V | extracted | met |
| mirror_ratio_sigma | 0.5 % | 0.473 % over 8 samples | tt | extracted | met, within 20 % of the limit |
| source_copy_sigma | 0.3 % | 0.245 % over 8 samples | tt | extracted | met |
| sink_copy_sigma | 0.3 % | 0.145 % over 8 samples | tt | extracted | met |
| follower_tracking | 2.5 mV | 1.43 mV | ff_hot, 1.62 V | schematic | met |
| follower_drive | 2.1 uA | 2.94 uA | tt, 1.62 V | schematic | met |
| follower_supply | 4 uA | 3.89 uA | ss_cold, 1.98 V | schematic | met, within 20 % of the limit |
| follower_settling | 2.5 mV | 22.2 mV | ff_hot, 1.98 V | schematic | missed, pending |
| recovery | +-1 LSB | 1 LSB | tt | extracted | met, at the limit |

The drain-steered mirrors keep the regulation loops clear of the enable edges. The source's memory and the DNL limit are met, and the nominal model's DNL fell from 0.70 to 0.84 LSB with the gate-steered mirrors to 0.25 to 0.30 LSB. What is left is the plate follower's settling. The comparator's strobe pulls both plates down about 95 mV for one clock, and the class-A follower, which spends about 3 of its 4 uA on its output stage, is still 17 to 22 mV off two clocks after the release. At the turn-ons of the pulses bench the dump node is 40 to 69 mV off the plate, which puts about 1 fC on every turn-on. That charge misses the charge rows, the sink's memory at ff_hot and the trimmed offset, and it keeps the model's worst DNL at 0.85 LSB, above the 0.72 LSB that the design review asks. doc/failures.md records the three follower attempts.

`make dnl-budget` runs the model with each error term at zero in turn and writes its table into doc/model.md. doc/model.md gives the model's equations, parameters and variants, doc/flow.md the sequencer's place and route, doc/design_review.rst the review cases with their coverage, and doc/datasheet.md the datasheet.

## Use

On a fresh machine with the tools below, a transistor-level conversion of a voltage at typical prints its code:

    make convert VIN=0.9

The same conversion on the real-number model, with the ideal parameters or with a parameter file that the model bench extracted, is:

    make model-convert VIN=0.9
    make model-convert VIN=0.9 PARAMS=path/to.params GAIN=16 RATIO=8

The tests, including the whole sign-off, run with:

    bash .ci/run

`.ci/run` installs what it needs from Debian's packages, builds everything from source (leaf netlists from xschem, the sequencer for Icarus, the kit buffer's run-time copy, the three layouts and their extraction) and runs `make test`: the Tcl tests, the pending list, and `signoff run` on every configuration in `signoff/`. A whole run takes longer than the aim of 30 minutes on 8 cores and 100 minutes on 2 (ci_time in `signoff/pending`). The CI run of 451d8db on a clean clone took 30.3 minutes on 8 cores and ended SIGNOFF OPEN for the converter, with every failure on the pending list and its two planted faults caught, and SIGNOFF PASS for the three drawn blocks. Every point trims itself, because benches share no results. `make plots` draws the datasheet's plots with gnuplot, which it installs from Debian's gnuplot-nox when it is missing.

The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Tools

ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with libvvp for d_cosim, and for the model), xschem, Magic 8.3, Tcl 8.6 with tcllib, gnuplot for the plots, the OpenROAD flow scripts under `FLOW_HOME` (with yosys, OpenROAD and KLayout), GNU make, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command. The layout pictures (`make layout_png`) need KLayout's Python module under `PYTHON_EXE`. signoff's last line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols; `leaves.tcl` types out the trim mirror's regular array |
| layout | Magic Tcl scripts of the three drawn blocks and their shared drawing helpers, the extraction and the finger merge |
| spice | the hand-written core and the bench include that runs the sequencer through d_cosim |
| rtl | the sequencer |
| trim | the production trim procedure and its transistor and model back ends |
| model | the real-number SystemVerilog model, its runner, the parameter extraction from block runs and the linearity measurements |
| benches | ngspice decks and the command benches |
| signoff | the configuration, the copied limits and the pending list |
| tests | Tcl tests, test cases and planted faults |
| flow | the sequencer's configuration and constraints for the stock OpenROAD flow, and the script that runs and times it |
| doc | datasheet, design review, design failures, crossings, mismatch records, the model, the sequencer's place and route, and the plots with their generators |
