# source_copy_sigma, attempt 1

The reference and copy stacks grew from ten to twelve series units of 16 um by 19.2 um (each device W = 192 um, L = 19.2 um), which gives 7373 um2 a stack, 1.44 times the area at the same W/L of 5. The 19.2 um fingers stay in the kit's model bin that the 16 um fingers used, which ends at L = 20.2 um. The array has six rows of two four-finger devices in a pattern that is its own point mirror, with two units of each stack in every row and three in every column. The wider rows moved the spine channel from 170 to 202 um, so the logic block no longer comes near it.

Before the change we simulated the source copy's sensitivity to a 1 mV source in series with each gate, on the schematic at tt with an ideal 1.7 uA reference (a scratch deck, not committed):

| Device | Copy error per mV |
|---|---|
| M1a, M2a (upper stack devices) | 0.44 % |
| M1b, M2b (lower stack devices) | 0.73 % |
| M7, M8 (thick-oxide input pair) | 0.042 % |
| M9, M10 (PMOS loads) | 0.022 % |
| M3, M4, tail and bias | under 0.001 % |

The amplifier's offset reaches the copy through the output conductance of the copy stack, which runs with only 0.175 V across it. With the kit's threshold mismatch (10.89 mV um for the low-Vt PMOS, 8.2 mV um for the 5 V NMOS), the stacks give 0.26 % and the amplifier 0.15 % (0.12 % from the pair, 0.08 % from the loads), 0.30 % in all. This agrees with the 0.313 % of the 30-sample record. With 1.44 times the stack area the estimate is 0.22 % for the stacks and 0.26 % in all. Leakage moves the mean only, because the mirror's off current at tt is 1.2 pA (source_off_na) in every sample.

Measured, drawn and extracted: 0.348 % over the eight samples at tt, against 0.3 %. The new layout changed the order of the extracted devices, so every sample drew anew. We reran each sample's deck with the threshold shifts of one group set back to zero (scratch copies, not committed). In this draw the stacks gave 0.208 % rms and the amplifier 0.238 % rms, because the input pair drew 6.0 and 9.7 mV of offset in two of the eight samples (2.1 and 3.4 sigma). All other devices together moved the copy by at most 0.005 %.

Run: `signoff sim signoff/snap_pulse.toml mirror --corner tt --samples 8 --at pulses=0` at commit 9c00990.
