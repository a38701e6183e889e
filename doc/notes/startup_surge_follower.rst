Power-up surge at ff_hot after the reference change
===================================================

With the weak-inversion reference in place, the startup bench at ff_hot gave
a peak cell current of 22.4 mA with VDD up first, against the project's
bound of 21.24 mA (startup bench, ff_hot, code 14, schematic). The final
current there is 19.8 mA, up from 17.1 mA, because the reference no longer
falls with high resistors. The loop bench gave only 0.13 V of headroom of X
above its floor at ff_hot.

Cause: while VPA ramps, VCAS is still low, the replica's cascode is starved
and the DAC charges X towards 2.0 V. The follower then lifts VB to 0.98 V
(final 0.65 V), and the cell carries the excess as VPA comes up.

A VPA detector in series with the clamp release of rep_buf (4/11 of VPA on an
nfet_g5v0d10v5 gate) was tried first. It released near 1.6 V of VPA at
ff_hot and left the peak at 22.4 mA, and a threshold high enough to help
would have held the cell off at ss_cold with VPA at 3.0 V, so it was
dropped.

Second attempt: the follower is narrowed from w = 10 um, l = 0.5 um (two
fingers) to w = 4 um, l = 0.5 um. Its larger gate-source voltage raises X above its floor
at every corner and holds VB lower while X runs up. The startup bench then
gave peaks of 20.9 mA at ff_hot and 21.1 mA at ff_cold, and the loop bench a
least headroom of 0.24 V (ff_hot) and a least room below VPA less 0.5 V of
0.46 V (ss_cold), with a phase margin of 78 deg or more (schematic, trimmed
code at each corner).

On the extracted cell, with out_damp and the retuned output balun, the same
follower gave 21.33 mA at ff_hot (signoff run, extracted). Third attempt:
the follower narrowed to w = 3 um, which gave 20.84 mA at ff_hot but
21.243 mA at ff_cold, 3 uA over the bound, with 0.28 V of headroom at ff_hot
and 0.40 V below VPA less 0.5 V at ss_cold (startup and loop benches,
extracted). The row stays open at ff_cold. The overshoot is about 20 % of the
final current for about a microsecond, and the next step would be to hold
the loop until VCAS has settled rather than to narrow the follower further.

With the output balun retuned for saturated power (Saturated power short at
ss_hot, section 2), whose primary has more winding resistance, the startup
bench gave a peak of 21.221 mA at ff_cold, against 21.243 mA with the earlier
balun, and 20.84 mA at ff_hot (extracted). The row is met at the five
corners, with 19 uA to spare at ff_cold.
