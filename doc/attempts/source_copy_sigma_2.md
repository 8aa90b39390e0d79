# source_copy_sigma, attempt 2

The stacks stay as in attempt 1. The input pairs of the regulation and replica amplifiers grew from 4/4 to 8/8 um and their PMOS loads from 2/8 to 4/16 um, four times the area at the same W/L. In attempt 1 their offset gave as large a share of the copy error as the stacks. With the kit's coefficients and the sensitivities of attempt 1, the pair now gives 0.06 %, the loads 0.04 % and the stacks 0.22 %, 0.23 % in all.

The pair and load rows keep their ABBA order between dummies. In attempt 1 the wider array rows had moved the spine channel from 170 to 202 um, and the longer tracks raised the extracted capacitance of b from 173 to 224 fF and of the dummy drain from 36 to 47 fF. The small rows and the logic block now end about as close to the channel as before, and every array track starts at its first stripe, which brings b to 179 fF and the dummy drain to 38 fF. The block grew from 37238 to 48318 um2.

Measured, drawn and extracted, at tt with 27 C:

| Figure | Samples | Before | Now | Limit |
|---|---|---|---|---|
| source_copy_pct sigma | 8 | 0.321 % | 0.228 % | 0.3 % |
| source_copy_pct sigma | 30 | 0.313 % | 0.212 % | |
| sink_copy_pct sigma | 8 | 0.189 % | 0.189 % | 0.3 % |
| ratio_pct sigma | 8 | 0.424 % | 0.367 % | 0.5 % |
| ratio_pct sigma | 30 | 0.383 % | 0.323 % | |

With each group's threshold shifts set back to zero in turn (scratch copies of the eight samples' decks), this draw splits into 0.207 % rms from the stacks and 0.059 % rms from the amplifiers.

The source loop's phase margin fell by about 3 degrees at every corner (tt 88.4 to 85.4, ss_cold 88.8 to 86.2, ff_hot 88.1 to 84.9), and the regulation moved by less than 0.001 %. The sink's figures did not change. The source's charge per pulse and memory moved as follows, before and now:

| Corner, supply | source_q_fc | source_memory_pct |
|---|---|---|
| tt, 1.62 V | -0.31 to -0.33 | +0.58 to +0.32 |
| tt, 1.98 V | +0.19 to +0.10 | +0.02 to -0.36 |
| ss_cold, 1.62 V | -0.44 to -0.27 | +0.55 to +0.13 |
| ss_cold, 1.98 V | +0.12 to +0.11 | +0.63 to +0.38 |
| ff_hot, 1.62 V | +0.18 to +0.06 | -1.32 to -1.93 |
| ff_hot, 1.98 V | +0.46 to +0.31 | -1.53 to -2.14 |

The worst q fell from 0.46 to 0.33 fC, but the worst memory grew from -1.53 to -2.14 % at ff_hot. At ff_hot and 1.98 V the larger stacks alone gave -1.41 % against -1.26 % on the schematic, and the larger amplifier devices added -0.10 points. On the extracted block, the original 4/4 um pair gave -1.88 % and +0.54 fC, a 6/6 um pair -2.00 % and +0.42 fC, and the 8/8 um pair -2.14 % and +0.31 fC. We kept the 8/8 um pair for the margin of the copy row.

Run: `signoff sim signoff/snap_pulse.toml mirror --corner tt --samples 8 --at pulses=0` and the same with `--samples 30`, `signoff sim signoff/snap_pulse.toml mirror_loop --corner C` and `signoff sim signoff/snap_pulse.toml mirror --corner C --samples 0` for each corner, at commit 8ae331a. The figures before are those of 3f51276 from the same commands, except the sample rows, which come from the CI run of 624ae4e and the record Mirror mismatch over 30 samples. The pair variants ran with `--at vdd=1.98` on scratch copies. The trim, static and model benches were not rerun.
