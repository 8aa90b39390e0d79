# sink_charge_error, attempt 3

Output cascode, dummy cascode and replica cascode at four times the area (8/2 um). On the schematic, second precharge switches four times as wide brought q to +0.09 fC at tt, but the memory to -1.38 %, so they were left out.

Measured, drawn and extracted: -1.38 to -1.19 fC over the corners at 1.62 and 1.98 V, against 0.15 fC. The spread over mismatch fell from 0.59 to 0.33 fC sigma over four samples at tt on the schematic.

Runs: `signoff sim signoff/snap_pulse.toml mirror` at commit 6868a6a; scratch copies of the mirror bench's pulse transients on the schematic.
