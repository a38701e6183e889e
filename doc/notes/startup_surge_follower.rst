Power-up surge at ff_hot and ff_cold
====================================

With the weak-inversion reference in place, the startup bench at ff_hot gave
a peak cell current of 22.4 mA with VDD up first, against the project's
bound of 21.24 mA (startup bench, ff_hot, code 14, schematic). The final
current there is 19.8 mA, up from 17.1 mA, because the reference no longer
falls with high resistors.

Cause: while VPA ramps, VCAS is still low, the replica's cascode is starved
and the DAC charges X towards 2.0 V. The follower then lifts VB to 0.98 V
(final 0.65 V), and the cell carries the excess as VPA comes up.

Three attempts are recorded one a file in doc/notes/startup_surge, and the
row startup_surge names them as out of reach. The best is the third, the
follower at w = 3 um, which leaves 21.243 mA at ff_cold on the extracted
cell, 3 uA over the bound.
