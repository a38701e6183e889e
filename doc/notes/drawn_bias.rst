Drawn bias chain
================

bias_ref, bias_dac and trim_cmp are drawn by layout/bias_ref.py,
layout/bias_dac.py and layout/trim_cmp.py with gdstk and the device drawing
of layout/kit.py. ``make layout`` writes them to build/gds and ``make
extract`` extracts them and merges their parallel fingers. The amplifier's
benches simulate the merged extractions (signoff/wigeon_pa.toml), and each
block is signed off alone by its own configuration (signoff/bias_ref.toml,
signoff/bias_dac.toml, signoff/trim_cmp.toml). Unless a line names another
run, block figures come from ``signoff run`` of those configurations at
commit ba9b84e, on the extracted layout, and amplifier figures from
``signoff sim signoff/wigeon_pa.toml`` with ``--samples 0`` on the design of
the same commit.

1 Floorplan common to the three blocks
--------------------------------------

Each block is a stack of rows. A row holds devices of one kind (thin-oxide
nfets, thin-oxide pfets in one n-well, thick-oxide nfets or thick-oxide pfets
in one n-well, each thick-oxide row under one HVI area) side by side, 2.6 um
apart, with a tap strip under the gates on VSS (nfet rows) or on the well's
net (pfet rows). Every device keeps its own diffusion, drawn by kit.mos.
Sources are joined by a metal 2 strap over the diffusion, drains by a metal 2
strap above it, and gates by metal 1 along the poly bar. Each terminal rises
on a metal 3 riser to a metal 4 track of its net in a channel below its row,
and the tracks of a net meet on a metal 3 trunk at the right of the block
(bias_ref places some of its trunks inside, section 2).
Tracks are 0.8 um apart (1.2 um in trim_cmp) and trunks 0.8 um (1.6 um in
trim_cmp).
Port trunks run the block's full height, so the ports face pa_core on the
right and the neighbouring bias blocks above and below. Every net, inner
nets included, is labelled on its trunk, because the benches probe inner
nets by name (for example the sense node and the DAC's mirror gate in the
flip deck) and Magic names only labelled nets. VSS is the one net that taps
the substrate.

Three things are drawn round kit.mos in each script, and the other blocks
may need them too:

* Local interconnect over every whole source and drain strip. The kit's
  strip stops 0.08 um short of the diffusion's ends, which leaves a strip of
  0.42 um under the minimum local interconnect area (li.6) and, at a finger
  width of 5 um, its last mcon 5 nm outside it (ct.4).
* A licon at the middle of each strip narrower than 0.49 um, where the kit
  draws none, so a 0.42 um device had its source and drain open (LVS).
* A poly and local interconnect pad of 0.6 um under a single gate shorter
  than 0.5 um, whose bar is too short for a licon.

No function was added to kit.py.

2 bias_ref
----------

bias_ref is drawn in two bands. The lower band holds the resistor strips at
the left and, beside them, a column of rows with the pair, the cascodes and
start-up nfets, and the output and start-up pfets. The upper band holds the
three mirror rows across the block's full width. The rows are listed below
from the bottom of each band.

.. list-table::
   :header-rows: 1

   * - Band, place
     - Devices
     - Matching
   * - Lower, left
     - xr0 to xr7, eight vertical strips of 5.73 um by 61.45 um side by side
     - strips together, 2.6 um apart
   * - Lower, beside the strips, three rows
     - xm2 as eight devices of 20 fingers and xm1 of 20 fingers (w = 5 um,
       l = 2 um)
     - three rows of three, xm1 in the middle, so xm1 and xm2 share a
       centroid. The three rows carry the same nets, so their pitch is equal.
   * - Lower, beside the strips
     - xm1c, xm2c, xnc, xms4, xms5
     -
   * - Lower, beside the strips
     - xm5c, xpc, xms1, xms3
     -
   * - Upper, three rows
     - xm3, xm4 and xms2 (11 fingers of 5 um, l = 8 um), each between two
       parts of xm5 (44 fingers as 8 and 7, 7 and 7, 7 and 8)
     - xm5's six parts are point-symmetric about xm4, the diode, in the
       middle row

