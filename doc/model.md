# Real-number model

The model (`model/snap_pulse_model.sv`, module `snap_pulse_model`) is the analog core written as its equations around the sequencer's own RTL, which is compiled beside it and instantiated unchanged. It runs in Icarus (`iverilog -g2012`), which carries `vin`, `vth` and `iref` as real ports. Every number in it comes from a parameter file: the ideal converter in `tests/cases/model_ideal.params`, or a file extracted from block runs at one corner and condition by `model/extract.tcl`.

## Ports

| Port | Direction | Unit | Meaning |
|---|---|---|---|
| vin, vth | in, real | V | input and threshold |
| iref | in, real | A | reference current; the current tables scale with it |
| clk, rst_n, start | in | | as at the sequencer |
| gain_code[4:0], ratio_code[3:0] | in | | trim codes, read at every clock period |
| code[7:0], done, busy | out | | from the sequencer |

The parameter `PARAMS` names the parameter file (default `snap_pulse_model.params`). A plusarg `+model_params=FILE` overrides it, so that one simulation image serves every file.

## Equations

While track is high the DAC plate follows vin and the reference plate follows vth. On the fall of track each plate takes its hold pedestal, and a normal draw of sigma `noise_sigma` (seeded by `noise_seed`) is added to the DAC plate, so it lands on their difference:

    vc = vin + dac_pedestal + noise_sigma * n,   vr = vth + ref_pedestal

At every rising clock edge, each enable that was high in the period just ended moves the DAC plate by its mirror current times the measured period over the plate capacitance:

    I_source = source_current[gain] * source_ratio[ratio] * (iref / reference_current) * s_source
    vc += I_source * T / plate_capacitance              (source, charges)
    vc -= I_sink * T / plate_capacitance                (sink, discharges)

