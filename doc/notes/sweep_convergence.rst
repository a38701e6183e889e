Drive sweep levels and phase convergence
========================================

1 Bench
-------

The sweep bench trims the part, runs a coarse sweep, and places the eight
levels of a second run from what the coarse run finds. Each run powers the
amplifier up for 20 us and then drives it at eight levels of 36 periods in
one transient. All figures below are from the schematic.

The coarse run drives -26, -12, -9, -6, -3, 0, 3 and 6 dBm of available
power. The drive for 0 dBm output is estimated from the gain at -26 dBm, and
the 1 dB and 3 dB compression drives are interpolated across the 3 dB steps.
When the gain has not fallen 3 dB by the top level, the coarse run is
repeated once with its upper six levels 6 dB higher, and the bench fails
naming the corner and the level if that run falls short as well (note on the
cascode bias per mode, section 3).
The placed levels are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Levels
     - Placed at
     - Used for
   * - 1, 2
     - 1.5 dB below and 0.4 dB above the drive for 0 dBm output
     - small-signal gain, start of AM-PM
   * - 3, 4
     - 0.95 dB either side of the 1 dB compression drive
     - end of AM-PM
   * - 5 to 8
     - 1.5 dB apart, centred on the saturation drive
     - Psat, PAE and peak voltages

When the 1 dB compression drive comes within 1.2 dB of level 5, level 4 is
placed 1.5 dB below level 5 and level 3 halfway down to level 2. Every figure
is interpolated between two levels at most 2 dB apart (judged to 0.001 dB),
and the measurement code raises an error on a wider bracket.

2 Accuracy settings
-------------------

The power-up runs at ngspice's default tolerances. From 10 ns before the
drive the run sets reltol to 1e-4 and holds every step to 2.04 ps, which is
1/200 of a period. All levels then run on the same step, so the phase lag of
the integration is the same at every level and drops out of AM-PM.

The deck stops at that time, unsets nostepsizelimit, sets reltol and resumes.
ngspice rereads the options and the step limit on resume, and takes tstep as
the limit only while nostepsizelimit is unset. The power-up therefore steps
up to (tstop - tstart) / 50, which is 42 ns in place of the former 2 ns. The
quiescent cell current at the start of the drive stayed at 17.539 mA (sweep
bench, tt).

The check run (``make sweep-tight CORNER=tt``) repeats the placed run on the
same levels with the step limit ten times shorter and reltol a hundred times
lower, and prints the change in AM-PM, Psat and PAE. vntol and abstol do not
matter here. Ten times lower values moved the output by less than 0.001 dB
and the phase by less than 0.001 deg (scratch deck through signoff sim, tt).

3 Convergence on fixed levels
-----------------------------

Scratch decks of the sweep ran at tt with code 15 on one set of levels (-26,
-21.5, -19.5, -8.5, -6.5, -2.6, -1.1 and 0.4 dBm) through signoff sim. The
first three rows are the deck as it was, with one reltol for the whole run
and a 2 ns step limit. The others use the split run of section 2. Each
figure is given against the run at reltol 1e-6 and 1/2000 of a period, whose
values are in its own row. The phase change is taken from -19.5 to -6.5 dBm,
close to the AM-PM span at tt. Run times were taken on a shared machine and
hold to about 20 %.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 14 14 14 12 12

   * - reltol
     - Step limit (periods)
     - Run time (s)
     - Gain at -26 dBm (dB)
     - Pout at -2.6 dBm (dB)
     - Phase change (deg)
     - PAE at -2.6 dBm (points)
     - Pout at 0.4 dBm (dB)
   * - 1e-3
     - none
     - 13.5
     - -0.158
     - -0.048
     - -0.781
     - -0.365
     - -0.027
   * - 1e-4
     - none
     - 28.2
     - -0.016
     - -0.003
     - -0.213
     - -0.028
     - +0.001
   * - 1e-5
     - none
     - 45.6
     - -0.003
     - 0.000
     - -0.053
     - -0.004
     - 0.000
   * - 1e-4
     - 1/100
     - 21.2
     - -0.008
     - -0.003
     - -0.042
     - -0.021
     - 0.000
   * - 1e-4
     - 1/200
     - 29.2
     - 0.000
     - -0.001
     - -0.002
     - -0.007
     - -0.001
   * - 1e-4
     - 1/1000
     - 100.1
     - 0.000
     - +0.050
     - -0.017
     - +0.158
     - +0.049
   * - 1e-5
     - 1/2000
     - 250.9
     - 0.000
     - +0.018
     - -0.009
     - +0.059
     - +0.014
   * - 1e-6
     - 1/1000
     - 131.7
     - 0.000
     - 0.000
     - -0.001
     - 0.000
     - -0.001
   * - 1e-6
     - 1/2000
     - 232.1
     - 20.613
     - 15.928
     - 1.091
     - 36.366
     - 17.413

