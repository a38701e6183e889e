What the self-body-bias buys
============================

Each common-source half of pa_core sits in its own p-well, and a 4 kOhm
res_high_po from body to drain lifts the body about one diode drop above the
source. The replica has the same connection through a 200 kOhm string. To
see what this buys, the sweep and model benches were run on the design as
drawn and on a study copy in which the bodies of the halves, of their end
dummies and of the replica are tied to VSS. The copy is written by
tools/body_tied.py into build/body_tied. It keeps the ports of every block,
and its body resistors run from the wells to VSS, so BP, BN and BR stay
defined and carry no current. Every other block is the same file.

1 Runs
------

``make body-compare`` writes the copy and runs the two benches at tt and
ss_hot on both designs, all on schematics, then prints the table of
section 2 and draws the plots (tools/body_compare.py). The runs are listed
below and are named after their folders under build/signoff.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Command
   * - self_biased.sweep, self_biased.model
     - ``signoff sim signoff/wigeon_pa.toml BENCH --corner tt,ss_hot -j 2 --schematic --samples 0 -D schematics=spice``
   * - body_tied.sweep, body_tied.model
     - the same with ``-D schematics=build/body_tied``

The [library] schematic path of signoff/wigeon_pa.toml reads
``$schematics/{cell}.spice``, with schematics = "spice" in [vars], so the
product's own runs are unchanged. The startup bench at tt (schematic) gave
the same netlists, cells.spice and figures with and without this entry.

2 Results
---------

The table below compares the two designs. The quiescent gate, body and drain
of the halves are the means of the sweep record over the last 1 us before
the drive. IMD3 is from the model, and the two-tone figure on the
transistors is made by the model bench at tt only. All figures are from the
schematic, from ``make body-compare`` on the clean clone of commit 6ad181e.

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
   * - Trim code (sweep and model)
     - 15
     - 15
     - 20
     - 20
   * - Quiescent cell current (mA)
     - 17.39
     - 16.79
     - 19.65
     - 19.27
   * - Gate, quiescent (V)
     - 0.677
     - 0.881
     - 0.775
     - 0.906
   * - Body, quiescent (V)
     - 0.670
     - 0
     - 0.499
     - 0
   * - Drain, quiescent (V)
     - 0.825
     - 0.828
     - 0.632
     - 0.635
   * - Two tones on the transistors, 8 dBm total (dBc)
     - -31.1
     - -30.4
     - not run
     - not run
   * - IMD3 dip of the model (gm3 null)
     - none, -4 to 14 dBm
     - none, -4 to 14 dBm
     - none, -4 to 13 dBm
     - none, -4 to 13 dBm

The plots below show the model's IMD3 against total two-tone output power and
the output phase of the sweep levels against drive.

.. image:: ../plots/body_bias_tt.png
.. image:: ../plots/body_bias_ss_hot.png

3 What the body bias does
-------------------------

The forward body bias lowers the gate voltage that carries the trimmed
current by 0.20 V at tt and 0.13 V at ss_hot. The trim then lands on the
same code in both designs, because the replica's body is connected as the
cell's. The drain of the halves, which is the source of the common-gate
devices, moves by 4 mV at most, so the common-gate side sees the same bias.

What it improves is small. With the bodies self-biased, AM-PM is 0.12 deg
lower at tt and 0.03 deg lower at ss_hot, the model's IMD3 is 0.4 to 0.6 dB
lower at both output levels, Psat is 0.11 to 0.19 dB higher and PAE 0.4 to
0.5 points higher. It costs 0.07 to 0.14 dB of small-signal gain and 13 uA of
npn collector current from VPA at tt (idnw_q_ma of the sweep bench, 0.0129
mA against below 1 nA). At the same code the self-biased cell draws 0.60 mA
more at tt, a 3.6 % difference in how the replica tracks the halves.

What it does not do is move the gm3 null to the output level. Neither
design shows a dip in IMD3 from -4 to 14 dBm total output. Both rise at
2 dB/dB up to about 8 dBm and more slowly above, and both miss the
specification's -30 dBc at 11 dBm (stretch row), by 3.0 and 3.5 dB at tt
and by 7.4 and 7.9 dB at ss_hot.

4 Where the gm3 null lies
-------------------------

A scratch deck swept the gate of one half (w = 300 um, nf = 100) at the
quiescent drain voltage with the body held at 0, 0.5 and 0.67 V, and took
gm and gm3 as derivatives of the drain current (scratch deck through
signoff sim, schematic, Vds 0.83 V at tt and 0.63 V at ss_hot). The
results are listed below. Vth is extrapolated from the peak of gm, and the
operating point is half the quiescent current of section 2 (8.70 mA at tt,
9.83 mA at ss_hot).

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 16 18 16 16

   * - Corner
     - Body (V)
     - Vth (V)
     - Gate at gm3 = 0 (V)
     - Current density at gm3 = 0 (uA/um)
     - Gate at the operating point (V)
     - gm3 at the operating point (A/V3)
   * - tt
     - 0
     - 0.867
     - 0.804
     - 12.8
     - 0.885
     - -1.35
   * - tt
     - 0.5
     - 0.745
     - 0.664
     - 13.3
     - 0.743
     - -1.28
   * - tt
     - 0.67
     - 0.687
     - 0.608
     - 15.1
     - 0.677
     - -1.23
   * - ss_hot
     - 0
     - 0.842
     - 0.784
     - 10.8
     - 0.909
     - -1.00
   * - ss_hot
     - 0.5
     - 0.720
     - 0.662
     - 12.5
     - 0.775
     - -1.04

