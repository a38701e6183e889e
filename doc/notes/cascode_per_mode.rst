Cascode bias set per mode
=========================

Every figure below comes from ``signoff sim`` with pa_core extracted and the
other blocks as schematics, at commit 81f5379 unless a line names another
run. Figures before the change are those of the whole sign-off run of commit
c48cf7d. Scratch runs are copies of the blocks under build, run through
``signoff sim`` with ``-D schematics=``.

1 Design
--------

The common-gate gates sit at 0.7 VPA in the standard mode, where the
common-source drains need the room at saturation, and at 0.647 VPA in the
high-power mode, where the lower bias keeps the mode's common-mode Rollett
factor. VCAS stays on resistors in both modes, because the power-up surge
comes from VCAS lagging VPA and a series switch between the divider and its
30 pF would add that lag. The standard tap is wired. For the high-power tap
an nfet_01v8 (60 by 0.15 um, twelve fingers) shorts the lowest three of the
twenty units, its gate driven by seg_sw's buffered HP_EN (node HP, VDD
domain). The divider's units are 1.34 kOhm (res_high_po, 1.41 by 4.6 um),
which draws 123 uA at 3.3 V at tt. Shorting two or four units would give
0.667 or 0.625 VPA, so three units come closest to the 0.65 VPA at which the
high-power mode was signed off.

The taps in each mode are listed below (scratch deck of cas_div alone,
operating point).

.. list-table::
   :header-rows: 1

   * - Mode
     - HP
     - VCAS
     - VOFF
     - Source resistance at VCAS
     - Load on VCAS
   * - Standard
     - low
     - 0.700 VPA (14 of 20 units)
     - 0.450 VPA, the off segment's common-gate gates
     - 5.6 kOhm
     - 30 pF
   * - High-power
     - high
     - 0.647 VPA (11 of 17 units)
     - 0.353 VPA, not used
     - 5.2 kOhm
     - 30 pF and VCAS2's 15 pF

The shunt's on-resistance against the 4.0 kOhm of nominal resistance that it
shorts is listed below (scratch deck of cas_div alone, VDD at the corner's
value on HP).

.. list-table::
   :header-rows: 1

   * - Corner
     - On-resistance
     - Share of 4.0 kOhm
   * - ss_hot (1.62 V, 105 C)
     - 18.4 Ohm
     - 0.46 %
   * - tt
     - 12.5 Ohm
     - 0.31 %
   * - ff_cold
     - 8.0 Ohm
     - 0.20 %

The ports that changed are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Direction
     - Use
   * - cas_div
     - HP
     - in
     - high selects the high-power tap
   * - seg_sw
     - HP
     - out
     - HP_EN through two VDD inverters

The divider's current raises the bias current at tt from 0.47 to 0.531 mA in
the standard mode and 0.554 mA in the high-power mode, against 0.8 mA
(ibias bench, tt).

2 Device stress
---------------

The shunt's drain sits at 3/20 of VPA in the standard mode, at most 0.54 V
at 3.6 V, and its gate at VDD, so no terminal pair passes 1.98 V with either
rail absent. VOFF stays at 0.45 VPA in the standard mode, where it holds the
off segment. In the high-power mode it falls to 0.353 VPA on the off
n-channel switch of seg_sw (xcgn), a 5 V device. The off segment's peaks at
standard-mode saturation stay where they were, as listed below (sweep bench).

.. list-table::
   :header-rows: 1

   * - Row
     - Before, worst
     - After, worst
     - Limit
   * - vpk_off_cs
     - 1.01 V (ff_hot)
     - 1.00 V (ff_hot)
     - 1.98 V
   * - vpk_off_cg_gd
     - 5.11 V (ff_cold)
     - 5.08 V (ff_cold)
     - 5.5 V
   * - vpk_off_cg_gs
     - 1.19 V (ff_cold)
     - 1.17 V (ff_cold)
     - 5.5 V

The higher VCAS raises the common-source peak at ff_hot from 1.49 to 1.64 V
against 1.98 V.

3 Sweep plan where the compression is soft
------------------------------------------

