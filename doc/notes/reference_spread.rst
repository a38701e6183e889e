Reference spread over process and resistor corners
==================================================

1 Failure
---------

The first bias_ref was a constant-gm reference with its core in strong
inversion. Into a copy of the DAC's diode it gave 9.52 uA at tt and 25 C,
but 14.35 uA at ss with low resistors and 6.88 uA at ff with high resistors,
a spread of 2.09 at 25 C (scratch deck through signoff sim, schematic). The
DAC reaches 0.655 to 1.35 of nominal, a ratio of 2.06, so the trim ran out
of range at both ends. With the previous cells the trim bench ended at code
0 with SAT raised at ss_cold and at code 31 with SAT raised at ff_hot
(trim bench through a scratch configuration holding the previous cells,
nominal sample, schematic).

2 Cause
-------

A constant-gm core in strong inversion carries a current that goes as
1/(mu Cox R^2). The resistor enters squared, and the kit's resistor corners
move res_high_po by -14.7 % and +13.8 %, more than the 12.5 % of the plan.
The resistor alone therefore spread the current by 1.75. Slow devices have
the lower mu Cox and raise the current further where the resistor is
already low, and fast devices do the opposite.

3 Fix
-----

The core now runs in weak inversion. xm1 carries 2.4 uA at 24 nA/um and
xm2 is eight times wider, so the resistor carries about 1.25 (kT/q) ln 8,
or 67 mV at 25 C. The current then goes as 1/R with no mu Cox term, and the
factor before kT/q moves by less than 0.2 % between ss and ff. A different
resistor arrangement alone cannot do as well, because every res_high_po on
the die moves with the same corner, so a core in strong inversion keeps its
1/R^2 law. The ratio of the resistor corners, 1.335, is now the floor of
the spread, and the core adds about 0.9 % to it because the resistor
voltage rises slightly with current.

The other choices in the block follow from that core.

- The resistor is 5.73 um wide, in eight strips of 61.45 um (28 kOhm). The
  transistor corners also move a 0.35 um wide res_high_po, by -3.2 % at ss
  and +3.4 % at ff, but a 5.73 um wide one by only 0.2 %.
- In weak inversion the drain-induced threshold shift of xm2 adds straight
  to the resistor voltage. Stacked cascodes (xm1c, xm2c) hold the drain of
  xm2 at gn. A first weak-inversion core without them moved 3.5 % from
  1.62 to 1.98 V.
- The pfet_01v8 mirror diode needs 1.18 V at ss, 1.62 V and -40 C, which
  leaves no room for the cascodes. The mirror uses pfet_01v8_lvt, whose
  diode needs 0.75 V there. At L = 4 the mirror still let the current move
  2.1 % over the supply range, so it is L = 8.
- The core runs at 2.4 uA and xm5 mirrors it four times into the DAC. The
  block draws 15.1 uA from VDD at tt, against 29.1 uA before.
- The start-up kicks the cascode diode and senses the pfet side, so the
  kick never passes through the output mirror. The first start-up of this
  core overshot IREF by a factor of 13, as recorded in the note Start-up
  kick of the weak-inversion reference overshoots IREF.

4 Reference current
-------------------

The current into a copy of the DAC's diode (nfet_01v8, w = 10, l = 2,
nf = 10) is listed below for the previous and the new block. Every figure
comes from one scratch deck run through signoff sim with a scratch
configuration of the kit, after a 2 us VDD ramp, averaged from 36 to 40 us
(schematic). Conditions are 1.8 V and 25 C unless stated.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Condition
     - Previous (uA)
     - New (uA)
   * - tt, nominal resistors
     - 9.522
     - 9.521
   * - tt, low resistors
     - 13.063
     - 11.215
   * - tt, high resistors
     - 7.477
     - 8.335
   * - ss, nominal resistors
     - 10.402
     - 9.526
   * - ss, low resistors
     - 14.354
     - 11.223
   * - ss, high resistors
     - 8.126
     - 8.339
   * - ff, nominal resistors
     - 8.716
     - 9.517
   * - ff, low resistors
     - 11.882
     - 11.210
   * - ff, high resistors
     - 6.880
     - 8.333
   * - Largest over smallest of the nine pairings
     - 2.086
     - 1.347
   * - tt, 1.62 V
     - 9.387
     - 9.467
   * - tt, 1.98 V
     - 9.641
     - 9.571
   * - Change from 1.62 to 1.98 V
     - 2.7 %
     - 1.1 %
   * - tt, -40 C
     - 7.330
     - 7.772
   * - tt, 105 C
     - 12.144
     - 11.480
   * - VDD current of the block with IREF, tt
     - 29.10
     - 15.07