The gate voltages at the operating point agree with the sweep bench's to
4 mV. A body at 0.67 V lowers the threshold by 0.18 V and moves the null by
0.20 V in gate voltage, but the trim sets the current, not the gate
voltage, and the gate follows the threshold. In current the null moves only
from 12.8 to 15.1 uA/um, while the halves run at 29 uA/um at tt and 33
uA/um at ss_hot. The operating point therefore stays at about twice the
null's current density in both designs, where gm3 is negative and
differs by 9 % at most. This is why IMD3 rises from the smallest level
with no dip, and why the two designs differ by less than a dB.

The body cannot be pushed much further. At 0.67 V its junction to the source
already carries about 40 uA a half through the 4 kOhm resistor, and the
well's npn collector current grows by a decade for every 60 mV more. Even at 0.67 V the null density reaches only half the
operating density.

The null reaches the output level only when the halves are biased near the
null's current density, about 15 uA/um. At the trimmed 18 mA that needs
twice the fingers in each half, which was not simulated. It doubles the
gate capacitance that the input match must absorb and changes the drawn
cell. Biasing the present halves at half the current leaves the quiescent
current outside the specification's 14.76 to 21.24 mA.

5 Scratch change of the bias
----------------------------

A scratch copy of the blocks (in the run folder, not in the project) widened
the replica to two repeating units, so the trim sets about 9 mA in the
cell. The replica's body string was cut to 100 kOhm, and its common-gate
device and npn area were doubled, to keep it a scaled copy. The sweep and
model benches ran on it at tt (signoff sim, schematic, bodies self-biased)
and gave the figures below. This section was run before the output balun
was retuned (note on the saturated power short at ss_hot, section 2), and
its product column comes from the same earlier balun, so it differs from
section 2.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Replica 1:50
     - Product, 1:100
   * - Quiescent cell current (mA)
     - 8.78
     - 17.39
   * - Small-signal gain (dB)
     - 15.63
     - 19.37
   * - Psat (dBm)
     - 17.85
     - 16.56
   * - PAE at saturation (%)
     - 38.4
     - 34.4
   * - AM-PM (deg)
     - 3.39
     - 0.97
   * - IMD3 at 8 and 11 dBm total output, model (dBc)
     - -37.1, -37.8
     - -30.8, -26.8
   * - Model against two tones on the transistors at 8 dBm (dB)
     - 5.17
     - 0.26

A scratch command bench then fitted the model again and ran two tones on
the transistors at each output level below (scan through signoff sim, tt,
schematic). The total output power of every two-tone run lies within 0.1 dB
of its level. The last column ties the bodies of the 1:50 copy to VSS with
tools/body_tied.py's own rule.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Total output (dBm)
     - Self-biased, 1:100 (dBc)
     - Body on VSS, 1:100 (dBc)
     - Self-biased, 1:50 (dBc)
     - Body on VSS, 1:50 (dBc)
   * - 2
     - -41.9
     - -41.5
     - -39.1
     - -36.4
   * - 5
     - -36.1
     - -35.5
     - -34.8
     - -32.4
   * - 8
     - -30.6
     - -29.9
     - -31.9
     - -30.0
   * - 10
     - -27.6
     - -27.0
     - -30.8
     - -29.1
   * - 11
     - -26.5
     - -26.0
     - -30.5
     - -29.0
   * - 12
     - -25.5
     - -25.1
     - -30.3
     - -29.0
   * - 13
     - -24.5
     - -24.2
     - -30.3
     - -29.3

At half the current the transistors' IMD3 stops rising at about 10 dBm and
stays near -30 dBc up to 13 dBm, which is a broad shelf rather than a sharp
dip. It meets -30 dBc at 11 dBm on the transistors with the bodies
self-biased, and there the body bias is worth about 1.5 dB. The change
misses the quiescent current row by far and costs 3.7 dB of gain and
2.4 deg of AM-PM. The memoryless model no longer holds either, reading 5.2
dB low at 8 dBm with the bodies self-biased and 4.9 dB low with them on
VSS (scan), so its error does not come from the body network. A replica of
three units (about 6 mA) gave 12.87 dB of gain (model bench), below the
specification's 14 dB, and its sweep bench stopped because the gain had
fallen only 0.97 dB by 6 dBm, the top coarse level.

6 Limits of this comparison
---------------------------

Every figure here is from schematics, so that the two designs are compared
alike. The schematic lacks the drawn cell's drain-source coupling that
out_damp neutralises, and the output balun was tuned on the extracted cell.
Psat at ss_hot on the schematic is therefore 13.80 dBm (self-biased) and
13.61 dBm (body on VSS), below the specification's 14 dBm, while the
extracted self-biased cell gave 14.31 dBm in the clean-clone sign-off run
of commit 6ad181e. No
extracted body-tied cell exists, and the ff corners, mismatch and the
two-tone run at ss_hot were not run.
