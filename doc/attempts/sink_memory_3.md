# sink_memory, attempt 3

Output cascode, dummy cascode and replica cascode at four times the area (8/2 um), to halve the spread of the charge per pulse over mismatch. Wider second precharge switches were tried on the schematic and left out.

Measured, drawn and extracted: -1.73 to -0.17 % over the corners at 1.62 and 1.98 V, against 0.1 %. On the schematic at tt the larger cascodes gave -0.45 %, switches four times as wide -1.38 % and twice as wide -0.70 %.

Run: `signoff sim signoff/snap_pulse.toml mirror` at commit 6868a6a, and scratch copies of the mirror bench's pulse transients on the schematic.
