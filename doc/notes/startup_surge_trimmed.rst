Power-up surge at the trimmed code
==================================

Every figure below comes from ``signoff sim`` with pa_core extracted and the
other blocks as schematics. Figures before the change are those of commit
b03de65 (22 pF on X), run again through a scratch configuration with
``-D schematics=`` pointing at a copy of that commit's blocks, and figures
after it are those of commit a29e70b (15 pF on X).

1 Benches and rows
------------------

The startup bench powers the amplifier up at code 14 in both rail orders
and both modes, and keeps the rows startup_surge, startup_surge_hp,
startup_cell, startup_iref, startup and startup_hp. Since the rework of the
trim chain a nominal part trims to code 18, and the corners trim to codes 11
(ss_cold, ff_cold) and 24 (ss_hot, ff_hot), so code 14 no longer stands for a
trimmed part.

The bench startup_trimmed runs the same deck through benches/trimmed.py,
which first runs the search at 25 C with the tester's supplies and then the
deck with the found code on CODE_IN. The margin rows surge_margin
(20.60 mA) and surge_margin_hp (41.21 mA) are judged there at 25 C, where
the bounds of the trimmed current hold. At 105 C the settled current of a
trimmed part lies above 21.24 mA by its own drift. The bench took 58.6 s of
CPU time for the five corners (27 s of wall time on three processes).

2 What was seen
---------------

With 22 pF on X the standard mode's surge at the trimmed code exceeded
its margin at ff_hot. The peaks of each rail order at 25 C are listed below
(startup_trimmed bench, before the change).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Settled, standard
     - VPA first
     - VDD first
     - Settled, high-power
     - High-power, VDD first
   * - tt
     - 18
     - 18.00 mA
     - 18.00 mA
     - 19.88 mA
     - 36.02 mA
     - 37.14 mA
   * - ss_hot
     - 24
     - 17.54 mA
     - 17.54 mA
     - 18.17 mA
     - 35.27 mA
     - 35.27 mA
   * - ss_cold
     - 11
     - 17.73 mA
     - 17.73 mA
     - 18.30 mA
     - 35.63 mA
     - 36.00 mA
   * - ff_cold
     - 11
     - 18.49 mA
     - 18.49 mA
     - 20.36 mA
     - 36.81 mA
     - 39.83 mA
   * - ff_hot
     - 24
     - 18.26 mA
     - 18.26 mA
     - 20.77 mA
     - 36.33 mA
     - 38.65 mA

With VPA first the cell current never rises above its settled value in
either mode. The VDD-first peak at ff_hot is 13.8 % above the settled
current, against 3 % of margin under 21.24 mA.

3 Cause
-------

A scratch copy of the deck at code 24 saved VB, X, VCAS and the cell
current, run at ff_hot and 25 C through a scratch configuration. With VDD
first, VDD ramps from 0.5 to 2.5 us and VPA from 5 to 7 us. The
waveforms of the VDD-first run are listed below (scratch copy of the
startup deck, before the change).

.. list-table::
   :header-rows: 1

   * - Time
     - VPA
     - VCAS
     - X
     - VB
     - Cell current
   * - 6.2 us
     - 2.16 V
     - 1.16 V
     - 1.43 V
     - 0.25 V
     - 0.01 mA
   * - 6.4 us
     - 2.52 V
     - 1.40 V
     - 2.14 V
     - 0.79 V
     - 18.80 mA
   * - 6.5 us
     - 2.70 V
     - 1.53 V
     - 2.07 V
     - 0.75 V
     - 20.43 mA
   * - 6.6 us
     - 2.88 V
     - 1.66 V
     - 1.99 V
     - 0.71 V
     - 20.76 mA
   * - 6.8 us
     - 3.24 V
     - 1.91 V
     - 1.87 V
     - 0.64 V
     - 18.95 mA
   * - 20 us
     - 3.60 V
     - 2.52 V
     - 1.78 V
     - 0.58 V
     - 18.26 mA

While VPA ramps, VCAS lags its 0.7 VPA by about 0.35 V, so the replica's
common-gate device is starved and its common-source drain sits near 0.4 V.
The follower, with only 0.4 V from drain to source at 6.4 us, needs a larger
gate-source voltage as well. The loop therefore drives X to 2.14 V and VB to
0.79 V before the replica carries the DAC current. As VCAS then rises, the replica needs less VB and X falls back by
0.36 V. The replica carries the discharge of the capacitor on X on top of
the DAC current, and the cell copies it. X falls at 0.8 V/us near the peak,
which takes about 18 uA from 22 pF, close to 10 % of the replica's 0.18 mA.
The rest of the excess, about 4 %, is put down to the wells, which this run
cannot separate. The cell's deep n-wells sit on the rising VPA and the
replica's on the falling X, and the cell's body was 20 mV above the
replica's at 6.5 us.

