# snap-pulse

snap-pulse is an 8-bit, 100 kS/s successive-approximation ADC hard macro on SKY130 for the housekeeping inputs of a microcontroller. Its DAC is a single 4 pF MIM plate. After each decision a regulated clocked current mirror charges or discharges the plate for 64, 32, ... down to 1 clock period of 128 MHz, so one LSB (3.125 mV) is one period of about 1.7 uA on the plate. The threshold (0.85 V) is held on a twin plate, so the comparator's kick, the switches' pedestal and their leakage are common-mode. Two trim codes set the mirror current (gain, 5 bits) and the sink-to-source ratio (4 bits), which also nulls the comparator offset.

```
           track                      src_en    snk_en            strobe
             |                          |         |                 |
  vin --[sample_switch]--+---- vc ----[rccm_p]  [rccm_n]    +--[comparator]--> cmp
                         |     |         ^         ^        |    |
                      4 pF MIM +---------+---------+--------+    | vr
                                    src_ref   snk_ref             |
                                         |         |        4 pF MIM
  vth --[sample_switch]---------------------------------------------+
  iref (1.6 uA) --[trim_mirror]<-- gain_code[4:0], ratio_code[3:0]

  clk, rst_n, start --[snap_pulse_seq]--> track, src_en, snk_en, strobe, code[7:0], done, busy
```

The enable of each mirror steers a current that never stops between the output cascode and a dummy cascode, so the regulation amplifier always drives one cascode gate. The incoming gate is precharged from a replica loop before it is handed to the amplifier.

## Results

From the CI run of commit 8d128cf on a clean clone in a folder beside the project (`bash .ci/run` with an empty HOME, 39.5 minutes on 8 cores and 263 minutes of CPU, so about 135 minutes on 2 cores), whose verdicts were SIGNOFF OPEN for the converter and SIGNOFF PASS for the three drawn blocks (trim_mirror, rccm_p, rccm_n: DRC, LVS, extraction and their rows). Both times miss the aims of 30 minutes on 8 cores and 100 minutes on 2 (ci_time in `signoff/pending`). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 125 C, R and C low). The trim is found at 27 C and 1.8 V of each process. In the Level column, "extracted" means that the trim mirror and both mirrors run from their extracted layouts, with the sample switches and the comparator from their schematics; "schematic" means that the bench holds only schematic blocks.

| Row | Limit | Worst figure | Where | Level | Verdict |
|---|---|---|---|---|---|
| static_typical | 1 LSB | 0 LSB | tt | extracted | met |
| static_corners | 3 LSB | 1 LSB | ss_cold | extracted | met |
| source_regulation | 1 % | 0.0067 % | ff_hot, 1.62 V | extracted | met (stretch 0.2 % met) |
| sink_regulation | 1 % | 0.0011 % | ss_cold, 1.62 V | extracted | met (stretch 0.2 % met) |
| source_loop_stability | 45 deg | 88.4 deg | ff_hot | extracted | met |
| sink_loop_stability | 45 deg | 88.7 deg | ff_hot | extracted | met |
| gain_trim_low / high | -15 % / +15 % | -15.04 % / +15.03 % | ff_hot | extracted | met |
| gain_trim_step | 1 % | 0.980 % | ss_cold | extracted | met |
| ratio_trim_low / high | -4.5 % / +4.5 % | -4.58 % / +4.79 % | ss_cold | extracted | met |
| ratio_trim_step | 0.7 % | 0.664 % | ff_hot | extracted | met |
| comparator_resolve | 5 ns | 3.02 ns | ss_cold | schematic | met |
| offset_trimmed | +-0.5 LSB | 0.489 LSB | ff_hot | extracted | met, within 20 % of the limit |
| offset_drift | +-1 LSB | 0.730 LSB | ff_hot, -40 C, 1.62 V | extracted | met |
| gain_error_drift | +-4 LSB | -2.07 LSB | ss_cold, 125 C, 1.62 V | extracted | met |
| trim_covers_mismatch | +-0.5 LSB | 0.713 LSB (eight samples from -0.37 to +0.71) | tt, sample 1 | extracted | missed, pending |
| analog_power | 60 uW | 48.1 uW (47.7 uW from the schematics) | tt | extracted | met, within 20 % of the limit |
| model_agreement, dnl, inl, missing_codes | | not built | | | pending |
| trim_procedure, trim_procedure_bad_reading | | not built | | | pending |
| sequencer_bench, sequencer_reset | | not built | | | pending |
| flow_setup_slack | 0 ns | 0.475 ns | slow Liberty | routed layout | met |
| flow_hold_slack | 0 ns | 0.191 ns | fast Liberty | routed layout | met |
| flow_route_violations | 0 | 0 | | routed layout | met |

