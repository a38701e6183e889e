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

The cell holds two segments on the same drains. The common-source p-wells
are stripes in the order C D A B R B A D C from left to right, so that every
half has its centroid at the replica R. A stripe's column is 46 um wide, set
by the pitch of the common-gate row, and the replica's is 14 um. The halves
and their nets are listed below.

.. list-table::
   :header-rows: 1

   * - Half
     - Segment
     - Gate
     - Body
     - Drain
     - Output
     - Cascode gate
     - Column centres (um)
   * - A
     - first
     - INP
     - BP
     - dp
     - OUTP
     - VCAS
     - 115, 267
   * - B
     - first
     - INN
     - BN
     - dn
     - OUTN
     - VCAS
     - 161, 221
   * - C
     - second
     - INP2
     - BP2
     - dp2
     - OUTP
     - VCAS2
     - 23, 359
   * - D
     - second
     - INN2
     - BN2
     - dn2
     - OUTN
     - VCAS2
     - 69, 313
   * - R
     - replica
     - VB
     - BR
     - dr
     - X
     - VCAS
     - 191

Each stripe of a half holds 50 fingers of 3 um at L = 0.18 um, D S D ... D,
with one dummy finger at each end. The two stripes of a half are joined in
metal, and LVS merges them into the schematic's w = 300, nf = 100 device.
The replica stripe holds one repeating unit of one segment (D S D) and a
dummy at each end, so it biases both segments.

The common-gate devices lie in a row above the wells, one block of 50
fingers of 8 um over each stripe and two fingers over the replica, with
sources S D S ... S. Each common-source drain is carried straight up to
the source bus below its common-gate block on a metal 3 neck 8 um wide, so
the drain nets are short. In the common-gate blocks each strip's metal 2
covers only its own strip and half (drains the upper half, sources the lower)
and meets a bus outside the row, the source bus below and the drain bus
above. A second neck takes each drain bus up to its output track. Where the
neck of an OUTN column passes under the OUTP track it is 3 um wide, to keep
the coupling between the outputs down (section 9). The rows are placed as
listed below, from the bottom of the cell.

.. list-table::
   :header-rows: 1

   * - Band (um from the bottom)
     - Contents
   * - 0 to 6
     - VSS bus on metal 3 and metal 4 over the substrate ring
   * - 7 to 17.5
     - tracks VPA, INP, INN, INP2, INN2 and VB on metal 4
   * - 19.7 to 30.8
     - common-source stripes in their wells
   * - 32.2 to 66.5
     - tracks BP, BN, BR, dr, BP2, BN2, dp, dn, dp2, dn2, VCAS and VCAS2, with
       the body resistors at the right end
   * - 67.7 to 81.5
     - common-gate row in HVI, with its source bus below and drain bus above
   * - 82.2 to 98
     - tracks OUTP and OUTN, each 6 um wide, and X

Each metal 4 track runs from the first to the last shape that lands on it,
so no track is longer than its nets need. The gate feed resistors
(5.73 um by 6.3 um) sit at the right end of the INP and INN tracks, the
damping resistors (1.41 um by 16.8 um, 4 kOhm) at the right end of the output
tracks, and a metal 3 riser takes VPA from the bottom track to the damping
resistors. The body resistors of the four halves and the replica's 50 in
series lie in one row at the right of the middle band. The output tracks and
the VSS bus carry the drain current of both segments and are sized for it
(section 5). The other tracks are 0.6 um to 1.5 um wide to keep the drain
nets' capacitance down. The outputs and VSS are labelled at the replica's
column, so the halves on either side share the current of these straps
equally. Every other port and the inner net dr are labelled at the left end
of their own metal 4 track. The cell measures 444.3 um by 100.1 um
(44,452 um2).

2 Wells and guard rings
-----------------------

Every common-source stripe has its own deep n-well. From the devices
outwards each stripe has:

