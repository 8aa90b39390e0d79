# snap-pulse datasheet

snap-pulse is an 8-bit, 100 kS/s successive-approximation ADC hard macro on SKY130 (sky130A) for the housekeeping inputs of a microcontroller. Its DAC is one 4 pF MIM plate. The input is sampled onto the plate and the 0.85 V threshold onto a matched twin, a latch comparator compares the two, and after each decision a regulated clocked current mirror discharges the plate (input above the threshold) or charges it (below) for 64, 32, 16, 8, 4, 2 and finally 1 period of the 128 MHz clock. One period of about 1.7 uA moves the plate by one LSB (3.125 mV), so the residue walks toward the threshold and the plate stays inside the 0.45 to 1.25 V span.

The mirror current never stops. Each mirror's output cascode conducts all the time with its gate on the regulation amplifier, and two switches at its drain steer the current to the plate or to a dump node, make-before-break. A plate follower holds the dump node at the plate's voltage, and its twin input device loads the reference plate alike. Two trim codes set the mirror current (gain) and the sink-to-source ratio, which also nulls the comparator offset. They are found once at 27 C and 1.8 V by the production procedure below.

## Block diagram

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | analog in | input, 0.45 to 1.25 V, driven through at most 1 kohm |
| vth | analog in | threshold, 0.85 V, driven through at most 1 kohm |
| iref | analog in | 1.6 uA reference current into an NMOS diode |
| clk | in | 128 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | starts a conversion on a rising clock edge while busy is low |
| gain_code[4:0] | in | gain trim code, 16 is the centre |
| ratio_code[3:0] | in | sink-to-source ratio trim code, 8 is the centre |
| code[7:0] | out | result, valid from done until the next done |
| done | out | high for one clock when code is updated |
| busy | out | high during a conversion and for the 64 tracking clocks after it and after reset |
| vdda, vssa | supply | analog supply and ground |
| vddd, vssd | supply | digital supply and ground, vddd equal to vdda |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Clock frequency | | 128 | | MHz |
| Conversion rate | | | 100 | kS/s |
| Input span | 0.45 | | 1.25 | V |
| vth | | 0.85 | | V |
| iref | | 1.6 | | uA |

## Conversion timing

A start taken on a rising clock edge while busy is low opens both sample switches. The strobe follows two clocks later, and each decision is read two clocks after its strobe. One clock later a pulse of 2^k periods begins, then one period to settle and the next strobe. The clock between the read and the pulse gives the plate follower two periods after the strobe's release, so the dump node is back at the plate before a mirror turns on. After the last decision the code and done appear, the switches close again and busy stays high for 64 tracking clocks. busy covers the sequencer only. After power-up, conversions fail until the trim mirror and the regulation loops have settled, which takes far longer than the 64 tracking clocks, and a change of either trim code needs the same settling before conversions are valid. This wake-up time is not characterised.

| Phase | Clocks |
|---|---|
| Hold (start edge to strobe) | 2 |
| MSB decision (strobe to read) | 2 |
| Bit k = 6 to 0 | 2^k + 4 |
| Conversion, start to done | 159 (1.24 us) |
| Tracking after done or reset, busy high | 64 |

At 100 kS/s the rest of each 10 us frame is tracking. The strobe-to-read loop (clock to strobe, wiring, the comparator's 5 ns, the cmp path and setup) fits the two periods at the slow corner, with the budget of each part given in Sequencer place and route, Port budgets.

## Production trim

The trim runs once per part at 27 C and 1.8 V, with the threshold at 0.85 V. Each reading is one conversion. After each change of the codes the tester must wait for the mirror currents to settle before it reads, and 66 clocks is not enough. With LSB = 3.125 mV and Tc the ideal transition into code c (0.45 V + c LSB):

1. Apply V1 = T129 + 0.197 LSB (0.853740 V). Hold the gain code at 16 and binary-search the ratio code from the top bit down: a code stays set when the reading is 129 or more. Four readings.
2. Apply V2 = T255 + 0.616 LSB (1.248800 V). With that ratio code, search the gain code the same way against a reading of 255. Five readings.
3. Read V1 once more at the final gain code. If the gain code is 16 or more and the reading is below 129, lower the ratio code by one. If it is below 16 and the reading with the ratio code one higher is 129 or more, raise it by one.

Each test voltage lies half a step beyond its transition, so that each search lands on the nearer code. A trim takes at most 13 conversions. A reading that is missing, out of range or not a whole code stops the procedure with an error, and so does a search that runs off either end of its range. The procedure is `trim/snap_trim.tcl`, behind a tester interface with three verbs (apply a voltage, set the codes, read a code).

## Electrical characteristics

Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low). The trim codes are those found at 27 C and 1.8 V of each process. "Extracted" means that the trim mirror and both current mirrors run from their extracted layouts (capacitance only), with the sample switches, the comparator and the plate follower from their schematics, "schematic" that every block runs from its schematic, and "model" that the figure comes from the real-number model with parameters extracted from block runs at the same corner. The run behind each figure is named below the table.

Offset is the mean deviation of T1 and T255, the transitions into codes 1 and 255, from their ideal values, and gain error is (T255 - T1)/LSB - 254.

