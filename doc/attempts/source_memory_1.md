# source_memory, attempt 1

The copy stacks were made saturated (second design review, M1 and M5) while the cascode gates were still parked at the rail and handed to the amplifier at each edge.

Measured: about 3 % of change over seven pulses in one direction at tt, against 0.1 %. Each edge dumped about 14 fC into the amplifier output. A quarter-size replica precharge was tried next and sat 45 mV off the amplifier output, because its single finger fell into another model bin.

Record: the mirror bench at tt on the schematic, kept in the design failure notes (Current mirrors).