The new current is 18.4 % below its 25 C value at -40 C and 20.6 % above it
at 105 C, about +0.27 %/K. It follows T/R, and res_high_po rises by 7.7 %
over that range in the kit's model.

5 Start-up
----------

The start-up was run after the same 2 us ramp at the corners below, with
nominal resistors (scratch deck through signoff sim, schematic). Settling is
the last exit from a 2 % band after the ramp ends. The start-up branch
current is that of xms1 and xms5 together in normal operation, and the kick
current is that of xms3 in normal operation.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Corner
     - Settling (us)
     - Peak over final
     - Start-up branch (uA)
     - Kick (pA)
     - sb below VDD (mV)
   * - tt, 1.8 V, 25 C
     - 4.2
     - 1.000
     - 0.83
     - below 0.01
     - 8.9
   * - ss, 1.62 V, -40 C
     - 5.4
     - 1.000
     - 0.47
     - below 0.01
     - 4.6
   * - ss, 1.62 V, 105 C
     - 4.9
     - 1.000
     - 0.45
     - below 0.01
     - 4.6
   * - ff, 1.98 V, -40 C
     - 3.4
     - 1.000
     - 1.49
     - below 0.01
     - 17.8
   * - ff, 1.98 V, 105 C
     - 3.6
     - 1.000
     - 1.29
     - below 0.01
     - 15.3

A second scratch deck holds every core node at zero current through the
initial operating point, with VDD already up and the kick off (gp and sb at
VDD), and then releases it. At each of the five corners the current left
that state and settled to the same value as after the ramp, within 3.7 to
5.7 us, so zero current is not a stable state. A 200 us ramp gave the same
final currents, with peaks within 0.03 % of them.

The project's startup bench (samples 0, schematic) gave the figures below
for both rail orders.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18 16

   * - Corner
     - IREF (uA)
     - Settling (us)
     - Cell final (mA)
     - Cell peak (mA)
     - Previous peak (mA)
   * - tt
     - 9.52
     - 4.18
     - 17.15
     - 19.32
     - 19.54
   * - ss_hot
     - 10.01
     - 5.19
     - 17.53
     - 18.68
     - 20.20
   * - ss_cold
     - 9.10
     - 5.09
     - 16.10
     - 16.10
     - 19.24
   * - ff_cold
     - 9.22
     - 3.22
     - 17.67
     - 21.17
     - 20.95
   * - ff_hot
     - 10.12
     - 3.81
     - 19.79
     - 22.37
     - 19.87

Settling is within the 20 us of the startup row at every corner. The
previous reference settled within 0.7 us.

6 Trim
------

The trim bench found the codes below (ten mismatch samples at tt, ss_cold
and ff_hot, the nominal sample at ss_hot and ff_cold, schematic). No search
raised SAT.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Codes
     - iq_ma (mA)
     - iq_drift_pct (%)
   * - tt
     - 14 to 17
     - 16.55 to 18.55
     - 19.5 to 21.3
   * - ss_cold
     - 6 to 9
     - 15.72 to 17.53
     - 17.8 to 19.0
   * - ff_hot
     - 20 to 23
     - 17.99 to 19.99
     - 19.2 to 21.2
   * - ss_hot
     - 20
     - 16.79
     - 18.6
   * - ff_cold
     - 8
     - 18.81
     - 19.6

7 Open points
-------------

The startup_surge row fails at ff_hot, at 22.37 mA against 21.24 mA. The
peak comes with VDD first, when VPA arrives and the replica loop overshoots
by 13 % over a final cell current of 19.79 mA at code 14. IREF is then
1.7 % below its final value and never exceeds it (startup deck with the
waveforms written out, ff_hot, schematic). The previous reference gave
17.08 mA final at ff_hot, because its 1/R^2 law takes 21 % off with high
resistors. The new current is 6 % above its tt value at ff_hot, so an
untrimmed part there runs close to the trimmed current's upper bound before
any overshoot. The same drift of about 20 % from 25 to 105 C takes a part
trimmed to 18 mA to about 21.6 mA at 105 C.
