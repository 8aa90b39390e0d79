# source_charge_error, attempt 1

First drawn source mirror, with its enable logic routed through the analog spine channel like the analog nets (about 90 fF a net).

Measured, extracted: -8.8 fC at tt, against 0.15 fC, while the schematic gave -0.09 fC. dl1 came about 30 ns late.

Record: the mirror bench at tt on the first drawn source, kept in the design failure notes (Layout).
