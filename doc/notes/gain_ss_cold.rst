Small-signal gain at ss_cold
============================

The small-signal gain is the amplifier's S21 at 2.45 GHz from the sparam
bench, from 50 Ohm through the input balun, the cell and the output balun,
with the package. Every figure below comes from ``signoff sim`` with
``--samples 0``, pa_core extracted and the other blocks schematic. Before
means commit 806a8f5 and after means this change. Scratch runs are copies of
blocks or decks under build.

1 Gain at five corners
----------------------

The gain before and after the change is listed below (sparam bench, five
corners). The cell current is the standard mode's at the corner's own
temperature, with the code trimmed at 25 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, cell current
     - Gain before
     - Gain after
     - High-power gain before, after
   * - tt
     - 15, 17.13 mA
     - 18.00 dB
     - 18.17 dB
     - 14.23, 14.28 dB
   * - ss_hot
     - 20, 19.19 mA
     - 17.28 dB
     - 17.37 dB
     - 12.98, 13.13 dB
   * - ss_cold
     - 7, 12.86 mA
     - 14.60 dB
     - 14.97 dB
     - 13.80, 13.74 dB
   * - ff_cold
     - 8, 14.54 mA
     - 17.69 dB
     - 18.00 dB
     - 14.82, 14.76 dB
   * - ff_hot
     - 21, 21.98 mA
     - 18.43 dB
     - 18.49 dB
     - 14.08, 14.24 dB

The row gain_margin (at least 16 dB in standard mode at five corners) was
missed at ss_cold with these columns. Section 3 gives the cause, which lay
in out_sw. With out_sw's fix, the trim chain's rework and the cascode bias
per mode the gain at ss_cold is 17.44 dB, the least of the five corners
(clean-clone sign-off run of commit dee6149).

2 Where the gain goes
---------------------

A scratch copy of the sparam deck places 0 V probes between the input balun
and the gates and between the drains and the output balun, so the
amplifier's gain splits into the input balun's transfer (power into the
core over available power), the core's power gain and the output balun's
transfer. The parts are listed below (scratch copy of the sparam deck,
before). The drain load is the differential parallel resistance that the
drains see.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ss_cold, out_sw study copy (section 3)
   * - Input balun
     - -2.16 dB
     - -2.18 dB
     - -2.16 dB
   * - Core
     - 21.75 dB
     - 17.85 dB
     - 20.34 dB
   * - Output balun
     - -1.63 dB
     - -1.09 dB
     - -1.72 dB
   * - Gain
     - 17.95 dB
     - 14.58 dB
     - 16.47 dB
   * - Drain load
     - 244 Ohm
     - 121 Ohm
     - 248 Ohm
   * - Gate-to-drain voltage gain
     - 7.17
     - 3.41
     - 6.51

At ss_cold the drains see the high-power mode's 120 Ohm in standard mode.
Of the 3.39 dB between tt and ss_cold, the closed load switch takes 1.90 dB,
the lower transconductance 0.75 dB and the lower gate load 0.59 dB
(section 4).

3 Load switch closed in standard mode at ss_cold
------------------------------------------------

Seen: at ss_cold in standard mode the load switch's gate sat at 3.00 V and
RET at 0.05 mV instead of VDD, at the end of the power-up and in the
operating point (scratch copy of the sparam deck, before). At the other
four corners and at the four crossings RET sat at VDD. The sweep and system
benches at ss_cold move with the switch as well (table below).

Cause: out_sw biases RET to VDD through 10 kOhm from hpb, which is also the
input of its level shifter. Once the switch is on, RET is at VSS and the
resistor loads hpb. At ss_cold the 1 um pull-up of the first inverter then
holds hpb at only 0.73 V, too low for the level shifter's 5 V device to flip,
so the switch stays on. The bench's power-up, in which VPA and VDD ramp
together in 2 us, already ends in this state.

Fix, in out_sw (note on the load switch held closed in standard mode):
RET's resistor is fed from an
inverter of its own on HP_EN (pfet_01v8 1 by 0.15 um, nfet_01v8 0.5 by
0.15 um), so that the resistor no longer loads the level shifter's input.
With this study copy of out_sw the figures at ss_cold are listed below.

.. list-table::
   :header-rows: 1

   * - Figure (ss_cold)
     - out_sw as it is
     - out_sw study copy
     - Run
   * - Gain, before this change
     - 14.60 dB
     - 16.51 dB
     - sparam bench, before
   * - Gain, after this change
     - 14.97 dB
     - 16.86 dB
     - sparam bench, after
   * - Gain at the lowest level, Psat, PAE
     - 14.68 dB, 16.25 dBm, 29.2 %
     - 16.69 dB, 15.18 dBm, 32.4 %
     - sweep bench, before
   * - Output power at the rated drive (row function)
     - 14.64 dBm (sign-off run of c48cf7d)
     - 15.36 dBm
     - system bench, before

The sweep's Psat at ss_cold so far was that of the high-power load. The
sparam bench now prints RET's level as ret_v, which is VDD in standard mode
with the switch open.

4 Losses at the input and the transconductance
----------------------------------------------

