Stacked pull-down of the reference start-up reaches 5 V
=======================================================

The first weak pull-down of the start-up node sb was eight nfet_01v8
(w = 0.42, l = 16) in series with their gates on VDD. The trim search with
ITRIM open then gave 4.92 V at tt and 5.11 V at ff_hot across a 1.8 V
device, against 1.98 V allowed. The worst pair was an inner node of the
stack to ground, for about 0.1 us while VDD passed 1.2 V (trim_open bench,
all five corners, schematic).

Cause: the inner nodes of the stack are held only by n+ junctions, which
clamp them below VSS and not above, and by devices that are still off
during the ramp. In the search deck's transient one of them ran to 5.1 V.
Whether such an excursion is physical was not settled, because the fix
removes the nodes.

Fix: the pull-down (xms5) mirrors half the current of a single weak pfet
(xms1) through an nfet diode (xms4), so no node of the start-up lacks a
path to a rail. The same bench then gave 1.92 to 1.95 V at the five
corners, with the worst pair inside trim_cmp.
