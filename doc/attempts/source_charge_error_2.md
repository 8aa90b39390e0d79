# source_charge_error, attempt 2

Enable logic and gate switches drawn as one block with cell-style local wiring (2 to 20 fF a net), then the output cascode and its dummy moved to the end of that block, so that go and gd carry 15 fF instead of 58 fF.

Measured, extracted: -0.59 fC at tt with the logic block, then -0.35 fC at tt and +0.63 fC at ff_hot with the cascodes moved, against 0.15 fC. The turn-on sequence still runs about 1.5 ns late at ff_hot.

Runs: `signoff sim signoff/snap_pulse.toml mirror`, and the CI run of commit 8d128cf (-0.41 to +0.75 fC over the corners at 1.62 and 1.98 V).
