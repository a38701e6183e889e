Drawn mode circuits
===================

The cascode gate divider (cas_div), the second segment's mode switches
(seg_sw) and the output balun's load switch (out_sw) are drawn by
layout/cas_div.py, layout/seg_sw.py and layout/out_sw.py with gdstk and
written to build/gds by ``make layout``. The GDS files are not kept in the
repository. Each block has its own configuration of kind analog
(signoff/NAME.toml) with two rows on a short bench of its own, and the
amplifier's benches simulate the three extracted netlists beside the drawn
power cell.

Unless a line names another run, the block figures come from ``signoff run
signoff/NAME.toml`` on the extracted layouts of commit ec1ad1a, and the
amplifier's figures from ``signoff sim signoff/wigeon_pa.toml`` with
``--samples 0`` at the same commit. "Schematic" figures of the blocks come from the blocks as they were
before this work (commit f1f1233), run through a scratch configuration with
``--schematic``.

1 Cascode gate divider
----------------------

1.1 Floorplan and matching
~~~~~~~~~~~~~~~~~~~~~~~~~~

The twenty 1.34 kOhm units (res_high_po, 1.41 um by 4.6 um) stand upright
side by side at a pitch of 2.2 um in divider order, VPA at the left and VSS
at the right, and are joined head to head in metal 1. The ratios then depend
only on the count of units, because every unit has the same shape and
orientation, and every unit but the two at the ends has the same neighbours. The taps are the joins between
units 6 and 7 (VCAS), 11 and 12 (VOFF) and 17 and 18 (bot5). The
high-power shunt xsh (twelve fingers of 5 um) lies at the right end of the
row, and its drains reach bot5 over the row on metal 2.

The 30 pF VCAS capacitor (122 um square) covers the divider row and the
shunt, which are wired in metal 1 and 2 under its VSS bottom plate. The 5 pF
VOFF capacitor (50 um square) lies to its left. The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - VCAS
     - metal 4
     - right edge of the 30 pF top plate, towards pa_core
   * - VOFF
     - metal 4
     - bottom edge, between the capacitors
   * - HP, VPA
     - metal 2
     - bottom edge
   * - VSS
     - metal 1
     - substrate ring

1.2 Area
~~~~~~~~

The block measures 22,812 um2 (figure cas_div.area_um2). The capacitors
take 17,384 um2 of it. The divider row and the shunt would need a band about
12 um high across the block's 177 um if they lay beside the plate, so
placing them under it saves about 2,100 um2 (9 %).

In the standard mode seg_sw joins its 15 pF VCAS2 capacitor to VOFF through
xcgn, and VOFF is used in that mode only, so the 5 pF VOFF capacitor could be
dropped to save its 2,500 um2 (11 %). VOFF would then be decoupled through
xcgn's on-resistance, which was not simulated, so the capacitor stays. The
30 pF on VCAS cannot be split with the 15 pF in the same way, because VCAS2
joins VCAS only in the high-power mode.

2 Mode switches
---------------

2.1 Floorplan and matching
~~~~~~~~~~~~~~~~~~~~~~~~~~

The switches lie at the top of the block, facing pa_core's input tracks.
The series switch (30 fingers of 10 um) lies above the shunt switch
(20 fingers of 10 um) for each input, and the INN side is placed as the
mirror image of the INP side about the block's centre, so INP and INN see the
same parasitics. Each strip's metal 2 covers only its own strip and half.
The series drains rise to the INP or INN bus on the top edge, the series
sources and the shunt drains meet on one shared INP2 or INN2 bus between the
rows, and the shunt sources fall to a VSS bus over a substrate tap. INP2 and
INN2 rise to the top edge on metal 3 outside the rows. The gate nets run up
a channel between the two sides, gser on metal 2 and gshunt on metal 1.