* a p+ tap ring on the stripe's own body (BP, BN, BP2, BN2 or BR), 0.4 um
  from the diffusion at the sides, 1.3 um below it (room for the gate bar) and
  0.9 um above it (room for the dummy gate contacts),
* an n-well ring 2 um wide with an n+ tap ring, on VPA for the halves and on
  X for the replica,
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
drawing. The second segment is drawn exactly as the first, and the extracted
junctions of xm3p, xm3n, xd3p, xd3n, xm4p and xm4n equal the entries that
they copy from the first segment, which were therefore kept.

4 Extracted wiring capacitance
------------------------------

Magic extracts capacitance only. The pex check of ``signoff run
signoff/pa_core.toml`` reports 3,052 fF of wiring capacitance in all
(commit 164d9d7). The signal nets carry the amounts listed below (extracted
netlist).

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - dp, dn
     - 319, 320
     - 117 and 107 to VSS, 90 to OUTP or OUTN, 52 to VCAS, 15 between them
   * - dp2, dn2
     - 325, 321
     - 113 and 112 to VSS, 90 to OUTP or OUTN, 54 and 56 to VCAS2, 19 between
       them
   * - OUTP, OUTN
     - 376, 380
     - 90 to each of their two drain nets, 84 and 90 to VSS, 40 and 39 to each
       cascode gate, 30 between them
   * - VCAS, VCAS2
     - 267, 281
     - 62 and 69 to VSS, 52 to 56 to each of their own drain nets, 14 between
       them
   * - INP, INN
     - 110, 99
     - 48 and 43 to VSS, 15 to the body
   * - INP2, INN2
     - 115, 97
     - 55 and 47 to VSS, 15 to the body

The coupling between a common-gate drain and its source lies between the
alternating metal 1 and local interconnect strips of the fingers. It comes
with any multi-finger drawing and sets the core's stability (section 8). It
is 89.9 fF from dp and from dp2 to OUTP and 89.7 fF from dn and from dn2 to
OUTN, the same in both segments and the same as in the one-segment drawing,
so each segment's neutralisation pair is sized for it.

5 Strap resistance and current density
--------------------------------------

The extracted cell carries no wire resistance, so the resistance of its
high-current paths is estimated by tools/straps.py from the drawn GDS and the
layout script's floorplan (``python3 tools/straps.py`` after ``make
layout``). The tool counts the contacts and vias of every strip and bus in the
GDS and measures the metal that carries the current. A contact or via array
counts as its cuts in parallel. A strap that carries the whole current counts
its squares, and a strap that is fed or tapped evenly along its length counts
the mean resistance to its taps. The shared VSS bus and output tracks are
taken with the current of every column that conducts in the mode. The kit's
figures that the tool uses are listed below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Sheet or cut resistance
     - Electromigration limit at 90 C, average and RMS
     - The same at 105 C
   * - licon on n+ diffusion
     - 185 Ohm a cut
     - none given
     - not judged
   * - li
     - 12.8 Ohm/sq
     - none given
     - not judged
   * - mcon
     - 9.3 Ohm a cut
     - 0.36 mA a cut
     - 0.204 mA a cut
   * - via
     - 4.5 Ohm a cut
     - 0.29 mA a cut
     - 0.164 mA a cut
   * - via2, via3
     - 3.41 Ohm a cut
     - 0.48 mA a cut
     - 0.271 mA a cut
   * - met1, met2
     - 0.125 Ohm/sq
     - 2.8 and 6.1 mA/um
     - 1.58 and 3.45 mA/um
   * - met3, met4
     - 0.047 Ohm/sq
     - 6.8 and 14.9 mA/um
     - 3.84 and 8.42 mA/um

The resistances are the typical values of the extract section of the kit's
Magic technology file for sky130A. The limits are the DCCURRENTDENSITY and
ACCURRENTDENSITY entries of the LAYER sections of the kit's technology LEF for
sky130_fd_sc_hd (nominal corner), which the kit states at a junction
temperature of 90 C only. They are scaled to 105 C by Black's law with an
activation energy of 0.9 eV and a current exponent of 2, which gives 0.565 of
the 90 C figures, and the RMS limits are scaled by the same factor. Both
constants are inputs of the tool.

