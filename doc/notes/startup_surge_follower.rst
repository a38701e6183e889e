Power-up surge at ff_hot and ff_cold
====================================

With the weak-inversion reference in place, the startup bench at ff_hot gave
a peak cell current of 22.4 mA with VDD up first, against the project's
bound of 21.24 mA (startup bench, ff_hot, code 14, schematic). The final
current there is 19.8 mA, up from 17.1 mA, because the reference no longer
falls with high resistors.

Cause: while VPA ramps, VCAS is still low, the replica's cascode is starved
and the DAC charges X towards 2.0 V. The follower then lifts VB to 0.98 V
(final 0.65 V), and the cell carries the excess as VPA comes up. The
overshoot lasts until the loop pulls X back down, at the speed that the
capacitor on X allows.

Fix: the attempts are recorded one a file in doc/notes/startup_surge. A VPA
detector on the clamp release changed nothing, and narrowing the follower
to 4 um and then 3 um left 21.243 mA at ff_cold on the extracted cell. The
fourth attempt lowered the capacitor on X from 30 pF to 22 pF, which gave a
worst peak of 20.68 mA at ff_cold with a least phase margin of 71.2 deg.

The output balun retuned for saturated power (note on the saturated power
short at ss_hot, section 2) has more winding resistance in its primary.
With the 30 pF capacitor still on X it gave 21.221 mA at ff_cold (startup
bench, extracted), so the balun alone would have met the row by 19 uA. The
22 pF capacitor is kept for its larger margin.

The capacitor on X has since gone to 15 pF, for the surge at the trimmed
code after the trim chain's rework (note on the power-up surge at the
trimmed code).
