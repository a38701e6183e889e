Trim chain aimed at the cell current
====================================

1 Chain
-------

The production trim runs at 25 C with VDD at 1.8 V and VPA at 3.3 V. The
tester sources 90 uA into ITRIM, and the search in trim_sar sets the DAC code
at which ICOPY balances the tester current in trim_cmp. The DAC sinks carry
29 + code units of IREF / 10, and the VPA mirror gives four times that into X
(IX) and 1.975 times that, less one unit, on ICOPY, whose cascode gate
follows X (1.978 in the runs of sections 4 to 9, section 10). The unit that is taken
off ICOPY during the search is half a step, so the search rounds. The
replica loop sets VB so that the replica carries IX, and the cell carries
about 100 times the replica current.

The chain is aimed at the cell current. With 90 uA on ITRIM and the code
continuous, the cell must carry 18 mA at every process corner. Its links are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Link
     - What it sets
   * - Tester mirror (trim_cmp)
     - The copy of ITRIM that the sense node meets, at the voltage where the
       inverter trips
   * - VPA mirror (bias_dac)
     - ICOPY against IX, each at the voltage that its load puts on it
   * - Half step (bias_dac)
     - One unit off ICOPY while EN is high
   * - Reference and DAC sinks
     - IX with the code frozen, over VDD and VPA
   * - Replica to cell (pa_core, rep_buf)
     - The cell current over 100 times the replica current

The centring row (iq_centre) reads the chain's error before rounding on the
nominal part. The trim bench holds the found code with EN high, sweeps ITRIM
up through the comparator's flip and back down in one transient (flip.sp),
takes the mean of the two crossings, scales it by 2 (29 + code) / (2 (29 +
code) - 1) for the half step, and gives the cell current at that code times
90 uA over that figure. The rounding (iq_rounding_pct) is the cell current
at the found code, at the tester's conditions, against that figure, printed
beside half a step at that code, 1 / (2 (29 + code)) (iq_half_step_pct). The
supply row (iq_line) holds the code, steps the rails from the tester's
supplies to VDD and VPA at 1.62 and 3.0 V, 1.62 and 3.6 V, 1.98 and 3.0 V
and 1.98 and 3.6 V in one transient (line.sp), and gives the worst change.
Both decks run only for the nominal part, which signoff hands to the bench
with SIGNOFF_SEED empty.

2 Links before the change
-------------------------

The links of commit 806a8f5 were priced at the tester's conditions at each
corner's process and resistor corner, as listed below. The chain's error and
the rail extremes come from the trim bench of this work run on a scratch copy
of the blocks of 806a8f5 (``-D schematics``, ``--samples 0 --at vdd=1.8 --at
vpa=3.3``). The mirror, half-step and supply figures come from a scratch
deck of bias_ref, bias_dac and trim_cmp alone through ``signoff sim``, with X
and ICOPY held at the voltages that the flip deck found at each corner's
code. The replica-to-cell ratio comes from the core bench at 180 uA
(signoff/pa_core.toml, ``--at vdd=1.8 --at vpa=3.3 --at temp=25``). pa_core
is extracted in every run and the other blocks are schematics. Signs are
those of the link's own current, so a positive ICOPY error and a negative
tester-mirror error both lower the trimmed current.