The currents are estimates for saturation at 105 C, taken for each drain
(OUTP or OUTN). With one segment on (standard mode) a drain carries 20 mA DC,
35 mA RMS and 65 mA peak, and with both on (high-power mode) 40 mA DC, 70 mA
RMS and 130 mA peak. They are not measured figures, and the tool takes them
as inputs (``--standard`` and ``--high``) so that bench results can replace
them. Every half carries the same current in both modes, so only the VSS bus
and the output tracks see more in the high-power mode.

5.1 Path resistance
~~~~~~~~~~~~~~~~~~~

The resistance of every path of a half, its two columns in parallel, is
listed below (tools/straps.py on the GDS of commit 164d9d7). B and D differ
from A and C only in their output necks and in where they meet the shared
straps.

.. list-table::
   :header-rows: 1

   * - Path (Ohm)
     - A
     - B
     - C
     - D
   * - CS source strips (licon, li, mcon, metal 1, via)
     - 0.542
     - 0.542
     - 0.542
     - 0.542
   * - CS source plate and strap down to the VSS bus (via2, metal 3)
     - 0.024
     - 0.024
     - 0.024
     - 0.024
   * - CS drain strips
     - 0.521
     - 0.521
     - 0.521
     - 0.521
   * - CS drain plate and metal 3 neck up to the CG source bus
     - 0.116
     - 0.116
     - 0.116
     - 0.116
   * - CG source bus and strips
     - 0.219
     - 0.219
     - 0.219
     - 0.219
   * - CG drain strips and bus
     - 0.217
     - 0.217
     - 0.217
     - 0.217
   * - Output neck, from the drain bus to the output track
     - 0.014
     - 0.079
     - 0.014
     - 0.079
   * - VSS bus to its label, standard mode
     - 0.208
     - 0.118
     -
     -
   * - VSS bus to its label, high-power mode
     - 0.505
     - 0.235
     - 0.776
     - 0.685
   * - Output track to the OUTP or OUTN label, standard mode
     - 0.298
     - 0.118
     -
     -
   * - Output track to the OUTP or OUTN label, high-power mode
     - 0.595
     - 0.235
     - 0.956
     - 0.595

The contacts set most of it. A common-source strip of 3 um has eight licon
cuts of 185 Ohm, which give 23.1 of its 27.1 Ohm, and a common-gate strip of
8 um has 23 cuts, which give 8.0 of its 10.5 Ohm. The shared straps take the
current of the other halves too, so a half's share is its drop at the label
divided by its own current, and it grows in the high-power mode.

The sum that lies in series with each half's drain current is listed below,
with the halves of a drain in parallel at its pin. The level above places
these sums in series with OUTP and OUTN as the cell's estimated wire
resistance. This gives the loss and the DC drop of the straps, but not the
degeneration that their source-side part (about 0.77 Ohm in A in the standard
mode) gives the common-source halves. The VSS bus carries the currents of both
halves of a segment, whose fundamentals cancel there, so its share is an upper
bound for the signal.

.. list-table::
   :header-rows: 1

   * - Mode
     - A
     - B
     - C
     - D
     - At OUTP
     - At OUTN
     - Drop at the peak current
   * - Standard
     - 2.16 Ohm
     - 1.95 Ohm
     -
     -
     - 2.16 Ohm
     - 1.95 Ohm
     - 140 mV at 65 mA
   * - High-power
     - 2.75 Ohm
     - 2.19 Ohm
     - 3.38 Ohm
     - 3.00 Ohm
     - 1.52 Ohm
     - 1.26 Ohm
     - 197 mV at 130 mA

5.2 Current density
~~~~~~~~~~~~~~~~~~~

