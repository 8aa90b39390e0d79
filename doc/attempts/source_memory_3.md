# source_memory, attempt 3

Output cascode, dummy cascode and replica cascode at four times the area (10/2 um), to halve the spread of the charge per pulse over mismatch, with the second precharge switches (SRo2, SRd2) as wide as the rep switches so that the larger gates precharge before the amplifier takes them.

Measured, drawn and extracted: -1.53 to +0.63 % over the corners at 1.62 and 1.98 V, against 0.1 %. On the schematic at tt, the larger cascodes alone gave -1.32 % and the wider switches brought it to -0.35 %.

Run: `signoff sim signoff/snap_pulse.toml mirror` at commit 6868a6a, and scratch copies of the mirror bench's pulse transients on the schematic.
