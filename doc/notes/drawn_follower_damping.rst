Drawn follower and damping blocks
=================================

The replica follower rep_buf and the two damping blocks out_damp and in_damp
are drawn by layout/rep_buf.py, layout/out_damp.py and layout/in_damp.py with
the devices of layout/kit.py. ``make layout`` writes build/gds/NAME.gds, and
``make extract`` extracts each block with Magic. The amplifier's
configuration gives every one of them its layout, so the amplifier's benches
simulate the three extracted netlists beside the extracted power cell. Each
block has a configuration of its own (signoff/NAME.toml, the five corners of
the drawn blocks) with one row on that block alone.

The block figures below come from ``signoff run signoff/NAME.toml`` at commit
6d9841b (extracted) and from ``signoff sim signoff/NAME.toml NAME
--schematic`` at the same commit (schematic). Every block passes DRC, LVS and
its row there (SIGNOFF PASS).

1 rep_buf
---------

1.1 Floorplan
~~~~~~~~~~~~~

The two capacitors fill the block. The 8 pF capacitor on VB (64 um square)
lies at the bottom and the 15 pF capacitor on X (86.6 um square) above it,
both with their bottom plates on VSS in one metal 3 plate. The five
thick-oxide devices lie in one row inside a p+ substrate ring on VSS, under
the VB capacitor, and are wired in metal 1 and metal 2 only. Sources and
drains rise to metal 2 buses above the row and the gates drop to buses below
it. The pull-up xmpu (0.42 um by 20 um) sits in its own n-well on VPA, tapped
at both ends of its long gate. The 5.5 kOhm sink lies just outside the ring
on its left. No device is matched to another, so the row is ordered for
short buses.

The ports face the power cell on the right. X and VB leave on metal 4 tabs of
their own capacitors' top plates, VPA and VDD on metal 2, and VSS is the
metal 3 plate under both capacitors. The block measures 86.9 um by 153.9 um
(rep_buf.area_um2 = 13,369 um2). The ring and devices take 44.9 um by
16.9 um (759 um2) and the sink about 12 um2, so placing them under the VB
capacitor saves about 770 um2, or 6 % of the block, that they would add
beside it.

1.2 Level shift
~~~~~~~~~~~~~~~

The bench benches/blocks/rep_buf.sp holds X at 1.86 V, the level where the
replica loop holds it at ff_hot (loop bench), and prints X less VB at the
follower's operating point. The row rep_buf_shift holds it between 1.10 V and
1.65 V, the levels at which X would meet its floor at ff_hot or its top
(VPA less 0.5 V) at ss_cold in the loop bench. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
     - Follower current
   * - tt
     - 1.307 V
     - 1.307 V
     - 93 uA
   * - ss_hot
     - 1.330 V
     - 1.330 V
     - 77 uA
   * - ss_cold
     - 1.390 V
     - 1.390 V
     - 98 uA
   * - ff_cold
     - 1.279 V
     - 1.279 V
     - 114 uA
   * - ff_hot
     - 1.216 V
     - 1.216 V
     - 89 uA

The extraction adds only capacitance, so the operating point does not move.
The loop bench at ss_cold with the three blocks extracted gave x_top_v of
0.308 V and 0.259 V in high-power mode (signoff sim, commit 9f9014f), which
sets the upper limit.

2 out_damp
----------

2.1 Floorplan
~~~~~~~~~~~~~

The block is drawn as two mirror images about its axis, the OUTP half on the
left and the OUTN half on the right, so both outputs see the same capacitors
and the same wiring. Each half holds its 0.5 pF damping capacitor next to the
axis and, outside it, a column of its two 90 fF neutralisation capacitors,
the first segment's below and the second's above. The capacitors of one half
are listed below.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Top plate (metal 4)
     - Bottom plate (metal 3)
     - Place
   * - xcnp, xcnn
     - OUTP, OUTN
     - dn, dp
     - lower neutralisation capacitor
   * - xcnp2, xcnn2
     - OUTP, OUTN
     - dn2, dp2
     - upper neutralisation capacitor
   * - xccp, xccn
     - OUTP, OUTN
     - cm
     - damping capacitor next to the axis