X falls at the rate at which VCAS rises, and VCAS rises at about 0.7 of
VPA's slope however fast the divider is. A scratch copy of cas_div with its
units halved to 0.67 kOhm (twice the current) gave 20.67 mA at ff_hot
(startup_trimmed bench), so the divider's speed is not the lever here.

4 Fix
-----

The capacitor on X in rep_buf is lowered from 22 to 15 pF (MIM, 86.6 by
86.6 um). The peak and the loop's phase margin for each capacitor tried are
listed below (startup_trimmed and loop benches, five corners, scratch copies
of rep_buf, worst corner named).

.. list-table::
   :header-rows: 1

   * - Capacitor on X
     - Sink
     - Surge, standard
     - Surge, high-power
     - Phase margin, standard
     - Phase margin, high-power
   * - 22 pF
     - 5.5 kOhm
     - 20.77 mA (ff_hot)
     - 39.83 mA (ff_cold)
     - 57.1 deg (ff_hot)
     - 55.2 deg (ff_hot)
   * - 18 pF
     - 5.5 kOhm
     - 20.40 mA (ff_hot)
     - 39.11 mA (ff_cold)
     - 53.3 deg (ff_hot)
     - 51.5 deg (ff_hot)
   * - 16 pF
     - 5.5 kOhm
     - 20.21 mA (ff_hot)
     - 38.73 mA (ff_cold)
     - 51.0 deg (ff_hot)
     - 49.3 deg (ff_hot)
   * - 15 pF
     - 5.5 kOhm
     - 20.10 mA (ff_hot)
     - 38.54 mA (ff_cold)
     - 49.8 deg (ff_hot)
     - 48.0 deg (ff_hot)
   * - 14 pF
     - 5.5 kOhm
     - 20.00 mA (ff_hot)
     - 38.32 mA (ff_cold)
     - 48.4 deg (ff_hot)
     - 46.7 deg (ff_hot)
   * - 12 pF
     - 5.5 kOhm
     - 22.99 mA (ff_hot)
     - 46.24 mA (ff_hot)
     - 45.6 deg (ff_hot)
     - 44.0 deg (ff_hot)
   * - 15 pF
     - 4.4 kOhm
     - 20.11 mA (ff_hot)
     - 38.39 mA (ff_cold)
     - 52.6 deg (ff_hot)
     - 50.8 deg (ff_hot)

Each picofarad takes about 0.1 mA off the standard peak and about 1.1 deg off the
phase margin down to 14 pF. At 12 pF the loop rings, and the peak rises
sharply. 15 pF leaves 0.50 mA under the standard margin row and 3 deg above
the least phase margin. The stronger sink buys about 3 deg of phase margin
but raises X by the follower's larger gate-source voltage. That lifted
x_floor at ff_hot from 0.111 to 0.176 V and cut x_top at ss_hot from 0.217
to 0.131 V, so the sink stays at 5.5 kOhm. In the scratch copy of the deck at ff_hot, X follows nearly the same path
with 15 pF (2.13 V at 6.4 us, 1.98 V at 6.6 us). The discharge is then about
12 uA (6.6 %), and the peak lies 10.1 % above the settled current, close to
what the estimate of section 3 gives.

5 Figures at five corners
-------------------------

The peak of the worse rail order in the standard mode is listed below
(startup bench at code 14, startup_trimmed bench at 25 C). At ss_hot both
orders give the settled current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 14, before
     - Code 14, after
     - Trimmed, before
     - Trimmed, after
   * - tt
     - 18.38 mA
     - 17.88 mA
     - 19.88 mA
     - 19.39 mA
   * - ss_hot
     - 17.23 mA
     - 17.23 mA
     - 18.17 mA
     - 17.70 mA
   * - ss_cold
     - 16.80 mA
     - 16.33 mA
     - 18.30 mA
     - 17.97 mA
   * - ff_cold
     - 19.39 mA
     - 18.74 mA
     - 20.36 mA
     - 19.80 mA
   * - ff_hot
     - 19.07 mA
     - 18.59 mA
     - 20.77 mA
     - 20.10 mA
   * - Limit
     - 21.24 mA
     - 21.24 mA
     - 20.60 mA
     - 20.60 mA

The same figures in the high-power mode are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 14, before
     - Code 14, after
     - Trimmed, before
     - Trimmed, after
   * - tt
     - 34.05 mA
     - 33.31 mA
     - 37.14 mA
     - 36.40 mA
   * - ss_hot
     - 34.35 mA
     - 34.35 mA
     - 35.27 mA
     - 35.27 mA
   * - ss_cold
     - 31.79 mA
     - 31.79 mA
     - 36.00 mA
     - 35.63 mA
   * - ff_cold
     - 38.81 mA
     - 37.21 mA
     - 39.83 mA
     - 38.54 mA
   * - ff_hot
     - 36.66 mA
     - 36.12 mA
     - 38.65 mA
     - 37.58 mA
   * - Limit
     - 42.48 mA
     - 42.48 mA
     - 41.21 mA
     - 41.21 mA

