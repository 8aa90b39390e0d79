# source_memory, attempt 2

Full-size replica cascode equal to the output cascode, the incoming gate precharged from the replica loop, and the switch phases ordered so that the amplifier output is never shorted to the rail.

Measured on the schematic: -0.11 to -0.40 % over the corners at 1.62 and 1.98 V, against 0.1 %. Drawn and extracted: -1.41 to +0.44 %, because the wiring slows the enable chain's small inverters.

Runs: `signoff sim signoff/snap_pulse.toml mirror --schematic --at vdd=1.62,1.98`, and the CI run of commit 8d128cf for the drawn source.
