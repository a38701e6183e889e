Standard mode's saturated power with the second segment
=======================================================

1 Budget
--------

The second segment stays on the drains in the standard mode, off. Its
common-gate halves keep their junctions, overlaps and drain-source coupling
across the drains, the load switch of out_sw stays in the balun's return in
its off state, and the straps of the drawn cell add their resistance in
series with each drain (note on the power cell's layout, section 5). The
one-segment amplifier gave 14.31 dBm at ss_hot, 0.31 dB above the
specification's 14 dBm, so each of these was priced at ss_hot before the
recovery was chosen, with 14.3 dBm as the target with all of them in.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Line
     - Change
     - Run
   * - One segment, balun for 240 Ohm across 580 fF
     - 14.31 dBm
     - clean-clone CI run of a2053a0, sweep bench, extracted
   * - Off segment: the core's capacitance across the drains rises from
       622 fF to 924 fF, and the balun is retuned for 240 Ohm across it
       (primary 3.536 nH, secondary 2.036 nH, 0.716 pF); 72.7 % of the drain
       power passes with an ideal capacitor in the switch's place, against
       78.9 %
     - -0.36 dB
     - scratch drain-admittance deck and scratch balun deck through
       ``signoff sim``, ss_hot, extracted, standard mode
   * - Load switch off: 1078 fF with 1.28 mS at RET (Q of 13), 69.5 % of
       the drain power passes (schematic switch; the drawn switch's fingers
       now carry the RET capacitor's share, note on the drawn mode circuits)
     - -0.19 dB
     - scratch decks of out_sw alone and of the balun with out_sw, through
       ``signoff sim``, ss_hot
   * - Sum of the two, with VCAS at 0.6 VPA
     - 13.76 dBm expected, 13.80 dBm simulated
     - sweep bench, ss_hot, extracted, before commit 2390650
   * - Strap resistance, 2.16 and 1.95 Ohm at OUTP and OUTN
     - -0.44 dB at 0.6 VPA (13.36 dBm), -0.40 dB at 0.65 VPA
     - sweep bench, ss_hot, extracted, before commit 2390650; and at the
       final circuit with and without the resistors (section 2)

The off segment's capacitance is tuned out by the balun, so it costs the
balun's loss at a lower inductance rather than swing. Psat here is read at
3 dB of compression against the gain at the lowest level, so it moves with
the shape of the compression as well as with the loss, and the strap
resistance costs more of it than its 1.7 % of the load.

2 Recovery
----------

At ss_hot the cell runs out of current before its drains run out of voltage
(note on the saturated power short at ss_hot), so the recovery was sought on
the common-source side: VCAS was raised from 0.6 to 0.65 VPA, which gives
the common-source drains 0.15 V more at 3.0 V. The common-gate gate-drain
peak at ff_cold, the limit on the other side, stays at 4.40 V against
5.5 V (section 4).

The figures at ss_hot are listed below (sweep bench, extracted, --samples
0). The last two lines are the final circuit, with the gate feed of 400 Ohm,
in_damp and the retuned input balun (note on the second segment, section 5).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Psat
     - PAE at saturation
     - Small-signal gain
   * - VCAS 0.6 VPA, gate feed 250 Ohm, straps in (scratch copy of
       cas_div)
     - 13.35 dBm
     - 22.9 %
     - 15.9 dB
   * - VCAS 0.65 VPA, gate feed 250 Ohm, straps in
     - 14.33 dBm
     - 26.1 %
     - 16.0 dB
   * - Final circuit, straps out (scratch copy of wigeon_analog)
     - 14.59 dBm
     - 28.7 %
     - 17.8 dB
   * - Final circuit, straps in
     - 14.19 dBm
     - 25.9 %
     - 17.3 dB
   * - The same with the cascode gates' 30 and 15 pF and the faster divider
       (whole sign-off run of commit c48cf7d)
     - 14.24 dBm
     - 26.0 %
     - 17.3 dB

The circuit meets the specification's 14 dBm with 0.24 dB to spare, and
misses the target of 14.3 dBm by 0.06 dB. The input's repair raised the
gain by 1.3 dB, and Psat, read at 3 dB of compression against that gain,
fell by 0.14 dB.

3 Attempts at the target
------------------------

Three attempts are recorded, and the target stands as a stretch row,
psat_target, listed in signoff/pending.

1. The drain load. Before the strap resistance, with VCAS at 0.6 VPA, the
   balun was set for 200, 220, 240 and 260 Ohm across the drains, which
   gave 13.80, 13.86, 13.85 and 13.76 dBm (sweep bench, ss_hot, extracted,
   scratch copies of balun_out). 240 Ohm was kept, as the high-power mode's
   120 Ohm is half of it.
2. VCAS at 0.65 VPA, kept (section 2).
3. VCAS at 0.7 VPA (scratch copy of cas_div). Psat at ss_hot rose to
   14.63 dBm, but fell at ff_hot from 16.17 to 15.95 dBm, the common-source
   peak at ff_hot rose from 1.48 to 1.62 V, and the high-power mode's least
   Rollett factor fell from 1.12 to 1.05 at ff_cold (whole sign-off run on
   the final circuit with that divider). At ss_cold the compression became
   so soft that the sweep bench's coarse plan no longer reached 3 dB of
   compression by its top level, and with the plan raised by 3 dB the 1 dB
   compression fell outside its placed pair. It was not kept: the stability
   margin of the high-power mode is worth more than the 0.12 dB that the
   target then lacked. These figures predate the cascode gates' larger
   decoupling, which raised the high-power factor to 1.20 or more.

4 Standard mode at five corners
-------------------------------

The standard mode's figures with the second segment off are listed below
(whole sign-off run of commit c48cf7d, extracted, trimmed code of each
corner). Every locked row holds at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - tt
     - Greatest
     - Limit
   * - Psat
     - 14.24 dBm (ss_hot)
     - 16.16 dBm
     - 17.42 dBm (ff_cold)
     - at least 14 dBm
   * - PAE at saturation
     - 26.0 % (ss_hot)
     - 31.7 %
     - 33.1 % (ff_cold)
     - at least 18 %
   * - AM-PM
     - 0.25 deg (ss_cold)
     - 0.96 deg
     - 4.28 deg (ff_cold)
     - at most 12 deg
   * - Output power at the rated drive
     - 14.64 dBm (ss_cold)
     - 16.47 dBm
     - 17.28 dBm (ff_cold)
     - at least 14 dBm
   * - Common-gate gate-drain peak
     - 2.78 V (ss_cold)
     - 3.80 V
     - 4.40 V (ff_cold)
     - at most 5.5 V
   * - Common-source peak, any pair
     - 1.21 V (tt)
     - 1.21 V
     - 1.49 V (ff_hot)
     - at most 1.98 V
   * - Least Rollett factor with the package
     - 2.28 (ff_hot)
     - 2.75
     - 4.19 (ss_cold)
     - at least 1

VCAS has since moved to 0.7 VPA in the standard mode and 0.647 VPA in the
high-power mode, with the divider's units at 1.34 kOhm (note on the cascode
bias per mode).