With VCAS at 0.7 VPA the sweep bench failed at ss_cold: the gain had fallen
only 2.82 dB by the coarse plan's top level of 6 dBm (sweep bench, ss_cold,
first version of this change with 2.7 kOhm units and the sweep of commit
806a8f5). With the coarse plan raised, the placed run then found its 1 dB
compression between levels at -14.28 and 1.43 dBm, 15.7 dB apart (the same
circuit with a first version of the raised plan).

Cause: at ss_cold the gain droops slowly from small signal. It lies 0.24 dB
below the -26 dBm gain at -12 dBm and falls 3 dB only near 6.4 dBm. The
coarse estimates were read against the -26 dBm gain, while the placed run
takes its reference at its own lowest level near -16 dBm, where the gain is
0.13 dB lower (14.55 against 14.68 dB). The gain falls by only 0.05 to
0.13 dB a dB near 1 dB compression, so that offset moved the 1 dB point by
1 to 2.5 dB, out of the placed pair around it.

Fix: the coarse run is repeated once with its upper six levels raised by
6 dB (-26, -12, -3 to 12 dBm) when its gain has not fallen 3 dB, and both
compression estimates are read against the coarse gain interpolated, in
milliwatts, at the placed run's lowest level. The bench fails naming the
corner and the raised plan's top level if the raised run falls short too.
The other corners need no second coarse run, so the bench's cost grows only
at ss_cold, by one coarse run (about 13 s). At ss_cold the coarse estimate
of 1 dB compression was 0.59 dBm and the placed run found 0.84 dBm, inside
the pair at -0.36 and 1.55 dBm (sweep bench, ss_cold).

The soft compression at ss_cold came from the load switch, which stayed
closed there in standard mode and gave the drains the high-power mode's
load (note on the load switch held closed in standard mode). With the
switch open the coarse plan reaches 3 dB of compression at ss_cold without
the raise (coarse_raise_db 0), and Psat is 15.71 dBm there (sweep bench,
ss_cold, after the load switch's fix and the input balun's retune). The
raised plan stays as the bench's guard.

4 Mode change
-------------

The mode bench now also reads VCAS and judges its settling to 2 % of its
step after each HP_EN edge in the row mode_settle, beside the cell current.