Every capacitor of a half shares the output's top plate, joined in metal 4
across the gaps. The damping capacitors share one cm plate, which also spans
the gap between them, and the two 100 Ohm resistors lie under that gap on
either side of the axis. Their upper heads rise to the cm plate and their
lower heads run down to the substrate strip on VSS along the bottom edge.
All ports leave at the bottom edge, towards the power cell's output tracks,
with OUTP and OUTN on metal 4, the drain nets on metal 3 and VSS on metal 1.
The block measures 68.7 um by 20.6 um (out_damp.area_um2 = 1,414 um2).
The resistors widen the gap between the damping capacitors from the 2 um
that the plates need to 14.5 um, about 260 um2, where a row of their own
below the capacitors would take about 7 um across the block, about 480 um2.
The plate over them therefore saves about 220 um2 (estimated from the
drawing's dimensions).

The resistors are drawn 0.51 um long, against 0.5 um in the schematic
before. Magic's DRC refused the body at 0.50 and 0.505 um (P+ poly.1a, width
below 0.35 um, reported as a sliver across the body) and passed it at
0.51 um. The kit's KLayout deck did not object. The schematic now holds
l = 0.51 um, which raises each resistor by about 1 %. The amplifier's rows
below were run with that change.

2.2 Neutralisation
~~~~~~~~~~~~~~~~~~

The bench benches/blocks/out_damp.sp drives OUTP at 1 GHz with every other
port held and reads the capacitance from OUTP to dn. The row
out_damp_neutral holds it against the core's coupling from OUTP to dp in the
extracted power cell (89.89 fF, the note on the power cell's layout,
section 4), which the bench holds as a constant, because it does not
simulate the cell. The limits are 0.85 and 1.25. The figures are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (ratio, fF)
     - Extracted (ratio, fF)
   * - tt
     - 1.014, 91.1
     - 1.060, 95.3
   * - ss_hot
     - 1.162, 104.5
     - 1.209, 108.7
   * - ss_cold
     - 0.877, 78.8
     - 0.923, 83.0
   * - ff_cold
     - 0.877, 78.8
     - 0.923, 83.0
   * - ff_hot
     - 1.162, 104.5
     - 1.209, 108.7

The MIM corners move the figure by 13 to 15 %. The extraction adds
4.2 fF from OUTP to dn at every corner. Magic reports about 0.09 fF/um2 of
wiring capacitance between the metal 4 and metal 3 plates of every MIM
capacitor of the three blocks (22.8 fF beside each 0.5 pF capacitor, 4.2 fF
beside each 90 fF one, and 664 fF from X to VSS in rep_buf, most of it
beside the 15 pF one), on top of the MIM
device itself. Inside the capacitor the capm plate lies between the two
metals, so this part is probably counted twice. It was kept, because the
benches simulate Magic's netlist.

3 in_damp
---------