Each strip is turned against the one before it, so the series joins (r1 to
r7) are metal 1 between neighbouring heads, each labelled, and only rs and
VSS, both at the bottom, drop to a channel. The strips share the channel of
the first pair row, whose tracks are ordered rs, VSS, d2 and gn from the
bottom, so the strips start 1.6 um lower than the pair rows. The nets of the
lower band alone (d2, gn, nb, rs and vpc) meet on trunks just right of that
band, under the mirror rows. The nets that also reach the mirror rows (gc,
gp, ir5 and sb) and the ports run on trunks at the right edge, the ports
over the full height, so IREF faces the DAC and VDD and VSS can be reached
from above and below. VSS is the outermost trunk.

The block measures 229.7 um by 108.4 um (bias_ref.area_um2 = 24,903 um2)
and carries 2,445 fF of wiring (bias_ref.wiring_fF), from ``signoff run
signoff/bias_ref.toml`` at commit 05e7ae7 on the extracted layout. The first
drawing, a single stack of rows with every net on a trunk at the right,
measured 239.8 um by 181.4 um (43,504 um2) with 2,885 fF of wiring. There the
strips filled 64 um of a 222 um row, and the seven series nets ran on tracks
and trunks of their own. No device size, connection or junction changed, so
spice/bias_ref.spice is as it was. iref_range gives 9.371, 8.161, 11.019,
11.090 and 8.223 uA at tt, ss_hot, ss_cold, ff_cold and ff_hot, the
figures of section 6 to two decimals.

The amplifier's benches that the reference bears on were run at tt with the
first drawing (scratch worktree of commit 750c882) and with this one
(startup at commit 05e7ae7, trim at ed9e66b, the same layout), both
extracted, by ``signoff sim signoff/wigeon_pa.toml BENCH
--corner tt --samples 0``. Every other drawn block is the same in both. The
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - First drawing
     - Compact drawing
   * - startup
     - iref_low_ua (startup_iref), settle_us
     - 9.3707 uA, 4.480 us
     - 9.3707 uA, 4.484 us
   * - startup
     - icell_peak_ma (startup_surge)
     - 17.936 mA
     - 17.932 mA
   * - trim
     - code, iq_ma
     - 18, 17.999 mA
     - 18, 17.999 mA
   * - trim
     - iq_centre_pct, iq_line_pct
     - -0.419 %, -0.8544 %
     - -0.419 %, -0.8542 %
   * - trim
     - iq_flip_ua, iq_rounding_pct
     - 89.4 uA, +0.4014 %
     - 89.4 uA, +0.4014 %

3 bias_dac
----------

Every unit that IREF drives (nfet_01v8, w = 1 um, l = 2 um) lies in one array
of three rows of 27 slots with a dummy at each end of every row. Each unit
has its own diffusion, the sources of a row share one metal 2 strap and the
gates one metal 1 line, and each drain rises to its own net's track. A dummy
has its gate and drain tied to its source. The slots are given out in pairs
mirrored through the array's centre, from the centre outwards and to each net
in turn, so every bit, the fixed part and the reference diode have their
centroid at the centre and are spread over the array. The placement is
listed below, with slots counted from the centre as (column, row), columns
-13 to +13 and rows -1 to +1.

.. list-table::
   :header-rows: 1

   * - Net (device, units)
     - Placement
   * - s0 (xm0, 1)
     - the centre slot
   * - sf (xmf, 29)
     - 13 mirrored pairs and three units at (-1, +1), (-1, -1) and (+2, 0),
       whose offsets sum to zero
   * - s4, s3, s2, s1 (xm4 to xm1, 16, 8, 4, 2)
     - 8, 4, 2 and 1 mirrored pairs
   * - IREF (xmd, 10)
     - 5 mirrored pairs
   * - sh (xmh, 1)
     - the slot right of the centre, so its centroid lies one pitch (3 um)
       off
   * - dummies
     - the slot left of the centre, the mirror images of the three odd xmf
       units, three spare pairs and the ends of each row