At the default reltol the steps are set by truncation error and grow with
the signal, so each level carries its own phase lag. The small-signal gain
read 0.16 dB low and the phase change 0.78 deg low. A step limit of 1/200 of
a period at reltol 1e-4 brings the powers within 0.002 dB, the phase change
within 0.002 deg and PAE within 0.007 points of the reference.

A shorter step needs a lower reltol. Newton's error in each step's charge is
divided by the step to give a current, so at 1/1000 of a period and reltol
1e-4 the output read 0.05 dB high. For this reason the check run lowers
reltol a hundredfold for a tenfold shorter step. With reltol only ten times
lower, the check run at tt changed Psat by +0.025 dB and PAE by +0.11 points,
which was its own error and not that of the normal run.

4 Results
---------

The sweep bench (signoff sim, sweep bench, schematic) gave the figures below
with the placed levels at each corner. The run time is the whole bench,
including the trim search. The coarse and placed runs took 26 to 31 s each.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 14 14 14

   * - Corner
     - Psat (dBm)
     - PAE (%)
     - AM-PM (deg)
     - CS peak (V)
     - CG gate-drain peak (V)
     - CG gate-source peak (V)
     - Run time (s)
   * - tt
     - 17.028
     - 41.33
     - 1.000
     - 1.153
     - 3.800
     - 1.680
     - 63
   * - ss_hot
     - 14.331
     - 30.58
     - 1.108
     - 1.171
     - 3.057
     - 1.521
     - 65
   * - ss_cold
     - 15.643
     - 39.53
     - 0.954
     - 1.162
     - 3.386
     - 1.561
     - 55
   * - ff_cold
     - 18.822
     - 46.95
     - 1.133
     - 1.250
     - 4.392
     - 1.882
     - 59
   * - ff_hot
     - 17.287
     - 37.68
     - 1.104
     - 1.352
     - 3.970
     - 1.719
     - 61

The check run at tt is compared with the normal run below (``make
sweep-tight CORNER=tt``, sweep bench, schematic). The whole make target took
5 min 5 s.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting
     - AM-PM (deg)
     - Psat (dBm)
     - PAE (%)
     - Placed run time (s)
   * - reltol 1e-4, step 1/200 period
     - 1.0000
     - 17.028
     - 41.327
     - 26.4
   * - reltol 1e-6, step 1/2000 period
     - 1.0015
     - 17.028
     - 41.334
     - 244.8
   * - Change
     - +0.0017
     - 0.000
     - +0.007
     -

Against the bench as it was (default tolerances, levels -24, -10 and six
1.5 dB apart from the coarse saturation estimate), AM-PM at tt rose from 0.25
to 1.00 deg and Psat fell from 17.105 to 17.028 dBm. At ss_hot Psat fell from
14.398 to 14.331 dBm, which leaves 0.33 dB above the 14 dBm limit. On the
fixed levels of section 3 the tolerances alone moved Psat at tt from 17.065
to 17.014 dBm, because the default tolerances read the small-signal gain low
and so placed saturation at a higher drive.

The lowest placed level gives about -1.5 dBm out and serves as the
small-signal reference. Its gain lies 0.027 dB (tt) and 0.030 dB (ss_hot)
below the gain at -26 dBm in the coarse run. Taken against the -26 dBm gain,
Psat at tt would read 0.023 dB lower.

5 System bench
--------------

The system bench measures only the output amplitude of its 20 ns burst, so
it takes reltol 1e-4 for the whole run and keeps its 2 ns step limit. The
output at rated drive (scratch decks through signoff sim, tt) is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Setting
     - Pout (dBm)
     - Run time (s)
   * - default reltol, 2 ns
     - 17.818
     - 6.7
   * - reltol 1e-4, 2 ns
     - 17.832
     - 10.2
   * - reltol 1e-4, 0.2 ns
     - 17.832
     - 47.8
   * - reltol 1e-5, 2 ns
     - 17.829
     - 18.2
   * - reltol 1e-5, 0.2 ns
     - 17.829
     - 49.7

The system bench gave 17.832 dBm at tt in 10 s and 15.887 dBm at ss_hot in
11 s (signoff sim, system bench, schematic), against 15.890 dBm before.
