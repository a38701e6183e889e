Saturated power short at ss_hot
===============================

1 Drain load on the schematic
-----------------------------

With the output balun set for about 170 Ohm across the drains and 1 kOhm
damping resistors from each drain to VPA, the sweep at ss_hot gave 13.3 dBm
at 3 dB compression (sweep bench, ss_hot, schematic, trim code 21), below the
specification's 14 dBm. The same run gave 13.9 dBm with the balun set for
220 Ohm.

Cause: at ss_hot the cell runs out of current before the drains run out of
voltage. The common-gate gate-drain peak was 2.6 V, so each drain swung only
1.4 V above the 3.0 V rail, against about 2.1 V available. The damping
resistors took a further 6 % of the output.

Fix: the balun presents about 250 Ohm and the damping resistors are 2 kOhm
each. The sweep then gave 14.4 dBm at ss_hot, 15.8 dBm at ss_cold, 17.1 dBm
at tt, 17.4 dBm at ff_hot and 18.9 dBm at ff_cold, with the common-gate
gate-drain peak at 4.5 V at ff_cold. The least Rollett factors fell to 1.66
differential and 1.11 common mode at ff_hot (sparam bench, schematic).
The margin at ss_hot is 0.4 dB.

2 Output balun on the extracted cell
------------------------------------

On the extracted cell, with out_damp and the output balun set in the note
Core Rollett factor on the extracted cell (primary 3.8 nH, secondary
0.69 nH, 3.72 pF across the secondary), the sweep gave 14.09 dBm at ss_hot
and 13.98 dBm at the crossing ss_hot_fast_passives (sweep bench, extracted,
rerun at commit 8ff8652). The crossing differs from ss_hot only in its low resistors and capacitors. The
margin at ss_hot was 0.09 dB, and the crossing missed by 0.02 dB.

Cause: the balun passed only 76.5 % of the drain power to the 50 Ohm load.
A winding pair with a coupling of 0.8 and a Q of 12 passes at most 81 %.
The earlier values gave the drains 224 Ohm in parallel with an inductance
that tunes out 587 fF, but with the secondary loop 38 deg off resonance
(5.4 Ohm of load in series with 0.9 Ohm of winding). The efficiencies and
loads in this section are computed from the element values, and the sweep
records give the same ratio of output power to drain power at every level.

The core's own admittance across its drains at 2.45 GHz is listed below
(sparam bench, core records with both inputs in 50 Ohm, extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance
     - Parallel resistance
   * - ss_hot
     - 622 fF
     - 3.34 kOhm
   * - ss_hot_fast_passives
     - 535 fF
     - 3.80 kOhm

The 87 fF between the two corners comes with the low capacitor corner, so
the balun is tuned between them.

Attempt 1 (kept): primary 5.14 nH, secondary 1.10 nH (turns ratio 2.16) and
1.62 pF across the secondary. The drains see 240 Ohm in parallel with an
inductance that tunes out 580 fF, the secondary loop is 20 deg off resonance
(21 Ohm of load with 1.4 Ohm of winding), and 78.9 % of the drain power
reaches the load. The lower loss adds 0.14 dB at every corner. The higher
load adds swing at the ss corners, where the cell runs out of current
first. At tt and the ff corners, where the drains run out of voltage first,
Psat fell by 0.18 to 0.38 dB and keeps at least 3.1 dB of margin.

The sweep figures before the change (commit 8ff8652) and after it are
listed below (sweep bench, extracted, one sample, the trimmed code of each
corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Psat before, after (dBm)
     - PAE after (%)
     - AM-PM after (deg)
     - CG gate-drain peak before, after (V)
     - CS peak after (V)
   * - ss_hot
     - 14.092, 14.306
     - 29.43
     - 0.50
     - 3.008, 3.129
     - 1.207
   * - ss_hot_fast_passives
     - 13.977, 14.214
     - 29.23
     - 0.77
     - 3.006, 3.129
     - 1.195
   * - tt
     - 17.306, 17.123
     - 40.76
     - 0.49
     - 3.896, 3.970
     - 1.193
   * - ff_hot
     - 17.584, 17.396
     - 36.42
     - 0.50
     - 4.101, 4.166
     - 1.334
   * - ff_cold
     - 19.230, 18.853
     - 46.20
     - 1.04
     - 4.561, 4.605
     - 1.265

The other benches that hold the balun were run with it at the corners
below (extracted, the trimmed code of each corner). Every row is met.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Figures
   * - sparam
     - all five
     - least K 1.469 (ff_cold, the core's common mode, which holds no
       balun), least mu 1.007 (ss_cold), least K of the amplifier 6.48
       (ff_hot), gain 18.72 to 20.17 dB
   * - system
     - ss_hot
     - 15.594 dBm at the rated 2 dBm drive, against 15.425 dBm before
   * - startup
     - all five
     - peak cell current 21.221 mA at ff_cold, against 21.243 mA before
   * - loop
     - ss_cold
     - 0.401 V between X and VPA less 0.5 V
   * - core (power cell configuration)
     - ff_hot, one sample
     - quiescent cell current 18.80 mA

The Rollett row takes the least K of the core's two modes, whose ports are
fed through ideal chokes, and of the amplifier with both baluns, whose own
least K stays above 6. The output balun therefore moves only the
amplifier's term, and the row's 1.469 at ff_cold is the core's common mode.

The only change on the power-up path is the winding resistance of the
primary (3.30 Ohm a half against 2.44 Ohm), and the power-up peak at ff_cold
fell from 21.243 mA to 21.221 mA, 19 uA under the bound of 21.24 mA.