.. list-table::
   :header-rows: 1
   :widths: 36 13 13 13 13 12

   * - Link (806a8f5)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Found code
     - 15
     - 20
     - 7
     - 8
     - 21
   * - V(X), V(ICOPY) at the flip (V)
     - 2.00, 0.62
     - 2.10, 0.83
     - 2.18, 0.81
     - 1.85, 0.53
     - 1.79, 0.53
   * - ICOPY against IX at ICOPY's voltage (%)
     - +4.60
     - +10.54
     - +11.29
     - +4.29
     - +4.03
   * - ICOPY against IX with ICOPY at V(X) (%)
     - -0.01
     - +0.04
     - +0.04
     - -0.07
     - -0.06
   * - Tester mirror at the inverter's trip (%)
     - -1.41
     - -1.26
     - -1.26
     - -1.63
     - -1.63
   * - Half step against one unit (%)
     - +0.9
     - -3.7
     - -2.7
     - +5.4
     - +5.8
   * - IX, VPA at 3.0 and 3.6 V (%)
     - -1.29, +1.17
     - -1.61, +1.93
     - -1.61, +1.83
     - -1.23, +1.13
     - -1.18, +1.13
   * - IX, VDD at 1.62 and 1.98 V (%)
     - -1.82, +1.75
     - -1.91, +1.86
     - -1.81, +1.68
     - -1.71, +1.63
     - -1.82, +1.81
   * - IREF, VDD at 1.62 and 1.98 V (%)
     - -0.56, +0.55
     - -0.60, +0.62
     - -0.58, +0.54
     - -0.51, +0.49
     - -0.54, +0.58
   * - Cell over 100 times the replica (%)
     - +2.27
     - +1.76
     - +1.55
     - +3.74
     - +4.06
   * - Chain's error before rounding (%)
     - -3.81
     - -9.21
     - -10.01
     - -2.42
     - -1.89
   * - Frozen code, worst rail extreme (%)
     - -3.15
     - +3.92
     - +3.68
     - +3.32
     - +3.49

The chain's error is the product of three links. The ICOPY output sat 1.3 to
1.4 V further from VPA than the X output, and its L = 2 devices carried 4.0
to 11.3 % more than their share, the most at ss. The tester mirror's output
sat 0.17 to 0.22 V below its diode at the trip and sank 1.3 to 1.6 % too
little. The cell carried 1.6 to
4.1 % more than 100 times the replica. The first two lowered the trimmed
current and the third raised it. The IX output alone copied exactly (within
0.07 %) when ICOPY was held at V(X), so the mirror's matching was never at
fault, only its voltages.

The part of the error that is the same at every corner is about -6 %, the
midpoint of -1.9 % and -10.0 %. A tester current of 90 uA times 1.06 could
take that out, but it would leave +-4.1 %, set by the ICOPY error's process
spread (7.3 points) and the replica ratio's (2.5 points), which add, because
ss has the larger ICOPY error and the smaller ratio. The tester
current stays at 90 uA, and every link is removed at its source instead.

On the supply side the X output's source-drain voltage followed VPA while
its diode's did not, which gave +-1.2 % over VPA. The DAC cascode's gate sat
on VDD, so the sinks' drains moved one for one with VDD, which gave a
further +-1.2 % over VDD on top of the reference's +-0.55 %.

3 Changes
---------

The blocks were changed as listed below. No locked file, pa_core or cas_div
was touched.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Change
   * - bias_dac
     - Every output of the VPA mirror has a pfet_g5v0d10v5 cascode (xkd,
       xkx, xkc), and the diode is taken at its cascode's drain. The cascode
       gate vcp comes from a weak diode (xpb, W/L = 1/6) fed by two units,
       which leaves between the 0.33 V of W/L = 1/4 and the 0.6 V of 1/8
       across the mirror devices (section 8). X, ICOPY and the diode then
       copy at the same source-drain voltage whatever the replica and the
       comparator put on them.
   * - bias_dac
     - The sinks' cascode xmc has its gate on two diodes (xng at xmc's
       density, xnm at the reference diode's), fed by a 1/10 output of the
       VPA mirror (xpm) and started by two weak pull-ups from VPA (xpu1,
       xpu2). The sinks' drains sit near the reference diode's voltage and
       no longer follow VDD.
   * - bias_dac
     - ICOPY's cascode gate (vcx) follows X through a follower (xfx, fed
       by two units), so ICOPY's mirror device gains source-drain voltage,
       and ICOPY current, as X falls. ICOPY is 1.978 times the sinks (79.1
       um against 80 um). Together they aim the cell and not the replica at
       200 times the tester current (sections 4 and 5).
   * - trim_cmp
     - The tester mirror is a low-voltage cascode (xmi and xmo below, xmic
       and xmoc above) biased by the tester current's own drop across rcb
       (about 2.8 kOhm, 0.24 V). At balance n2 sits on n1 within 2 mV, so
       the copy holds at the trip and the inverter's threshold no longer
       sets an offset. ITRIM now sits at 0.88 to 0.97 V.
   * - bias_ref
     - The output xm5 has a cascode (xm5c) whose gate hangs below VDD on a
       weak diode (xpc) fed from the core (xnc), so xm5 keeps about 0.4 V of
       source-drain voltage as VDD moves.
   * - rep_buf
     - The follower's sink is 5.5 kOhm instead of 6.4 kOhm (l = 5.1 um).
       With the cascoded DAC the power-up surge at ff_hot was 20.62 mA, and
       the stronger sink gives 20.21 mA, inside 3 % of the bound (section
       7).
   * - trim bench
     - flip.sp and line.sp, run from benches/trim.py for the nominal part
       only, print the figures of section 1.

