# sink_charge_error, attempt 1

Sink with the dummy drain held by a diode to vdda.

Measured: about -1 fC at 1.98 V, against 0.15 fC, because the dummy drain moved with the supply and the copy drain settled to a different level in each state. The first cut before it, with the current steered between the output and a dummy cascode, had given -0.21 fC at ff_hot and 1.98 V.

Record: the mirror bench on the schematic, kept in the design failure notes (Current mirrors).
