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
current to 18 mA.

The power cell pa_core is drawn and every transistor figure below is
simulated with its extracted netlist. The other blocks are schematics with
estimated wire loads. The baluns are lumped models with a Q of 12 and lie
outside the macro.

The features are listed below.

- 14 dBm or more saturated output at every corner, 17.3 dBm at typical
- PAE at saturation of 27 % or more, drive power subtracted
- AM-PM below 1 deg from 0 dBm output to 1 dB compression
- Unconditionally stable with the package (Rollett factor 1.47 or more,
  0.1 to 10 GHz)
- Quiescent current trimmed to 18 mA within 18 % on the worst mismatch
  sample, by a 5-bit successive-approximation search at 25 C
- A memoryless AM-AM and AM-PM model fitted at every corner, which predicts
  IMD3 within 0.5 dB of the transistors at typical
- 0.4 mA of bias and trim current

2 Block diagram
---------------

The blocks and their signals are shown below.

::

              balun_in                 pa_core (drawn)                     balun_out
   RFIN 50R --||||-- INP/INN --RG-- CS halves (own wells) -- CG halves -- OUTP/OUTN --||||-- RFOUT 50R
                               |    body 4k to drain        | VCAS   |          centre tap VPA
                               VB   replica 1:100 --------- X        out_damp (neutralisation,
                               |    pa_wells: npn of every well         common-mode RC)
                               |                            |
   bias_ref --IREF--> bias_dac (5 bit, VPA mirror) --IX--> X --> rep_buf (follower, clamp) --> VB
                         |                          cas_div (0.6 VPA) --> VCAS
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
     - tester reference current in trim mode (90 uA), open in the field
   * - CLK, RST_N, TRIM_EN
     - input
     - trim clock (1 us), reset (active low), trim mode
   * - CODE_IN[4:0]
     - input
     - fused code, used whenever TRIM_EN is low
   * - CODE[4:0], DONE, SAT
     - output
     - search result, end of search, search ended at code 0 or 31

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
     - 2 dBm available at RFIN
   * - Package, supply pins
     - 1 nH and 0.2 Ohm on each of VPA and VDD
   * - Package, ground pins
     - 0.3 nH on each, with the input balun's return on a ground pin of its own
   * - Trim
     - at 25 C, VDD 1.8 V, VPA 3.3 V, 90 uA on ITRIM (section 9)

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
A stretch row is reported and gates nothing.

.. BEGIN electrical characteristics, generated by tools/datasheet.py
.. END electrical characteristics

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

The model's figures are listed below (model bench at tt, extracted pa_core,
``signoff sim signoff/wigeon_pa.toml model --corner tt``). The other corners'
IMD3 at 11 dBm is in the table of section 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Trimmed code
     - 15
   * - Small-signal gain of the model (c0)
     - 19.48 dB
   * - Largest fit error at the eight levels
     - 0.010 dB, 0.038 deg
   * - IMD3 at 8 dBm total output, model
     - -33.1 dBc
   * - IMD3 at 7.99 dBm total output, transistors
     - -32.7 dBc
   * - Difference (row model_agreement, at most 2 dB)
     - 0.49 dB
   * - IMD3 at 11 dBm total output, model (stretch row, at most -30 dBc)
     - -29.3 dBc
   * - Change of the transistors' IMD3 between the first and second envelope period
     - 0.003 dB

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
       capacitance, a corner near 185 MHz (0.86 ns)
     - The bodies move by 1.6 mV at the 20 MHz envelope rate and lag the
       envelope by 6 deg, the angle of a 185 MHz corner. The assumption
       therefore holds for tone spacings well below 185 MHz. No run at a
       wider spacing was made.
   * - Gate bias (VB)
     - replica loop, unity gain at 4.6 to 7.3 MHz over the corners (loop
       bench), 2 pF on VB and 22 pF on X
     - VB moves by 0.6 mV at 20 MHz, so the loop does not follow the
       envelope. For tone spacings near or below the loop's unity-gain
       frequency the loop would start to track the average envelope, which
       the model does not hold.
   * - PA rail (VPA)
     - package inductance of 1 nH and 0.2 Ohm with the on-chip decoupling
     - VPA at the macro's pin moves by VPA_RIPPLE mV at 20 MHz.

The bias-node ripple and corner are printed by the model bench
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
     - 0.97
     - 1.10
     - 0.74
     - 0.78
   * - IMD3 at 8 dBm total output, model (dBc)
     - -30.8
     - -30.2
     - -28.7
     - -28.3
   * - IMD3 at 11 dBm total output, model (dBc)
     - -26.8
     - -26.4
     - -22.1
     - -21.6
   * - Psat (dBm)
     - 16.56
     - 16.42
     - 13.56
     - 13.36
   * - PAE at saturation (%)
     - 34.4
     - 33.8
     - 24.9
     - 24.4
   * - Small-signal gain (dB)
     - 19.37
     - 19.50
     - 19.00
     - 19.07

In this design the body bias buys little. It lowers AM-PM by 0.04 to
0.13 deg and IMD3 by 0.4 to 0.6 dB, and raises Psat by 0.14 to 0.20 dB and
PAE by half a point, for 0.1 dB of gain. It does not place a gm3 null at the
output level: neither design shows a dip in IMD3 from -4 to 14 dBm total
output, as the plots below show. The null moves with the body in gate
voltage, but the trim sets the current, and in current density the null
only moves from 12.8 to 15.1 uA/um while the halves run at 29 uA/um (tt).
Moving the null to 11 dBm total output needs the halves biased near
15 uA/um, which at 18 mA means twice the fingers in each half. A scratch
copy biased at half the current showed a broad shelf near -30 dBc from 10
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
CODE_IN whenever TRIM_EN is low. An untrimmed part runs at code 14. The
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
     - within 2.5 %, the part of the 18 % limit that the trim error budget
       (15.5 %) leaves, because an error on ITRIM goes one for one into the
       trimmed current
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
sample of a corner (README, production trim). The parts run so far are
listed below (trim_part bench, extracted pa_core). The current is the cell
current at 25 C with the corner's supplies and the fused code.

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
     - 15
     - 1, 0
     - 18.57 mA
     - 15.48 mA (-16.6 %)
     - 21.99 mA (+18.5 %)
     - pass
   * - ss_hot, seed 3 (sample 30001)
     - 21
     - 1, 0
     - 15.59 mA
     - 12.70 mA (-18.6 %)
     - 18.73 mA (+20.1 %)
     - pass

9.2 Drift with the frozen code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code is found at 25 C and frozen, so the quiescent current follows
temperature afterwards: it falls by 16 to 19 % at -40 C and rises by 17 to
21 % at 105 C. The drift at every corner is the row on iq_drift in the
table of section 5. The limit of 14.76 to 21.24 mA applies at 25 C only.

10 Drawn cell
-------------

pa_core is drawn by layout/pa_core.py with gdstk (``make layout``), 258.3 um
by 84.4 um (21,790 um2). The common-source wells are stripes in the order
A B R B A, so that the two halves share a centroid and the replica R sits at
it, each over its own deep n-well. signoff/pa_core.toml requires zero DRC
errors in KLayout and Magic, an LVS match in Netgen, and the row iq_core at
five corners with ten samples on the extracted netlist (capacitance only, no
wire resistance). The note on the layout of the power cell gives the
floorplan.

.. image:: plots/pa_core_layout.png

11 Open items
-------------

The items below are open, each listed in signoff/pending with its reason.

.. BEGIN open items
.. END open items