The low-threshold inverter of trim_cmp stays, because the sense node still
rises only to about 0.6 V at ss before the input cascode cuts off. Its
threshold was once used to trip about 1.5 % below balance and offset the
cell's excess (note on the trimmed current off target). That offset is gone,
because the cascoded tester mirror copies exactly at any sense voltage above
about 0.35 V.

4 Links after the change
------------------------

The same links of the circuit before ICOPY's cascode gate was put on X are
listed below (the same runs as in section 2, commit 8fe2abc, ICOPY at 2.044
with its cascode on vcp). The ICOPY figure is taken against that ratio. The
final circuit differs only in ICOPY's ratio and cascode gate, which the
following paragraphs cover. In the final circuit ICOPY runs 2.17 %
(ss_cold), 3.34 % (tt), 3.57 % (ss_hot), 3.22 % (ff_cold) and 4.47 %
(ff_hot) above 1.978 times its share at its flip voltage (same scratch
deck).

.. list-table::
   :header-rows: 1
   :widths: 36 13 13 13 13 12

   * - Link (8fe2abc)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Found code
     - 18
     - 24
     - 11
     - 11
     - 24
   * - ICOPY against IX at ICOPY's voltage (%)
     - +0.07
     - +0.15
     - +0.13
     - -0.02
     - +0.01
   * - Tester mirror at the inverter's trip (%)
     - -0.04
     - -0.04
     - -0.07
     - -0.08
     - -0.04
   * - Half step against one unit (%)
     - +0.5
     - -5.5
     - -4.8
     - +6.2
     - +7.2
   * - IX, VPA at 3.0 and 3.6 V (%)
     - -0.15, +0.15
     - -0.15, +0.18
     - -0.19, +0.14
     - -0.15, +0.15
     - -0.15, +0.18
   * - IX, VDD at 1.62 and 1.98 V (%)
     - -0.55, +0.32
     - -0.82, +0.41
     - -0.82, +0.36
     - -0.41, +0.27
     - -0.40, +0.32
   * - IREF, VDD at 1.62 and 1.98 V (%)
     - -0.26, +0.26
     - -0.27, +0.30
     - -0.29, +0.25
     - -0.25, +0.23
     - -0.25, +0.28
   * - Cell over 100 times the replica (%)
     - +2.17
     - +1.68
     - +1.45
     - +3.59
     - +3.93

The half step's error of up to 7 % of a unit moves ICOPY by less than 0.1 %.
What is left of the chain's error is the replica-to-cell ratio. It comes
largely from the replica's common-gate drain at X (1.8 to 2.3 V) against
the cell's at VPA, through the common-gate device's drain-induced shift of
the common-source drain, and it is larger at ff, where X sits lowest and
the shift is strongest. Over the five corners it falls by about 5.9 % for
each volt that X rises.

