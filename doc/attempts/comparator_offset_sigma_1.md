# comparator_offset_sigma, attempt 1

First cut: a 60/2 um input pair, with the latch pfets pulling up from the start of the strobe and racing the release devices.

Measured: about 0.45 mV of offset sigma over ten mismatch samples at tt, against 0.3 mV. The input pair gave 0.43 mV of it, and each latch pfet added about 0.17 mV.

Record: the comparator bench over ten mismatch samples on the first cut's schematic, kept in the design failure notes (Sample switch and comparator).