The VPA mirror (pfet_g5v0d10v5, l = 2 um) is one row of seven parts of four
fingers, X C X D X C X, where X is xmpx (fingers of 10 um), C is xmpc (fingers
of 9.875 um) and D is xmpd. X, ICOPY and the diode therefore share a
centroid, and ICOPY stays at 79.0 um, 1.975 times the diode. The cascodes xkx,
xkc and xkd (l = 1 um) repeat the same order in the row above. The switches
and the other thin-oxide nfets, the thick-oxide nfets (xmc, xng, the follower
xfx, xfc, xmbc, xmhc) and the cascode-bias pfets (xpu1, xpu2, xpm, xpb) have
a row each. The block measures 115.3 um by 128.6 um (bias_dac.area_um2 =
14,825 um2) with 1,688 fF of wiring.

4 trim_cmp
----------

The tester mirror's diodes and outputs (xmi, xmo, 80 um as two parts of four
fingers of 10 um each) lie A B B A in one row, and their cascodes xmic and
xmoc A B B A in the row above, so each pair shares a centroid. rcb, the
enable switch, the reset and off switches and the inverters' nfets share a
row, xmc has a thick-oxide row of its own, and the inverters' pfets a pfet
row. In every channel and among the trunks EN comes first, beside VDD and
sensed, and senseb and CMP come last, beside VSS, so that no inverter's input
lies beside its own output and EN lies beside neither output (section 9).

The sense capacitor xcs (15 um by 15 um) stands beside the trunks, with its
bottom plate on the VSS trunk and its top plate joined to the sense trunk in
metal 4. It was not put over the devices, because every row is wired to its
channel in metal 3 and every channel runs in metal 4, the layers of the
plates. Over the devices it would take 1,428 um2, 18 % of the block, off
its 86.2 um by 89.6 um (trim_cmp.area_um2 = 7,727 um2). The block carries
410 fF of wiring.

5 Schematics from the drawing
-----------------------------

The estimated wire loads were deleted from the three schematics, which now
hold only what is drawn. The routes between blocks stay in
spice/wigeon_analog.spice. No width, length, finger count, resistor value or
connection changed. The junctions (ad, as, pd, ps) are now those of the drawn
strips, each 0.29 um wide, 0.29 w of area and 2 (0.29 + w) around. The
entries that moved most are listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Drawn
   * - trim_cmp xmi, xmo, xmic, xmoc
     - ad 2.9, as 4.35 um2
     - ad 11.6, as 17.4 um2 (four drain and six source strips of 10 um)
   * - bias_dac xmf, xm4 to xm1, xmd
     - shared strips, as 4.35 um2 for xmf
     - one source and one drain strip a unit, 8.41 um2 each for xmf
   * - bias_dac xmpx, xkx, xmpc, xkc
     - as 26.1, 26.1, 14.32 and 14.34 um2
     - as 34.8, 34.8, 17.18 and 17.18 um2 (three source strips a part)
   * - bias_ref xm2, xm5
     - as 117.4 and 33.35 um2
     - as 127.6 and 37.7 um2 (eight and six parts)

6 Rows of the blocks
--------------------

Each block is signed off on one row of its own at the five corners, on its
extracted layout (``signoff run``, SIGNOFF PASS for all three at commit
ba9b84e with DRC, LVS and pex clean, and again for the compact bias_ref at
commit 05e7ae7). The limits and their reasons are in the
configurations, taken from the trim's budget (note on the trim chain,
sections 7 and 9). The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - What it holds
   * - iref_range (bias_ref)
     - benches/blocks/bias_ref.sp
     - IREF into a copy of the DAC's diode (nfet_01v8, w = 10 um, l = 2 um,
       nf = 10), averaged over the last 2 us of 30 us after a 2 us VDD ramp,
       at 25 C
   * - dac_carry (bias_dac)
     - benches/blocks/bias_dac.sp
     - X's current at codes 0, 15, 16 and 31 with X at 2.0 V, ICOPY at 0.7 V
       and 9.52 uA into IREF, and the step from 15 to 16 over the mean step,
       ten mismatch samples a corner
   * - cmp_trip (trim_cmp)
     - benches/blocks/trim_cmp.sp
     - ITRIM at which CMP crosses VDD/2 in a DC sweep with 90 uA on ICOPY,
       at the tester's conditions (25 C, 1.8 V, 3.3 V)

