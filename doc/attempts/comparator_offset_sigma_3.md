# comparator_offset_sigma, attempt 3

A 176/2 um input pair, twice the area of attempt 2, in a scratch copy of the schematic (not committed).

Measured: 0.30 mV over 30 samples at tt, but 0.59 pF of input capacitance against the 0.3 pF budget, so it was not kept.

Analysis: the kit's nfet_01v8 threshold mismatch (3.36 mV um) and the hold capacitance of an off input device (1.55 to 1.65 fF/um2) give at least 0.35 mV for a pair of 0.3 pF a side before the latch adds anything. The row cannot be met inside the input capacitance budget.
