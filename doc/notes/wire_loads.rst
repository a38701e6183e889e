Estimated wire loads on the schematic blocks
============================================

The routes between blocks are booked as plain capacitors to VSS in
spice/wigeon_analog.spice, under the heading "Estimated routes between
blocks", once for each net on its driver's side. They stay there once the
blocks are drawn, because each block's extraction holds only its own wires
and the macro's routes between blocks are not drawn. A block that is still
a schematic carries its inner nets' loads under its own heading "Estimated
wire loads", and a drawn block carries none, because its extracted netlist
brings them.

The estimate comes from a floorplan of about 450 um by 350 um, with the power
cell on the RF edge so that its RF ports and supply straps are part of the
drawn cell, and the bias blocks in a column beside it, ordered bias_ref,
bias_dac, rep_buf, trim_cmp and cas_div from the logic towards the cell. A
signal route of 1 um of metal 2 is taken at 0.1 fF per um (area and both
fringes over field), which is rounded up from the kit's capacitance tables.
The route loads are listed below, with the inner nets' loads that the
schematic blocks carried.

.. list-table::
   :header-rows: 1

   * - Net
     - Block
     - Route
     - Load
   * - VB
     - rep_buf
     - 150 um to the cell's gate feed resistors
     - 15 fF
   * - X
     - rep_buf
     - 200 um between the DAC mirror, the replica and the follower
     - 20 fF
   * - VCAS
     - cas_div
     - 200 um of 2 um to the common-gate gates
     - 30 fF
   * - ICOPY
     - bias_dac
     - 150 um to trim_cmp
     - 15 fF
   * - D4 to D0, EN
     - bias_dac
     - 300 um each from the trim logic
     - 30 fF each
   * - CMP
     - trim_cmp
     - 300 um to the trim logic
     - 30 fF
   * - ITRIM
     - trim_cmp
     - pad and 300 um from the tester pin
     - 60 fF
   * - IREF
     - bias_ref
     - 100 um to the DAC's diode
     - 10 fF
   * - inner nets
     - every block
     - within the block
     - 3 to 10 fF

The loads are small against the decoupling on VB (8 pF), X (15 pF) and VCAS
(30 pF), the values now drawn from the schematics. They matter most for the comparator's sense node and the logic
routes, whose edges they slow.