The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Row, limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - iref_range, 7.6 to 14.2 uA
     - 9.37
     - 8.16
     - 11.02
     - 11.09
     - 8.22
   * - dac_carry, 0 to 2 LSB, least and greatest of ten samples
     - 0.26, 1.41
     - 0.35, 1.35
     - 0.18, 1.43
     - 0.15, 1.47
     - 0.33, 1.37
   * - cmp_trip, -0.25 to +0.25 %
     - +0.064
     - +0.042
     - +0.075
     - +0.108
     - +0.064

The step at the carry is 0.995 LSB on the nominal part at tt, and its spread
comes from the units' mismatch. Over forty samples at tt its sigma is
0.245 LSB on the extraction and 0.194 LSB on the schematic (carry bench,
commit 8969ce3), whose draws fall on other devices. At its own corners
IREF runs from 8.93 uA (ss_cold) to 9.98 uA (ff_hot) on the extraction and
within 0.2 % of that on the schematic (iref bench without the 25 C
condition, layout of commit 6e7c289, schematic before the junctions of
section 5).

7 Amplifier with the blocks extracted
-------------------------------------

The runs before use the schematic blocks of commit f1f1233, a copy of whose
spice folder and configuration was simulated with ``-D schematics``
(pa_core extracted). The runs after simulate the three blocks extracted.
Every other block is a schematic in both. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Schematic blocks
     - Extracted blocks
   * - trim, tt
     - code, iq_ma
     - 18, 17.998 mA
     - 18, 17.999 mA
   * - trim, tt
     - iq_centre_pct, iq_line_pct
     - -0.44 %, -0.85 %
     - -0.42 %, -0.85 %
   * - trim, tt
     - iq_rounding_pct against half a step
     - +0.42 % against 1.06 %
     - +0.40 % against 1.06 %
   * - trim, ss_hot
     - code, iq_ma
     - 24, 17.544 mA
     - 24, 17.473 mA
   * - trim, ss_hot
     - iq_centre_pct, iq_line_pct
     - -1.03 %, -1.02 %
     - -0.82 %, -1.02 %
   * - trim, ss_hot
     - iq_flip_ua, iq_rounding_pct against half a step
     - 88.69 uA, -0.52 % against 0.94 %
     - 88.13 uA, -1.15 % against 0.94 %
   * - ibias, tt
     - i_ma, i_ma_hp
     - 0.571 mA, 0.594 mA
     - 0.571 mA, 0.594 mA
   * - startup, tt
     - iref_low_ua (startup_iref), settle_us
     - 9.370 uA, 4.19 us
     - 9.371 uA, 4.48 us
   * - trim_open, ss_hot
     - vpk_1v8_v (trim_open_stress, at most 1.98 V)
     - 1.950 V (senseb to VSS)
     - 1.905 V (senseb to VSS)
   * - trim_open, ss_cold
     - vpk_1v8_v
     - 1.963 V (sensed to senseb)
     - 1.910 V (senseb to VSS)

Every row of these benches holds. With the blocks extracted, trim_open also
gave 1.901 V at tt, 1.892 V at ff_cold and 1.889 V at ff_hot, and the trim
bench at the other three corners gave the figures below. Over the five
corners iq_centre runs from -0.82 % (ss_hot) to +0.83 % (ff_cold) and
iq_line from -1.02 % to +1.14 % (ff_hot), against -1.03 % to +0.98 % and
-1.02 % to +1.14 % in the clean-clone sign-off run of commit 098fccf on the
schematic blocks.

