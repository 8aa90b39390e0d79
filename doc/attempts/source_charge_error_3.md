# source_charge_error, attempt 3

Output cascode, dummy cascode and replica cascode at four times the area (10/2 um), with the second precharge switches as wide as the rep switches.

Measured, drawn and extracted: -0.44 to +0.46 fC over the corners at 1.62 and 1.98 V, against 0.15 fC. The spread over mismatch halved on the schematic (1.15 to 0.59 fC sigma over four samples at tt), which brought the trimmed offsets of the eight mismatch samples within -0.24 to +0.34 LSB.

Runs: `signoff sim signoff/snap_pulse.toml mirror` at commit 6868a6a; `signoff sim signoff/snap_pulse.toml mirror --corner tt --samples 4 --at pulses=1 --at vdd=1.8 --schematic`.
