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

The figures come from `signoff run signoff/snap_pulse.toml` on the circuits of commit 431d537, and the CI run of 769113e gave the same figures, with the three drawn blocks extracted (trim_mirror, rccm_p and rccm_n each ended SIGNOFF PASS with their own `signoff run`: DRC, LVS, extraction and their rows). The run on 431d537 ended SIGNOFF FAIL for two reasons mended since: missing_codes, now met, was still on the pending list, and the planted circuit fault, then the replica cascode at 0.42 um, ran one corner's trim off its range, which is no catch (the fault now sets it to 1 um, and a model run on the patched copy lost 1 and 2 codes at ss_cold and ff_hot). Every other failure was on the pending list. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 125 C, R and C low). The trim is found at 27 C and 1.8 V of each process. In the Level column, "extracted" means that the trim mirror and both mirrors run from their extracted layouts, with the sample switches and the comparator from their schematics; "model" that the figure comes from the real-number model with parameters extracted from those blocks at the same corner. CI's duration is given under Use.

| Row | Limit | Worst figure | Where | Level | Verdict |
|---|---|---|---|---|---|
| static_typical | 1 LSB | 1 LSB (code 1 reads 0) | tt | extracted | met, at the limit |
| static_corners | 3 LSB | 1 LSB | every corner | extracted | met |
| model_agreement | 1 LSB | 1 LSB | every corner | model against extracted | met, at the limit |
| source_regulation | 1 % | 0.0030 % | ff_hot, 1.62 V | extracted | met (stretch 0.2 % met) |
| sink_regulation | 1 % | 0.00076 % | ss_cold, 1.62 V | extracted | met (stretch 0.2 % met) |
| source_loop_stability | 45 deg | 84.9 deg | ff_hot | extracted | met |
| sink_loop_stability | 45 deg | 88.7 deg | ff_hot | extracted | met |
| gain_trim_low / high | -15 % / +15 % | -15.04 % / +15.04 % | ff_hot | extracted | met |
| gain_trim_step | 1 % | 0.980 % | ss_cold | extracted | met |
| ratio_trim_low / high | -4.5 % / +4.5 % | -4.57 % / +4.79 % | ss_cold | extracted | met |
| ratio_trim_step | 0.7 % | 0.664 % | ff_hot | extracted | met |
| comparator_resolve | 5 ns | 3.02 ns | ss_cold | schematic | met |
| offset_trimmed | +-0.5 LSB | 0.261 LSB | tt | extracted | met |
| offset_drift | +-1 LSB | 0.329 LSB | ss_cold, 125 C, 1.62 V | extracted | met |
| gain_error_drift | +-4 LSB | -2.51 LSB | ff_hot, 125 C, 1.62 V | extracted | met |
| trim_covers_mismatch | +-0.5 LSB | -0.24 to +0.49 LSB over eight samples | tt | extracted | met, within 20 % of the limit |
| analog_power | 60 uW | 49.3 uW | tt | extracted | met, within 20 % of the limit |
| dnl | 0.9 LSB | 1.29 LSB (nominal model 0.70 to 0.84) | ff_hot | model | missed, pending |
| inl | 1.5 LSB | 0.85 LSB | ss_cold | model | met |
| missing_codes | 0 | 0 | every corner | model | met |
| sndr_stretch | 46 dB | 47.77 dB | ff_hot | model | met (stretch) |
| trim_procedure | 1 code | 0 over ten planted cases | | model | met |
| trim_procedure_bad_reading | 0 | 0 of 200 injected readings accepted | | model | met |
| sequencer_bench | 0 | 0 failed checks of 2535 | | RTL in Icarus | met |
| sequencer_reset | 0 | 0 unknown outputs | | RTL in Icarus | met |
| flow_setup_slack | 0 ns | 0.475 ns | slow Liberty | routed layout | met |
| flow_hold_slack | 0 ns | 0.191 ns | fast Liberty | routed layout | met |
| flow_route_violations | 0 | 0 | | routed layout | met |

The project's own rows, the block budgets that the converter's rows rest on:

| Row | Limit | Worst figure | Where | Level | Verdict |
|---|---|---|---|---|---|
| comparator_charge_left | 0.005 LSB | 0.0018 LSB | ss_cold | schematic | met |
| comparator_kick | 0.3125 mV | 0.221 mV | ff_hot | schematic | met |
| comparator_offset_sigma | 0.3 mV | 0.448 mV over 30 samples | tt | schematic | missed, out of reach, pending |
| source_memory | +-0.1 % | -4.76 % | ff_hot, 1.62 V | extracted | missed, out of reach, pending |
| sink_memory | +-0.1 % | -2.37 % | ss_cold, 1.98 V | extracted | missed, out of reach, pending |
| source_charge_error | +-0.15 fC | +0.78 fC | ss_cold, 1.62 V | extracted | missed, out of reach, pending |
| sink_charge_error | +-0.15 fC | -1.30 fC | ff_hot, 1.98 V | extracted | missed, out of reach, pending |
| mirror_ratio_drift | +-0.2 % | 0.022 % | ff_hot, 1.62 V | extracted | met |
| mirror_ratio_sigma | 0.5 % | 0.409 % over 8 samples | tt | extracted | met, within 20 % of the limit |
| source_copy_sigma | 0.3 % | 0.232 % over 8 samples | tt | extracted | met |
| sink_copy_sigma | 0.3 % | 0.214 % over 8 samples | tt | extracted | met |