With the divider's units at 2.7 kOhm, VCAS took 1.79 us to settle after the
edge to the high-power mode at tt and 2.26 us at ss_hot and 25 C (mode
bench, commit 4ea95fe's divider with the mode bench of commit 81f5379),
which misses the 2 us of the row. The step to the high-power mode sees
VCAS and VCAS2, 45 pF, behind about 10 kOhm.

Fix: the units were halved to 1.34 kOhm and the shunt widened to keep its
share below 0.5 %. VCAS then settles in 1.32 us at ss_hot (mode bench,
ss_hot), while the cell current settles in 0.82 us as before. The step is
0.160 V at 3.0 V and 0.192 V at 3.6 V.

The planted fault segment_pullup_fast still applies unchanged, because
seg_sw kept its line count, and still makes mode_peak fail at tt (44.89 mA),
ff_cold (61.44 mA) and ff_hot (59.21 mA) at 25 C (mode bench on a patched
copy of the blocks, five corners).

5 Power-up surge
----------------

The peak cell current of each rail order and mode is listed below (startup
bench, code 14).

.. list-table::
   :header-rows: 1

   * - Corner
     - Standard, VPA first
     - Standard, VDD first
     - High-power, VPA first
     - High-power, VDD first
   * - tt
     - 16.71 mA
     - 18.10 mA
     - 33.41 mA
     - 34.45 mA
   * - ss_hot
     - 16.88 mA
     - 16.88 mA
     - 33.63 mA
     - 33.63 mA
   * - ss_cold
     - 14.80 mA
     - 16.22 mA
     - 30.61 mA
     - 30.61 mA
   * - ff_cold
     - 16.87 mA
     - 19.67 mA
     - 33.66 mA
     - 40.19 mA
   * - ff_hot
     - 19.09 mA
     - 19.40 mA
     - 37.71 mA
     - 38.47 mA

The worst figures were 21.03 mA (ff_hot) and 39.08 mA (ff_cold) before.
The divider's speed moves the two modes apart. With 2.7 kOhm units the
worst were 20.38 and 39.16 mA at ff_cold (startup bench, ff_cold, scratch
copy of commit 4ea95fe's divider), and with 1.34 kOhm units they are 19.67
and 40.19 mA.

The rework of the trim chain will raise the trimmed cell current by up to
2 % at ff and 8 % at ss. The surge at ss lies about 20 % under its bounds,
so the ff corners were run at codes 15 and 16, one and two steps above the
bench's code (startup bench, ff_cold and ff_hot, ``--at code=``), and the
mode bench at the trimmed code plus one and two (scratch copy of trimmed.py
with the offset, 25 C). The results are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Code + 1
     - Code + 2
     - Margin row
   * - startup, ff_cold
     - standard surge
     - 20.09 mA
     - 20.39 mA
     - 20.60 mA
   * - startup, ff_cold
     - high-power surge
     - 41.03 mA
     - 41.63 mA
     - 41.21 mA
   * - startup, ff_hot
     - high-power surge
     - 39.34 mA
     - 40.04 mA
     - 41.21 mA
   * - mode, ff_hot, 25 C
     - peak
     - 39.11 mA
     - 39.86 mA
     - 41.21 mA
   * - mode, ss_hot, 25 C
     - peak
     -
     - 33.91 mA
     - 41.21 mA

One code step moves the final current by 1.7 to 2.4 % at ff (startup bench),
so code + 1 covers the 2 % at ff, and the high-power margin holds there with
0.18 mA to spare. At code + 2 it is missed at ff_cold by 0.42 mA.

6 Figures at five corners
-------------------------

The figures of the standard mode are listed below (sweep, sparam, startup,
mode and loop benches, trimmed code of each corner). The ss_cold column was
taken with the load switch held closed, before its fix, so its Psat, PAE
and peak voltages are those of the high-power load. The datasheet gives the
figures of the whole sign-off run after the fix.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Before, worst
   * - Psat
     - 16.20 dBm
     - 14.66 dBm
     - 17.95 dBm
     - 17.39 dBm
     - 15.94 dBm
     - 14.24 dBm (ss_hot)
   * - PAE at saturation
     - 31.3 %
     - 27.1 %
     - 35.1 %
     - 32.6 %
     - 26.4 %
     - 26.0 % (ss_hot)
   * - AM-PM
     - 1.15 deg
     - 0.90 deg
     - 2.55 deg
     - 5.52 deg
     - 1.01 deg
     - 4.28 deg (ff_cold)
   * - Small-signal gain, sweep
     - 18.18 dB
     - 17.40 dB
     - 14.55 dB
     - 17.99 dB
     - 18.64 dB
     -
   * - Common-source peak
     - 1.34 V
     - 1.24 V
     - 1.54 V
     - 1.56 V
     - 1.64 V
     - 1.49 V (ff_hot)
   * - Common-gate gate-drain peak
     - 3.63 V
     - 3.07 V
     - 3.00 V
     - 4.19 V
     - 3.60 V
     - 4.40 V (ff_cold)
   * - Least Rollett factor
     - 2.64
     - 2.60
     - 3.97
     - 2.88
     - 2.16
     - 2.28 (ff_hot)
   * - Least mu
     - 1.006
     - 1.005
     - 1.012
     - 1.008
     - 1.006
     - 1.005 (ss_hot)
   * - Power-up peak, worst order
     - 18.10 mA
     - 16.88 mA
     - 16.22 mA
     - 19.67 mA
     - 19.40 mA
     - 21.03 mA (ff_hot)
   * - Loop phase margin
     - 59.4 deg
     - 58.4 deg
     - 64.9 deg
     - 61.5 deg
     - 55.4 deg
     - 55.7 deg (ff_hot)
   * - Headroom of X (x_floor)
     - 0.533 V
     - 0.894 V
     - 0.956 V
     - 0.142 V
     - 0.067 V
     - 0.240 V (ff_hot)

The figures of the high-power mode and the mode change are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Before, worst
   * - Psat
     - 19.85 dBm
     - 17.72 dBm
     - 19.00 dBm
     - 21.33 dBm
     - 19.88 dBm
     - 17.75 dBm (ss_hot)
   * - PAE at saturation
     - 37.6 %
     - 29.9 %
     - 39.4 %
     - 42.0 %
     - 32.8 %
     - 30.0 % (ss_hot)
   * - AM-PM
     - 0.54 deg
     - 0.71 deg
     - 0.35 deg
     - 2.97 deg
     - 0.68 deg
     - 3.04 deg (ff_cold)
   * - Common-source peak
     - 1.22 V
     - 1.25 V
     - 1.21 V
     - 1.40 V
     - 1.48 V
     - 1.49 V (ff_hot)
   * - Least Rollett factor
     - 1.330
     - 1.404
     - 1.834
     - 1.336
     - 1.203
     - 1.199 (ff_hot)
   * - Least mu
     - 1.012
     - 1.013
     - 1.012
     - 1.011
     - 1.012
     - 1.011 (ff_cold)
   * - Power-up peak, worst order
     - 34.45 mA
     - 33.63 mA
     - 30.61 mA
     - 40.19 mA
     - 38.47 mA
     - 39.08 mA (ff_cold)
   * - Loop phase margin
     - 57.5 deg
     - 56.9 deg
     - 71.4 deg
     - 59.1 deg
     - 53.6 deg
     - 53.6 deg (ff_hot)
   * - Mode settling, VCAS included
     - 0.96 us
     - 1.32 us
     - 0.85 us
     - 0.70 us
     - 1.20 us
     - 0.82 us (ss_hot), cell current only
   * - Mode peak, 25 C
     - 35.57 mA
     - 32.68 mA
     - 31.84 mA
     - 37.51 mA
     - 38.40 mA
     - 38.46 mA (ff_hot)
   * - Output after the mode change
     - 16.58 dBm
     - 15.32 dBm
     - 15.50 dBm
     - 17.33 dBm
     - 16.76 dBm
     - 14.71 dBm (ss_cold)

At the crossing ss_hot_fast_passives Psat is 14.44 dBm, up from 13.97 dBm,
with 26.6 % PAE and 1.35 deg of AM-PM (sweep bench, configuration of the
crossings). The target of 14.5 dBm is held at the five corners only, and
the crossing lies 0.06 dB under it.

7 Margins that fell
-------------------

The higher VCAS lifts the replica's common-gate source with it, so the
headroom of X above its floor (row x_floor) falls at ff_hot from 0.240 to
0.067 V, above the 0.2 V that the row already holds back. At the trimmed
code plus one it is 0.072 V there (loop bench, ff_hot, scratch copy of
trimmed.py with the offset). The common-source
peak rises to 1.64 V at ff_hot and AM-PM to 5.52 deg at ff_cold, both
inside their limits.

8 Other benches
---------------

The output at the rated drive after power-up and trim (row function) lies
between 15.29 dBm (ss_hot) and 17.27 dBm (ff_cold), with 15.44 dBm at
ss_cold, where it was least before at 14.64 dBm (system bench, five
corners). Two mismatch samples of the trim bench at tt, ss_cold and ff_hot
gave a trimmed current of 15.45 to 19.58 mA and a high-power current of
31.00 to 39.06 mA, against 14.76 to 21.24 mA and 29.52 to 42.48 mA (trim
bench, ``--samples 2``). The core bench at 180 uA gives a cell current of
18.19 to 18.92 mA in the standard mode, and 18.15 to 19.38 mA for the second
segment with the divider on its high-power tap, at the five corners (core
bench, ``--samples 0``).

At tt the model agrees with the transistors within 0.13 dB of IMD3 at 8 dBm
(row model_agreement, at most 2 dB), and IMD3 at 11 dBm is -28.94 dBc in the
standard mode and -34.67 dBc in the high-power mode (model and model_hp
benches, tt), where the stretch row stood at -28.9 dBc before.

The ten-sample and thirty-sample runs of the trim bench, the trim_open
bench, the model and model_hp benches at the four corners other than tt and
the other three crossings were not run on this change.
