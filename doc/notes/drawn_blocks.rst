The amplifier with every block drawn
====================================

Every analog block of the macro is drawn, each by a gdstk script of its own
in layout, on the kit's layers and device drawing in layout/kit.py, and
written to build/gds by ``make layout``. ``make extract`` extracts each
block by Magic through signoff and merges parallel fingers, and the
amplifier's benches simulate those netlists in place of the schematics.
pa_wells stays a schematic beside the power cell, because its npn devices
have no drawn counterpart. The blocks' own floorplans, matching and rows
are given in the notes on the power cell's layout, the drawn bias chain,
the drawn mode circuits and the drawn follower and damping blocks.

1 Blocks and areas
------------------

Each block has a configuration of kind analog of its own
(signoff/NAME.toml), which judges DRC in KLayout and Magic, LVS in Netgen
and one or two rows on the block alone at the five corners. The areas below
are the figures NAME.area_um2 of those runs in the clean-clone run of
.ci/run at commit 0745adf, each block's drawn box.

.. list-table::
   :header-rows: 1

   * - Block
     - Width by height (um)
     - Area (um2)
     - Largest parts
   * - pa_core
     - 444.3 by 100.1
     - 44,452
     - both segments' halves, the replica, body and gate feed resistors
   * - bias_ref
     - 229.7 by 108.4
     - 24,903
     - eight 5.73 um resistor strips, the 1:8 pair, the L = 8 mirror
   * - cas_div
     - 177.8 by 128.3
     - 22,812
     - 30 pF and 5 pF capacitors
   * - bias_dac
     - 115.3 by 128.6
     - 14,825
     - unit sink array, VPA mirror and cascodes
   * - rep_buf
     - 86.9 by 153.9
     - 13,369
     - 15 pF and 8 pF capacitors
   * - seg_sw
     - 93.8 by 120.4
     - 11,294
     - 15 pF capacitor, series and shunt switches
   * - trim_cmp
     - 86.2 by 89.6
     - 7,727
     - tester mirror, 0.45 pF sense capacitor
   * - out_sw
     - 139.3 by 49.8
     - 6,937
     - 3000 um switch, 4 pF gate capacitor
   * - out_damp
     - 68.7 by 20.6
     - 1,414
     - four 90 fF and two 0.5 pF capacitors
   * - in_damp
     - 40.3 by 22.4
     - 904
     - two 0.5 pF capacitors

The blocks add up to 148,637 um2. The floorplan in
doc/plots/macro_floorplan.png (``make floorplan``) places them as an SoC
would see the macro: the power cell in the middle, in_damp and seg_sw under
its input tracks, out_damp, out_sw and cas_div over its output tracks, the
bias columns at its left and the trim logic (its 60 um die from the flow's
settings, drawn as an outline) on top of the outer column, beside the logic
pins. With
6 um between blocks for their routes and 8 um to the edge the macro is
817.3 um by 376.8 um (307,914 um2), so the analog blocks
fill 48 % of it. The routes between blocks are not drawn, and their capacitance
stays estimated at the level above (note on the estimated wire loads).

2 Capacitors
------------

The MIM capacitors take most of the area outside the power cell: 30 pF and
5 pF in cas_div, 15 pF in seg_sw, 8 pF and 15 pF in rep_buf and 4 pF in
out_sw. Where the block's devices fit under a capacitor, wired in metal 1
and 2 under its metal 3 bottom plate, they are drawn there. The savings are
listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Under the capacitor
     - Saved (um2)
   * - cas_div
     - divider row and the high-power shunt, under the 30 pF
     - about 2,100
   * - seg_sw
     - gate drivers and level shifter, under the 15 pF
     - about 1,850
   * - rep_buf
     - every device and the 5.5 kOhm sink, under the 8 pF
     - about 770
   * - out_sw
     - buffers, level shifter and driver, under the 4 pF
     - about 720

The drawn load switch's 300 fingers carry about 0.63 pF from RET to VSS
themselves, so out_sw's 0.65 pF RET capacitor was removed, which saved
722 um2 more (note on the drawn mode circuits). Splitting cas_div's 30 pF
with seg_sw's 15 pF does not keep their roles, because VCAS2 joins VCAS
only in the high-power mode. cas_div's 5 pF on VOFF could go, since seg_sw
puts its 15 pF on VOFF in the standard mode (about 2,500 um2), and
trim_cmp's 0.45 pF sense capacitor could sit over its devices if their
wiring left metal 3 (about 1,430 um2). Neither was simulated, so both stay.

3 Extraction
------------

Magic extracts capacitance only. Besides each MIM device it reports about
0.09 fF/um2 of wiring capacitance between the metal 3 and metal 4 plates of
every MIM capacitor, about 4.5 % of the capacitor, which lies between the
same two metals and is probably counted twice (1.27 pF more on VCAS,
0.65 pF on VCAS2). It is kept in the netlists, because it errs towards
more decoupling and the rows hold with it.