The buffers, the level shifter, the slow gate drivers and the VCAS2 switches
lie in one row of four groups (thin p-type on a VDD well, thin n-type, thick
n-type, thick p-type on a VPA well). Each device's strips and gate rise on
metal 1 to metal 2 tracks. The 15 pF capacitor (86 um square) covers this
row, which lies at the top of the capacitor, just below the switches, so
gser and gshunt stay short (section 5.1). The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - INP, INN
     - metal 3
     - series drain buses on the top edge, towards pa_core
   * - INP2, INN2
     - metal 3
     - risers on the top edge, outside the rows
   * - HP_EN, HP, VCAS, VOFF, VCAS2, VDD, VPA
     - metal 2
     - left edge, towards the bias column
   * - VSS
     - metal 1
     - substrate ring

2.2 Area
~~~~~~~~

The block measures 11,294 um2 (figure seg_sw.area_um2). The driver row and
its tracks would need a band about 20 um high across the block's 93 um if
they lay beside the capacitor, so placing them under it saves about
1,850 um2 (14 %).

3 Load switch
-------------

3.1 Floorplan
~~~~~~~~~~~~~

The 3000 um switch xsw is drawn as six rows of 50 fingers of 10 um in two
columns of three. Each strip's metal 2 covers only its own strip and half,
the drains rise to a RET bus above the row and the sources fall to a VSS bus
below the gate bar. Metal 4 stripes 3 um wide at a 4 um pitch alternate
between the two nets and tie every row's RET bus to the RET strap at the top
edge and every VSS bus to the VSS strap at the bottom edge, so every row sees
the same short, wide path for the balun's return current. The gate bars meet
a metal 2 spine at the left of each column, and the spines are joined along
the bottom in metal 1 to the driver and the gate capacitor. The 10 kOhm bias
resistor stands between the switch and the 4 pF gate capacitor (45 um
square), which covers the buffers, the level shifter and the driver. The
pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - VSS
     - metal 4
     - strap on the bottom edge, towards pa_core
   * - RET
     - metal 4
     - strap on the top edge, towards the output balun
   * - HP_EN, VDD, VPA
     - metal 2
     - right edge

The block measures 6,937 um2 (figure out_sw.area_um2). The drivers would
need a band about 16 um high across the capacitor's 45 um beside it, so
placing them under it saves about 720 um2 (10 %).

3.2 RET's capacitance
~~~~~~~~~~~~~~~~~~~~~

Seen: with the first drawing (metal 2 and 3 plates over each half of every
row), RET's capacitance at 2.45 GHz in the standard mode was 2.44 pF at tt
against 1.63 pF on the schematic (out_sw bench, tt). In the amplifier the
standard mode's Psat at ss_hot rose to 15.42 dBm and the small-signal gain
at ff_hot fell to 17.50 dB, against 18.10 dB with the schematic blocks
(sweep and sparam benches, commit b66c3ec).

Cause: the open switch's capacitance stays in the output balun's return loop
and sets the standard mode's drain load. Magic found 0.81 pF of wiring on
RET (674 fF to VSS and 135 fF to the gate), from the 300 fingers' drain and
source strips side by side and from the plates over the opposite strips. The
schematic's 0.65 pF capacitor xcret came on top.

Fix: the rows were redrawn with per-strip metal 2 and buses outside the row,
which brought RET's wiring to 0.63 pF without xcret (472 fF to VSS and
154 fF to the gate). The remainder belongs to the fingers themselves. The
circuit was then changed to suit the drawing: the 0.65 pF MIM capacitor
xcret was deleted from the schematic and the layout, because the drawn
fingers now carry its capacitance, and its 16.9 um square and spacing went
with it (722 um2). RET's capacitance is then 1.67 pF at tt, within 2.4 % of
the schematic the amplifier was signed off with, and every row of the
amplifier's benches in section 5 holds with the change. The figures at the
five corners are listed below (out_sw bench).

.. list-table::
   :header-rows: 1

   * - RET's capacitance (pF)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Schematic with xcret, before this work
     - 1.628
     - 1.734
     - 1.570
     - 1.526
     - 1.684
   * - Extracted, first drawing (commit 386dc6c)
     - 2.436
     - 2.549
     - 2.385
     - 2.327
     - 2.485
   * - Extracted, drawn as now without xcret
     - 1.666
     - 1.706
     - 1.685
     - 1.627
     - 1.642

