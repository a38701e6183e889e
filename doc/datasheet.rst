wigeon-pa datasheet
===================

2.45 GHz differential cascode power amplifier, SKY130 hard macro

1 Description
-------------

wigeon-pa is a 2.45 GHz differential cascode power amplifier for a 2.4 GHz
IoT radio. It delivers at least 14 dBm saturated into 50 Ohm from a 3.0 to
3.6 V PA rail (VPA), with its bias and trim circuits on a 1.62 to 1.98 V rail
(VDD), from -40 to 105 C. Each common-source nfet_01v8 half sits in its own
isolated p-well over a deep n-well on VPA, with a 4 kOhm res_high_po from
body to drain, so the body rests about one diode drop above the source. This
forward body bias lowers the threshold and keeps the nfet_g5v0d10v5
common-gate device saturated over more of the cycle. The gate bias comes from
a 1:100 replica of the cell's repeating unit, fed from a weak-inversion
reference through a 5-bit DAC, and a production trim sets the quiescent
current to 18 mA. A second segment of the same unit, switched in by HP_EN,
gives a high-power mode of at least 17 dBm at a higher drive (sections 4
and 11).

Every analog block is drawn (section 10), and every transistor figure
below is simulated with the blocks' extracted netlists, an estimate of the
power cell's strap resistance and of the routes between blocks. The baluns
are lumped models with a Q of 12 and lie outside the macro.

The features are listed below, with figures from the sign-off run of
section 5.

- 14.8 dBm or more saturated output at every corner, 16.4 dBm at typical
- PAE at saturation of 26 % or more, drive power subtracted
- AM-PM of 4.5 deg or less from 0 dBm output to 1 dB compression
- Small-signal gain of 17.0 dB or more
- Unconditionally stable with the package (Rollett factor 2.20 or more, and
  1.22 or more in high-power mode, 0.1 to 10 GHz)
- Quiescent current trimmed to 18 mA by a 5-bit successive-approximation
  search at 25 C, 16.2 to 20.1 mA over thirty mismatch samples at each
  corner, with the chain's error before rounding within 0.9 %
- A memoryless AM-AM and AM-PM model fitted at every corner, which predicts
  IMD3 within 0.2 dB of the transistors at typical
- 0.57 mA of bias and trim current
- A high-power mode on HP_EN: 17.6 dBm or more saturated, PAE of 28.9 % or
  more, from the same trim

2 Block diagram
---------------

The blocks and their signals are shown below.