The DC and RMS current density of every strap at saturation at 105 C is
listed below against the rule at 105 C (tools/straps.py on the GDS of commit
164d9d7). A strip carries the current of its two fingers, and each side of a
bus half of its column's current, shared between metal 2 and metal 3 by their
conductance. The VSS bus carries the sum of the halves' RMS currents, an upper
bound, shared equally between its two layers. Cuts are judged on their
average current alone, which is the only limit the kit gives for them.

.. list-table::
   :header-rows: 1

   * - Strap
     - Layer
     - Width or cuts
     - DC, RMS (mA)
     - DC, RMS density
     - Use of the rule
   * - CS and CG strips
     - met1, met2
     - 0.32 um
     - 0.40, 0.70
     - 1.25, 2.19 mA/um
     - 79 %
   * - CS strips
     - via, mcon
     - 4 and 8 a strip
     - 0.40, 0.70
     - 0.100 and 0.050 mA a cut
     - 61 %, 25 %
   * - CG strips
     - via, mcon
     - 12 and 22 a strip
     - 0.40, 0.70
     - 0.033 and 0.018 mA a cut
     - 20 %, 9 %
   * - CS source strap
     - met3
     - 22.96 um
     - 10, 17.5
     - 0.44, 0.76 mA/um
     - 11 %
   * - CS drain neck, output neck
     - met3
     - 8 um
     - 10, 17.5
     - 1.25, 2.19 mA/um
     - 33 %
   * - Output neck of an OUTN column under OUTP
     - met3
     - 3 um
     - 10, 17.5
     - 3.33, 5.83 mA/um
     - 87 %
   * - CG source bus
     - met3, met2
     - 2 um
     - 3.63 and 1.37, 6.36 and 2.39
     - 1.82 and 0.68, 3.18 and 1.20 mA/um
     - 47 %, 43 %
   * - CG drain bus
     - met3, met2
     - 2.5 um
     - 3.63 and 1.37, 6.36 and 2.39
     - 1.45 and 0.55, 2.54 and 0.96 mA/um
     - 38 %, 35 %
   * - Plates and buses
     - via2, via3
     - 285 to 649 cuts
     - 10, 17.5
     - 0.015 to 0.035 mA a cut
     - 6 % to 13 %
   * - VSS bus, standard mode
     - met3, met4
     - 6 um
     - 10, 17.5 each
     - 1.67, 2.92 mA/um
     - 43 %
   * - VSS bus, high-power mode
     - met3, met4
     - 6 um
     - 20, 35 each
     - 3.33, 5.83 mA/um
     - 87 %
   * - Output tracks, standard mode
     - met4
     - 6 um
     - 10, 17.5
     - 1.67, 2.92 mA/um
     - 43 %
   * - Output tracks, high-power mode
     - met4
     - 6 um
     - 20, 35
     - 3.33, 5.83 mA/um
     - 87 %

Every strap meets the rule in both modes. The worst are the output tracks,
the VSS bus in the high-power mode and the narrowed necks, at 87 % of the
DC limit. The tool exits non-zero when a strap exceeds the rule.

5.3 What the straps cost
~~~~~~~~~~~~~~~~~~~~~~~~

The sweep bench at ss_hot was run on the final circuit with the estimated
strap resistance in and with it set to 1 mOhm (scratch copy of
wigeon_analog, extracted, commit ea7f9b0 with the circuit of the sign-off
run). The straps cost 0.40 dB of Psat, 2.8 points of PAE and 0.49 dB of
small-signal gain.

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot
     - Straps out
     - Straps in
   * - Psat
     - 14.59 dBm
     - 14.19 dBm
   * - PAE at saturation
     - 28.7 %
     - 25.9 %
   * - Small-signal gain
     - 17.83 dB
     - 17.34 dB

No strap exceeds the electromigration rule (section 5.2), so none was
widened; most of the resistance lies in the contacts of the strips
(section 5.1). The note on the standard mode's Psat budget
weighs the straps against the off segment and the load switch.