Three design changes since the CI run of 3f51276 moved these figures. The delay stages of both mirrors' enable chains are at minimum length, so dl1 follows en by 0.25 ns (source) and 0.33 ns (sink) instead of about 0.8 ns. That lowered the charge per pulse that the model extracts from a pulse train (source -1.28 to -0.45 fC and sink -1.55 to -0.94 fC at tt in scratch runs) and removed the missing codes at every corner, but the mirror bench's memory grew. The source mirror's reference and copy stacks grew to twelve 16 by 19.2 um units each (1.44 times the area at the same W/L), and both of its amplifiers' input pairs and loads to four times their area, because the amplifier's offset reaches the copy through the stack's output conductance and was as large a share of the copy error as the stacks (the attempt records of source_copy_sigma). Over 30 samples the source copy now gives 0.211 %, the sink copy 0.173 % and the sink-to-source ratio 0.325 % (`make mismatch`, doc/mismatch.md, run at e6314e0).

The model bench takes DNL, INL and missing codes as the worst of five variants: nominal, the comparator offset at plus and minus 3 times 0.448 mV, and both mirrors' q at plus and minus the larger of 0.15 fC and the extracted charge. Only the variant with the offset at +3 sigma misses the DNL limit (1.10 to 1.29 LSB). The others give 0.34 to 0.84 LSB, and the nominal model 0.70 to 0.84 LSB of DNL, 0.50 to 0.60 LSB of INL, no missing code and 48.3 to 49.2 dB of SNDR. The offset moves the ratio search one code, because the ratio trim also nulls the comparator offset, and one ratio step costs about 0.4 LSB of DNL at the major transitions. doc/model.md gives the model's equations, parameters and variants, doc/flow.md the sequencer's place and route, and doc/datasheet.md the datasheet.

The comparator's offset sigma over 30 samples is 0.448 mV (`signoff sim signoff/snap_pulse.toml comparator --corner tt --samples 30`), against 0.3 mV. Each block's shortest bench at the crossings is recorded in doc/crossings.md (`make crossings`), and the mismatch samples away from their trim in doc/mismatch_drift.md (`make mismatch-drift` at 431d537): over the eight samples at -40 C, 1.62 V and at 125 C, 1.98 V the offsets lie within -0.28 to +0.63 LSB and the gain errors within -1.60 to +0.16 LSB, inside the limits of offset_drift and gain_error_drift.

One transistor-level conversion with the three blocks extracted took 23 s of one core at ss_cold and 28 s at tt in the CI run of 8d128cf (one `ngspice -b` run of a conversion deck, model load included). One extraction of the model's parameters takes about 5 minutes of one core.

## Use

On a fresh machine with the tools below, a transistor-level conversion of a voltage at typical prints its code:

    make convert VIN=0.9

The same conversion on the real-number model, with the ideal parameters or with a parameter file that the model bench extracted, is:

    make model-convert VIN=0.9
    make model-convert VIN=0.9 PARAMS=path/to.params GAIN=16 RATIO=8

The tests, including the whole sign-off, run with:

    bash .ci/run

`.ci/run` installs what it needs from Debian's packages, builds everything from source (leaf netlists from xschem, the sequencer for Icarus, the kit buffer's run-time copy, the three layouts and their extraction) and runs `make test`: the Tcl tests, the pending list, and `signoff run` on every configuration in `signoff/`. A whole run takes longer than the aim of 30 minutes on 8 cores and 100 minutes on 2 (ci_time in `signoff/pending`). The CI run of 769113e on a clean clone (`bash .ci/run` with an empty HOME) took 41.1 minutes on 8 cores and 203 minutes of CPU, about 105 minutes on 2 cores, and ended SIGNOFF OPEN for the converter, with every failure on the pending list and the three planted faults caught, and SIGNOFF PASS for the three drawn blocks. The points of one run that trim the same deck share one trim, which saves about 12 of the 23 transistor-level trims, and the planted circuit fault adds a model run at the three corners after the spec check. `make plots` draws the datasheet's plots with gnuplot, which it installs from Debian's gnuplot-nox when it is missing.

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
