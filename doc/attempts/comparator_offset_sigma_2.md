# comparator_offset_sigma, attempt 2

The input pair grew to 88/2 um, which puts each input at the 0.3 pF budget of input capacitance, and the pull-up path opens only through pfets gated by the first-stage outputs, so that the latch pfets' mismatch reaches the input divided by the first-stage gain of about 15.

Measured: 0.448 mV over 30 samples at tt, against 0.3 mV. This is the comparator in every later run.

Run: `signoff sim signoff/snap_pulse.toml comparator --corner tt --samples 30`, and the row in the CI run of commit 8d128cf.