The two 0.5 pF capacitors lie side by side on one shared cmg plate, with the
150 Ohm resistor on the axis between them, under the plate, so both gates
see the same path to it. Its upper head rises to the plate and its lower head
runs down to the substrate strip on VSS along the bottom edge. INP and INN
leave upwards on metal 4 tabs of their top plates, towards the power cell's
gate tracks. The block measures 40.3 um by 22.5 um (in_damp.area_um2 =
904 um2). The resistor widens the gap between the capacitors from 2 um to
8 um, about 135 um2, where a row of its own below them would take about 7 um
across the 40 um block, about 280 um2, so the plate over it saves about
150 um2 (estimated from the drawing's dimensions).

The bench benches/blocks/in_damp.sp drives both gates together at 1.1 GHz
and prints the real part of the common-mode impedance. The row in_damp_rcm
holds it between 120 Ohm and 180 Ohm, because the resistor's corners and the
temperature already move it by up to 17 %. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
   * - tt
     - 150.3 Ohm
     - 148.9 Ohm
   * - ss_hot
     - 175.0 Ohm
     - 173.5 Ohm
   * - ss_cold
     - 127.0 Ohm
     - 125.7 Ohm
   * - ff_cold
     - 127.5 Ohm
     - 126.2 Ohm
   * - ff_hot
     - 175.6 Ohm
     - 174.2 Ohm

4 Amplifier with the blocks extracted
-------------------------------------

The amplifier's benches that these blocks bear on were run at ff_hot with
``signoff sim signoff/wigeon_pa.toml BENCH --corner ff_hot --samples 0``,
first with the three blocks as schematics (commit f1f1233, the power cell
extracted) and then with all three extracted (commit 9f9014f). The figures
are listed below.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Schematic blocks
     - Extracted blocks
   * - sparam, least Rollett factor (rollett)
     - 2.159
     - 2.206
   * - sparam, least Rollett factor, high-power mode (rollett_hp)
     - 1.201
     - 1.218
   * - sparam, least mu (edge_stability)
     - 1.0057
     - 1.0057
   * - sparam, least mu, high-power mode (edge_stability_hp)
     - 1.0121
     - 1.0124
   * - sparam, small-signal gain (gain_ss)
     - 18.10 dB
     - 17.89 dB
   * - loop, phase margin (loop)
     - 49.3 deg
     - 49.3 deg
   * - loop, phase margin, high-power mode (loop_hp)
     - 47.6 deg
     - 47.8 deg
   * - startup_trimmed, peak cell current at 25 C (surge_margin)
     - 20.11 mA
     - 20.17 mA
   * - startup_trimmed, the same in high-power mode (surge_margin_hp)
     - 37.57 mA
     - 37.67 mA

Every row holds. The gain falls by 0.21 dB, because the extracted
capacitors of out_damp and in_damp carry the added plate capacitance of
section 2.2. The surge rises by 65 uA against a limit of 20.60 mA.

The sparam bench was also run at the other four corners, and the two sweeps
at ss_hot, where the saturated power has least margin, in the same way
(schematic blocks at commit f1f1233 in a scratch worktree, extracted blocks
at commit 6bc22c5). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Bench, corner, figure
     - Schematic blocks
     - Extracted blocks
   * - sparam, tt, rollett and rollett_hp
     - 2.564, 1.306
     - 2.615, 1.330
   * - sparam, ss_hot, rollett and rollett_hp
     - 2.493, 1.374
     - 2.541, 1.393
   * - sparam, ss_cold, rollett and rollett_hp
     - 3.643, 1.742
     - 3.716, 1.779
   * - sparam, ff_cold, rollett and rollett_hp
     - 2.836, 1.320
     - 2.896, 1.348
   * - sparam, four corners, least mu in either mode
     - 1.0052 (ss_hot)
     - 1.0052 (ss_hot)
   * - sparam, ss_hot, gain_ss
     - 17.37 dB
     - 17.12 dB
   * - sweep, ss_hot, psat and pae_sat
     - 14.72 dBm, 26.9 %
     - 14.70 dBm, 26.5 %
   * - sweep_hp, ss_hot, psat_hp and pae_sat_hp
     - 17.71 dBm, 29.3 %
     - 17.69 dBm, 29.1 %

The Rollett factors rise a little at every corner, and the saturated power
falls by 0.02 dB in both modes.

5 Planted faults
----------------

The fault tests/faults/neutralisation_uncrossed.patch now slips the drawing
of out_damp. It takes the bottom plates of the first segment's neutralisation
capacitors to their own half's sources (dp under OUTP, dn under OUTN). The
schematic carries the same slip, because ``make extract`` stops on a layout
that does not match its schematic, so only the amplifier's rows can see it.
Applied to a copy of commit 6d9841b and built with ``make extract``, it gave
a least Rollett factor of -0.084 at 3.39 GHz and 0.704 in high-power mode
(sparam bench, ff_hot, extracted), against 2.206 and 1.218 without it, so
the row rollett fails.

The new fault tests/faults/vb_clamp_on_x.patch takes the drain strip of the
VB clamp xmcb in rep_buf to the X bus. It is built with ``make layout``
alone, for the same reason, and LVS in signoff/rep_buf.toml fails on it with
three thick-oxide nfets in the layout against four in the schematic
(``signoff run signoff/rep_buf.toml --only faults``, commit 6d9841b).

6 Failures met
--------------

The failures met while drawing are listed below, each with its cause and
fix.

.. list-table::
   :header-rows: 1

   * - Seen
     - Cause
     - Fix
   * - ``make extract`` stopped on in_damp, which holds no transistor
     - tools/merge_fingers.py refused every netlist without a transistor
     - it now copies a netlist of passive devices as it is and refuses only
       one with no device
   * - P+ poly.1a in Magic on both resistors of out_damp
     - a sliver 0.01 um high across each 0.5 um body, whose cause in Magic's
       rules was not found
     - body 0.51 um long, in the drawing and the schematic (section 2.1)
   * - the first fault entries failed in their build, which is no catch
     - signoff extract runs the match and stops on any difference
     - the moved fault slips the schematic too, and the LVS fault is built
       with ``make layout``

7 Not run
---------

The model, trim, ibias, mode, startup and system benches were not run with
these blocks extracted. The sweeps ran at ss_hot only, the loop bench at
ff_hot and ss_cold only, and startup_trimmed at ff_hot only. The amplifier's
whole configuration was not run. The block rows have no mismatch samples.