.. list-table::
   :header-rows: 1

   * - Figure, extracted blocks
     - ss_cold
     - ff_cold
     - ff_hot
   * - code, iq_ma
     - 11, 17.706 mA
     - 11, 18.515 mA
     - 24, 18.333 mA
   * - iq_centre_pct, iq_line_pct
     - +0.13 %, -1.01 %
     - +0.83 %, -1.02 %
     - +0.07 %, +1.14 %
   * - iq_rounding_pct against half a step
     - -0.76 % against 1.25 %
     - +0.98 % against 1.25 %
     - +0.62 % against 0.94 %

The loop and the power-up at the trimmed code, which the DAC and the
reference bear on, were run too (loop at tt, ss_hot and ff_hot,
startup_trimmed at all five corners with the blocks extracted and at tt and
ff_hot with the schematic blocks). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Schematic blocks
     - Extracted blocks
   * - loop, ff_hot
     - pm_deg, pm_deg_hp
     - 49.26 deg, 47.61 deg
     - 49.54 deg, 47.89 deg
   * - loop, ff_hot
     - x_headroom_v (x_floor)
     - 0.111 V
     - 0.112 V
   * - loop, ss_hot
     - x_top_v (x_top)
     - 0.217 V
     - 0.218 V
   * - startup_trimmed, ff_hot
     - icell_peak_ma (surge_margin, at most 20.6 mA)
     - 20.11 mA
     - 20.29 mA
   * - startup_trimmed, ff_hot
     - icell_peak_ma_hp (surge_margin_hp, at most 41.21 mA)
     - 37.57 mA
     - 38.99 mA

surge_margin holds at every corner (at most 19.98 mA at ff_cold and
20.29 mA at ff_hot), but its margin at ff_hot falls from 0.49 to 0.31 mA.
With only bias_dac extracted the peak is 20.29 mA, with only bias_ref or
trim_cmp 20.09 and 20.10 mA, and with the DAC's extracted capacitances
scaled to 51 % it is 20.21 mA (startup_trimmed, ff_hot, scratch
configurations). Most of the rise therefore comes from the DAC's wiring,
largely its coupling inside the mirror rows (25 fF from pd to mx and 24 fF
from X to mx). Tracks 1.2 um and trunks 1.6 um apart in bias_dac cut the
first by 12 % and left the second as it was (signoff extract), grew the
block to 22,161 um2, and were not kept. At
ff and 25 C the extracted DAC also carries 0.27 % more into X at code 24 than
its schematic, the opposite of ss (scratch deck). The power-up surge over
mismatch samples, which no row judges yet, had one sample 0.06 mA under
21.24 mA at ff_hot (design review record, section 6, G3), and this rise may
take it over.

At ss_hot the nominal part still trims to code 24, but its flip lies 0.19 %
beyond the code's half step, so the search rounded the wrong way. The
extracted DAC alone gives this. With only trim_cmp extracted the rounding is
-0.50 %, and with only bias_dac extracted -1.04 % (trim bench, ss_hot,
scratch configurations holding one drawn block each, with the first drawing
of trim_cmp). At code 24, 25 C,
1.8 V and 3.3 V the extracted DAC carries 0.26 % less into X and 0.40 % less
on ICOPY than its schematic at ss, and the same to 0.01 % at tt (scratch deck
of bias_dac alone). The carry bench shows the same split: its step is
0.995 LSB on both at tt, and 0.994 LSB extracted against 1.152 LSB on the
schematic at ss_hot. A scratch copy of the schematic with the units written
as separate devices (w = 1, nf = 1, m = N) gives 0.994 LSB and 171.37 uA at
code 16 at ss_hot, the extraction's figures (carry bench, scratch
configuration). The kit's ss models therefore treat one device of N fingers
on shared strips differently from N unit devices, and the array is drawn as
unit devices, each on its own diffusion, so the extraction is the model of
the drawing. The schematic keeps its nf form, because copies made with m
share one mismatch draw. No row judges the rounding, and the note on the
trim chain (section 6) already counts a part whose flip lies within about
0.15 % of a boundary as one that can round either way.

