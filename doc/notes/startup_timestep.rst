Start-up transient stops with a time step too small
===================================================

Power-up transients of the analog blocks at tt (VPA to 3.3 V and VDD to
1.8 V in 2 us, code 14 on D4 to D0) stopped with "Timestep too small" between
0.15 us and 19 us, at a point that moved with every solver option. KLU named
the kit's pw2dn well diode of a power-cell half as the failing instance, and
the trim search later stopped at its first clock edge on the npn of a half
(scratch decks of the design runs, schematic, tt).

Cause: each isolated p-well carried both the kit's pw2dn diode and the
npn_05v5, whose base-collector junction is the same p-well to deep n-well
junction. With both on the wells, no solver setting ran every deck. With the
npn alone, the power-up at tt gave the same cell current (17.94 mA) with the
default solver, with gear, and with KLU and gear.

Fix: the wells keep the npn only, and its base-collector junction stands for
the well junction. Benches of the whole circuit run with gear integration and
the default sparse solver, because KLU stopped the trim search at its first
clock edge while plain gear completed it.

2 Power-up of the two-segment cell with KLU
-------------------------------------------

The loop, start-up, ibias and sparam decks ran with KLU and gear until the
second segment was added. On the extracted cell with two segments their
power-up stopped advancing near 8 us, with the step shrinking towards the
minimum, while the same decks with the default sparse solver and gear ran to
the end (scratch runs of those decks through ``signoff sim``, tt,
extracted, before commit 2390650).

Cause: not found. The stall came with KLU alone, at a point where the
cell's current had settled, and the default solver ran through it with the
same options.

Fix: every deck of the whole circuit now runs with gear and the default
sparse solver, as section 1 already held for the trim search. The figures of
those benches moved by no more than their own changes of circuit.