The gates' differential load at 2.45 GHz, from the core's records of the
sparam bench (before), is listed below. It is mostly the two 400 Ohm gate
feed resistors in series, which sit at their low resistor corner at ss_cold,
with in_damp's two capacitors in series (0.25 pF before). The differential
transconductance is that of the core from gates to drains.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate load
     - Transconductance, cell current
   * - tt
     - 736 Ohm, 639 fF
     - 66.6 mS, 17.13 mA
   * - ss_hot
     - 821 Ohm, 666 fF
     - 60.4 mS, 19.19 mA
   * - ss_cold
     - 643 Ohm, 605 fF
     - 61.1 mS, 12.86 mA
   * - ff_cold
     - 648 Ohm, 609 fF
     - 68.8 mS, 14.54 mA
   * - ff_hot
     - 822 Ohm, 670 fF
     - 68.9 mS, 21.98 mA

The input balun passes 61 % of the available power to the gates at ss_cold
(-2.16 dB by the probes). The balun's lumped model, computed from the
core's input admittance, gives the probes' transfer within 0.12 dB at every
corner, and puts the best transfer that Q = 12 windings reach into this
load at -1.73 dB. With in_damp's differential capacitance removed
it would reach -1.23 dB, so in_damp at 0.5 pF cost 0.50 dB. The whole input
can therefore return at most 0.9 dB at ss_cold, less than the 1.40 dB that
the row lacked before.

5 The trim and cascode changes, emulated
----------------------------------------

Two coming changes were emulated in study copies that are not committed: the
cascode tap moved to 14 of 20 units (0.7 VPA) in a copy of cas_div, and the
trimmed code raised by 1 or 2 through a scratch wrapper of the bench scripts.
The high-power mode keeps 0.65 VPA in the coming design, so its figures are
emulated with the raised code alone. At ss_cold the gain before this change
was 14.45 dB with 0.7 VPA alone, and 14.61 and 14.74 dB with the code raised
by 1 and 2 (12.79 and 13.11 mA). With the out_sw study copy as well it was
16.53 and 16.66 dB (sparam bench, before). The cascode tap alone lowered the
high-power mode's least Rollett factor to 1.14 at ff_hot, which is why the
high-power mode keeps the lower tap.

6 Change
--------

The input balun is set for the standard mode at ss_cold with the high-power
mode's transfer held, and in_damp's capacitors are lowered. The values are
listed below.

.. list-table::
   :header-rows: 1

   * - Element
     - Before
     - After
   * - Input balun primary
     - 0.73 nH
     - 1.0 nH
   * - Input balun secondary
     - 4.68 nH
     - 5.54 nH
   * - Input balun tuning capacitor
     - 2.04 pF
     - 1.69 pF
   * - in_damp capacitors
     - 0.5 pF
     - 0.35 pF

The figures after the change are listed below, as committed and with the
emulation of section 5 (code raised by 1). The standard mode's columns with
the emulation use the 0.7 VPA copy of cas_div, and the high-power mode's use
cas_div as it is. Each cell gives tt, ss_hot, ss_cold, ff_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - As committed
     - Emulated
     - Limit
   * - Gain (sparam)
     - 18.17, 17.37, 14.97, 18.00, 18.49 dB
     - 18.29, 17.50, 14.96, 18.22, 18.67 dB
     - at least 16 dB
   * - Rollett factor, least (sparam)
     - 2.75, 2.73, 4.19, 3.05, 2.28
     - 2.61, 2.58, 3.90, 2.83, 2.15
     - above 1
   * - mu, least (sparam)
     - 1.006, 1.005, 1.012, 1.008, 1.006
     - 1.006, 1.005, 1.012, 1.008, 1.006
     - above 1
   * - Psat (sweep)
     - 16.19, 14.27, 16.38, 17.44, 16.21 dBm
     - 16.20, 14.68, not placed, 17.36, 15.97 dBm
     - at least 14 dBm
   * - PAE at saturation (sweep)
     - 31.8, 26.2, 29.7, 33.2, 27.7 %
     - 31.3, 27.2, not placed, 32.6, 26.5 %
     - at least 18 %
   * - AM-PM (sweep)
     - 0.95, 0.80, 0.36, 4.48, 0.89 deg
     - 1.22, 0.94, not placed, 5.20, 1.05 deg
     - at most 12 deg
   * - Common-source peak (sweep)
     - 1.21, 1.24, 1.41, 1.41, 1.49 V
     - 1.34, 1.25, not placed, 1.55, 1.64 V
     - at most 1.98 V
   * - High-power gain (sparam)
     - 14.28, 13.13, 13.74, 14.76, 14.24 dB
     - 14.37, 13.20, 13.88, 14.90, 14.30 dB
     -
   * - High-power Rollett factor, least (sparam)
     - 1.33, 1.40, 1.66, 1.26, 1.20
     - 1.32, 1.39, 1.65, 1.25, 1.195
     - above 1, design floor 1.15
   * - High-power mu, least (sparam)
     - 1.012, 1.013, 1.012, 1.011, 1.012
     - 1.012, 1.013, 1.012, 1.011, 1.012
     - above 1
   * - High-power Psat (sweep_hp)
     - 19.84, 17.74, 19.00, 21.33, 19.86 dBm
     - 19.82, 17.74, 18.97, 21.29, 19.84 dBm
     - at least 17 dBm
   * - High-power PAE at saturation (sweep_hp)
     - 37.5, 29.9, 39.4, 41.9, 32.7 %
     - 37.4, 29.9, 39.3, 41.8, 32.6 %
     - at least 25 %
   * - High-power AM-PM (sweep_hp)
     - 0.38, 0.61, 0.20, 2.87, 0.54 deg
     - 0.46, 0.66, 0.33, 2.67, 0.59 deg
     - at most 12 deg
   * - High-power common-source peak (sweep_hp)
     - 1.22, 1.25, 1.21, 1.41, 1.49 V
     - 1.22, 1.25, 1.20, 1.40, 1.49 V
     - at most 1.98 V

