Layout of the power cell
========================

pa_core is drawn by layout/pa_core.py with gdstk and written to
build/gds/pa_core.gds by ``make layout``. The GDS is not kept in the
repository. The script draws only this cell: its rows, wells, taps,
resistors and the metal between them, on the layers and rules of the kit's
KLayout and Magic technology files. A plot of the drawn cell is in
doc/plots/pa_core_layout.png (``make layout-png``).

1 Floorplan
-----------

The common-source p-wells are stripes in the order A B R B A from left to
right, so that the two halves share a centroid and the replica R sits at it.
A is the INP half and B the INN half. Each A or B stripe holds 50 fingers of
3 um at L = 0.18 um, D S D ... D, with one dummy finger at each end. The two
stripes of a half are joined in metal, and LVS merges them into the
schematic's w = 300, nf = 100 device. The replica stripe holds one repeating
unit of the cell (D S D) and a dummy at each end.

The common-gate devices lie in a row above the wells, one block of 50
fingers of 8 um over each A or B stripe and two fingers over the replica,
with sources S D S ... S. Each common-source drain is carried straight up to
the source bus below its common-gate block on a metal 3 neck 8 um wide, so
the drain nets are short. In the common-gate blocks each strip's metal 2
covers only its own strip and half (drains the upper half, sources the lower)
and meets a bus outside the row, the source bus below and the drain bus
above. The rows are placed as listed below, from the bottom of the cell.

.. list-table::
   :header-rows: 1

   * - Band (um from the bottom)
     - Contents
   * - 0 to 5
     - VSS bus on metal 3 over the substrate ring
   * - 6 to 14.3
     - tracks VPA, INP, INN and VB on metal 4
   * - 16.5 to 28
     - common-source stripes in their wells
   * - 29 to 56.8
     - tracks BP, BN, BR, dr, dp, dn and VCAS, with the body resistors at
       the right end
   * - 58 to 71.8
     - common-gate row in HVI, with its source bus below and drain bus above
   * - 72.5 to 82.3
     - tracks OUTP, OUTN and X

The gate feed resistors (5.73 um by 6.3 um) sit at the right end of the gate
tracks, the damping resistors (1.41 um by 16.8 um, 4 kOhm) at the right end of the
output tracks, and a metal 3 riser takes VPA from the bottom track to the
damping resistors. The body resistors of the halves and the replica's 50 in
series lie in one row at the right of the middle band. Only the output
tracks carry drain current and are 3 um wide. The others are 0.6 um to
1.5 um wide to keep the drain nets' capacitance down. Every port and the
inner nets dp, dn and dr are labelled on their metal 4 track (VSS on the
metal 3 bus). The cell measures 258.3 um by 84.4 um (21,790 um2).

2 Wells and guard rings
-----------------------

Every common-source stripe has its own deep n-well. From the devices
outwards each stripe has:

* a p+ tap ring on the stripe's own body (BP, BN or BR), 0.4 um from the
  diffusion at the sides, 1.3 um below it (room for the gate bar) and 0.9 um
  above it (room for the dummy gate contacts),
* an n-well ring 2 um wide with an n+ tap ring, on VPA for A and B and on X
  for the replica,
* the deep n-well, 1.5 um beyond the n-well hole and 0.5 um inside the ring's
  outer edge.

Deep n-wells of neighbouring stripes are at least 10.8 um apart (the rule is
6.3 um). The dummy gates and the outer dummy diffusions are tied in local
interconnect to the p+ ring of their own well, never to VSS. The cell is
surrounded by a p+ substrate ring on VSS with metal 1 all round. Substrate
strips run between the columns, and a substrate strip lies above each
common-gate block so that no n+ diffusion is more than 15 um from a p+ tap.

3 Schematic from the drawing
----------------------------

The junctions in spice/pa_core.spice are taken from the drawn strips (0.29 um
wide, 0.87 um2 and 6.58 um around at 3 um, 2.32 um2 and 16.58 um at 8 um).
Ports, widths, lengths, finger totals and resistor values are unchanged. The
entries that changed are listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Drawn
   * - xm1p, xm1n (ad, pd)
     - 44.37 um2, 335.58 um (51 drain strips)
     - 45.24 um2, 342.16 um (52 drain strips, 26 in each stripe)
   * - xd1p, xd1n
     - w = 6, nf = 2, as = 1.74, ps = 13.16
     - w = 12, nf = 4, as = 3.48, ps = 26.32 (two dummies in each of two wells)
   * - xm2p, xm2n (as, ps)
     - 118.32 um2, 845.58 um (51 source strips)
     - 120.64 um2, 862.16 um (52 source strips, 26 in each block)

The replica's devices and the emitter areas in spice/pa_wells.spice (43.5 um2
of source strips a half, 0.87 um2 in the replica) already matched the
drawing.

4 Extracted wiring capacitance
------------------------------

Magic extracts capacitance only. The pex check of ``signoff run
signoff/pa_core.toml`` reports 1,532 fF of wiring capacitance in all. The
signal nets carry the amounts listed below (extracted netlist).

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - dp, dn
     - 301, 302
     - 109 to VSS, 90 to OUTP or OUTN, 57 to VCAS
   * - OUTP, OUTN
     - 185, 193
     - 90 to dp or dn, 40 to VCAS, 38 to VSS, 18 between them
   * - VCAS
     - 259
     - 64 to VSS, 57 to each drain net, 40 to each output
   * - INP, INN
     - 92, 86
     - 40 to VSS, 15 to the body

The coupling between a common-gate drain and its source lies between the
alternating metal 1 and local interconnect strips of the fingers. It comes
with any multi-finger drawing and sets the core's stability (section 7).