8 Planted faults
----------------

The two faults on these blocks are now drawn in the layout scripts and
rebuilt by ``make extract``. The same slip is entered in the schematic in
the same patch, because ``signoff extract`` names the nets of the
extraction through a match with the schematic and writes nothing for a
layout that does not match, so a layout-only slip would stop the build. Each
was applied to a scratch worktree of commit ba9b84e (``make setup all``,
``git apply``, ``make extract``), and its row's bench was run there at tt.
The figures are listed below. The start-up fault was run again on the
compact bias_ref in the same way (scratch worktree of commit ed9e66b), where
the patch's layout hunk moved with the PFETS list and plants the same slip.
startup_iref then gave 0.000132 uA against 9.3707 uA without it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row, bench at tt
     - Without
     - With
   * - startup_kick_gate_on_vdd
     - the kick device xms3 drawn with its gate on the VDD track
     - startup_iref, startup
     - 9.371 uA
     - 0.0001 uA
   * - comparator_cascode_missing
     - xmc and its row left out, the enable switch's drain drawn on ICOPY
     - trim_open_stress, trim_open
     - 1.901 V
     - 3.329 V (xmen, ICOPY to VSS)

9 Design failures met
---------------------

**CMP kicked past 1.98 V with ITRIM open.** With the first drawing of
trim_cmp, the trim_open bench at ss_hot gave 1.987 V from CMP to VSS, against
1.950 V with the schematic blocks, and missed trim_open_stress. Cause: the
trunks stood in alphabetical order, so CMP's trunk lay beside EN's, and their
tracks were neighbours in two channels, 13.8 fF in all (signoff extract). EN
rises at the start of the search while CMP is held high, and kicked it above
the rail. Fix: EN's tracks and trunk come first, and senseb and CMP last,
beside VSS, with the trunks 1.6 um apart. CMP then took 0.3 fF from EN and
the bench gave 1.966 V at ss_hot, but 1.972 V at ss_cold, against 1.963 V
with the schematic blocks. Each inverter's input still lay beside its output
on one track or another (10.7 fF from sense to senseb and 10.3 fF from
senseb to sensed). With sensed moved beside EN and VDD and the tracks 1.2 um
apart, those fell to 4.7 fF and under 2 fF, and the bench gives 1.905 V at
ss_hot and 1.910 V at ss_cold. The block grew from 6,658 um2 to 7,727 um2.

**No licon on narrow devices.** The first LVS of trim_cmp found the source
and drain of xn3 and xp1 (w = 0.42 um) open, because kit.mos draws no licon
under 0.49 um (section 1).

**Faults not built.** Moved into the layout alone, both faults stopped
``make extract`` at the match (section 8), which the fault check counts as a
crash and not a catch.

**Limit of the carry step.** A first limit of 0.5 to 1.5 LSB on every sample
was missed by 5 of 50 samples down to 0.15 LSB. The spread comes from the
units' mismatch and is the same on the schematic (section 6), so the limit
was set from what the trim needs (bias_dac.toml) and not from the spread.

10 Not run
----------

The amplifier's other benches (sweep, sweep_hp, sparam, loop, mode, system,
model, startup_trimmed) were not run with these blocks extracted, nor any
bench with mismatch samples (iq_trim_30, iq_trim_30_hp, iq_trim_hp,
trim_in_range). The trim, ibias and startup benches were run before the
change at the corners of section 7 only, and trim_open at ss_hot and ss_cold.
The whole configuration of the amplifier and its planted faults were not run
through ``signoff run``, and the run cost of the benches with the extracted
blocks was not measured.

For the compact bias_ref only the startup and trim benches were run, at tt
and with the extracted blocks. The other corners of those benches, the
other benches of section 7 (ibias, trim_open, loop, startup_trimmed) and
the comparator fault were not run again.