The first period of a pulse also adds a charge per turn-on over the plate capacitance, one of three by what came before it: `source_charge_first` for the first pulse after tracking, `source_charge_same` after a pulse of the same mirror and `source_charge_opposite` after a pulse of the other (and the sink's three, taken away). When a pulse ends, its mirror's memory factor moves by the memory per pulse, `s += source_memory`, so the next pulse of the same mirror carries the change. Both factors return to 1 at the fall of track.

On the rising strobe the comparator takes the overdrive `v = vc - vr - comparator_offset` and decides `cmp = (v >= 0)` after

    t(v) = comparator_resolve + comparator_tau * ln(comparator_overdrive / |v|)

clamped at zero. A decision that arrives after the next strobe is dropped, and one at `v = 0` with a non-zero tau never arrives. The output latch then keeps the last decision, so the sequencer reads the previous level, never X, whenever the resolve time runs past its read two clocks after the strobe.

The ideal file has 1.6 uA on 4 pF at codes 16 and 8, which moves the plate exactly 1 LSB per clock period, and no offset, q, memory, pedestal or noise. Its transfer is code = floor(x + 128), clipped to 0..255, with x the input above vth in LSB. An input exactly on a transition can land on either side through rounding.

## Parameters

One `name value...` per line, `#` starts a comment. A missing, unknown, repeated or garbled line, or a table of the wrong length, stops the simulation with an error.

| Name | Unit | Values | Where it is measured |
|---|---|---|---|
| reference_current | A | 1 | iref of the block runs (1.6 uA) |
| plate_capacitance | F | 1 | AC current into the held DAC plate of the core at 1 MHz, switch open, mirrors off |
| source_current, sink_current | A | 32, by gain code | operating points of trim_mirror, rccm_p and rccm_n with the outputs held at 0.85 V, ratio code 8, scaled to the pulse current of the train at the centre codes |
| source_ratio, sink_ratio | | 16, by ratio code | the same operating points at gain code 16, against ratio code 8 |
| source_charge_first, _same, _opposite (and the sink's) | C | 1 each | least-squares fit of the charges of the pulses of 16 periods or fewer in four trains on the core with free plates, the follower in place and the comparator strobing at the sequencer's timing, one intercept for each class of turn-on; each charge is read from the plate at the turn-on edges; positive moves the plate further in the pulse's own direction |
| source_memory, sink_memory | | 1 | a 64-period probe after seven full-scale pulses of the same mirror against one after a single pulse, in the same trains, as a change per pulse |
| comparator_offset | V | 1 | held plate difference at which the decision flips, in place in the core, bisected over +-8 mV in 10 transients |
| comparator_resolve | s | 1 | clock edge of the strobe to the output's mid level at 1 mV of overdrive about that threshold, in place |
| comparator_overdrive | V | 1 | the overdrive of comparator_resolve (1 mV) |
| comparator_tau | s | 1 | from the resolve times at 1 mV and 0.1 mV |
| dac_pedestal, ref_pedestal | V | 1 | each plate against its source two clocks after the fall of track, in place, at 0.85 V |
| noise_sigma | V | 1 | an estimate: the .noise output of the plate difference while both switches track through 1 kohm, integrated from 1 kHz to 100 GHz |
| noise_seed | | 1 | seed of the sampled noise |

The pulses bench prints the same charges and memory for the project rows, so the model and the rows read one transient.

The current tables are two sweeps, not all 512 code pairs. The trim mirror scales both references with the gain code and splits them with the ratio code, so a current is the product of the two. The extraction also runs the four corner code pairs and writes the worst product error into the file's comments (0.003 % at tt on the schematics).

## Running it

A single conversion with the ideal parameters, or with the file and codes given:

    make model-convert VIN=0.9
    make model-convert VIN=0.9 PARAMS=path/to.params GAIN=18 RATIO=7

Benches source `model/model.tcl`. `model::convert PARAMS GAIN RATIO VOLTS ?DIR?` returns one code per input voltage, from one Icarus run with vth at 0.85 V, iref at 1.6 uA and a 128 MHz clock. It builds the simulation image in DIR (or a temporary folder) and fails on a conversion whose done never rose or whose code has an unknown bit. `trim/tester_model.tcl` puts the production trim on the model with the verbs apply, codes and read.

## Linearity

`model/linearity.tcl` holds the measurements of the `model` bench:

- DNL, INL and missing codes come from a ramp of 16 points per code from code 0 to 255, through the code histogram. Code widths are taken against their mean over codes 1 to 254, so DNL and INL are endpoint figures, and INL is given at the transitions into codes 1 to 255.
- SNDR comes from a coherent tone of 509 cycles in 1024 points at 124 LSB of amplitude, through a radix-2 FFT without a window: the tone's bin against every other bin but DC. The model holds its input at the fall of track, so a near-Nyquist tone tests the static transfer and the sampled noise only.

The `model` bench (`signoff sim signoff/snap_pulse.toml model --corner tt`) extracts the parameters at the trim condition (27 C, 1.8 V, the point's process and sample) and at the point, trims every variant at the trim condition with the production procedure, and measures it at the point. Its figures are the worst of five variants:

| Variant | Change |
|---|---|
| nominal | none |
| offset_plus, offset_minus | comparator offset moved by +-3 sigma, sigma the larger of the 0.3 mV budget and the 30-sample comparator run (0.448 mV) |
| charge_plus, charge_minus | both mirrors' charge per pulse at + and - the larger of the 0.15 fC budget and the extracted charges |

The `static` bench converts its eight inputs on the model too, with parameters extracted at the point and the trim codes found on the transistors, and prints the largest code difference as `model_diff_lsb`.

## DNL budget

`make dnl-budget` runs the model bench at each corner with each error term at zero in turn and writes the table below. It is not part of CI. The table comes from the circuits of commit b64af8c, with both mirrors and the trim mirror extracted and the follower from its schematic.

<!-- dnl-budget begin -->
Generated by `make dnl-budget`, which ran `signoff sim signoff/snap_pulse.toml model --corner tt,ss_cold,ff_hot --at budget=1`.

| Corner | Nominal | q at zero | Memory at zero | Offset at zero | Pedestals at zero | All at zero | All at zero, offset +3 sigma |
|---|---|---|---|---|---|---|---|
| tt | 0.20 | 0.05 | 0.20 | 0.20 | 0.20 | 0.10 | 0.30 |
| ss_cold | 0.25 | 0.15 | 0.25 | 0.25 | 0.25 | 0.10 | 0.25 |
| ff_hot | 0.30 | 0.10 | 0.30 | 0.30 | 0.30 | 0.10 | 0.30 |
<!-- dnl-budget end -->

## Results

Every run below had the trim mirror and both mirrors from their extracted layouts, and the sample switches and the comparator from their schematics.

With the drain-steered mirrors, their regular-Vt front ends and the plate follower (from its schematic), the CI run of commit 451d8db gave the worst of the five variants below. The nominal model gives 0.25 to 0.30 LSB of DNL. The worst variants put both mirrors' charge at plus and minus the extracted worst (0.78 to 1.09 fC, set by the follower's settling) or move the comparator offset, and stay within the DNL limit with no missing code, but not within the 0.72 LSB that the design review asks at ff_hot.

| Corner | Charge variant (fC) | Nominal DNL, INL (LSB) | Worst DNL (LSB) | Worst INL (LSB) | Missing codes | Worst SNDR (dB) |
|---|---|---|---|---|---|---|
| tt | 0.78 | 0.25, 0.27 | 0.70 (offset_minus) | 0.55 | 0 | 49.20 |
| ss_cold | 0.81 | 0.25, 0.20 | 0.65 (offset_minus) | 0.63 | 0 | 49.23 |
| ff_hot | 1.09 | 0.30, 0.35 | 0.85 (charge_plus) | 0.68 | 0 | 48.49 |

The nominal trims found gain codes 15, 26 and 3, each with ratio code 8. The CI-equivalent run of bf88b51, before the regular-Vt front ends, gave 0.85 to 1.00 LSB and one missing code at tt in the charge_plus variant (1.38 fC). The runs that follow were made with the gate-steered mirrors.

With the minimum-length delay stages in both mirrors and the larger source copy stacks and amplifier devices, `signoff run signoff/snap_pulse.toml` on the circuits of commit 431d537 gave the worst of the five variants below. Only the comparator offset at +3 sigma misses the DNL limit, because it moves the ratio search from code 7 to 6.

| Corner | Charge variant (fC) | Nominal DNL, INL (LSB) | Worst DNL (LSB) | Worst INL (LSB) | Missing codes | Worst SNDR (dB) |
|---|---|---|---|---|---|---|
| tt | 0.94 | 0.84, 0.57 | 1.24 (offset_plus) | 0.79 | 0 | 48.27 |
| ss_cold | 0.66 | 0.70, 0.50 | 1.10 (offset_plus) | 0.85 | 0 | 48.98 |
| ff_hot | 0.89 | 0.84, 0.60 | 1.29 (offset_plus) | 0.83 | 0 | 47.77 |

The nominal trims found gain codes 16, 27 and 5, each with ratio code 7. One extraction took 4.4 to 5.8 minutes of one core. The runs that follow were made earlier.

With the output cascodes at four times the area and the trim mirror recentred, `signoff sim signoff/snap_pulse.toml model` at commit 6868a6a gave the worst of the five variants below. It ran on a loaded machine, so one extraction took 17 to 18 minutes there instead of about 5.

| Corner | Charge variant (fC) | Nominal DNL, INL (LSB) | Worst DNL (LSB) | Worst INL (LSB) | Missing codes | Worst SNDR (dB) |
|---|---|---|---|---|---|---|
| tt | 1.55 | 0.94, 0.77 | 1.33 (offset_plus) | 0.87 | 1 (charge_plus) | 47.82 |
| ss_cold | 2.35 | 0.94, 0.96 | 1.44 (charge_minus) | 1.05 | 3 (charge_plus) | 46.66 |
| ff_hot | 1.36 | 0.99, 0.62 | 1.44 (offset_plus) | 0.99 | 1 (charge_plus) | 47.57 |

The nominal trims found gain codes 16, 28 and 5. The runs that follow were made earlier, with the smaller cascodes and the trim mirror's old scale. Each ran on one core with another run beside it, and one extraction took 4.7 to 5.2 minutes, most of it in the pulse train.

`signoff sim signoff/snap_pulse.toml model --corner tt` took 6.1 minutes, one extraction of them (the point is the trim condition):

| Variant | Gain, ratio code | DNL (LSB) | INL (LSB) | Missing codes | SNDR (dB) |
|---|---|---|---|---|---|
| nominal | 18, 8 | 0.80 | 0.64 | 0 | 48.44 |
| offset_plus | 18, 7 | 1.20 | 0.73 | 0 | 48.22 |
| offset_minus | 18, 9 | 0.60 | 0.64 | 0 | 48.49 |
| charge_plus | 16, 10 | 1.00 | 1.00 | 3 | 47.20 |
| charge_minus | 19, 6 | 1.48 | 1.02 | 0 | 47.25 |

`signoff sim signoff/snap_pulse.toml model --corner ss_cold` took 11.1 minutes, with two extractions. The bench failed, because the gain search of two variants ran off the top of its range:

| Variant | Gain, ratio code | DNL (LSB) | INL (LSB) | Missing codes | SNDR (dB) |
|---|---|---|---|---|---|
| nominal | 30, 8 | 0.61 | 0.71 | 0 | 48.38 |
| offset_plus | 30, 7 | 1.06 | 0.67 | 0 | 48.40 |
| offset_minus | 31, 9, trim ran off | 0.84 | 0.69 | 0 | 48.37 |
| charge_plus | 28, 10 | 1.00 | 0.97 | 3 | 47.21 |
| charge_minus | 31, 7, trim ran off | 0.94 | 0.88 | 0 | 47.52 |

`signoff sim signoff/snap_pulse.toml model --corner ff_hot` took 10.7 minutes:

| Variant | Gain, ratio code | DNL (LSB) | INL (LSB) | Missing codes | SNDR (dB) |
|---|---|---|---|---|---|
| nominal | 7, 8 | 0.83 | 0.66 | 0 | 48.28 |
| offset_plus | 7, 7 | 1.28 | 0.84 | 0 | 48.40 |
| offset_minus | 7, 9 | 0.54 | 0.54 | 0 | 48.39 |
| charge_plus | 5, 10 | 1.00 | 0.98 | 3 | 47.42 |
| charge_minus | 8, 6 | 1.46 | 1.07 | 0 | 46.71 |

The nominal model trims to gain code 30 of 31 at ss_cold, as the transistors do in the static bench, so half a step of extra offset or charge runs the gain search off its range.

The extracted charge per pulse is -0.44 fC (source) and -2.04 fC (sink) at tt, and -0.81 and -2.37 fC at the ss_cold trim condition. The charge variants therefore run at 1.8 to 2.1 fC, far beyond the 0.15 fC budget. The fit leaves up to 1.5 fC of residual, because the sink current is still settling through the shorter pulses. With 20 points per code a figure moves in steps of 0.05 LSB, and a change of the ramp moves the noise draws, so DNL can move by a step between runs.

The static bench gave the model's code equal to the transistors' at all eight inputs (model_diff_lsb 0) at tt, with the transistor trim codes 18 and 9, and at ss_cold, with 30 and 9 (`signoff sim signoff/snap_pulse.toml static --corner tt` and `--corner ss_cold`, 12.7 and 12.5 minutes).