The other rows that the capacitor bears on are listed below (five corners,
worst corner named).

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Before
     - After
     - Limit
   * - loop
     - loop
     - 57.1 deg (ff_hot)
     - 49.8 deg (ff_hot)
     - 45 deg
   * - loop_hp
     - loop
     - 55.2 deg (ff_hot)
     - 48.0 deg (ff_hot)
     - 45 deg
   * - x_floor
     - loop
     - 0.111 V (ff_hot)
     - 0.111 V (ff_hot)
     - 0 V
   * - x_top
     - loop
     - 0.217 V (ss_hot)
     - 0.217 V (ss_hot)
     - 0 V
   * - startup, startup_hp
     - startup
     - 5.22 us (ss_hot)
     - 5.21 us (ss_hot)
     - 20 us
   * - startup_cell
     - startup
     - 15.38 mA (ss_cold)
     - 15.38 mA (ss_cold)
     - 9 mA
   * - startup_iref
     - startup
     - 8.94 uA (ss_cold)
     - 8.94 uA (ss_cold)
     - 5 uA
   * - mode_settle
     - mode
     - 1.33 us (ss_hot)
     - 1.33 us (ss_hot)
     - 2 us
   * - mode_peak, mode_peak_margin
     - mode, 25 C
     - 38.63 mA (ff_cold)
     - 38.40 mA (ff_cold)
     - 42.48 mA, 41.21 mA
   * - mode_function
     - mode
     - 15.41 dBm (ss_hot)
     - 15.41 dBm (ss_hot)
     - 14 dBm
   * - iq_centre
     - trim
     -
     - -1.03 to +0.98 %
     - +-1.5 %
   * - iq_line
     - trim
     -
     - -1.02 to +1.14 %
     - +-1.5 %
   * - ibias, ibias_hp
     - ibias, tt
     -
     - 0.571 mA, 0.594 mA
     - 0.8 mA

The loop's unity gain lies between 5.3 and 8.2 MHz in the standard mode
(ss_hot, ff_cold) after the change, up from 4.1 to 6.1 MHz. The capacitor
carries no DC, so the trim and ibias rows were run after the change only.
The sparam bench after the change gives a least Rollett factor of 2.16
(ff_hot) and 1.20 in the high-power mode (ff_hot), a least mu of 1.005
(ss_hot) and 1.011 (ff_cold), and 17.44 dB of gain (ss_cold).

6 Mismatch
----------

The margin rows hold the nominal part. The peak rides on each part's own
settled current, about 10 % above it at ff_hot with VDD first, so a part
that trims high carries a higher peak. Three mismatch samples at ff_hot and
ff_cold are listed below (startup_trimmed bench through a scratch
configuration with a row at those corners and three samples, after the
change, 25 C).

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - Settled, standard
     - Peak, standard
     - Settled, high-power
     - Peak, high-power
   * - ff_hot, 1
     - 23
     - 19.43 mA
     - 21.18 mA
     - 38.82 mA
     - 39.93 mA
   * - ff_hot, 2
     - 24
     - 18.48 mA
     - 20.34 mA
     - 36.74 mA
     - 38.01 mA
   * - ff_hot, 3
     - 25
     - 18.26 mA
     - 20.38 mA
     - 36.17 mA
     - 37.76 mA
   * - ff_cold, 1
     - 10
     - 19.39 mA
     - 20.59 mA
     - 38.74 mA
     - 40.34 mA
   * - ff_cold, 2
     - 10
     - 18.31 mA
     - 19.64 mA
     - 36.40 mA
     - 38.23 mA
   * - ff_cold, 3
     - 12
     - 18.51 mA
     - 20.07 mA
     - 36.67 mA
     - 39.04 mA

Sample 1 at ff_hot settles 6.4 % above the nominal part and peaks at
21.18 mA, above the margin of 20.60 mA and 0.06 mA under the bound of
21.24 mA. Sample 1 at ff_cold peaks at 20.59 mA. A part at the top of
the trimmed currents seen so far (19.80 mA, fifty samples, whole sign-off
run of commit c48cf7d) would peak near 21.8 mA at ff_hot by the same 10 %,
an estimate that was not run. No row holds the surge over samples.

7 Not run
---------

Mismatch samples beyond those of section 6, the trim rows with samples,
the crossings, the system, sweep and model benches and the planted faults
were not run on this change. No planted fault touches rep_buf. Only the
trimmed code at 25 C was run for the margin rows, with the tester's rails
for the search and the corner's rails for the power-up.