5 Sign-off
----------

``signoff run signoff/pa_core.toml`` passes DRC (the kit's KLayout deck on one
thread, and Magic's full rules), LVS (65 devices and 12 ports), and the
iq_core row at every corner with ten samples. The planted fault
tests/faults/dummy_diffusion_on_vss.patch straps the outer dummy diffusions
of the left A well to the source metal, and LVS catches it.

6 DRC and LVS failures met
--------------------------

The failures found while drawing are listed below, each with its cause and
fix.

.. list-table::
   :header-rows: 1

   * - Seen
     - Cause
     - Fix
   * - m2.3ab, met2.3b, m3.3cd, met3.3d, m3.2 at the middle of every row
     - the drain and source plates were split by 0.14 um, but plates wider
       than 3 um need 0.28 um on metal 2 and 0.4 um on metal 3
     - split of 0.28 um on metal 2 and 0.4 um on metal 3
   * - licon.8 at the ends of the common-source gate bars
     - a contact centred on a 0.18 um gate at the end of the bar had 0.005 um
       of poly beyond it
     - bar contacts placed between the gates
   * - LU.2 on the common-gate blocks
     - the middle of each 40 um block was more than 15 um from a p+ tap
     - a substrate strip above each block, joined to the strips between
       the columns
   * - LVS, VB lacking one nfet_01v8 gate
     - the replica's bar had only end contacts, and those had been dropped
       for licon.8, so its gates floated
     - the same fix as licon.8, which leaves one contact between the
       replica's two gates
   * - via.5a and via.5a - via.4a on every finger
     - metal 1 strips 0.26 um wide left 0.055 um each side of a via 1, and
       the rule needs 0.085 um on two adjacent sides
     - metal 1 strips 0.32 um wide
   * - licon.2, ct.2, mcon.2 and psdm.1 where the new substrate strips met
       the strips between the columns
     - contact arrays of the two strips overlapped, and one strip's implant
       ended 0.375 um from the next
     - the strips above the blocks end at the edges of the column strips

7 Amplifier on the extracted cell
---------------------------------

signoff/wigeon_pa.toml gives pa_core its layout, so the amplifier's benches
simulate the extracted cell. The figures below compare it with the
schematic, with the trim code found by each run (signoff sim, samples 0).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Schematic
     - Extracted
   * - core, tt
     - iq_ma
     - 18.64 mA
     - 18.62 mA
   * - trim, tt
     - trim code, iq_ma, iq_pretrim_ma
     - 15, 17.54 mA, 17.15 mA
     - 15, 17.52 mA, 17.13 mA
   * - sweep, ss_hot
     - psat_dbm, pae_sat_pct
     - 14.40 dBm, 30.6 %
     - 14.34 dBm, 30.1 %
   * - sweep, tt
     - psat_dbm, pae_sat_pct
     - 17.10 dBm, 41.5 %
     - 17.16 dBm, 40.8 %
   * - sparam, ff_hot
     - k_min (core), k_amp_min
     - 1.12, 4.07
     - -0.28 at 10 GHz, 2.84

These runs came before out_damp, the retuned output balun and the 4 kOhm
damping resistors, so they show the effect of extraction alone. The
quiescent current moves by less than 0.2 % and the saturated power by less
than 0.1 dB. The core's Rollett factor does not hold, as described
below.

8 Design failures met
---------------------

**Saturated power short at ss_hot.** With the first drawing, which carried
every track 3 um wide and the full width of each stripe from row to row, the
sweep at ss_hot gave 13.99 dBm and 27.7 % PAE (sweep bench, ss_hot,
extracted, trim code 21), below the 14 dBm limit. The drain nets then had
430 fF of wiring each and the outputs 250 fF. Cause: the wiring loads the
low-impedance drain nodes and detunes the output balun. Fix: narrow tracks
where no drain current flows and 8 um necks between the rows, which gave
14.26 dBm and 30.2 % in the same bench, and the common-gate bus arrangement
of section 1, which gave 14.34 dBm and 30.1 %.

**Core Rollett factor below 1 at 10 GHz.** With the narrow tracks and necks
but metal 2 and 3 plates over the whole common-gate rows, the sparam bench
gave a least core K of -0.78 at 10 GHz at ff_hot (extracted), against 1.12
on the schematic. Removing only the drain-to-source capacitance of the
common-gate blocks (138 fF a side) from that netlist restored 1.15. Scaled
to 40 %, 20 % and 10 % of its value, it gave 0.49, 0.998 and 1.08 (scratch
netlists through signoff sim, sparam, ff_hot). The common-gate buses of
section 1 brought the coupling to 90 fF
and K to -0.28 at ff_hot (extracted). The other corners gave -0.56 (tt),
-0.52 (ss_hot), -0.88 (ss_cold) and -0.71 (ff_cold), all at 10 GHz and in
the differential mode, while the amplifier with its baluns stayed above 2.8.
Metal 1 over only each strip's own half would bring the coupling to 40 fF,
which is still above the 28 fF or less that K of 1 needs, and leaves half
of each strip's current on local interconnect. The row therefore needs a
change in the circuit, which the note on the core Rollett factor describes
(neutralisation and common-mode damping in the block out_damp).
Scratch schematics with 90 fF added from each common-gate drain to its
source (signoff sim, sparam, ff_hot, schematic) show where it does not lie.
The added capacitance alone gave K = -0.25 at 8.7 GHz. A 50 Ohm resistor in
series with the gates of each common-gate half made it worse (-0.34 at
2.3 GHz, and 0.10 for the amplifier with its baluns), and damping resistors
of 1 kOhm in place of 2 kOhm left it at -0.05.
