Runs at the crossings of the ranges
===================================

Every block's shortest bench was run once outside CI at four corners that
the specification's ranges allow beyond the five of the limits, by
``make crossings`` (configuration signoff/crossings/crossings.toml, one
sample each, pa_core extracted, the other blocks schematic). The corners are
listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, VPA
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_supply
     - ss
     - 1.98 V, 3.6 V
     - -40 C
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62 V, 3.0 V
     - 105 C
     - high
   * - ss_hot_fast_passives
     - ss
     - 1.62 V, 3.0 V
     - 105 C
     - low
   * - ff_cold_slow_passives
     - ff
     - 1.98 V, 3.6 V
     - -40 C
     - high

The figures are listed below. The trim codes are the codes found at 25 C
with the tester's supplies for that corner's process and passives.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - trim code, iq after trim (mA)
     - 7, 16.91
     - 21, 17.36
     - 7, 16.00
     - 21, 18.33
   * - startup settle (us), peak cell current (mA)
     - 3.5, 19.7
     - 4.7, 19.4
     - 4.6, 23.5
     - 3.6, 17.9
   * - loop phase margin (deg), X headroom and top (V)
     - 80, 0.77, 1.12
     - 77, 0.64, 0.72
     - 79, 1.07, 0.37
     - 78, 0.34, 1.45
   * - ITRIM open: SAT, highest 1.8 V stress (V)
     - 1, 1.957
     - 1, 1.935
     - 1, 1.957
     - 1, 1.935
   * - bias and trim current (mA)
     - 0.371
     - 0.425
     - 0.447
     - 0.334
   * - least K, least mu, gain (dB)
     - 1.27, 1.007, 18.3
     - 1.84, 1.013, 19.2
     - 1.68, 1.009, 17.9
     - 1.50, 1.012, 20.1
   * - Psat (dBm), PAE (%), AM-PM (deg)
     - 18.96, 45.2, 1.03
     - 15.44, 32.9, 0.61
     - 13.98, 27.2, 0.66
     - 19.17, 45.6, 0.58
   * - peaks CS, CG gate-drain, CG gate-source (V)
     - 1.35, 4.48, 1.91
     - 1.18, 3.29, 1.50
     - 1.21, 3.01, 1.52
     - 1.29, 4.53, 1.90

Every block works at every crossing. Two rows are missed at
ss_hot_fast_passives, and both are listed in signoff/pending with that
corner. Psat is 13.98 dBm against 14 dBm. The corner differs from ss_hot
only in its resistor and capacitor corner, and which of the two costs the
power (the trimmed code, or the MIM capacitors of out_damp and the wiring
that the output match absorbs) was not run apart. The peak cell current during power-up
at code 14 is 23.5 mA against the project's bound of 21.24 mA, because with
low resistors the untrimmed part's final current is already 22.6 mA.

A part at ss_hot_fast_passives is trimmed to code 7, not run at code 14, so
the startup bench was run again at that corner with the part's code
(``signoff sim signoff/crossings/crossings.toml startup --corner
ss_hot_fast_passives --samples 0 --at code=7``, extracted pa_core). The peak
cell current with VDD up first is then 19.87 mA, against a final current of
19.03 mA at 105 C, and the other start-up rows are met (settling 4.6 us,
reference 13.5 uA). The surge at code 14 belongs to an untrimmed part whose
final current is already above the bound, so it is not listed as open.

The output balun was later retuned (Saturated power short at ss_hot,
section 2). The sweep at ss_hot_fast_passives then gave 14.21 dBm (sweep
bench, extracted), so Psat is met at this crossing. The core's capacitance
across its drains is 535 fF here against 622 fF at ss_hot (sparam bench,
extracted), which the balun now splits.

The table above and the run at code 7 predate the retuned output balun and
the 22 pF capacitor on X (note on the power-up surge, attempt 4). Only the
sweep and S-parameter benches at ss_hot_fast_passives were run again after
the balun change. ``make crossings`` was not run again as a whole.

Run on the two-segment cell
---------------------------

``make crossings`` was run once, whole, on commit c48cf7d, after the output
balun retune, the 22 pF capacitor on X and the second segment (build/crossings.log,
eight benches at each of the four crossings, the mode bench added to the
shortest benches, pa_core extracted with the estimated strap resistance).
Of its 132 rows, 128 were met, and the four misses lie at
ss_hot_fast_passives (psat, the stretch row psat_target and the two
start-up peaks at code 14). The figures that bind are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - psat (dBm)
     - 17.46
     - 14.72
     - 13.97, missed
     - 17.49
   * - pae_sat (%)
     - 33.2
     - 27.5
     - 25.1
     - 32.6
   * - vpk_cs (V)
     - 1.30
     - 1.16
     - 1.21
     - 1.39
   * - vpk_cg_gd, vpk_off_cg_gd (V)
     - 4.43, 5.14
     - 3.24, 3.84
     - 3.17, 3.76
     - 4.27, 4.98
   * - vpk_sw (V)
     - 4.11
     - 3.07
     - 3.08
     - 3.96
   * - rollett, rollett_hp
     - 3.72, 1.28
     - 2.45, 1.38
     - 3.41, 1.58
     - 2.39, 1.12
   * - edge_stability, edge_stability_hp
     - 1.0075, 1.0115
     - 1.0054, 1.0128
     - 1.0064, 1.0131
     - 1.0062, 1.0055
   * - loop, loop_hp (deg)
     - 63.6, 61.0
     - 57.4, 55.4
     - 62.9, 60.2
     - 58.7, 56.6
   * - startup_surge, startup_surge_hp at code 14 (mA)
     - 19.29, 35.69
     - 19.10, 35.46
     - 22.81, 44.26, missed
     - 16.62, 30.18
   * - mode_settle (us), mode_peak at 25 C (mA)
     - 0.46, 34.7
     - 0.61, 35.4
     - 0.80, 32.0
     - 0.37, 38.5
   * - trim_open_stress (V)
     - 1.957
     - 1.935
     - 1.957
     - 1.935