With ICOPY at a fixed ratio of 2.044 the chain's error spread over 2.46
points (-1.04 to +1.42 %, section 8). Taking the ratio out at its source
needs X held at a fixed distance below VPA, which rep_buf's follower cannot
do, or a change to the replica, which is drawn in pa_core. It is taken out
where the trim reads it instead. ICOPY's cascode gate follows X, so its
mirror device's source-drain voltage rises as X falls, and ICOPY rises with
it by the mirror device's channel-length modulation. This took about 2.3
points off ff_hot against ss_cold (X 1.83 against 2.26 V), and the spread
fell to 1.97 points. The rest does not follow X (ss_hot trims 1.0 point
lower than ss_cold with X 0.1 V apart). The follower's threshold mismatch
(8.2 mV at W = 1, L = 1) moves ICOPY by an estimated 0.04 %, at the slope of
about 5 % a volt that the corners show. ICOPY is unused
outside trim mode, so the follower bears on nothing else.

5 Rows
------

The trim bench gives the figures below at the tester's conditions on the
nominal part (``signoff sim signoff/wigeon_pa.toml trim -j 3 --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --at vdd=1.8 --at vpa=3.3``,
commit 763be11). The second block is the same run on a scratch copy of
spice whose cas_div has its VCAS tap at 14 of 20 units (0.7 VPA), which
moves the common-source drains up by about 0.15 V.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Code
     - 18
     - 24
     - 11
     - 11
     - 24
   * - Chain's error before rounding, iq_centre (%)
     - -0.19
     - -0.77
     - +0.28
     - +1.20
     - +0.37
   * - Rounding (%), against half a step (%)
     - +0.50, 1.06
     - -0.44, 0.94
     - -0.39, 1.25
     - +0.77, 1.25
     - +0.12, 0.94
   * - Frozen code, worst rail extreme, iq_line (%)
     - -0.64
     - -0.76
     - -0.82
     - +0.89
     - +0.96
   * - iq_centre with VCAS at 0.7 VPA (%)
     - -0.57
     - -1.16
     - -0.16
     - +0.85
     - +0.10
   * - iq_line with VCAS at 0.7 VPA (%)
     - -0.85
     - -1.02
     - -1.00
     - -1.02
     - +1.14

The two decks were checked at ff_hot on scratch copies. A rail step held for
14 us instead of 7 us moved the worst rail extreme from 0.963 % to 0.962 %,
and a sweep of ITRIM twice as slow moved the flip from 88.34 to 88.30 uA
(0.04 %), although its rising and falling crossings then lay 0.63 uA apart.

ICOPY's ratio of 1.978 was chosen so that the two cascode biases share the
margin. The ratio of 1.983 gave -1.03 to +0.95 % on this cas_div and -1.41
to +0.60 % at 0.7 VPA (trim bench, otherwise the final blocks), so the final
ratio leaves iq_centre about 0.3 points inside its limit at both taps. If
cas_div settles at 0.7 VPA, a ratio of 1.975 (79.0 um) centres the spread
there.

