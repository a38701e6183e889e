Trimmed cell current off target, and the comparator at ss
=========================================================

With ICOPY at a quarter of the X output, the trim at tt gave cell currents of
18.2 to 19.9 mA on ten mismatch samples, although the tester asks for 18 mA
(trim bench, tt, schematic). ICOPY was raised to 2.1 units of the sink
current, which gave 17.3 to 19.1 mA at tt. The trim then ended at code 31
with SAT raised at ss_hot and ss_cold, with the cell at 34 to 36 mA at
ss_cold (trim bench, schematic).

Cause: the cell carries about 52.8 times the replica current instead of 50,
because its drains and bodies sit slightly apart from the replica's. At ss,
the sense node of trim_cmp rose only to 0.59 V before the cascode cut off,
below the 0.63 V threshold of the first inverter, so CMP never fell and the
search kept every bit.

Fix: the first inverter has a low-threshold nfet and a long pfet (threshold
0.52 V at ss, 0.44 V at ff), and the tester mirror is four times wider. The
lower threshold trips the comparator about 1.5 % below balance, which
offsets most of the cell's excess, so ICOPY went back to two units. The
reference resistor was lengthened by 3 % so that a nominal part needs code
14. The trim bench then gave 17.4 to 18.4 mA at tt, 16.0 to 17.0 mA at
ss_hot, 16.2 to 17.5 mA at ss_cold, 18.4 to 19.9 mA at ff_hot and 18.9 to
20.0 mA at ff_cold. The codes run from 0 at ss_cold to 31 at ff_hot, so
some samples at those two corners raise SAT although their current is in
range. The reference spreads by a factor of 2.0 over process and resistor
corners, against 1.79 in the plan, and the DAC range is left open.

The offset was later taken out. The tester mirror is cascoded so that it
copies exactly at the trip, and ICOPY's ratio carries the cell's excess
instead (note on the trim chain aimed at the cell current).