Every other row that these three benches judge was met as committed, except
the stretch row psat_target, which stays missed at ss_hot with 14.27 dBm
(14.24 dBm before). The high-power mode's Psat and PAE at ss_hot moved from
17.75 dBm and 30.0 % in the sign-off run of c48cf7d to 17.74 dBm and 29.9 %.
With the code raised by 2 the emulated gain at ss_cold was 15.09 dB. The
output power at the rated drive (row function) was 16.50, 15.00, 14.92,
17.38 and 16.77 dBm at the five corners, against 14.64 dBm at least before,
and the mode bench's output power was 14.97 dBm at least (system and mode
benches, after). Because in_damp loads VB through the gate feed resistors,
the startup and loop benches were run as well. They met every row at five
corners, with a power-up peak of 21.00 mA at ff_hot (21.03 mA in the sign-
off run of c48cf7d) and phase margins of 56.2 and 54.1 deg at least in the
two modes (after).

The emulated sweep at ss_cold stopped with the bench's own message (the
levels that bracket 1 dB compression lay 3.42 dB apart). With the out_sw
study copy as well, the same sweep placed its levels and gave 16.97 dB at
the lowest level, 15.67 dBm and 33.4 % at saturation, so the soft
compression at 0.7 VPA and ss_cold came with the closed load switch. With
the out_sw study copy alone the sweep at ss_cold gave 15.23 dBm and 32.5 %.

7 Attempts within the input
---------------------------

Four settings of the input balun and in_damp were run on the extracted cell
with out_sw as it is (scratch copies of balun_in and in_damp, sparam bench,
before). The balun values came from its lumped model. They are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain at ss_cold
     - Other effects
   * - 1. Balun for ss_cold with the high-power transfer held (0.91 nH,
       4.96 nH, 1.77 pF)
     - 14.84 dB
     - ss_hot 17.20 dB, high-power gain within 0.06 dB
   * - 2. Balun for ss_cold alone (0.70 nH, 5.36 nH, 2.11 pF)
     - 15.04 dB
     - high-power gain 1.39 to 1.48 dB lower
   * - 3. in_damp at 0.35 pF, balun 1.0 nH, 5.54 nH, 1.69 pF (kept)
     - 14.97 dB
     - high-power Rollett factor 1.26 at ff_cold (1.33 before), 1.16 at the
       crossing ss_cold_high_supply (1.28 before)
   * - 4. in_damp at 0.25 pF, balun 1.06 nH, 6.0 nH, 1.64 pF
     - 15.06 dB
     - high-power Rollett factor 1.17 at ff_cold

The best figure is 15.06 dB (attempt 4), 0.94 dB short of the row. Attempt
3 was kept because it gives the standard mode most of the gain while the
high-power mode keeps its gain and its Rollett factor above 1.15 at the five
corners. With the out_sw study copy, attempt 3 gives 16.86 dB at ss_cold and
16.87 and 17.00 dB with the emulation of section 5 (code raised by 1 and 2),
so the row is met once out_sw holds its switch open. With the out_sw study
copy the mode and startup benches met every row at five corners (after).

8 Not run
---------

No mismatch samples, no whole sign-off run, and no model, trim, trim_open or
ibias bench were run on this change. The system, mode, startup and loop
benches were not run with the emulation. The crossings were run with the
sparam bench alone, on attempt 3 before its values were rounded. With the
out_sw study copy and the emulation, the sparam bench at ss_hot with the
code raised by 1 found an operating point of the amplifier away from its
power-up state, which the bench reported as an error. The same run with the
code raised by 2 did not.

in_damp's capacitors went back to 0.5 pF once the load switch's fix had
returned the gain. At 0.35 pF the high-power mode's Rollett factor was
1.127 at the crossing ss_cold_high_supply (``make crossings`` on commit
dee6149), against the 1.15 that the row rollett_hp_margin holds at the five
corners. At 0.5 pF it is 1.24 there, and the least gain of the five corners
is 17.34 dB at ss_cold, against 17.44 dB (sparam bench at five corners and
at the crossing, study copy of the blocks with in_damp at 0.5 pF).