With 30 fixed-seed samples (``--samples 30``) the trimmed current stays
inside 14.76 to 21.24 mA on every sample at the two binding corners, as
listed below (trim bench, 25 C, corner's supplies).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - ss_cold
     - ff_hot
   * - Codes found
     - 10 to 12
     - 22 to 25
   * - Trimmed current, least to greatest
     - 16.73 to 19.43 mA
     - 16.89 to 19.82 mA
   * - Trimmed mean and sigma
     - 17.81 mA, 0.661 mA (3.71 %)
     - 18.14 mA, 0.709 mA (3.91 %)
   * - Both segments, least to greatest
     - 33.25 to 38.70 mA
     - 33.40 to 39.32 mA

The same run on commit 8fe2abc gave sigmas of 0.583 mA (3.30 %) and 0.705 mA
(3.83 %). The devices added since change the order in which ngspice draws
the mismatch, so the thirty samples are not the same parts, and the follower
on X moves ICOPY by an estimated 0.04 % for the few mV that a sample's X
moves. The difference is taken as the spread of a thirty-sample estimate.

The thirty-sample run at these two corners took 202 s of wall time with
``-j 3`` and 569 s of CPU time for 62 trim bench runs (30 samples and
the nominal part at each corner). A sample costs about 8.8 s of CPU,
and the nominal part about 20.5 s, of which the flip and rail decks take
about 10 s. The other three corners were not run with thirty samples.

6 Comparator speed
------------------

The search gives the comparator one CLK period of 1 us per bit. An earlier
state of this circuit (ICOPY at 2.05, 6.4 kOhm sink, before the reference's
cascode) trimmed ff_hot to a code whose rounding was +1.09 % against half a
step of 0.94 % (trim bench, ff_hot, tester's conditions, schematic). The
flip with the code held lay 0.13 % above 90 uA, yet the search kept the bit,
which points to the comparator's speed at one period a bit, with 0.45 pF on
the sense node. The search's waveform was not examined. In the final circuit
every corner's rounding lies inside its half step, but a part whose flip
falls within about 0.15 % of a code boundary can round the wrong way.

7 Rows kept
-----------

The other rows that the chain bears on were rerun on the final circuit, as
listed below (``--samples 0``, corner's own conditions, pa_core extracted,
schematic blocks). The figures before the change are those of the sign-off
run of c48cf7d, except trim_open_stress, which is the trim_open bench on a
copy of 806a8f5, and x_floor and x_top.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Figure, worst corner
     - Before the change
   * - trim_open_sat
     - 1 at all five corners
     - 1
   * - trim_open_stress
     - 1.963 V (ss_cold)
     - 1.957 V (ss_cold)
   * - ibias, ibias_hp
     - 0.510 mA (tt)
     - 0.47 mA
   * - loop, loop_hp
     - 56.9 deg, 54.8 deg (ff_hot)
     - 55.7 deg, 53.6 deg
   * - x_floor
     - 0.285 V (ff_hot)
     - 0.247 V (ff_hot, 6.4 kOhm sink, commit 68c0a60)
   * - x_top
     - 0.200 V (ss_hot)
     - 0.257 V (ss_hot, 6.4 kOhm sink, commit 68c0a60)
   * - startup_surge
     - 20.21 mA (ff_hot)
     - 21.03 mA
   * - startup_surge_hp
     - 37.43 mA (ff_cold)
     - 39.08 mA
   * - startup, startup_iref, startup_cell
     - 5.22 us, 8.94 uA, 15.91 mA
     - met
   * - trim_in_range
     - SAT low on 30 samples at ss_cold and ff_hot
     - met

The stress on trim_open rises by 6 mV. The worst pair is still the first
inverter's output against VSS as EN rises and the charge on ICOPY reaches
the sense node. The rise is taken to be the charge on the cascoded mirror's
inner node mc, which was not run apart. The planted fault
comparator_cascode_missing still fails trim_open_stress with 3.30 V at tt
(trim_open bench on a patched copy of commit 6c0109a). Its second hunk now
starts at line 65 of trim_cmp and applies without offset.

X sits about 0.05 V higher with the 5.5 kOhm sink (core bench, tt). At
ss_hot (3.0 V, 105 C) IX falls by 0.17 % at X = 2.2 V and by 0.46 % at X =
2.3 V against X = 1.8 V, as the X output's cascode nears its edge (scratch
deck of bias_ref and bias_dac, X held). x_top still holds the 0.5 V that the
plan asks for.

The nominal part now trims to code 18 at tt, against 15 before and 14 in the
plan, because the trim now asks for the cell's full current and the sinks'
drains sit lower. The nominal corners need codes 11 to 24, and the thirty
samples at ss_cold and ff_hot found 10 to 25, six codes from either end.
Moving tt back to code 14 with a shorter reference resistor would raise the
current at code 14 by about 8 %, and with it the power-up surge at ff_hot
(20.21 mA at code 14) past 21.24 mA, so the range was left as it is.

The mode bench, which the follower's sink bears on, gives a settling time of
0.82 us at ss_hot and a peak of 38.49 mA at ff_hot (25 C), as before (commit
8fe2abc, whose circuit differs only in ICOPY's cascode gate and ratio).

Not run: the sweep, model, sparam and system benches, the mode bench at tt,
ss_cold and ff_cold, the crossings, and the thirty-sample run at tt, ss_hot
and ff_cold. The core bench figures of section 4 are at the 5.5 kOhm sink,
and those of section 2 at 6.4 kOhm.

8 Failures on the way
---------------------

The first cascode bias for the VPA mirror (xpb at W/L = 1/8) left 0.6 V
across the mirror devices, which by estimate would have left the X output's
cascode no room at ss_hot, where X sits 0.76 V below a 3.0 V rail. xpb at
1/4 left 0.33 V and an ICOPY error of 0.26 %, so 1/6 was kept (scratch deck
of bias_ref and bias_dac, tt). A single pull-up of L = 100 um for the sinks'
cascode diodes has no model bin, so ngspice stopped with "could not find a
valid modelname" (trim bench, tt). Two L = 20 um devices in series replace
it. Fed from that pull-up alone, the diodes moved the sinks' drains with VPA
and left iq_line at up to 1.48 % (ff_hot, trim bench, commit 68c0a60), which
the feed from the VPA mirror brought to 1.25 %. Doubling L in the
reference's pfet mirror to 16 um did not lower IREF's VDD sensitivity and
slowed the reference's start, and a scratch deck with IREF held first at 0.6
V and then at gp showed that 0.33 of the 0.55 % came from xm5's own source-
drain voltage. The cascode of section 3 was fitted instead. A 1 pF capacitor
on the sinks' cascode gate, meant to hold IX back until VCAS rises, raised
the surge at ff_hot to 20.87 mA and the high-power surge to 42.18 mA, and
was dropped.

ICOPY at a fixed ratio first left the replica-to-cell ratio's process spread
in the chain. At 2.044 with its cascode on vcp, iq_centre ran from -1.04 %
(ss_cold) to +1.42 % (ff_hot) on this cas_div and from -1.42 % to +1.20 % at
0.7 VPA (trim bench, commit 8fe2abc and its scratch copy), which met the row
at both taps by 0.08 points. The cascode gate on X of section 4 replaced it.

9 Error budget
--------------

The budget below is filled from the runs of this note and is summed
linearly against the specification's 18 %.

.. list-table::
   :header-rows: 1
   :widths: 50 18 32

   * - Line
     - Figure
     - Run
   * - Mismatch after trim, trimmed sigma of the thirty-sample run at its
       worst corner times 2.7
     - 10.6 %
     - ff_hot, 0.709 mA (3.91 %) over thirty samples (section 5)
   * - Rounding, half a step at the found code
     - 1.25 %
     - code 11 at ss_cold and ff_cold on the nominal part (1.28 % at code
       10, the lowest of the thirty samples)
   * - Chain's error before rounding
     - 1.20 %
     - iq_centre at ff_cold (1.16 % at ss_hot with VCAS at 0.7 VPA)
   * - Frozen code over the four rail extremes
     - 0.96 %
     - iq_line at ff_hot (1.14 % with VCAS at 0.7 VPA)
   * - Sum
     - 14.0 % (14.1 % with VCAS at 0.7 VPA)
     - against 18 %

10 With the cascode bias per mode
---------------------------------

The runs of sections 4 to 9 had VCAS at 0.65 VPA. With the cascode bias at
0.7 VPA in the standard mode and ICOPY at 1.978, iq_centre ran from -1.16 %
(ss_hot) to +0.85 % (ff_cold) on the nominal part (trim bench at five
corners, the merged design before the ratio's change), so the ratio went to
1.975, which centres the spread. The search's double clock edge (note on
the search that kept its first bit) was found and mended at that change.
The clean-clone sign-off run of commit 098fccf then gives the figures
below, from which the datasheet, section 9.3, fills the budget.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - iq_centre, nominal part
     - -1.03 % (ss_hot) to +0.98 % (ff_cold)
   * - iq_line, nominal part
     - -1.02 % (ff_cold) to +1.14 % (ff_hot)
   * - Trimmed current, thirty samples a corner
     - 16.30 to 20.13 mA, sigma 0.650 mA (tt) to 0.767 mA (ff_hot)
   * - Codes found, all samples
     - 9 to 27
   * - Budget, linear sum
     - 15.0 % against 18 %