The project's own rows, the block budgets that the converter's rows rest on:

| Row | Limit | Worst figure | Where | Level | Verdict |
|---|---|---|---|---|---|
| comparator_charge_left | 0.005 LSB | 0.0018 LSB | ss_cold | schematic | met |
| comparator_kick | 0.3125 mV | 0.221 mV | ff_hot | schematic | met |
| comparator_offset_sigma | 0.3 mV | 0.448 mV over 30 samples | tt | schematic | missed, pending |
| source_memory | +-0.1 % | -1.41 % | ff_hot, 1.98 V | extracted | missed, pending |
| sink_memory | +-0.1 % | +0.74 % | ss_cold, 1.62 V | extracted | missed, pending |
| source_charge_error | +-0.15 fC | +0.75 fC | ff_hot, 1.98 V | extracted | missed, pending |
| sink_charge_error | +-0.15 fC | -1.53 fC | ff_hot, 1.98 V | extracted | missed, pending |
| mirror_ratio_drift | +-0.2 % | 0.015 % | ff_hot, 1.62 V | extracted | met |
| mirror_ratio_sigma | 0.5 % | 0.295 % over 8 samples | tt | extracted | met |
| source_copy_sigma / sink_copy_sigma | 0.3 % | 0.178 % / 0.171 % over 8 samples | tt | extracted | met |

Over 30 samples (`make mismatch`, recorded in doc/mismatch.md with the drawn blocks extracted) the sink-to-source ratio has 0.464 % sigma, the trim mirror's own ratio 0.235 %, and the copies 0.281 % (source) and 0.168 % (sink). The comparator's offset sigma over 30 samples is 0.448 mV (`signoff sim signoff/snap_pulse.toml comparator --corner tt --samples 30`), against 0.3 mV. Each block's shortest bench at the crossings is recorded in doc/crossings.md (`make crossings`), and the mismatch samples away from their trim in doc/mismatch_drift.md (`make mismatch-drift`): trimmed at 27 C and 1.8 V, they read offsets up to 1.04 LSB at -40 C and 1.62 V and gain errors down to -3.42 LSB at 125 C and 1.98 V.

The redrawn mirrors raised the analog power from 26.7 to 47.7 uW at tt on the schematics. Each mirror now runs a replica loop with its own amplifier, and the sink a clamp current source; the share of each was not measured. The mirrors' charge per pulse and their memory miss their budgets, on the schematics and more so once drawn, because the enable chain's small inverters are slowed by the wiring. Over mismatch the charge per pulse also moves by about 1.2 fC sigma, through the threshold mismatch between the output cascode and its dummy, and that is the likely cause of the spread of the trimmed offsets. Both are in `signoff/pending` with their figures, and doc/failures.md gives the runs behind them.

The flow rows come from `taskset -c 2,3 signoff sim signoff/snap_pulse.toml flow --corner tt` (93 s on two cores at commit 46f2add), not from the CI run. The sequencer went through the stock OpenROAD flow on sky130hd at 128 MHz with a 5 % derate: 164 cells on a 65.7 um square die, with no router violation. Its tightest paths are the strobe and cmp port budgets of the comparator loop, and doc/flow.md gives the settings, the budgets and the slack at each corner.

One transistor-level conversion with the three blocks extracted takes 23 s of one core at ss_cold and 28 s at tt, with other runs on the machine (one `ngspice -b` run of a conversion deck of the sign-off run, model load included), against 21 s at ss_cold with the mirrors from their schematics.

## Use

On a fresh machine with the tools below, a transistor-level conversion of a voltage at typical prints its code:

    make convert VIN=0.9

The same conversion on the real-number model, with the ideal parameters or with a parameter file that the model bench extracted, is:

    make model-convert VIN=0.9
    make model-convert VIN=0.9 PARAMS=path/to.params GAIN=16 RATIO=8

The tests, including the whole sign-off, run with:

    bash .ci/run

`.ci/run` installs what it needs from Debian's packages, builds everything from source (leaf netlists from xschem, the sequencer for Icarus, the kit buffer's run-time copy, the three layouts and their extraction) and runs `make test`: the Tcl tests, the pending list, and `signoff run` on every configuration in `signoff/`. `make plots` draws the datasheet's plots with gnuplot, which it installs from Debian's gnuplot-nox when it is missing.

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
