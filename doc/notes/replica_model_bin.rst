A replica model-bin error that came from the deck, not the kit
==============================================================

The first bias loop used the plan's 1:100 replica, one repeating unit of two
3 um fingers (w = 6 um, nf = 2), against common-source halves of 100 fingers
(w = 300 um, nf = 100), and the cell ran about 18 % hotter than the replica
predicted. A scratch deck of single devices then showed w = 6 um, nf = 2
weaker than w = 12 um, nf = 4, and the replica was doubled to four fingers
(1:50) to move it into the cell's model bin.

Cause: that scratch deck was run by hand without signoff's start-up file,
whose ngbehavior=hsa makes ngspice choose SKY130's model bin per finger. By
hand the bin follows the total width, so a two-finger device falls in a
narrower bin than the cell. Its figures are withdrawn. Run through
`signoff sim` at tt (scratch deck of single devices at the cell's bias, Vgs
0.73 V, Vbs 0.65 V, Vds 0.78 V), the three sizes carry the same current
density to 0.1 %.

.. list-table::
   :header-rows: 1

   * - Device
     - Current density
   * - w = 6 um, nf = 2 (replica)
     - 40.21 uA/um
   * - w = 12 um, nf = 4
     - 40.21 uA/um
   * - w = 300 um, nf = 100 (one half)
     - 40.18 uA/um

Fix: the replica is again one repeating unit (D S D about a shared source),
with a 200 kOhm body resistor of 50 units of the cell's and a common-gate
device of 1/100 of the halves. The DAC mirror gives four times its sink
current into X (180 uA at code 14). With it the trim bench at tt gave 16.8 to
18.3 mA on ten samples at codes 15 to 17, and 17.2 mA at code 14 before trim
(schematic). Every scratch deck now runs through `signoff sim`.