The amplifier's figures with the first drawing and with the fix are given
in section 5.

4 Block rows
------------

Each row's limit and its reason are given beside it in the block's
configuration. The figures at the five corners are listed below, from the
extracted layouts.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - vcas_ratio (VCAS/VPA, standard)
     - 0.693 to 0.707
     - 0.7000
     - 0.7000
     - 0.7000
     - 0.7000
     - 0.7000
   * - vcas_ratio_hp (VCAS/VPA, high-power)
     - 0.641 to 0.654
     - 0.6473
     - 0.6473
     - 0.6473
     - 0.6472
     - 0.6473
   * - series_ron (Ohm, high-power)
     - at most 14.7
     - 8.62
     - 13.41
     - 8.10
     - 6.02
     - 9.66
   * - off_isolation (dB, standard)
     - at most -30
     - -37.0
     - -32.9
     - -37.0
     - -40.6
     - -36.1
   * - sw_ron (Ohm, high-power)
     - at most 1.1
     - 0.698
     - 1.001
     - 0.623
     - 0.521
     - 0.808
   * - ret_cap (pF, standard)
     - 1.5 to 1.85
     - 1.666
     - 1.706
     - 1.685
     - 1.627
     - 1.642

The divider's ratios and both on-resistances equal the schematic's within
0.1 %. The off isolation is 11 dB less than the schematic's (-48.4 dB at tt,
-44.4 dB at ss_hot), because the drawn drain and source strips of the open
series switch couple INP to INP2 by 34 fF (extracted netlist). At -32.9 dB the off gates
still see less than 25 mV of the 0.9 V input swing.

5 The amplifier with the blocks extracted
-----------------------------------------

The figures of the amplifier's benches that these blocks bear on are listed
below. The schematic column is the amplifier as it stood before this work
(commit f1f1233, pa_core extracted and every other block a schematic). The
clean-clone sign-off run of commit 098fccf gave the same Psat, 14.72 dBm and
17.71 dBm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench, corner
     - Schematic blocks
     - First drawing of out_sw (b66c3ec)
     - Extracted (ec1ad1a)
   * - Psat, standard mode
     - sweep, ss_hot
     - 14.72 dBm
     - 15.42 dBm
     - 14.87 dBm
   * - PAE at saturation, standard mode
     - sweep, ss_hot
     - 26.9 %
     - 29.0 %
     - 28.0 %
   * - Psat, high-power mode
     - sweep_hp, ss_hot
     - 17.71 dBm
     - 17.70 dBm
     - 17.70 dBm
   * - PAE at saturation, high-power mode
     - sweep_hp, ss_hot
     - 29.3 %
     - 29.2 %
     - 29.1 %
   * - Least Rollett factor, standard mode
     - sparam, ff_hot
     - 2.159
     - 2.157
     - 2.157
   * - Least Rollett factor, high-power mode (margin row 1.15)
     - sparam, ff_hot
     - 1.201
     - 1.212
     - 1.212
   * - Least mu, standard and high-power mode
     - sparam, ff_hot
     - 1.0057, 1.0121
     - 1.0052, 1.0124
     - 1.0057, 1.0124
   * - Small-signal gain, standard mode
     - sparam, ff_hot
     - 18.10 dB
     - 17.50 dB
     - 18.02 dB
   * - Mode settling, VCAS included
     - mode, tt
     - 0.965 us
     - not run
     - 1.013 us
   * - Mode peak, 25 C (bound 42.48 mA, margin row 41.21 mA)
     - mode, tt
     - 37.22 mA
     - not run
     - 37.12 mA
   * - Output after the mode change
     - mode, tt
     - 16.57 dBm
     - not run
     - 16.73 dBm

