# sink_memory, attempt 2

Full-size replica cascode equal to the output cascode, the incoming gate precharged from the replica loop, the switch phases ordered, and the replica amplifier's tail halved.

Measured on the schematic: -0.08 to -0.50 % over the corners at 1.62 and 1.98 V, against 0.1 %. Drawn and extracted: -0.59 to +0.74 %.

Runs: `signoff sim signoff/snap_pulse.toml mirror --schematic --at vdd=1.62,1.98`, and the CI run of commit 8d128cf for the drawn sink.
