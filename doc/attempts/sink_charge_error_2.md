# sink_charge_error, attempt 2

The dummy drain clamped by a diode to vssa fed from a current source, which holds it between 0.83 and 1.08 V.

Measured on the schematic: -0.19 to -0.82 fC over the corners at 1.62 and 1.98 V, with fit residuals as large, against 0.15 fC. Drawn and extracted: -1.06 to -1.53 fC.

Runs: `signoff sim signoff/snap_pulse.toml mirror --schematic --at vdd=1.62,1.98`, and the CI run of commit 8d128cf for the drawn sink.