6 Sign-off
----------

``signoff run signoff/pa_core.toml --only drc,lvs`` passes DRC (the kit's
KLayout deck on one thread, and Magic's full rules) and LVS (73 devices and
21 ports) at commit 164d9d7. The configuration judges the first segment's
current in iq_core (locked) and the second segment's in iq_core2 (a row of
the project's own with the same limits, corners and samples). The core bench
powers the cell up twice at the same replica current, first with the second
segment held off (INP2 and INN2 on VSS, VCAS2 on cas_div's VOFF) and then with
both on (INP2 joined to INP, INN2 to INN, VCAS2 to VCAS). It prints the first
current as iq_ma and the rise as iq2_ma. The figures so far are listed below
(signoff sim, core bench, commit 164d9d7). The whole configuration was then
run on the two-segment cell at commit c48cf7d, with the gate feed resistors
back at 400 Ohm (note on the second segment, section 5): DRC clean, LVS with
73 devices and 21 ports, iq_core 17.80 to 20.41 mA and iq_core2 17.83 to
20.11 mA over fifty samples, and the planted fault caught (SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Corner, samples
     - Netlist
     - iq_ma
     - iq2_ma
   * - tt, nominal
     - schematic
     - 18.60 mA
     - 18.55 mA
   * - tt, nominal
     - extracted
     - 18.58 mA
     - 18.53 mA
   * - tt, samples 1 and 2
     - extracted
     - 18.83, 17.82 mA
     - 18.75, 17.78 mA
   * - ss_hot, samples 1 and 2
     - extracted
     - 19.03, 18.01 mA
     - 18.94, 17.94 mA

The planted fault tests/faults/dummy_diffusion_on_vss.patch straps the outer
dummy diffusions of the left A well to the source metal. Applied to a copy of
the project, it makes LVS fail with 11 nfet_01v8 in the layout against 10 in
the schematic.

7 DRC and LVS failures met
--------------------------

The failures found while drawing the one-segment cell are listed below,
each with its cause and fix. The two-segment drawing passed DRC and LVS at
its first run.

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

8 Amplifier on the extracted cell
---------------------------------

signoff/wigeon_pa.toml gives pa_core its layout, so the amplifier's benches
simulate the extracted cell. The figures below compare it with the
schematic, with the trim code found by each run (signoff sim, samples 0).
They come from the one-segment drawing. The amplifier's figures on the
two-segment cell are in the datasheet and in the notes on the second
segment and on the standard mode's Psat budget.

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

9 Design failures met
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

**Outputs coupled through the necks.** On the first drawing of the
two-segment floorplan, whose output necks were 8 um wide all the way to their
tracks, signoff extract gave 41.2 fF between OUTP and OUTN, against 18 fF in
the one-segment cell. Cause: the necks of the four OUTN columns ran under the
6 um OUTP track, and the tracks are longer. Fix: each neck narrows to 3 um
under the other output's track, which gave 30.1 fF (signoff extract, commit
df29834). A gap of 4 um between the tracks instead of 2 um gave 24.8 fF but
added 2 to 3 fF from each output to VSS and 2 um to the cell's height, and was not
kept.

**Ground bus and output tracks over the electromigration rule.** In the
one-segment drawing (commit 699284d) the outputs and VSS were labelled at the
left end of the cell, the output tracks were 3 um of metal 4 and the VSS bus
5 um of metal 3. At saturation in the standard mode the VSS bus carried both
halves' 40 mA DC next to its label, 8 mA/um against 6.8 mA/um at 90 C and
3.84 mA/um at 105 C, and each output track 20 mA DC, or 6.7 mA/um (by hand
from the drawing's dimensions, with the currents of section 5). The
high-power mode doubles both. Fix: output tracks 6 um wide, the VSS bus 6 um
wide on metal 3 and metal 4, and the outputs and VSS labelled at the
replica's column, so that each side of a shared strap carries half of its
current (section 5.2).
