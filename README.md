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

The enable of each mirror steers a current that never stops between the output cascode and a dummy cascode, so the regulation amplifier always drives one cascode gate and the per-pulse charge error stays near 0.2 fC.

## Results

Schematic-level transistors with estimated wire loads, from the CI run of commit 9d1952c on a clean clone on 2026-12-24 (`bash .ci/run` with an empty HOME, 18 minutes on 8 cores), whose verdict was SIGNOFF OPEN. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 125 C, R and C low). The trim is found at 27 C and 1.8 V of each process.

| Row | Limit | Worst figure | Where | Verdict |
|---|---|---|---|---|
| static_typical | 1 LSB | 0 LSB | tt | met |
| static_corners | 3 LSB | 2 LSB | ff_hot (ss_cold 1, tt 0) | met |
| source_regulation | 1 % | 0.039 % | ff_hot, 1.62 V | met (stretch 0.2 % met) |
| sink_regulation | 1 % | 0.0020 % | ss_cold, 1.62 V | met (stretch 0.2 % met) |
| source_loop_stability | 45 deg | 89.8 deg | tt | met |
| sink_loop_stability | 45 deg | 89.9 deg | ff_hot | met |
| gain_trim_low / high | -15 % / +15 % | -15.11 % / +15.12 % | ss_cold | met |
| gain_trim_step | 1 % | 0.994 % | ff_hot | met |
| ratio_trim_low / high | -4.5 % / +4.5 % | -4.63 % / +4.85 % | tt | met |
| ratio_trim_step | 0.7 % | 0.671 % | ff_hot | met |
| comparator_resolve | 5 ns | 3.89 ns | ss_cold | met |
| offset_trimmed | +-0.5 LSB | 0.125 LSB | ff_hot | met |
| offset_drift | +-1 LSB | -0.574 LSB | ss_cold, 125 C, 1.98 V | met |
| gain_error_drift | +-4 LSB | 3.59 LSB | ss_cold, 125 C, 1.98 V | met |
| trim_covers_mismatch | +-0.5 LSB | 7 of 8 samples 0.03 to 0.34 LSB; sample 1 runs the ratio search off its range | tt, 27 C, 1.8 V | not met, pending |
| analog_power | 60 uW | 26.7 uW | tt | met |
| model_agreement, dnl, inl, missing_codes | | not built | | pending |
| trim_procedure, trim_procedure_bad_reading | | not built | | pending |
| sequencer_bench, sequencer_reset, flow rows | | not built | | pending |

The trim found gain codes 15 at tt, 27 at ss_cold and 4 at ff_hot, none at an end of the range. The mirror bench's per-pulse charge error q at 1.62 V stayed within 0.19 fC at every corner (source -0.18 to +0.10 fC, sink -0.19 to +0.07 fC).

Not yet built, and listed in `signoff/pending`: the real-number model (DNL, INL, missing codes, model agreement), the tester bench, the sequencer's own bench and flow, and the layout. The comparator's offset sigma over ten mismatch samples (`signoff sim signoff/snap_pulse.toml comparator --corner tt --samples 10`) was 0.24 mV against the 0.5 mV budget; other draws of ten gave up to 0.59 mV, so the budget is not yet shown with margin.

One transistor-level conversion at typical takes 9.8 to 12.0 s of one core on this machine (`make convert` at 0.6 V and 1.1 V, model load included), against the 12 s budget.

## Use

On a fresh machine with the tools below, a transistor-level conversion of a voltage at typical prints its code:

    make convert VIN=0.9

and the tests, including the whole sign-off, run with:

    bash .ci/run

`.ci/run` installs what it needs from Debian's packages, builds everything from source (leaf netlists from xschem, the sequencer for Icarus, the kit buffer's run-time copy) and runs `make test`: the Tcl tests, the pending list, and `signoff run` on every configuration in `signoff/`.

## Tools

ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with libvvp for d_cosim), xschem, Magic 8.3, Tcl 8.6 with tcllib, GNU make, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command. The layout pictures (`make layout_png`) need KLayout's Python module under `PYTHON_EXE`. signoff's last line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols; `leaves.tcl` types out the trim mirror's regular array |
| layout | Magic Tcl scripts of the three drawn blocks, the extraction and the finger merge |
| spice | the hand-written core and the bench include that runs the sequencer through d_cosim |
| rtl | the sequencer |
| trim | the production trim procedure and its transistor back end |
| benches | ngspice decks and the command benches |
| signoff | the configuration, the copied limits and the pending list |
| tests | Tcl tests, test cases and planted faults |
| doc | design review, design failures, crossings, mismatch records and layout pictures |
