# Design failures

Each failure met while building snap-pulse, with its cause and the fix.

## Current mirrors

- **No headroom with regular PMOS.** A long-channel pfet_01v8 needs 1.0 to 1.3 V of |Vgs| at 1.76 uA, which leaves nothing at 1.62 V. The analog PMOS devices are low-Vt.
- **rccm_n loop railed.** Its amplifier inputs were swapped, which made the loop positive. The inputs were exchanged.
- **rccm_p regulation 0.9 % at ss_cold.** The NMOS input pair went into triode. The pair is now thick-oxide, whose higher Vgs lets the output sit at the cascode gate.
- **rccm_n current 0.5 % off at ff_hot.** Its low-Vt PMOS pair was in triode, with a gain of about 5. The pair is regular-Vt.
- **2 % current shift at ff_hot.** Short regular PMOS switches leaked about 6 nA into the amplifier output. The switches are high-Vt or long, with a low-Vt NMOS pass device for speed.
- **Current fell 1 % during long pulses.** The copy device was nearly in triode. It is wider, in weak inversion, with a resized self-cascode top.
- **q near -0.6 fC.** Each enable edge dumped gate charge into a slow amplifier. The amplifier output carries 3.2 pF and four times the tail current.
- **q of +-0.3 fC.** The pull-ups that turn the cascodes off switched at different times on the two edges. The pull-up length was tuned (L = 1.3 um in rccm_p).
- **Kit model bins.** Some sizes with nf > 1 aborted with negative Pclm or Vsat, and the kit picks the bin from the total width, so legs built with different nf did not match (by up to 2x). Every matched leg uses identical fingers and at least 8 um of total width.
- **Gain step 1.035 % at ss_cold, three attempts.** The kit's corners shift each device by about 0.15 um / W. Sixteen-finger units gave 1.036 %; switches scaled with the legs changed nothing; repeated identical unit instances with the fixed leg set to 85.7 units met the row.
- **Self-cascode diode 8 % off at ff_hot.** The low-Vt PMOS top conducted at Vsg near 0 and left the diode out of saturation. The bottom devices are regular-Vt.
- **Ratio unit spread 17 % over corners.** One small device made the unit. The ratio array is NMOS, fed from a gain-scaled diode.
- **False crossing in the loop bench.** A 1 kH hold inductor resonated with the plate at 2.5 kHz. The inductor is 1e15 H, and the unity-gain crossing is found by an explicit search, because meas misreported it inside the loop.
- **Copy pairs in weak inversion, 2 % mismatch.** Short copy devices at gm/Id near 30 gave 1.5 to 2 % sigma. The kit's low-Vt PMOS has 10.9 mV um of Vt mismatch, so 0.3 % at gm/Id near 12 needs about 5000 um2 a device; the regular-Vt PMOS would match better but needs up to 1.25 V of Vsg at ss_cold, beyond the 0.95 V that the trim mirror's outputs allow. The copy pairs are stacks of two 16 um units (PMOS) and two 14 um units (NMOS), because one continuous model bin of the low-Vt PMOS ends at L = 20.2 um.
- **Ref pin too close to vdda at ff.** A PMOS stack at W/L 12, for gm/Id 15, sat 0.26 V below vdda at ff_hot against the 0.3 V that the trim mirror needs. The stack runs at W/L 5 (gm/Id 12 at tt, 16 at ss_cold).
- **Output cascode leaking 3 nA at ff_hot.** A 0.5 um low-Vt PMOS cascode conducts 240 nA at Vsg = 0 at ff and 125 C, and 3 nA with its gate at vdda. L = 1 um and a single finger bring it to 0.26 nA; the kit bins by total width, so W = 4 in two fingers leaked 0.63 nA.
- **Output cascode in triode at ff, 125 C, 1.62 V and 1.25 V out.** The self-cascode's stack voltage grows with temperature. A narrower self-cascode top (W = 20) and a 5 um cascode keep both saturated, with 45 mV of copy margin left at ss_cold.
- **Memory of 3 % with the copy pairs saturated.** Connecting a cascode gate parked at the rail to the amplifier output dumped about 14 fC per edge into it. The incoming gate is now precharged from a replica loop (a full-size copy of the cascode at the copy's operating point) and handed to the amplifier one delay later, while the outgoing gate stays on the amplifier until then. Switching the gates between the amplifier and the rail in the same instant shorted the amplifier output to the rail for one inverter delay; the switch phases are now ordered.
- **Replica 45 mV off the amplifier output.** A quarter-size replica cascode in one finger sat in another model bin than the two-finger cascode. The replica is now full size and equal to M4.
- **Sink q of -1 fC at 1.98 V.** The dummy drain, held by a diode to vdda, moved with the supply, and the copy drain settled to a different level in each state. A clamp diode to vssa fed from a current source holds it between 0.83 and 1.08 V.
- **Timestep too small at one train edge.** The memory transient stalled at the fall of the 4-period pulse (a step of 1e-23 s) at some corners, in both integration methods. A 10 ps step limit and train points 3.7 ps off the clock grid pass at every corner.
- **Charge per pulse measured on held plates.** The first mirror bench set the plate resistors to 100 Mohm before the pulse loop, but ngspice's reset restores the netlist values, so the plates were held through 1 ohm. The comment now says so; holding the plate keeps regulation out of q.
- **Enable state at the transient's operating point.** ngspice reported that it took the enable source's DC value (high) for the transient's operating point. The enable's DC level is now a parameter, set low before every transient.
- **Results lost between analyses.** ngspice drops `let` vectors at the next analysis, so the benches keep results in the const plot or in `set` variables.

- **Output current far from a rectangle, not fixed.** In a scratch run of one 8-period pulse of the drawn mirrors at tt, 1.62 V (the mirror bench's deck from the CI run, not committed), the source current reached 1.55 uA 5 ns after the edge and its final 1.70 uA only about 40 ns later, and the sink was still settling at the end of the 62.5 ns pulse. The copy drain b dipped 2 mV at turn-on and 5 mV at turn-off and came back with the slow regulation loop. This is the memory and the nonlinear charge per pulse that the mirror rows miss. With the fourfold cascodes, in a scratch deck of one 8-period pulse on the schematics at tt and 1.8 V (not committed), the source current stood 2.2 % high 5 ns after the edge and settled within 20 ns, while the sink current stood 3.5 % low and took about 40 ns to come within 0.1 %, and still carried 5 nA 7.5 ns after the pulse ended. The replica precharge does not bring the incoming sink cascode gate to its final level, and the slow loop takes up the rest.
- **Gate-steered mirrors, left for steered drains.** The first mirrors steered their current by switching the gates of an output cascode and a dummy cascode, and precharged the incoming gate from a replica loop. Every edge still handed a cascode gate to the regulation amplifier, and the slow loop carried the difference into the pulse and the pulses after it. Their last sign-off run (the circuits of 431d537, the three blocks extracted) gave q of -0.39 to +0.78 fC (source) and -1.30 to -0.78 fC (sink) against 0.15 fC, a seven-pulse memory of -4.76 to -0.53 % and -2.37 to -1.67 % against 0.1 %, a model DNL of 1.10 to 1.29 LSB against 0.9, and code 1 read as 0 at every corner. Three recorded attempts on each of q and memory kept the gate steering. The model on the parameters that CI extracted at tt gave 0.84 LSB of DNL as built and 0.35 LSB at +3 sigma of comparator offset with q and memory at zero (design review, third round). The cascodes now conduct all the time with their gates on the amplifier, and two switches at each cascode's drain steer the current to the plate or to a dump node that the plate follower holds at the plate's voltage, so no enable edge reaches the loop.
- **Low-Vt switches too large for the steered drain.** A low-Vt transmission gate of 1 um devices dropped 52 mV at 2 uA (ss, -40 C, 1.62 V), because mid-span both devices sit near threshold with their sources far from their bulks. Meeting 15 mV needed about 4 um each and 19 to 27 fF on d. The NMOS half is a native thick-oxide device (nfet_03v3_nvt), which drops at most 9.8 mV.
- **Native switch leaking 3 nA.** At L = 0.5 um the open out switch leaked 2.9 nA at ff, 125 C and 0.45 V, with only the dump switch's 6 mV across it, from threshold roll-off. At L = 0.9 um the mirror leaks about 0.02 nA into out.
- **Switch PMOS well on d.** Tying the switch PMOS well to d to remove its body effect doubled d at 0.45 V (12 to 24 fF), because the open device's gate couples through the well. The wells stay on vdda.
- **Net switch charge of 0.1 to 0.2 fC.** NOR gates that drove the switch gates directly rose slowly through two series PMOS, so each switch gave back a different share of its charge on its two edges. Balanced inverters (P/N 2.5) on every switch gate brought it to 0.01 fC.
- **Unequal overlaps from one inverter chain.** Overlaps of one stage on one edge and three on the other (60 against 120 ps at tt) let the charge settle differently on the two edges, 0.15 to 0.3 fC of q of opposite sign in source and sink. A phase splitter equalises them within 13 ps. Overlaps of 50 to 70 ps brought the imbalance back, so they stay near 90 ps at tt.
- **Kit buffer stretching en.** The kit buffer that drives en lengthens a pulse by 17 to 69 ps over corners and supplies (0.03 to 0.12 fC of q), because its first stage pulls up through a 0.64 um high-Vt PMOS. A copy of its two stages inside the cell, behind an inverter, cancels it to within 4 ps.
- **Dump offset and overlap current.** With dump 2.5 mV off the plate, q reached 0.157 fC (sink, ss_cold, 0.45 V) with 1.5 um native switches. Beside the charge on d, the offset drives current from dump to out through both closed gates during the overlaps. The native switches at 1.1 um bring it to 0.128 fC, still above the 0.05 fC that the follower's share of q allows.
- **Effective steered-drain capacitance at the span ends, not fixed.** With 0.16 to 0.17 V across the cascode (source at 1.25 V from 1.62 V, sink at 0.45 V) its gain is about 6 at 125 C, so the 200 fF on b appears at d as 27 to 33 fF. No cascode from 10/2 to 40/4 um helped.

- **Charge per turn-on with the drain-steered mirrors.** Three attempts stand on the charge rows since the mirrors were redrawn. The schematics with an ideal follower (a voltage source from the plate to the dump node in a scratch copy of the core) stayed within 0.14 fC. The extracted mirrors with the same stand-in gave -0.32 to -0.04 fC, because their drawn logic is about 1.7 times slower than the schematic's. With the plate follower in place the pulses bench gave -1.27 to +0.89 fC and the dump node 40 to 69 mV off the plate at the turn-ons (signoff sim signoff/snap_pulse.toml pulses on the circuits of f73c5b4), so the follower's settling, not the switches, now sets q (Plate follower).

- **Kit buffer copy over-cancelling on the drawn mirrors.** The copy of the kit buffer's two stages, with high-Vt pull-ups of 0.64 um and twice 1 um, was to take out the buffer's stretch of en. Its weak pull-ups carried the drawn wiring and slowed most at ss_cold, so on the extracted mirrors the out switch closed 28 to 192 ps after the dump switch had closed on the other edge, counted from the buffer's input, and q followed at the current times that difference, -0.33 to +0.04 fC (scratch transients of one mirror with out and dump held at 0.85 V and en through the kit buffer and 10 fF, not committed). Every stage of the front end is now regular Vt. A is 2.5/1, and R1's pull-up is weak on purpose, 0.9 um in the source and 1.2 um in the sink, because A's threshold follows vdda while en swings to the digital supply. The buffer's own stretch of 14 to 24 ps at ss_cold is left in. With an ideal follower in a scratch copy of the core the pulses bench gives -0.094 to +0.084 fC (source) and -0.109 to +0.111 fC (sink) on the extracted mirrors and +0.028 to +0.078 fC and -0.043 to +0.078 fC on the schematics, the worst of the three classes at each point (signoff sim signoff/snap_pulse.toml pulses --corner tt,ss_cold,ff_hot, with and without --schematic, on a branch of these circuits that also had C1 at 0.84 pF, not kept, see below).
- **Wider high-Vt pull-up in the buffer copy, not kept.** R1 at 1 um and at 1.5 um held the schematics within 0.04 and 0.08 fC, but the extracted source reached -0.17 and -0.11 fC at ss_cold and 1.98 V and the extracted sink +0.17 fC at tt with 1.5 um (the same scratch transients). The high-Vt pull-ups slow far more at -40 C than the rest of the chain, and on the drawn wiring their slow edges delay the next stage further.
- **Regular-Vt R2 behind a high-Vt R1, not kept.** With A at 2.5/1, R2's pull-ups in regular Vt and R1 still high-Vt at 1 um, the schematics stayed within 0.04 fC, but the extracted source reached -0.18 fC at ss_cold and 1.62 V (the same scratch transients). R1's slow rise slowed R2's pull-down as well, and at ss_cold the NMOS lose more speed than the PMOS, so the rise of en fell behind its fall.
- **Source memory at ff_hot from a slow loop, not fixed.** The source memory reached -0.13 % at ff_hot and 1.62 V on the schematic and the extracted mirror alike (signoff sim signoff/snap_pulse.toml pulses --corner ff_hot on the circuits of 155ac27, an ideal follower in a scratch copy of the core). The cascode's drain follows the plate, M4's gate overlap and finite gain move amp and b with it, and with C1 at 1.8 pF the loop took about a microsecond to give that back, so a probe after seven pulses one way ran on another amp voltage than one after a single pulse. A 20/4 cascode instead of 10/2 gave -0.117 % (a scratch run on a patched copy). C1 at 0.84 pF kept 65 degrees of phase margin or more and held the memory within -0.016 to +0.050 % extracted with the ideal stand-in. With the plate follower in place, whose dump node is still 40 to 69 mV off the plate at the turn-ons, the faster loop takes more of that error into the probe, and the extracted source read +0.028 to +0.166 % against -0.030 to +0.046 % with C1 at 1.8 pF (signoff sim signoff/snap_pulse.toml pulses --corner tt,ss_cold,ff_hot on a branch with C1 at 0.84 pF and on 686fa91). C1 stays at 1.8 pF until the follower settles to its 2.5 mV.

## Trim mirror, second cut

- **2 % sigma of ratio mismatch.** The first cut ran its legs and copy devices in weak inversion. The reference legs and the source mirror are now long stacks in strong inversion (gm/Id 4 to 6), which gave 0.165 % sigma of the trim mirror's own sink-to-source ratio over 30 samples at tt.
- **Unsaturated weak-inversion self-cascode at 125 C.** Thin-oxide bottoms under low-Vt tops kept only 60 to 75 mV across the bottoms, and the output drifted by up to 3.3 %. The gain and ratio bottoms are thick-oxide, which leaves 0.17 to 0.3 V across them.
- **Junction leakage at 125 C against nanoampere units.** The kit's junctions leak about 0.1 nA per 3 um2 at 125 C (low-Vt twice that), about 1 % of a gain unit. Drain switches made each set bit leak into the sum and bent the gain steps. The gain bits switch the legs' gates, every structure scales per unit, and a 24-unit off dummy on the iref diode balances the legs' leakage at mid code.
- **Gain steps spread at ss and ff with device width.** The kit's corner threshold shift grows as 0.245 um / W, so small units move against the large fixed leg. Bit 0 is a one-unit device and every other bit is built from two-unit devices, which leaves the shift only on the steps that set bit 0.
- **Sink reference 0.15 % low near 0.95 V at 1.62 V and 125 C.** The narrow PMOS stack took most of the 0.67 V and left its top in triode. Wider 6.5 um fingers with a 40/2 top fixed it.
- **Ratio units without cascodes.** DIBL moved the sink output by 0.17 % with snk_ref when every unit was taken from it. The units have 4/0.5 low-Vt tops.
- **Output drift 0.49 % at gain code 0 (ff, 125 C), not fixed.** Every one of the 118 leg units leaks at 125 C whatever the code, and the dummy balances that only at mid code; stronger, weaker, regular-Vt and native tops, thin-oxide bottoms and drain switches were tried. At the mid codes the drift is 0.25 to 0.29 % against its 0.3 % share.

## Sample switch and comparator

- **168 kohm at 0.85 V.** A plain transmission gate with 0.42 um devices at ss_cold, 1.62 V, has both devices nearly off at mid-span. The devices are wide and low-Vt.
- **3.3 mV pedestal and 2.3 mV between the twins.** The stacked gate's input side dumped its charge on the plate. The plate-side gate is smaller and opens two inverter delays earlier.
- **Comparisons that never ran.** In ngspice's `.control`, `<` and `>` are redirections, so comparisons silently failed and wrote stray files, and `if` cannot compare strings. The bench uses `lt` and `gt` and a numeric sign loop.
- **17 to 19 mV left on a plate after a 0.4 V decision.** The floating first-stage tail recovered differently after each decision. The tail is pulled to vdda between strobes.
- **No decision at +-1 mV.** A first stage with a tail capacitor was tried and dropped.
- **Offset sigma near 2 mV.** Minimum-size latch devices set it. Longer precharge devices, 6/0.5 um release devices, 3/0.5 um latch PMOS, an 8 um latch tail and a longer first-stage tail brought it to about 0.45 mV.
- **0.85 mV left on the reference plate at ss_cold.** The input pair at L = 1 um. It is 2 um long.
- **Offset sigma near 0.5 mV in the first cut.** The input pair gave 0.43 mV, but the latch pfets, racing the release devices from the start of the strobe, added 0.17 mV each. The pull-up path now opens only through pfets gated by dn and dp, whose mismatch reaches the input divided by the first-stage gain of about 15.
- **Offset sigma of 0.3 mV out of reach at 0.3 pF.** The kit's nfet_01v8 threshold mismatch (3.36 mV um) and the hold capacitance of an off input device (1.55 to 1.65 fF/um2, deep depletion with the tail and drains at vdda) give at least 0.35 mV for a pair of 0.3 pF a side, before the latch adds anything. The input pair is sized at the capacitance limit.
- **Drains 0.8 V above vdda at the strobe.** The model hands 40 % of the forming channel charge to the drain, and each 176 um2 input device takes about 0.4 pC at the strobe (the plates dip 95 mV). The overshoot turns the off precharge pfets on backwards, so short ones (L = 0.15 um) added their threshold to the offset; they are 0.5 um long.
- **Latch stuck near 0.55 V at ss_cold.** With regular devices stacked under the gated pull-ups, both outputs sat at mid-rail for several nanoseconds after a small input, so inputs within 36 to 62 uV kept the previous decision. The cross-coupled pairs are low-Vt.
- **1 mV threshold shift after a large decision.** The node between a gated pull-up and its cross-coupled pfet stayed high after the winning side's decision and leaked away for tens of nanoseconds. Weak nfets gated by dn and dp empty it between strobes; a clocked reset did the same but cost 1.9 pJ of crowbar current.
- **0.067 LSB left on the plate after a 0.4 V decision at ss_cold.** The 1/0.5 um precharge pfets had not returned the drains to vdda at the read, and the pair's drain overlap held the difference on the plate. The precharge pfets are 6/0.5 um.
- **0.007 LSB left on the plate that no device explained.** At the default reltol of 1e-3 the plate kept a numerical step after a 0.4 V decision, with or without the sample switches. The comparator bench runs at reltol 1e-4, where the step is under 0.001 LSB.

- **Comparator bench voided by one mismatch sample.** Sample 17 has 1.18 mV of offset, so the 1 mV timing cases decided the wrong way, the crossing measure found nothing, and the whole run gave no offset either. The bench now finds the threshold first and times the decisions 1 mV about it, and it measures the crossing only once the read shows the decision.

## Converter

- **Decisions wrong at 1 to 2 mV inside the converter.** With ngspice's default reltol of 1e-3 and a 1 ns or 0.2 ns step limit, the latch regenerated from a difference smaller than the tolerance, and in-core decisions at +-1 and +-2 mV came out in either direction. A 20 ps reference run decided every case right. The converter's decks use reltol = 1e-4, which matched the reference within 0.01 LSB on every residue at a 2 ns step limit, at about 11 s a conversion.
- **Codes about 3 LSB high before trim.** That was the same wrong decision near a residue of -1.4 LSB, not an offset.
- **Gain 6 % high.** The first mirrors were scaled for 4.4 pF, and the plate measured 4.24 pF at tt. The trim mirror's scale diode was raised from 288 to 301 fingers.
- **Power bench voided.** Its check that both conversions finished used `>`, which ngspice's `.control` takes as a redirection, so the run ended in an error and printed no power. The check uses `gt`.

- **Trimmed offsets from 0.10 to 0.93 LSB over eight samples.** The ratio codes found sat two or three steps from what the DC mismatch asks. The mirrors' charge per pulse moved with the mismatch sample (source q from -0.76 to +1.92 fC and sink q from -2.87 to -0.08 fC over four samples at tt, against -0.03 and -0.61 fC nominal), which over the seven pulses of a conversion reaches about 0.6 LSB, and the ratio search at T129 takes it up. The carrier is the threshold mismatch between the output cascode M4 and its dummy M5, which share the amplifier output, so b steps at every hand-over. In a scratch copy of the mirror bench at tt (not committed), a 5 mV source in series with M4's gate moved q by 0.45 fC (source) and 0.95 fC (sink), while 5 mV on the replica precharge moved q by only 0.03 to 0.06 fC. The output cascodes, their dummies and the replica cascode are now four times the area (10/2 um PMOS, 8/2 um NMOS). Over four samples on the schematics the spread of q fell from 1.15 to 0.59 fC sigma (source) and from 0.59 to 0.33 fC (sink) (`signoff sim signoff/snap_pulse.toml mirror --corner tt --samples 4 --at pulses=1 --at vdd=1.8 --schematic`), and the trimmed offsets over the eight samples went from -0.11 to +0.56 LSB to 0.02 to 0.27 LSB on the schematics, and to -0.21 to +0.21 LSB with the three blocks extracted (`signoff sim signoff/snap_pulse.toml trim --corner tt --samples 8` at commit 27ad06e). An earlier estimate had asked for 64 times the area, because it took the whole of q's spread as the cascode's threshold step.
- **Source copy sigma over its budget after a redraw.** The enlarged cascodes renumbered the extracted devices of rccm_p, so every mismatch sample drew anew, and the source copy sigma went from 0.178 % to 0.321 % over the eight CI samples (0.281 % to 0.313 % over 30, `make mismatch`). The copy stacks did not change: their 5120 um2 give about 0.26 % at gm/Id 12, so the budget of 0.3 % leaves no margin for the draw. About 1.5 times the stack area at the same W/L would give it.
- **Source copy sigma, the amplifier's share.** The regulation amplifier's offset reaches the copy through the copy stack's output conductance, 0.042 % per mV of drain with 0.175 V across the stack (1 mV in series with each gate, schematic, tt, a scratch deck). The 4/4 um input pair and 2/8 um loads gave about 0.15 % of the 0.3 % budget, so 1.44 times the stack area alone (twelve 16 by 19.2 um units a stack) measured 0.348 % over the eight samples, with two samples' pairs drawing 6.0 and 9.7 mV. Both amplifiers' pairs (8/8 um) and loads (4/16 um) are now four times the area at the same W/L, which gave 0.228 % over eight samples and 0.212 % over 30 (the attempt records of source_copy_sigma). The source's memory at ff_hot and 1.98 V went from -1.53 to -2.14 % with it, about -0.25 points from the larger gates on the schematic.
- **Longer tracks after the spine channel moved.** The 19.2 um array rows pushed the spine channel from 170 to 202 um. The longer array tracks raised b from 173 to 224 fF and moved the source's q at ff_hot and 1.98 V from +0.46 to +1.02 fC. The small rows and the logic block moved up to the new channel and each array track starts at its first stripe, which brought b to 179 fF.
- **Larger cascode gates slow the hand-over.** With the fourfold cascodes alone the nominal q at tt moved from -0.03 to -0.49 fC (source) and from -0.61 to -0.73 fC (sink), and the memory from -0.19 to -1.32 % (source) and from -0.24 to -0.45 % (sink), on the schematics, because the larger gate was still precharging when the amplifier took it. In the source the second precharge switches (SRo2, SRd2) are now as wide as the rep switches, which gave -0.18 fC and -0.35 % at tt and +0.03 fC and -0.22 % at ss_cold in scratch decks. In the sink the same change brought q to +0.09 fC but the memory to -1.38 %, and twice the width gave -0.47 fC and -0.70 %, so the sink's switches were left as they were. Both mirrors still miss their q and memory rows.
- **Gain trim at the top of its range at ss_cold.** The mirrors' nominal current sat about 2 % low, so the trim found gain code 18 at tt and 30 of 31 at ss_cold, and with the fourfold cascodes the ss_cold search ran off the top (`signoff sim signoff/snap_pulse.toml static --corner ss_cold` at commit 27ad06e). The model bench ran off it too. The trim mirror's iref diode has 243 fingers instead of 250, which raises every output by about 2.8 %, and the trim now finds 15 at tt, 27 at ss_cold and 4 at ff_hot (the static and trim benches at commit 3119ae2).
- **Missing codes and DNL from the enable delays.** With the delay stages of both mirrors at L = 0.5 um, dl1 followed en by about 0.8 ns (schematics, tt), and the model bench gave 1 to 3 missing codes with q at its positive extracted value and a nominal DNL of 0.94 to 0.99 LSB. The delay stages are now at minimum length, so dl1 follows en by 0.25 ns (source) and 0.33 ns (sink). In scratch copies of the model bench the extracted charge per pulse at tt went from -1.28 to -0.45 fC (source) and from -1.55 to -0.94 fC (sink), the missing codes went to none at every corner, and the worst DNL went to 0.85, 1.10 and 1.34 LSB at tt, ss_cold and ff_hot. The mirror bench's memory got worse with it (-3.96 % for the source and -2.37 % for the sink at their worst corners, against -1.53 % and -1.73 %), and its single-pulse q stayed out of reach (source -0.10 to +0.78 fC, sink -1.30 to -0.80 fC). L = 0.3 um lay in between and still left a missing code at ss_cold.

## Model

- **Parameter file split at the letter r.** In Icarus 13 string literals, `"\r"` and `"\t"` are not escapes, so the reader counted the letter r as white space. It compares byte values.
- **vvp crashed before time zero.** A queue's `size()` in an automatic task crashes vvp 13, and Icarus lacks case on strings, associative arrays and `getc()`. The reader is a static task with if-chains, a fixed table of names and string indexing.
- **Extracted figures broken by ngspice's notes.** Gmin-stepping notes on stderr landed inside an echoed line. ngspice's stderr goes to its own file.
- **Memory train stalled at a 50 ps step.** With the drawn mirrors the extraction's train stalled at the fall of the 2-period pulse, so its step is held to 10 ps, as in the mirror bench.
- **Ramp too short and too sparse.** At 16 points per LSB a trimmed converter gave 15.99 points per code, which the measurement refuses, and at ff_hot one variant never reached an end code. The ramp runs at 20 points per LSB and reaches 4 LSB beyond both end transitions.
- **A string parameter does not reach an instance in Icarus.** A module that passes its own string parameter on to a child stops elaboration with "Unable to bind variable", and `-P` does not help. The sequencer testbench takes its parameter files as `-D` macros, and a bench with two models passes no `+model_params`, which would override both.

## Sequencer and bench include

- **Unknown outputs reported on known values.** The sequencer's scratch testbench used Icarus 13's `$isunknown` on a concatenation, which returned 1 for known values. We now reduce the vector with XOR and compare with `=== 1'bx`; on a single bit, as the RTL uses it, `$isunknown` is correct.
- **Yosys refused the pulse-length function.** Yosys 0.69 rejects `return` inside a function, so the function assigns to its own name.
- **Every code read 0 after a second analysis.** d_cosim starts Icarus once per ngspice process, and a second `tran`, an `op` before it, or a `reset` leaves the sequencer dead with its outputs at 0 and no error. So the trim tester cannot keep one ngspice process per trim and reset it between readings.
- **Plates floating at the operating point.** d_cosim holds every output at 0 before Icarus starts, so track is low at the operating point and the plates have no DC path but the switches' leakage. A behavioural stand-in without leakage gave a singular matrix and a transient start with the plates at 0 V. The real switches leak, and the bench's reset brings track high 2.4 ns into the run.
- **Stand-in mirrors gave no charge.** ngspice evaluated `limit()` in a B-source to 0 without a warning, so every conversion read 255. The stand-in uses `min(max(...))`.

## Tester back end

- **`stop at` refused.** ngspice's `stop at` gave "Syntax error parsing breakpoint specification" in pipe mode, so the first reading ran the whole transient. `stop when time > T`, in plain seconds, works.
- **Ratio search ran off its range in every mismatch sample.** The first back end kept one pipe-mode process per trim and ran conversion after conversion in one transient, stopping after each and changing the input and codes with `alter`. A code change moves the mirrors' references, and the regulation loops (0.1 MHz) had not settled 66 clocks later, so the ratio code seemed to do nothing. Each reading is now its own batch run of one conversion from its own operating point; the fixed seed in the header draws the same mismatch sample every time (two runs of sample 1 gave the same code and the same mirror currents to six digits).

- **Follower's tail read from another model bin outside signoff.** The tester's capital-folder test stopped with "Pclm is not positive" in the follower's three-finger tail, because the tester ran ngspice without the kit's init file and so without HSPICE mode, in which nf splits W into fingers for binning. signoff's own runs have that mode. The tester, the model's parameter extraction and the mirror-curve plot now copy the kit's spinit into their run folders when they run outside signoff, and the same conversion reads 143 at 0.9 V.

## Sequencer flow

- **Reset removal at the fast corner.** With a 0 ns earliest arrival on rst_n, the first repair after the clock tree left -0.45 ns of removal slack. The flow's hold repair at both corners fixed it with one delay buffer, so both corners are repaired.
- **Clean router report.** The detailed router's report is empty when the layout is clean, so an empty file cannot tell clean from not written. The count must also match the router's last count in its log.
- **Flow run inside its install.** `make -C $FLOW_HOME` put the flow's working folder inside the install, where two parallel runs would share one extraction file. The script runs the stock Makefile with `-f` from the run's own folder.

## Tests and sign-off

- **Failed tests counted several times.** With every test file in one process, tcltest's failure count runs on across the files, and the runner added it up after each file, so one failure was reported as two or three. The runner keeps the latest count.
- **Out-of-reach attempts as text.** The CI run of 624ae4e failed with "there is no file" on every out-of-reach row, because the installed signoff (1.6c) reads each attempt as a record file; the same text had passed at 8d128cf. Each attempt is now a short record under doc/attempts.
- **Planted circuit fault that ran a trim off its range.** With the source's replica cascode R4 at 0.42 um, the model bench under the fault lost codes at ff_hot and reached 2.3 LSB of INL at ss_cold, but there the trim of one charge variant ran off the top of its ratio range, so the bench exited with an error and the fault counted as no catch. At 1 um every corner finishes, and the missing codes (1 at ss_cold, 2 at ff_hot) catch it.

## Crossings

- **Held plate drifting 0.015 LSB in two clocks at ff, 125 C and 1.62 V.** When the input-side gate of the sample switch opened, its channel charge made the small node between the two gates jump 0.25 V above the plate (input at 1.25 V), and that node leaked back through the open plate-side gate, which is low-Vt and barely off at 1.62 V. A 0.6 pF MIM on the middle node holds the jump to 50 mV, and the comparator bench's charge left at that crossing fell from 0.015 to 0.0014 LSB.

## Plate follower

The follower must track the plate within 2.5 mV over 0.45 to 1.25 V at 1.62 V, carry 2.1 uA either way and settle the strobe's release, a 95 mV drop of both plates for one clock, within two clocks, on at most 4 uA. Scratch decks at tt, ss_cold and ff_hot with 60 fF on the output gave these figures.

- **Class-A output at 2.35 uA.** A folded cascode with a native input pair (0.8 uA tail) and an NMOS output against a 2.35 uA PMOS source tracked within 0.5 mV, but while it sourced 2.1 uA the output device ran on 0.25 uA and the phase margin fell to 0 to 11 degrees. The output source went to 2.8 uA and the tail to 0.3 uA.
- **Class-AB output with a floating control pair.** The translinear bias stacks set 0.7 to 1 uA in the output at tt, and the margin with a Miller capacitor on each output gate was 10 to 20 degrees (55 to 71 with the capacitors on the cascode sources). At ff_hot the low-Vt PMOS needs only 0.17 V to carry the output current, which left the output gate above the PMOS cascode and gave 12 mV of offset and 5 uA of supply. A regular-Vt output device needs 1.1 V at ss_cold and leaves no room for the bias stack at 1.62 V. We went back to class A.
- **Class-A output at 2.8 uA, as built.** Tracking, drive, supply and the loop's phase margin are met (signoff sim signoff/snap_pulse.toml follower and follower_loop on the circuits of f73c5b4), but the loop is too slow for the strobe. In the follower bench at tt and 1.62 V the dump node moves only 10 mV during the one-clock, 95 mV drop, because the 0.3 uA tail slews the Miller capacitor at about 2.5 mV/ns. It keeps falling for 7 ns after the release, because the first stage has integrated the drop, and then returns with the 28 ns time constant of the 5.7 MHz loop, so it is still about 20 mV off two clocks after the release (17 to 22 mV over the corners in the CI run of 451d8db), and 40 to 69 mV off at the turn-ons of the pulses bench. That puts 0.7 to 1.3 fC on each turn-on. A smaller capacitor raised the bandwidth but lost the phase margin while sourcing, and a faster bottom mirror made the loop ring. A follower that meets the row needs an output stage that does not spend most of the current budget standing still, or a strobe that kicks the plates less.
- **Converter runs off at ff with no clamp.** A first CI-equivalent run with the follower, stopped before its end, read code 1 as 10 and trimmed ff_hot to gain 0 and ratio 15, with 9 LSB of static error. Each conversion run started from an operating point that left the open DAC plate near vdda at ff (1.745 V at 27 C and 1.8 V). The follower took the dump node there, the source mirror left compliance, its loop railed, and it had not recovered when the first conversion began (code 133 at 0.85 V, against 128 with an ideal follower, in a scratch tester run at ff, 27 C, 1.8 V). The follower's clamp (N8) would hold the dump node inside the span. It is not built, so the converter bench starts both plates and the dump node at their source levels, as in a converter that has been tracking, and the same run then reads 128. The recovery bench starts from 1.5 and 0.2 V and still sees the missing clamp.
- **Trimmed offset 0.51 to 0.80 LSB.** With the follower in place the trim lands on ratio code 8 at every corner and leaves 0.51 to 0.80 LSB of offset (CI run of 451d8db), against 0.26 LSB with the gate-steered mirrors. The ratio scales the two currents, while the offset comes from the charge per turn-on that the unsettled dump node adds at each decision. Not fixed.
- **Ratio trim off its range in a mismatch sample.** In the same run sample 1 ran the ratio search off its low end and samples 2 and 6 ended at -4.30 and -1.39 LSB. The follower's offset over eight samples reaches 17.4 mV, sigma 6.9 mV (signoff sim signoff/snap_pulse.toml follower --corner tt --samples 8 on bf88b51), from its 2 um2 native input pair. How that offset reaches the ratio search is not isolated. Not fixed.

## Layout

- **Finger width taken as total width.** Magic's device generator reads `w` as the width of one finger, so passing the total width drew devices nf times too wide. The script passes the finger width.
- **Tap strips too narrow.** Substrate and well tap strips under 0.42 um broke the diffusion width rule. Every strip is at least 0.42 um wide.
- **Wells of the PMOS chains left untapped.** Magic's LVS counts an untapped n-well as an open. Each chain of PMOS legs has its own well tap between chains.
- **vssa in pieces.** Separate tap strips left vssa split in LVS. One continuous vssa bus in metal 1 ties every strip.
- **Commands shadowed by the script's procedures.** Procedures named `join` and `down` replaced Tcl's and Magic's own commands of those names. They were renamed.
- **`box values` printed no coordinates in batch mode.** The script places every device and wire at coordinates it computes from the block origin, and reads nothing back from Magic.
- **Latch-up tap distance in Magic's rules.** With tap columns only at the row ends, the middle of each 127 um row of L = 20 fingers in the sink mirror lay about 60 um from a tap, against 15 um. A tap strip on local interconnect under every row, joined to the tap columns, fixed it, and R2 was split about a tap column.
- **MIM capacitor clamped to 30 um a side.** The device generator drew a 30 x 30 um capacitor for `w 56 l 56` without a warning. Passing `wmax 56 lmax 56` draws the full size.
- **Wiring on the enable timing nets moved the sink's memory figure from -0.08 % to -8.8 % at tt.** Long parallel tracks and a shared spine bank loaded the minimum-size and delay inverters, mostly through coupling between complementary nets, and slowed the enable sequence by several nanoseconds. The delay chain is drawn as a strip with direct links and every spine lies beside its own vias, which brought the drawn sink within 0.5 to 0.8 points of the schematic (+0.44 % at tt, +0.72 % at ss_cold in scratch decks).
- **GDS deleted as an intermediate file.** make removed build/layout/CELL.gds after extraction while the cell was not in DRAWN, whose GDS files are kept by `.SECONDARY`. Every drawn cell is listed in DRAWN.
- **MIM capacitor in the source mirror.** The same 30 um clamp applies, so the source mirror's C1 is a 2 x 2 array of 28 um plates. The generator joins plates only within a column, so metal 4 bars join the columns. The extra perimeter adds 43 fF (0.7 %).
- **via3 without a cut.** A via3 painted at its 0.2 um cut size wrote no cut to the GDS, because Magic's contact types cover the cut and its enclosure (0.32 um for via3), and C1 floated in LVS. The contact is painted at full size.
- **Latch-up rules with a track band beside a row.** Magic's LU.2 and LU.3 failed where a row's track band sat between the row and its only tap. Each row has a tap strip on both sides.
- **Two n-wells 0.4 um apart.** Two PMOS rows with wells of their own broke nwell.2a and hvi.5. They share one well.
- **vdda shorted to out and en after the cascodes grew.** The fourfold cascodes at the end of the source's logic block made it 2 um wider, so its end reached 170.1 um, past the spine channel at 170 um, and Magic reported vdda shorted to out and en. The block starts 2 um further left (x = 120 um) and ends at 168.1 um, as before. With the spine channel at 202 um since the larger copy stacks, the block starts at x = 152 um and ends 2.9 um short of it (1.9 um before the delay stages went to minimum length).
- **Enable logic routed through the analog channel.** Routing the source mirror's logic nets through the spine channel like the analog nets (about 90 fF each) made dl1 about 30 ns late, which gave 8.8 fC per pulse and -2.2 % memory at tt, while DRC, LVS and the regulation row all passed. Only the transient mirror bench showed it. The logic is drawn as one block with cell-style local wiring, with M4 and M5 at its end so that go and gd never leave it (15 fF each instead of 58 fF). The drawn source still gives -0.35 fC at tt and -1.38 % memory at ff_hot against -0.09 fC and -0.36 % on the schematic, because even 2 to 20 fF slows the minimum-size inverters and the L = 0.5 um delay stages.
- **Native switches off-centre.** The device generator's cell was placed by the centre of the gate layers it looked for, which left out the native gate, so the native switches landed 0.155 um off. The shared generator now looks for native and thick-oxide gates too.
- **Native switches too near an n-well.** At 0.55 um from the logic's n-well they broke Magic's hvi.5 with nsd/psd.5 (0.825 um). They sit 0.85 um out.
- **MIM via stacks too near the plate.** The via stack of the new single C1 broke capm.11 and capm.2b_a, and its via3 with a 0.165 um pad broke m3.6 and via3.5. The plate moved away from the stack, and the via pads are 0.2 to 0.25 um.
- **Logic too slow after the redraw.** Every logic output of the source mirror ran a metal 2 line through the full height of its band, 4 to 9 fF on each net, which doubled the enable delay and gave +0.47 fC per pulse in a scratch deck. Shared tracks, with the two phases drawn side by side, brought the slowest net from 9.0 to 4.2 fF.
- **Edges coupling into the loop.** 0.35 fF from en to amp moved the charge per pulse by 0.34 fC, and 0.1 fF from a switch gate to b by 0.2 fC (scratch decks). A metal 2 strip over the rail and a vdda strip beside and under M4 shield them, and in the sink M4 ends the block so that no switch-gate track passes its gate.
- **out facing the last driver.** In the sink, 0.72 fF from a switch gate into out moved the charge per pulse at tt from 0.49 to 0.30 fC in a scratch deck. The switches are mirrored so that dump faces the driver.

- **en along the vdda rail.** In the source mirror en ran in metal 2 along the rail to the spine channel and carried 5.8 fF, 3.7 fF of it to vdda. The kit buffer that drives en stretches a pulse less into a larger load, so the drawn source saw no stretch at ss_cold and 1.62 V where its schematic saw 24 ps, and every drawn pulse came out that much shorter (scratch transients of one mirror). en now takes its own spine over the first column to the top edge and carries 2.4 fF, and the stretch is 14 ps.
- **Switch gates coupled unevenly to d in the sink.** With BO between the two columns of xd's NOR, so lay beside xd for 1.34 fF, and only the out gates' tracks crossed d's riser. At zero current the drawn sink left 0.057 fC per pulse on the plate against 0.002 fC on its schematic, and a single coupling of a switch gate moves that by up to 0.8 fC per fF (scratch transients of one mirror with each coupling removed in turn). The NOR comes before the out drivers, and the dump gates' tracks run on past d's riser, which leaves 0.011 fC.