Every row of these benches holds with the blocks extracted. The standard
mode's Psat at ss_hot stands 0.15 dB above the schematic run's, with 1.1
points more PAE, and the gain at ff_hot 0.08 dB below it.

The mode bench at the fast corners and the sparam bench at ss_cold were run
on the extracted blocks alone, with no schematic run beside them, at the
corners where the mode change and the gain have the least margin. Their
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench, corner
     - Extracted
   * - Mode peak, 25 C
     - mode, ff_hot and ff_cold
     - 38.04 mA and 38.26 mA
   * - Mode settling
     - mode, ff_hot and ff_cold
     - 1.246 us and 0.732 us
   * - Output after the mode change
     - mode, ff_hot and ff_cold
     - 16.51 dBm and 17.61 dBm
   * - Small-signal gain, standard mode
     - sparam, ss_cold
     - 17.51 dB
   * - Least Rollett factor, standard and high-power mode
     - sparam, ss_cold
     - 3.63 and 1.757

5.1 Power-up surge in the high-power mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The surge margin rows were run at the two fast corners, where they are
closest to their bounds. The figures are listed below (startup_trimmed
bench, 25 C).

.. list-table::
   :header-rows: 1

   * - Row (bound)
     - Corner
     - Schematic blocks (f1f1233)
     - Extracted (ec1ad1a)
   * - surge_margin (20.60 mA)
     - ff_cold
     - 19.81 mA
     - 19.85 mA
   * - surge_margin (20.60 mA)
     - ff_hot
     - 20.11 mA
     - 20.13 mA
   * - surge_margin_hp (41.21 mA)
     - ff_cold
     - 38.56 mA
     - 39.30 mA
   * - surge_margin_hp (41.21 mA)
     - ff_hot
     - 37.57 mA
     - 37.43 mA

Seen: with the drivers of seg_sw at the foot of its capacitor, the
high-power surge at ff_cold rose from 38.56 to 39.52 mA (commit a55b8d8).

Cause: seg_sw's extraction, and within it gser's wiring. With seg_sw alone
simulated as a schematic the surge was 38.37 mA, and with cas_div or out_sw
as schematics it stayed at 39.62 and 39.52 mA (scratch configurations
without the block's extracted netlist). The series switches' gate gser rises
slowly through the weak pull-up at power-up. Its route from the drivers up
to the switches carried 39.5 fF to VSS. The same extraction with that
capacitance cut to 5 fF gave 38.83 mA, and with VCAS2's 0.65 pF of wiring
cut to 0.16 pF it gave 39.80 mA, so VCAS2's wiring is not the cause.

Fix: the driver row was moved to the top of the capacitor, next to the
switches, which cut gser's wiring to VSS to 27.5 fF and the surge to
39.30 mA, 1.91 mA inside the margin row. The rest of the rise comes from
gser's coupling to the inputs (14 fF to INP and 17 fF to INP2 on each side),
which lies in the switches' own fingers.

6 Planted fault
---------------

The fault segment_pullup_fast gave the series switches' pull-up xdsp the
pull-down's size (2 by 0.5 um in place of 0.42 by 18 um) in the schematic,
which the amplifier's benches no longer simulate. The patch now draws it so
in layout/seg_sw.py and enters it so in spice/seg_sw.spice, because
``make extract`` stops where the layout and the schematic differ, and its
[[fault]] entry builds with ``make extract``. It makes mode_peak fail at tt
with 47.50 mA against 42.48 mA (mode bench on a scratch copy of commit
ec1ad1a with the patch applied), where the unpatched blocks give 37.12 mA.

7 Not run
---------

The amplifier's whole sign-off run, the sweep benches at the corners other
than ss_hot, the sparam bench at tt, ss_hot and ff_cold, the mode bench at
ss_hot and ss_cold, the startup_trimmed bench at the three other corners,
the trim, startup, loop, ibias, model and system benches, the crossings and
the mismatch samples were not run with these blocks extracted.
The electromigration and strap resistance of the load switch's straps were
not estimated. The saving from dropping the VOFF capacitor (section 1.2)
was not simulated.