signoff extract matches the layout against its schematic before it writes a
netlist, so a planted slip that a row must catch is entered in the block's
schematic as well as in its drawing. Four faults moved that way with their
blocks (comparator_cascode_missing, startup_kick_gate_on_vdd,
neutralisation_uncrossed and segment_pullup_fast), and each is built with
``make extract``. The new layout slip, rep_buf's VB clamp drawn with its
drain on the X bus, is built with ``make layout`` alone and caught by LVS
in signoff/rep_buf.toml.

4 The amplifier's rows
----------------------

Every row of signoff/wigeon_pa.toml was judged with all ten blocks
extracted in the clean-clone run of .ci/run at commit 0745adf, and every
one of its 61 items passed (SIGNOFF PASS, with the planted faults caught).
A run of the rows alone at commit 5ab10f0, before bias_ref was redrawn
compact, gave the same figures within 0.3 % but for the drift and untrimmed
samples. The rows that moved, or bind, are listed below beside the
clean-clone sign-off run of commit 098fccf, where only the power cell was
drawn. Each
cell gives the least, typical (tt) and greatest value over the five
corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Power cell drawn (098fccf)
     - Every block drawn (0745adf)
   * - psat (dBm)
     - at least 14, target 14.5
     - 14.72, 16.22, 17.38
     - 14.84, 16.41, 17.64
   * - psat_hp (dBm)
     - at least 17
     - 17.71, 19.79, 21.30
     - 17.68, 19.78, 21.28
   * - pae_sat (%)
     - at least 18
     - 26.76, 31.17, 32.99
     - 26.71, 32.32, 35.85
   * - gain_margin (dB)
     - at least 16
     - 17.34, 18.14, 18.14
     - 17.06, 18.01, 18.16
   * - rollett
     - at least 1
     - 2.159, 2.564, 3.643
     - 2.201, 2.612, 3.710
   * - rollett_hp_margin
     - at least 1.15
     - 1.201, 1.306, 1.742
     - 1.228, 1.340, 1.795
   * - loop, loop_hp (deg)
     - at least 45
     - 49.26, 47.61 least
     - 49.46, 47.88 least
   * - iq_centre (%)
     - -1.5 to 1.5
     - -1.032 to 0.976
     - -0.822 to 0.830
   * - iq_line (%)
     - -1.5 to 1.5
     - -1.020 to 1.136
     - -1.024 to 1.136
   * - iq_trim_30 (mA)
     - 14.76 to 21.24
     - 16.30 to 20.13
     - 16.23 to 20.08
   * - iq_trim_30_hp (mA)
     - 29.52 to 42.48
     - 32.83 to 39.91
     - 32.61 to 39.84
   * - trim_open_stress (V)
     - at most 1.98
     - 1.963 greatest
     - 1.910 greatest
   * - surge_margin (mA)
     - at most 20.60
     - 20.11 greatest
     - 20.36 greatest
   * - surge_margin_hp (mA)
     - at most 41.21
     - 38.56 greatest
     - 39.62 greatest
   * - mode_peak_margin (mA)
     - at most 41.21
     - 38.40 greatest
     - 38.34 greatest
   * - mode_settle (us)
     - at most 2
     - 1.326 greatest
     - 1.395 greatest

The standard mode gains 0.12 dB of saturated power at ss_hot from the drawn
load switch, whose return capacitance is now the fingers' own. The least gain
falls 0.28 dB with every block extracted, and is now at ss_hot rather than
ss_cold. Its cause was not
separated block by block.
The surge at the trimmed code rises at every fast corner, most of it from
the drawn DAC's wiring on X's mirror (note on the drawn bias chain,
section 7), and surge_margin keeps 0.24 mA at ff_hot. Three mismatch
samples at ff_hot and 25 C (``signoff sim signoff/wigeon_pa.toml
startup_trimmed --corner ff_hot --samples 3 --at temp=25``, commit 5ab10f0)
all trim to code 24 and peak at 21.22, 20.28 and 20.19 mA, the first
0.02 mA under the 21.24 mA bound, so the sampled surge stays an open item
in signoff/pending. iq_centre's ends move inwards with the drawn DAC and
comparator, from -1.03 to -0.82 % at ss_hot (note on the drawn bias chain,
section 7). trim_open_stress falls with trim_cmp's tracks spread apart (note
on the drawn bias chain, section 9).

5 Not run
---------

The mismatch run of 200 samples (``make mismatch``) and the crossings other
than the two listed in the note on the crossings were not run with every
block extracted. The floorplan is a placement only: no route between
blocks is drawn, and the macro has no LEF or abstract yet.