| Parameter | Condition | Typical (tt) | Worst over corners | Limit | Level | Run |
|---|---|---|---|---|---|---|
| Resolution | | 8 bits | | | | |
| Conversion time | start to done | 159 clocks (1.24 us) | | | logic | RTL |
| Static codes, eight inputs at code centres | after trim | 1 LSB (code 1 reads 0) | 1 LSB | 1 LSB at tt, 3 LSB at the corners | extracted | A |
| Offset after trim | 27 C, 1.8 V | 0.63 LSB | 0.80 LSB (ff_hot) | +-0.5 LSB | extracted | A |
| Offset after trim over mismatch | eight samples, tt | | no value: the ratio search ran off its range in sample 1 | +-0.5 LSB | extracted | A |
| Offset over supply and temperature | trimmed at 27 C, 1.8 V | | 0.84 LSB (ff_hot, 125 C, 1.62 V) | +-1 LSB | extracted | A |
| Gain error over supply and temperature | trimmed at 27 C, 1.8 V | | -3.49 LSB (ss_cold, 125 C, 1.62 V) | +-4 LSB | extracted | A |
| DNL, nominal model | after trim | 0.25 LSB | 0.30 LSB (ff_hot) | +-0.9 LSB | model | A |
| DNL, worst model variant | offset +-3 sigma, q of both signs | 0.70 LSB | 0.85 LSB (ff_hot) | +-0.9 LSB | model | A |
| INL, worst model variant | after trim | 0.55 LSB (0.27 nominal) | 0.68 LSB (ff_hot) | +-1.5 LSB | model | A |
| Missing codes, worst model variant | after trim | 0 | 0 | 0 | model | A |
| SNDR, 49.7 kHz tone | 1024 points | 49.4 dB nominal, 49.2 dB worst | 48.5 dB (ff_hot) | 46 dB (stretch) | model | A |
| Model against transistors | eight static codes | 1 LSB | 1 LSB | 1 LSB | model and extracted | A |
| Comparator resolve time | 1 mV | 2.42 ns | 3.02 ns (ss_cold) | 5 ns | schematic | A |
| Comparator offset sigma | 30 samples, tt | 0.385 mV | | 0.3 mV (budget) | schematic | A |
| Mirror regulation | output 0.45 to 1.25 V, 1.62 V | | 0.0041 % (source, ff_hot) | 1 % (0.2 % stretch) | extracted | A |
| Regulation loop phase margin | | | 74.8 deg (source, ff_hot) | 45 deg | extracted | A |
| Charge per turn-on q, source | 1.62 and 1.98 V | -0.94 to -0.88 fC | -1.10 to -0.53 fC | +-0.15 fC (budget) | extracted | A |
| Charge per turn-on q, sink | 1.62 and 1.98 V | -0.99 to -0.79 fC | -1.09 to +1.01 fC | +-0.15 fC (budget) | extracted | A |
| Memory after seven pulses, source | 1.62 and 1.98 V | -0.026 to -0.015 % | -0.032 to +0.047 % | +-0.1 % (budget) | extracted | A |
| Memory after seven pulses, sink | 1.62 and 1.98 V | -0.012 to +0.030 % | -0.19 to +0.03 % | +-0.1 % (budget) | extracted | A |
| Analog supply power | 100 kS/s | 32.3 uW | | 60 uW | extracted | A |
| Sampled noise (estimate) | .noise, tt | 43 uV rms | | | schematic | A |
| Sequencer setup and hold slack | 128 MHz, 5 % derate | | 0.569 ns setup (slow), 0.150 ns hold (fast) | 0 ns | routed layout | A |
| Plate follower tracking | 0.45 to 1.25 V, 0 and 2.1 uA | 0.45 mV (1.62 V) | 1.43 mV (ff_hot, 1.62 V) | 2.5 mV | schematic | A |
| Plate follower drive | 2.5 mV off | 2.94 uA (1.62 V) | 2.94 uA | 2.1 uA | schematic | A |
| Plate follower supply current | no load | 3.73 uA (1.62 V) | 3.89 uA (ss_cold, 1.98 V) | 4 uA | schematic | A |
| Plate follower after the strobe's release | two clocks | 19.2 mV (1.62 V) | 22.2 mV (ff_hot, 1.98 V) | 2.5 mV | schematic | A |
| Plate follower phase margin | one and both drains | | 51.3 deg (ff_hot) | 45 deg | schematic | A |

Runs:

- A: the CI run of commit 451d8db on a clean clone (`bash .ci/run` with an empty HOME), with the trim mirror and both mirrors extracted and the sample switches, the comparator and the plate follower from their schematics: the static, trim (eight mismatch samples at tt), model, mirror, mirror_loop, pulses, follower, follower_loop, comparator (30 mismatch samples at tt), power, recovery, tester, sequencer and flow benches. The model variants set both mirrors' q to plus and minus the larger of 0.15 fC and the extracted worst charge, and move the comparator offset by 3 times 0.448 mV. The noise figure is the parameter that the same run extracted at tt. The flow times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners of sky130_fd_sc_hd; the kit has no 125 C view, so 100 C stands in.

## Noise

The noise of the sampled input is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. A .noise run of the plate difference with both switches tracking through 1 kohm, integrated from 1 kHz to 100 GHz, gives 43 uV rms at tt, against the 0.9 mV rms quantisation noise of one LSB. The model adds it to each sample as a seeded normal draw.

## Plots

![Mirror output current against output voltage](plots/mirror_curve.png)

![DNL and INL after trim](plots/linearity.png)

![Spectrum of a near-Nyquist tone](plots/spectrum.png)

The three drawn blocks, rendered from their GDS (wells, diffusion, taps, poly and metal 3 only):

![rccm_p](plots/rccm_p_layout.png)
![rccm_n](plots/rccm_n_layout.png)
![trim_mirror](plots/trim_mirror_layout.png)

The plots are made by `make plots`. The mirror curves come from the extracted mirrors at tt, and the linearity and the spectrum from the nominal model at tt, 27 C and 1.8 V, trimmed with the production procedure.