The first whole run, on commit ea7f9b0, stopped at ss_cold_high_supply,
where the high-power mode's Rollett factor was 0.897 at 0.60 GHz; the
cascode gates' decoupling was raised for it (note on the second segment,
section 6), and this run gives 1.28 there.

Psat at ss_hot_fast_passives is 13.97 dBm against 14 dBm, 0.27 dB below
ss_hot, which gives 14.24 dBm. It is listed in signoff/pending with the
attempts of the note on the standard mode's Psat budget, whose margin the
second segment's off state, the load switch and the straps took.

The two start-up rows at ss_hot_fast_passives are missed at code 14 only,
where the untrimmed part's final current is already 22.2 mA. The part is
trimmed to code 7 here, and the startup bench at that code gives 19.44 mA
in standard mode and 37.31 mA in high-power mode, against final currents of
18.75 and 37.31 mA (``signoff sim signoff/crossings/crossings.toml startup
--corner ss_hot_fast_passives --samples 0 --at code=7``, commit c48cf7d), so
they are not listed as open.

Run after the trim's accuracy work
----------------------------------

``make crossings`` was run once, whole, on the design of commit dee6149
(build/crossings.log, eight benches at each of the four crossings, pa_core
extracted). The sweep, sparam and mode benches were then run again at every
crossing on commit 749b2e1, after in_damp's capacitors went back to 0.5 pF
(``signoff sim signoff/crossings/crossings.toml BENCH --corner`` with the
four crossings). The start-up bench at the trimmed code (startup_trimmed),
which the make target did not list then and lists now, was run at the four
crossings once, before in_damp's change, which moves no bias current. The
figures that bind are listed below, from the later runs where there are
two.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - psat (dBm)
     - 17.50
     - 14.81
     - 14.49
     - 17.46
   * - pae_sat (%)
     - 32.9
     - 27.1
     - 26.3
     - 31.9
   * - vpk_cs (V)
     - 1.43
     - 1.25
     - 1.23
     - 1.55
   * - vpk_cg_gd, vpk_off_cg_gd (V)
     - 4.24, 5.13
     - 3.11, 3.85
     - 3.14, 3.88
     - 4.07, 4.95
   * - rollett, rollett_hp
     - 3.37, 1.24
     - 2.29, 1.37
     - 3.09, 1.57
     - 2.27, 1.12
   * - gain_margin (dB)
     - 17.42
     - 17.64
     - 17.12
     - 18.32
   * - loop, loop_hp (deg)
     - 56.8, 54.0
     - 50.8, 49.4
     - 57.8, 56.3
     - 52.8, 50.9
   * - startup_surge, startup_surge_hp at code 14 (mA)
     - 18.01, 36.10
     - 17.68, 35.07
     - 22.66, 45.06, missed
     - 15.25, 27.14
   * - surge_margin, surge_margin_hp at the trimmed code, 25 C (mA)
     - 19.21, 38.00
     - 19.03, 36.15
     - 17.97, 35.63
     - 20.10, 37.58
   * - mode_settle (us), mode_peak at 25 C (mA)
     - 0.72, 37.3
     - 1.26, 36.9
     - 0.98, 36.3
     - 1.09, 38.2
   * - iq_centre, iq_line (%)
     - -0.03, -1.00
     - 0.22, 1.14
     - -0.03, -1.00
     - 0.22, 1.14
   * - trim_open_stress (V)
     - 1.963
     - 1.943
     - 1.963
     - 1.943

Psat at ss_hot_fast_passives is 14.49 dBm, so the specification's 14 dBm
now holds at every crossing (13.97 dBm before the cascode bias was set per
mode). The project's design target psat_target of 14.5 dBm, judged at the
five corners, is missed there by 0.01 dB and is listed in signoff/pending.

The high-power mode's Rollett factor is 1.12 at ff_cold_slow_passives,
against the 1.15 of the row rollett_hp_margin at the five corners, as on
commit c48cf7d (1.12). It is listed in signoff/pending. At
ss_cold_high_supply it was 1.127 with in_damp at 0.35 pF in the whole run,
and is 1.24 with 0.5 pF.

The two start-up rows at code 14 are missed at ss_hot_fast_passives only,
where the untrimmed part's final current at 105 C is already 22.66 mA. The
part trims to code 11 there, and the start-up bench at that code gives a
peak of 21.15 mA in standard mode and 42.13 mA in high-power mode at
105 C, equal to their final currents (``signoff sim
signoff/crossings/crossings.toml startup --corner ss_hot_fast_passives
--samples 0 --at code=11``). The iq_centre and iq_line rows repeat those of
ss_cold and ff_hot, because the trim runs at the tester's conditions and the
crossings differ from those corners only in supplies and temperature.

With every analog block drawn and extracted (commit 5ab10f0, whose design
is that of 750c882), the two misses were run again: the sweep bench at
ss_hot_fast_passives and the sparam bench at ff_cold_slow_passives
(``signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING
--samples 0``). Psat at ss_hot_fast_passives is now 14.89 dBm, which meets
psat_target, so that item has left signoff/pending. The rise comes from
the drawn load switch's return capacitance (note on the drawn mode
circuits). The high-power Rollett factor at ff_cold_slow_passives is
1.144, closer to the 1.15 but still under it, and stays pending. The other
benches at the crossings were not run again.