::

              balun_in                 pa_core (drawn)                     balun_out
   RFIN 50R --||||-- INP/INN --RG-- CS halves (own wells) -- CG halves -- OUTP/OUTN --||||-- RFOUT 50R
                               |    body 4k to drain        | VCAS   |          centre tap VPA
                 in_damp (gates' CM)   second segment (INP2/INN2, VCAS2)        out_sw (load switch
                               VB   replica 1:100 --------- X        out_damp   in the balun's return)
                               |    pa_wells: npn of every well      (neutralisation of both
                               |                            |          segments, common-mode RC)
   HP_EN --> seg_sw (series and shunt switches, VCAS2 on VCAS or VOFF) --> INP2/INN2, VCAS2
   bias_ref --IREF--> bias_dac (5 bit, cascoded VPA mirror) --IX--> X --> rep_buf (follower, clamp) --> VB
                         |                          cas_div (0.7 or 0.647, 0.45 VPA) --> VCAS, VOFF
                         +--ICOPY--> trim_cmp <-- ITRIM (tester, 90 uA)
                                        | CMP
   CLK RST_N TRIM_EN CODE_IN[4:0] --> trim_sar --> D[4:0] EN, CODE[4:0] DONE SAT

3 Pins
------

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Function
   * - RFIN, RFOUT
     - RF
     - 50 Ohm input and output, through the baluns
   * - VPA
     - supply
     - PA rail, 3.0 to 3.6 V, feeds the output balun's centre tap and the bias mirrors
   * - VDD
     - supply
     - bias and logic rail, 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - ITRIM
     - input
     - tester reference current in trim mode (90 uA, the pin at 0.88 to
       0.97 V), open in the field
   * - CLK, RST_N, TRIM_EN
     - input
     - trim clock (1 us), reset (active low), trim mode
   * - CODE_IN[4:0]
     - input
     - fused code, used whenever TRIM_EN is low
   * - CODE[4:0], DONE, SAT
     - output
     - search result, end of search, search ended at code 0 or 31
   * - HP_EN
     - input
     - high-power mode (high, both segments) or standard mode (low), VDD
       CMOS level

4 Operating conditions
----------------------

The characteristics of section 5 hold under the conditions below. The
benches feed the supplies through the package model in the table, and the
S-parameter bench returns every ground through its own pin inductance.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - VPA
     - 3.0 to 3.6 V
   * - VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Source and load
     - 50 Ohm at RFIN and RFOUT
   * - Rated drive
     - 2 dBm available at RFIN, standard mode. The high-power mode needs a
       higher drive to reach its saturated output, which its sweeps place at
       9.5 dBm available at tt and 8.5 dBm at ss_hot (plots of section 11.3,
       sign-off run of commit 0745adf, transistors, every analog block
       extracted). The other corners' drives are not recorded.
   * - Package, supply pins
     - 1 nH and 0.2 Ohm on each of VPA and VDD
   * - Package, ground pins
     - 0.3 nH on each, with the input balun's return on a ground pin of its own
   * - Trim
     - at 25 C, VDD 1.8 V, VPA 3.3 V, 90 uA on ITRIM (section 9)

With VDD up first, a VPA ramp of 1 us gives a peak cell current above the
21.24 mA bound (21.84 mA at tt and code 14, start-up bench with both ramps
at 1 us, ``signoff sim signoff/wigeon_pa.toml startup --corner tt --at
t_ramp=1u`` at commit eca3047, every analog block extracted). VPA is
therefore ramped over 2 us or more, or brought up no later than VDD, also
when it returns after a loss.

The five corners that every row is judged at are listed below. Resistor and
capacitor corners alternate, so that the trim rows, run at 25 C at every
corner, meet each pairing of process and resistor.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VPA
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 3.3 V
     - 25 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 3.0 V
     - 105 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - 3.0 V
     - -40 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - 3.6 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 3.6 V
     - 105 C
     - high

5 Electrical characteristics
----------------------------

The table below is written by tools/datasheet.py from the values and
verdicts of one whole sign-off run, named in its first line. Min and max are
taken over the five corners and, for the trim rows, ten fixed-seed mismatch
samples at each. Typ is the value at tt (the median of its samples). The
source says whether a figure comes from the AM-AM and AM-PM model, from the
transistors with the extracted power cell, or from the logic's RTL and flow.
A stretch row is reported and gates nothing. Saturated output is taken at
3 dB gain compression. The power-up peaks hold with each rail ramped over
2 us and the second rail starting 4.5 us after the first, in both modes.

.. BEGIN electrical characteristics, generated by tools/datasheet.py
   from `signoff run signoff/wigeon_pa.toml` of commit 0745adf, verdict PASS

+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Characteristic                                                                                                        | Limit             | Min     | Typ (tt) | Max    | Worst at                 | Status             | Source                           |
+=======================================================================================================================+===================+=========+==========+========+==========================+====================+==================================+
| Output power after power-up, trim and rated drive, at typical                                                         | >= 14 dBm         | 16.64   | 16.64    | 16.64  | tt                       | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Output power after power-up, trim and rated drive                                                                     | >= 14 dBm         | 15.26   | 16.64    | 17.49  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Saturated output power into 50 Ohm                                                                                    | >= 14 dBm         | 14.84   | 16.41    | 17.64  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| PAE at saturation, PA rail, drive power subtracted                                                                    | >= 18 %           | 26.71   | 32.32    | 35.85  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| AM-PM from 0 dBm output to 1 dB compression                                                                           | <= 12 deg         | 0.9726  | 1.249    | 4.498  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Power-cell quiescent current after trim, 25 C, worst mismatch sample                                                  | 14.76 to 21.24 mA | 17.07   | 17.91    | 20.08  | ff_cold temp=25 sample 9 | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak voltage across any terminal pair of a common-source device at saturation                                         | <= 1.98 V         | 1.172   | 1.334    | 1.633  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak gate-drain voltage of a common-gate device at saturation                                                         | <= 5.5 V          | 3.093   | 3.63     | 4.146  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak gate-source voltage of a common-gate device at saturation                                                        | <= 5.5 V          | 1.767   | 1.992    | 2.241  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Least Rollett factor from 0.1 to 10 GHz                                                                               | >= 1              | 2.201   | 2.612    | 3.71   | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Bias and trim current, both rails, power cell excluded                                                                | <= 0.8 mA         | 0.5706  | 0.5706   | 0.5706 | tt                       | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Phase margin of the replica bias loop                                                                                 | >= 45 deg         | 49.47   | 52.92    | 57.74  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Reference settling after a supply ramp, to 2 %                                                                        | <= 20 us          | 3.399   | 4.484    | 5.736  | ss_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| IMD3 of the model against the transistors at 8 dBm total output                                                       | <= 2 dB           | 0.0675  | 0.0675   | 0.0675 | tt                       | pass               | model against transistors        |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Self-checking testbench failures of the trim logic                                                                    | <= 0              | 0       | 0        | 0      | tt                       | pass               | RTL and flow                     |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Checks made by the trim logic testbench                                                                               | >= 32             | 136     | 136      | 136    | tt                       | pass               | RTL and flow                     |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Unknown outputs after reset in Icarus                                                                                 | <= 0              | 0       | 0        | 0      | tt                       | pass               | RTL and flow                     |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Routing and DRC violations of the trim logic in the stock flow                                                        | <= 0              | 0       | 0        | 0      | tt                       | pass               | RTL and flow                     |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Worst setup slack at slow and fast corners, 5 % derate                                                                | >= 0 ns           | 597.3   | 597.3    | 597.3  | tt                       | pass               | RTL and flow                     |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Worst hold slack at slow and fast corners, 5 % derate                                                                 | >= 0 ns           | 0.0964  | 0.0964   | 0.0964 | tt                       | pass               | RTL and flow                     |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Power-cell quiescent current before trim (nominal code 14), 25 C                                                      | reported          | 13.44   | 16.4     | 21.59  |                          | reported (stretch) | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Quiescent current drift from -40 to 105 C with the frozen code                                                        | reported          | -20.11  | 21.28    | 22.35  |                          | reported (stretch) | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| IMD3 at 11 dBm total output, 20 MHz spacing, from the model                                                           | <= -30 dBc        | -35.08  | -29.52   | -25.65 | ss_hot                   | missed (stretch)   | model                            |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Small-signal gain at 2.45 GHz                                                                                         | >= 14 dB          | 17.06   | 18.01    | 18.16  | ss_hot                   | met (stretch)      | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| SAT raised by a search with ITRIM open                                                                                | >= 1              | 1       | 1        | 1      | tt                       | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Highest voltage across a 1.8 V device terminal pair, trim with ITRIM open                                             | <= 1.98 V         | 1.889   | 1.901    | 1.909  | ss_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| SAT raised by the search at 25 C, worst mismatch sample                                                               | <= 0              | 0       | 0        | 0      | tt temp=25 sample 1      | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Trimmed cell current's error before rounding, tester's conditions, nominal part                                       | -1.5 to 1.5 %     | -0.8223 | -0.419   | 0.8303 | ff_cold temp=25          | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Worst change of the frozen-code cell current from the tester's supplies to the four rail extremes, 25 C, nominal part | -1.5 to 1.5 %     | -1.024  | -0.8542  | 1.136  | ff_hot temp=25           | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Power-cell quiescent current after trim, 25 C, worst of thirty mismatch samples                                       | 14.76 to 21.24 mA | 16.23   | 17.98    | 20.08  | ff_cold temp=25 sample 9 | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Quiescent current of both segments after the standard-mode trim, 25 C, worst of thirty mismatch samples               | 29.52 to 42.48 mA | 32.61   | 35.96    | 39.84  | ff_cold temp=25 sample 9 | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| SAT raised by the trim that the function run loads                                                                    | <= 0              | 0       | 0        | 0      | tt                       | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak cell current during power-up, worst rail order                                                                   | <= 21.24 mA       | 15.34   | 17.93    | 18.97  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Reference current after power-up, lower rail order                                                                    | >= 5 uA           | 8.928   | 9.371    | 9.981  | ss_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Cell current after power-up at code 14, lower rail order                                                              | >= 9 mA           | 15.34   | 16.47    | 18.11  | ss_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Headroom of X above the replica's floor                                                                               | >= 0 V            | 0.112   | 0.5895   | 1.029  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Room between X and VPA less 0.5 V                                                                                     | >= 0 V            | 0.218   | 0.7586   | 1.299  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Least edge-stability factor mu from 0.1 to 10 GHz                                                                     | >= 1              | 1.005   | 1.006    | 1.008  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Least Rollett factor from 0.1 to 10 GHz, high-power mode                                                              | >= 1              | 1.228   | 1.34     | 1.795  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Least Rollett factor from 0.1 to 10 GHz, high-power mode, with margin                                                 | >= 1.15           | 1.228   | 1.34     | 1.795  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Least edge-stability factor mu from 0.1 to 10 GHz, high-power mode                                                    | >= 1              | 1.011   | 1.012    | 1.013  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Saturated output power into 50 Ohm, high-power mode                                                                   | >= 17 dBm         | 17.68   | 19.78    | 21.28  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| PAE at saturation, PA rail, drive power subtracted, high-power mode                                                   | >= 25 %           | 28.94   | 36.81    | 41.44  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| AM-PM from 0 dBm output to 1 dB compression, high-power mode                                                          | <= 12 deg         | 0.3814  | 0.3814   | 2.217  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak voltage across any terminal pair of a common-source device at saturation, high-power mode                        | <= 1.98 V         | 1.179   | 1.208    | 1.48   | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak gate-drain voltage of a common-gate device at saturation, high-power mode                                        | <= 5.5 V          | 3.051   | 3.658    | 4.199  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak gate-source voltage of a common-gate device at saturation, high-power mode                                       | <= 5.5 V          | 1.647   | 1.866    | 2.118  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Quiescent current of both segments after the standard-mode trim, 25 C, worst mismatch sample                          | 29.52 to 42.48 mA | 34.52   | 35.82    | 39.84  | ff_cold temp=25 sample 9 | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Bias and trim current, both rails, power cell excluded, high-power mode                                               | <= 0.8 mA         | 0.5939  | 0.5939   | 0.5939 | tt                       | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Phase margin of the replica bias loop, high-power mode                                                                | >= 45 deg         | 47.89   | 51.26    | 66.55  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Reference settling after a supply ramp, to 2 %, HP_EN high                                                            | <= 20 us          | 3.4     | 4.487    | 5.733  | ss_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak cell current during power-up with HP_EN high, worst rail order                                                   | <= 42.48 mA       | 31.72   | 33.07    | 37.39  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| IMD3 at 11 dBm total output, 20 MHz spacing, from the model, high-power mode                                          | <= -30 dBc        | -40.2   | -34.59   | -31.75 | ss_hot                   | met (stretch)      | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Saturated output power into 50 Ohm, standard mode, against the design target                                          | >= 14.5 dBm       | 14.84   | 16.41    | 17.64  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak voltage across any terminal pair of an off common-source device at standard-mode saturation                      | <= 1.98 V         | 0.6263  | 0.7288   | 1.019  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak gate-drain voltage of an off common-gate device at standard-mode saturation                                      | <= 5.5 V          | 3.835   | 4.445    | 5.034  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak gate-source voltage of an off common-gate device at standard-mode saturation                                     | <= 5.5 V          | 0.6995  | 0.8245   | 1.128  | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak voltage across any terminal pair of the load switch at saturation                                                | <= 5.5 V          | 3.094   | 3.582    | 4.04   | ff_cold                  | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak voltage across any terminal pair of the load switch at saturation, high-power mode                               | <= 5.5 V          | 3.022   | 3.329    | 3.636  | ff_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Cell current within 2 % of its final value, and VCAS within 2 % of its step, after an HP_EN edge, drive off           | <= 2 us           | 0.7318  | 1.012    | 1.395  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak cell current through both HP_EN edges, drive off, 25 C                                                           | <= 42.48 mA       | 35.91   | 37.14    | 38.34  | ff_cold temp=25          | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Output power at the rated drive after both HP_EN edges                                                                | >= 14 dBm         | 15.24   | 16.68    | 17.54  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Small-signal gain at 2.45 GHz, standard mode                                                                          | >= 16 dB          | 17.06   | 18.01    | 18.16  | ss_hot                   | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak cell current during power-up at the trimmed code, 25 C, worst rail order, 3 % below the bound                    | <= 20.6 mA        | 17.47   | 19.45    | 20.36  | ff_hot temp=25           | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak cell current during power-up at the trimmed code with HP_EN high, 25 C, worst rail order, 3 % below the bound    | <= 41.21 mA       | 35.12   | 36.14    | 39.62  | ff_cold temp=25          | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+
| Peak cell current through both HP_EN edges, drive off, 25 C, 3 % below the bound                                      | <= 41.21 mA       | 35.91   | 37.14    | 38.34  | ff_cold temp=25          | pass               | transistors, 10 blocks extracted |
+-----------------------------------------------------------------------------------------------------------------------+-------------------+---------+----------+--------+--------------------------+--------------------+----------------------------------+

.. END electrical characteristics

The edge-stability factor mu of the core stays within about 0.01 of 1 across
the whole band, in both modes, because the core's ports reflect almost
fully against 50 Ohm (Sdd11 and Sdd22 near 0 dB in the S-parameter curves
of section 6), which leaves mu's numerator small at every frequency.

6 Typical curves
----------------

The curves below are drawn by tools/plots.py (``make plots``) from the runs
named in each plot's title. Simulated drive levels are markers, joined only
where they lie 3 dB apart or less, and the solid black curve is the AM-AM
and AM-PM model of section 7 at the same corner. Limit lines are the
specification's, and the starred points are the values that the table of
section 5 quotes.

.. image:: plots/sweep_tt.png
.. image:: plots/sweep_ss_hot.png
.. image:: plots/ampm_tt.png
.. image:: plots/imd3.png
.. image:: plots/sparam_tt.png
.. image:: plots/iq_trim.png

7 AM-AM and AM-PM model
-----------------------

7.1 Form and fit
~~~~~~~~~~~~~~~~

The model treats the amplifier as a complex gain that depends only on the
input envelope, y = G(\|x\|) x, with G an odd-order complex polynomial,
G(r) = c0 + c1 r^2 + c2 r^4 + c3 r^6 + c4 r^8 (orders 1 to 9). The model
bench trims the part, runs its own single-tone sweep of eight levels of
36 carrier periods (14.7 ns) each on the extracted cell, at available input
powers of -24, -14, -10, -7, -4.5, -2.5, -0.5 and 1.5 dBm, and fits the five
coefficients to the eight complex gains by least squares in relative terms.
The lowest level is small-signal at every corner, four levels lie inside the
envelope of two tones at 8 dBm total output, and the highest lies beyond
the envelope's peak at 11 dBm total output. Two tones are then passed
through the fitted gain over one envelope period, and IMD3 is the worse of
the two third-order products against the mean tone. c1 alone sets IMD3 for
small tones, so a fit through sparse levels still gives it, where a
piecewise interpolation through the same eight points would not. The fit is
tested on an amplifier with a known third-order coefficient, whose IMD3 has
a closed form (tests/test_model.py).

At tt the bench also drives the transistors with two tones 20 MHz apart, at
the input that the model gives for 8 dBm total output, for 30 ns of settling
and two envelope periods (100 ns), and reads both third-order products with
the tones given in both orders. imd3_err_db is the difference between the
model's IMD3 and the transistors' at the transistors' own total output.

The model's figures at each corner are listed below, from the model bench
of the same sign-off run as section 5 (extracted pa_core). The fit error is
the largest over the eight levels, in output power and in phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - c0 (dB)
     - Fit error (dB, deg)
     - IMD3 at 8 dBm total (dBc)
     - IMD3 at 11 dBm total (dBc)
   * - tt
     - 18
     - 18.19
     - 0.008, 0.144
     - -33.6
     - -29.0
   * - ss_hot
     - 24
     - 17.29
     - 0.003, 0.026
     - -31.0
     - -25.4
   * - ss_cold
     - 11
     - 17.42
     - 0.003, 0.143
     - -33.5
     - -30.2
   * - ff_cold
     - 11
     - 18.19
     - 0.013, 0.349
     - -39.4
     - -33.8
   * - ff_hot
     - 24
     - 18.09
     - 0.001, 0.037
     - -33.0
     - -27.6

The two-tone run on the transistors at tt gave 7.993 dBm of total output
and -33.4 dBc, where the model gives -33.6 dBc, so the model reads 0.13 dB
low against a limit of 2 dB (row model_agreement). The transistors' IMD3
changed by 0.008 dB between the first and the second envelope period, so
the record had settled. The stretch row on IMD3 at 11 dBm is missed at tt,
ss_hot and ff_hot and is listed as open in section 12.

``make imd3-scan`` runs two tones on the transistors at six output levels
at tt and compares each with the model at the same output, and its points
are drawn on the IMD3 plot of section 6. The scan is listed below
(``make imd3-scan CORNER=tt`` on the clean clone of the sign-off run, extracted
pa_core). The model reads 0.4 to 0.9 dB low, and its error grows towards
saturation, where the transistors' IMD3 at 11 dBm is -28.8 dBc.

.. list-table::
   :header-rows: 1

   * - Total output, transistors (dBm)
     - IMD3, transistors (dBc)
     - IMD3, model (dBc)
     - Difference (dB)
   * - 2.00
     - -44.4
     - -44.8
     - 0.39
   * - 5.00
     - -38.6
     - -39.0
     - 0.43
   * - 7.99
     - -33.2
     - -33.7
     - 0.49
   * - 10.00
     - -30.2
     - -30.7
     - 0.56
   * - 11.00
     - -28.8
     - -29.5
     - 0.68
   * - 12.00
     - -27.7
     - -28.5
     - 0.88

7.2 Limits of the memoryless assumption
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model holds while every node that sets the gain follows the envelope
without lag, or does not move with it. Three nodes have time constants of
their own.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Node
     - Time constant and what sets it
     - What the two-tone run at tt shows
   * - Common-source bodies (BP, BN)
     - 4 kOhm body resistor against the well's junction and gate-body
       capacitance
     - The bodies move by 0.88 mV at the 20 MHz envelope rate, and their
       lag behind the envelope gives a corner near 700 MHz (688 and
       715 MHz). The assumption therefore holds for tone spacings well
       below that. No run at a wider spacing was made.
   * - Gate bias (VB)
     - replica loop, unity gain at 5.3 to 8.2 MHz over the corners (loop
       bench with 15 pF on X), 8 pF on VB
     - VB moves by 0.28 mV at 20 MHz, so the loop does not follow the
       envelope. At tone spacings near or below the loop's unity-gain
       frequency the loop is expected to track the average envelope, which
       the model does not hold. No run at a narrower spacing was made.
   * - PA rail (VPA)
     - the bench's 0.2 Ohm supply source against the cell's current, with
       no package inductance in the two-tone run
     - VPA at the macro's pin moves by 0.57 mV at 20 MHz. The package's
       1 nH per supply pin (section 4) was not in this run.

These figures come from the model bench at tt of the sign-off run of
section 5. The bias-node ripple and corner are printed by the model bench
(bp_ripple_mv, bp_corner_mhz, vb_ripple_mv, vpa_ripple_mv), from the phase of each node at
the tone spacing against the drive's power envelope. The model is also
memoryless in temperature: it is fitted per corner and knows nothing of
self-heating.

8 Self-body-biasing
-------------------

The body of each common-source half rests about one diode drop above its
source (0.67 V at tt, 0.50 V at ss_hot), which lowers the gate voltage that
carries the trimmed current by 0.20 V at tt and 0.13 V at ss_hot. To show
what this buys, ``make body-compare`` runs the sweep and model benches at tt
and ss_hot on the design and on a generated copy whose common-source and
replica bodies are tied to their sources (tools/body_tied.py). Both run on
schematics, so that they are compared alike, and the figures therefore
differ from the extracted ones of section 5. The main figures are listed
below (``make body-compare``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - Self-biased, tt
     - Body on VSS, tt
     - Self-biased, ss_hot
     - Body on VSS, ss_hot
   * - AM-PM, 0 dBm out to 1 dB compression (deg)
     - 1.06
     - 1.18
     - 0.80
     - 0.83
   * - IMD3 at 8 dBm total output, model (dBc)
     - -31.3
     - -30.7
     - -29.4
     - -29.0
   * - IMD3 at 11 dBm total output, model (dBc)
     - -27.0
     - -26.5
     - -22.6
     - -22.1
   * - Psat (dBm)
     - 16.52
     - 16.41
     - 13.80
     - 13.61
   * - PAE at saturation (%)
     - 35.5
     - 35.1
     - 26.7
     - 26.2
   * - Small-signal gain (dB)
     - 19.76
     - 19.90
     - 19.38
     - 19.45

In this design the body bias buys little. It lowers AM-PM by 0.03 to
0.12 deg and IMD3 by 0.4 to 0.6 dB, and raises Psat by 0.11 to 0.19 dB and
PAE by about half a point, for 0.1 dB of gain. It does not place a gm3 null at the
output level: neither design shows a dip in IMD3 from -4 to 14 dBm total
output, as the plots below show. The null moves with the body in gate
voltage, but the trim sets the current, and in current density the null
only moves from 12.8 to 15.1 uA/um while the halves run at 29 uA/um (tt).
Moving the null to 11 dBm total output needs the halves biased near
15 uA/um, which at 18 mA means twice the fingers in each half. A scratch
copy biased at half the current, run with the output balun that came before
the one of section 5, showed a broad shelf near -30 dBc from 10
to 13 dBm, where the body bias was worth 1.5 dB, but it misses the
quiescent current row and the model's agreement. The note on what the
self-body-bias buys gives the runs, the device sweep and the scratch
change.

.. image:: plots/body_bias_tt.png
.. image:: plots/body_bias_ss_hot.png

9 Production trim
-----------------

9.1 Conditions and sequence
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quiescent current is trimmed once, on the tester, and the code is frozen
in the SoC's fuses. In normal operation no clock runs and the DAC takes
CODE_IN whenever TRIM_EN is low. An untrimmed part runs at code 14, about
8 % below the target on a nominal part, which trims to code 18 at tt. The
tester's conditions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Temperature
     - 25 C
   * - VDD, VPA
     - 1.8 V, 3.3 V
   * - ITRIM
     - 90 uA sourced into the pin (the target of 18 mA divided by 200)
   * - ITRIM accuracy
     - within 3 %, the part of the 18 % limit that the trim error budget
       (14.6 %, section 9.3) leaves, because an error on ITRIM goes one for
       one into the trimmed current
   * - CLK
     - at least six periods of 1 us while TRIM_EN is high
   * - RF
     - no drive, RFOUT into 50 Ohm

The sequence is as follows.

1. Power up VDD and VPA, hold RST_N low, then release it.
2. Source 90 uA into ITRIM and raise TRIM_EN.
3. Give six or more CLK periods. The search sets one bit a period from the
   MSB and drives the DAC itself. During the search ICOPY carries half a DAC
   step less than its share of the replica current, so the search rounds to
   the nearest code.
4. Read DONE, SAT and CODE[4:0]. DONE must be high and SAT low.
5. Store CODE in the fuses, drive it on CODE_IN and lower TRIM_EN. The code
   is then frozen through any reset or power cycle, and the comparator draws
   no current.
6. Retest the quiescent current at 25 C.

A part fails when SAT is raised (the search ended at code 0 or 31, which an
open ITRIM also gives), when DONE never rises, or when its cell current at
25 C with the fused code lies outside 14.76 to 21.24 mA.

``make trim-part CORNER=ss_hot SEED=3`` runs this procedure on one mismatch
sample of a corner (README, production trim). Two parts are listed below
(``make trim-part`` on the design of commit 0ad2bda, extracted pa_core).
The current is the cell current at 25 C with the corner's supplies and the
fused code.

.. list-table::
   :header-rows: 1

   * - Part
     - Code
     - DONE, SAT
     - Current, 25 C
     - -40 C
     - 105 C
     - Verdict
   * - tt, seed 1 (sample 10001)
     - 18
     - 1, 0
     - 19.523 mA
     - 16.014 mA (-18.0 %)
     - 23.299 mA (+19.3 %)
     - pass
   * - ss_hot, seed 3 (sample 30001)
     - 24
     - 1, 0
     - 16.971 mA
     - 13.525 mA (-20.3 %)
     - 20.648 mA (+21.7 %)
     - pass

9.2 Drift with the frozen code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code is found at 25 C and frozen, so the quiescent current follows
temperature afterwards. Over the fifty samples of the trim bench in the
sign-off run of section 5 (five corners, ten samples each, each at its
corner's supplies), the larger of its fall at -40 C and its rise at 105 C,
against its value at 25 C, lies between 17.8 and 22.7 % in magnitude (the
row on iq_drift in the table of section 5). The limit of 14.76 to 21.24 mA
applies at 25 C only.

9.3 Accuracy
~~~~~~~~~~~~

The chain is aimed at the cell current, not at the replica's. Every output
of the DAC's VPA mirror is cascoded, so X, ICOPY and the mirror's diode copy
at one source-drain voltage, and ICOPY's cascode gate follows X, which
takes out the part of the replica-to-cell ratio that grows as X falls. The
tester mirror is a low-voltage cascode that copies exactly at the
comparator's trip, and the reference's output is cascoded against VDD. The
note on the trim chain prices each link before and after.

The trim's error budget is listed below. Its figures come from the sign-off
run of section 5 (transistors, every block extracted), and the lines are summed
linearly against the specification's 18 %.

.. list-table::
   :header-rows: 1
   :widths: 44 14 42

   * - Line
     - Figure
     - From
   * - Mismatch after trim, 2.7 times the trimmed sigma of the
       thirty-sample run at its worst corner
     - 11.3 %
     - sigma 0.751 mA (4.17 % of 18 mA) at ff_cold; 0.636 to 0.751 mA
       over the five corners
   * - Rounding, half a step at the lowest found code
     - 1.32 %
     - code 9, the lowest of the 150 samples (codes 9 to 29)
   * - Chain's error before rounding at the tester's conditions
     - 0.83 %
     - row iq_centre, -0.82 % (ss_hot) to +0.83 % (ff_cold)
   * - Frozen code from the tester's supplies to the four rail extremes
     - 1.14 %
     - row iq_line, -1.02 % (ss_hot) to +1.14 % (ff_hot)
   * - Sum
     - 14.6 %
     - 3.4 points inside the window

Over the thirty samples of each corner the trimmed current lies between
16.23 and 20.08 mA (row iq_trim_30), and the high-power quiescent current
between 32.61 and 39.84 mA (row iq_trim_30_hp). The highest code found,
29 at ss_hot, leaves two codes to the top of the DAC, against four with
only the power cell drawn.

10 Drawn blocks
---------------

Every analog block of the macro is drawn, each by a gdstk script of its
own (``make layout``), and every transistor figure in this datasheet is
simulated with their netlists as Magic extracts them, capacitance only,
with the routes between blocks and the power cell's strap resistance
estimated at the level above. pa_wells, the npn of each isolated well, is
added to the extracted power cell as a schematic. Each block is signed off
by a configuration of its own: zero DRC errors in KLayout and Magic, an LVS
match in Netgen and one or two rows on the block alone at the five
corners. The blocks and their rows are listed below, from each
configuration's run in the clean-clone run of .ci/run at commit 0745adf
(extracted).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Row on the block alone
     - Least to greatest over the corners
   * - pa_core
     - 444.3 by 100.1
     - 44,452
     - cell current at the trimmed replica current, ten samples (iq_core, iq_core2)
     - 17.65 to 20.40 mA, 17.89 to 20.08 mA
   * - bias_ref
     - 229.7 by 108.4
     - 24,903
     - reference current into the DAC's diode (iref_range, 7.6 to 14.2 uA)
     - 8.16 to 11.09 uA
   * - cas_div
     - 177.8 by 128.3
     - 22,812
     - VCAS over VPA, standard and high-power mode (vcas_ratio, vcas_ratio_hp)
     - 0.7000, 0.6472 to 0.6473
   * - bias_dac
     - 115.3 by 128.6
     - 14,825
     - step at the major carry, codes 15 to 16, ten samples (dac_carry, 0 to 2 LSB)
     - 0.15 to 1.47 LSB
   * - rep_buf
     - 86.9 by 153.9
     - 13,369
     - follower's level shift X - VB (rep_buf_shift, 1.10 to 1.65 V)
     - 1.216 to 1.390 V
   * - seg_sw
     - 93.8 by 120.4
     - 11,294
     - series on-resistance, off isolation at 2.45 GHz (series_ron, off_isolation)
     - 6.02 to 13.41 Ohm, -40.6 to -32.9 dB
   * - trim_cmp
     - 86.2 by 89.6
     - 7,727
     - trip against 90 uA on ICOPY (cmp_trip, -0.25 to 0.25 %)
     - +0.042 to +0.108 %
   * - out_sw
     - 139.3 by 49.8
     - 6,937
     - on-resistance, RET's capacitance in standard mode (sw_ron, ret_cap)
     - 0.521 to 1.001 Ohm, 1.627 to 1.706 pF
   * - out_damp
     - 68.7 by 20.6
     - 1,414
     - neutralisation against the core's drain-source coupling (out_damp_neutral, 0.85 to 1.25)
     - 0.923 to 1.209
   * - in_damp
     - 40.3 by 22.4
     - 904
     - common-mode resistance at 1.1 GHz (in_damp_rcm, 120 to 180 Ohm)
     - 125.7 to 174.2 Ohm

The power cell's common-source wells are stripes in the order C D A B R B A
D C: A and B are the first segment's halves, C and D the second's, and the
replica R sits at the common centroid of both, each well over its own deep
n-well. The reference's 1:8 pair is a common centroid with its resistor
strips together, the DAC's binary units, reference diode and half-step
unit share one array interleaved with dummies, the VPA mirror's outputs are
interleaved, the divider's units stand side by side with its taps, the
neutralisation capacitors are mirror images between the halves and the
mode switches are mirrored between the two inputs. The MIM capacitors
cover the devices of cas_div, seg_sw, rep_buf and out_sw where those fit
under them.

The macro's floorplan is shown below (``make floorplan``), with the power
cell in the middle, the input damping and mode switches under its input
tracks, the output damping, load switch and divider over its output
tracks, and the bias blocks and trim logic at its left. With 6 um between
blocks the macro is 817.3 um by 376.8 um (0.31 mm2), of which the analog
blocks fill 148,637 um2. The routes between blocks are not drawn yet. The
note on the amplifier with every block drawn gives the rows with the
schematic and the extracted blocks side by side.

.. image:: plots/macro_floorplan.png

11 Modes
--------

11.1 Pins and selection
~~~~~~~~~~~~~~~~~~~~~~~

HP_EN (VDD domain, CMOS level) selects the standard mode (low) or the
high-power mode (high). In standard mode the second segment is off: its
common-source gates are cut from the inputs and held at VSS, its
common-gate gates sit on VOFF (0.45 VPA), and the load switch in the output
balun's return is open, so the drains see 240 Ohm. In high-power mode the
second segment's gates join the inputs and VCAS, and the load switch closes,
so the drains see 120 Ohm. The common-gate gates sit at 0.7 VPA in the
standard mode, for the common-source drains' room at saturation, and at
0.647 VPA in the high-power mode, where the lower bias keeps the mode's
Rollett factor above 1.15. Both taps come from one resistor divider, whose
three lowest units a shunt switch shorts in the high-power mode. Both
segments share the replica, so the one trim in standard mode at 25 C
(section 9) sets both, and the high-power quiescent current follows by
matching.

11.2 Mode change
~~~~~~~~~~~~~~~~

Change HP_EN with the drive off. The cell current and VCAS, which steps by
about 0.17 V, settle to 2 % of their new values within 2 us of either edge
at every corner. The series switches' gates rise over about 1.8 us, which
keeps the coupling of their edge into VB small. The peak cell current
through the change stays within the high-power mode's bound of 42.48 mA at
25 C. The new mode's drive (section 4) may then be applied. The mode bench
checks both edges and the output power after them at every corner (rows
mode_settle, mode_peak and mode_function in section 5).

11.3 Both modes
~~~~~~~~~~~~~~~

The table below sets each standard-mode row beside its high-power
counterpart, from the same sign-off run as section 5. The high-power rows
are the project's own (signoff/wigeon_pa.toml); the standard mode keeps
every row of the specification. The input balun is set for the standard
mode, so the high-power mode's gain is lower and its drive higher. At the
rated drive of 2 dBm the high-power mode gives less output than the standard
mode at tt and ss_hot, and less than 14 dBm at ss_hot, so HP_EN is raised
only together with the higher drive of section 4. The power-up peaks hold
with each rail ramped over 2 us, as in section 5.

.. BEGIN modes, generated by tools/datasheet.py
   from `signoff run signoff/wigeon_pa.toml` of commit 0745adf

+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Characteristic                                                                                     | Standard: min, tt, max | High power: min, tt, max | Unit |
+====================================================================================================+========================+==========================+======+
| Saturated output power into 50 Ohm                                                                 | 14.84, 16.41, 17.64    | 17.68, 19.78, 21.28      | dBm  |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| PAE at saturation, PA rail, drive power subtracted                                                 | 26.71, 32.32, 35.85    | 28.94, 36.81, 41.44      | %    |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| AM-PM from 0 dBm output to 1 dB compression                                                        | 0.9726, 1.249, 4.498   | 0.3814, 0.3814, 2.217    | deg  |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Power-cell quiescent current after trim, 25 C, worst mismatch sample                               | 17.07, 17.91, 20.08    | 34.52, 35.82, 39.84      | mA   |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Peak voltage across any terminal pair of a common-source device at saturation                      | 1.172, 1.334, 1.633    | 1.179, 1.208, 1.48       | V    |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Peak gate-drain voltage of a common-gate device at saturation                                      | 3.093, 3.63, 4.146     | 3.051, 3.658, 4.199      | V    |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Peak gate-source voltage of a common-gate device at saturation                                     | 1.767, 1.992, 2.241    | 1.647, 1.866, 2.118      | V    |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Least Rollett factor from 0.1 to 10 GHz                                                            | 2.201, 2.612, 3.71     | 1.228, 1.34, 1.795       |      |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Bias and trim current, both rails, power cell excluded                                             | 0.5706, 0.5706, 0.5706 | 0.5939, 0.5939, 0.5939   | mA   |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Phase margin of the replica bias loop                                                              | 49.47, 52.92, 57.74    | 47.89, 51.26, 66.55      | deg  |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Reference settling after a supply ramp, to 2 %                                                     | 3.399, 4.484, 5.736    | 3.4, 4.487, 5.733        | us   |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| IMD3 at 11 dBm total output, 20 MHz spacing, from the model                                        | -35.08, -29.52, -25.65 | -40.2, -34.59, -31.75    | dBc  |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Power-cell quiescent current after trim, 25 C, worst of thirty mismatch samples                    | 16.23, 17.98, 20.08    | 32.61, 35.96, 39.84      | mA   |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Peak cell current during power-up, worst rail order                                                | 15.34, 17.93, 18.97    | 31.72, 33.07, 37.39      | mA   |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Least edge-stability factor mu from 0.1 to 10 GHz                                                  | 1.005, 1.006, 1.008    | 1.011, 1.012, 1.013      |      |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Peak voltage across any terminal pair of the load switch at saturation                             | 3.094, 3.582, 4.04     | 3.022, 3.329, 3.636      | V    |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+
| Peak cell current during power-up at the trimmed code, 25 C, worst rail order, 3 % below the bound | 17.47, 19.45, 20.36    | 35.12, 36.14, 39.62      | mA   |
+----------------------------------------------------------------------------------------------------+------------------------+--------------------------+------+

.. END modes

.. image:: plots/sweep_hp_tt.png
.. image:: plots/sweep_hp_ss_hot.png

12 Open items
-------------

The items below are open, each listed in signoff/pending with its reason.

.. BEGIN open items

- ``stretch_imd3_11dbm``: the stretch row imd3_11dbm (at most -30 dBc at 11 dBm total output, from the model; it gates nothing) is missed at three corners, -29.5 dBc at tt, -27.8 dBc at ff_hot and -25.7 dBc at ss_hot, and met at ss_cold with -31.1 dBc and at ff_cold with -35.1 dBc (model bench, every analog block extracted, clean-clone sign-off run of commit 0745adf); in high-power mode its own stretch row imd3_11dbm_hp is met at every corner, -31.8 dBc at worst. Two tones on the transistors gave -28.8 dBc at 11 dBm at tt on the one-segment cell (make imd3-scan, extracted). Two tones of 11 dBm total peak at 14 dBm, near the saturated power at ss_hot (14.8 dBm), and the halves run at twice the current density of their gm3 null. Three recorded attempts: the output balun retuned for power (ss_hot -23.5 to -24.0 dBc, note on the saturated power short at ss_hot), and the cell biased at a half and a third of its current through a wider replica (note on what the self-body-bias buys, section 5: -30.5 dBc on the transistors at half the current but the quiescent current row and the model's agreement missed, and 12.9 dB of gain at a third). Meeting it within the rows needs halves with twice the fingers at 18 mA, a redrawn cell that was not simulated

- ``surge_over_mismatch``: no row judges the power-up surge over mismatch samples yet: surge_margin holds the nominal part (20.38 mA at ff_hot, trimmed code, 25 C, against 20.60 mA, with every analog block extracted; 20.11 mA with only the power cell drawn), while the peak rides about 10 % above each part's own settled current with VDD first. Of three samples at ff_hot and 25 C with every block extracted, sample 1 (trimmed to code 24, settled at 19.30 mA) peaked at 21.22 mA, 0.02 mA under the 21.24 mA bound (signoff sim signoff/wigeon_pa.toml startup_trimmed --corner ff_hot --samples 3 --at temp=25, commit 5ab10f0; note on the drawn blocks, section 4); it peaked at 21.18 mA with only the power cell drawn (note on the power-up surge at the trimmed code, section 6), and a part trimmed to the top of the thirty-sample spread (20.06 mA at ff_hot) would pass the bound by estimate. The overshoot comes from VCAS lagging VPA while the loop drives X up, and the drawn DAC's wiring adds to it; the loop capacitor on X (22 to 15 pF) is the one lever tried, and a sampled surge row waits for a design that lowers the overshoot itself

- ``crossing_rollett_hp_margin_ff_cold_slow_passives``: outside CI: the high-power mode's least Rollett factor is 1.144 at the crossing ff_cold_slow_passives (ff, 1.98 V, 3.6 V, -40 C, high resistors and capacitors) with every analog block extracted, against the 1.15 that rollett_hp_margin holds at the five corners (1.228 at ff_hot), while rollett_hp (at least 1) holds (sparam bench through signoff/crossings/crossings.toml, commit 5ab10f0, extracted; note on the crossings, last section). It was 1.12 there with only the power cell drawn (commits c48cf7d and 749b2e1). No attempt has been made at this crossing yet

.. END open items
