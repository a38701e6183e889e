Run cost of CI
==============

1 Budget
--------

CI runs ``signoff run`` on the amplifier and on the drawn power cell, at five
corners with ten mismatch samples for the trim and cell-current rows. Its
last clean-clone run before the high-power work took 184 CPU-minutes of user
time on eight cores, by run folder about 84 for trim, 40 for sweep, 32 for
model, 10 for system and 5 for sparam. CI must stay at or below 200
CPU-minutes, because a later machine may have two cores. .ci/run prints its
own CPU time and that of its children when it exits, whatever the verdict
(section 5).

Every CPU time in this note is the user plus system time of one run on the
shared eight-core machine, with at most two runs at once, pa_core extracted
and the other blocks as schematics. The same deck run at different times
differed by up to 15 %, so two runs are compared side by side where the
difference is small. Each ``signoff sim`` spends about 3.3 s extracting
pa_core, which is taken off the figures per run. Command benches now write
the CPU time of each ngspice process at the end of its log.

2 Trim bench
------------

The trim bench took about 1.1 CPU-minutes a sample alone and 1.7 under CI's
load. Most of it was spent at a 10 ns step limit, which guards the Icarus
co-simulation against a time reversal while a logic pin moves, through
spans where no pin moves. The changes below bring it to 0.4 CPU-minutes a
sample.

- iq.sp holds the step to 10 ns from the start to 0.5 us after the reset
  and for 0.5 us either side of the load, and lets it grow to
  (tstop - tstart) / 50 in between. ngspice stops exactly on each
  ``stop when time`` and rereads the limit on resume. CMP, the only logic
  input driven by the analog blocks, settles at VDD during the ramp and
  does not move again while TRIM_EN is low.
- The load comes at 24 us and the run ends at 34 us, in place of 30 and
  56 us. The cell current settles within 0.002 % of its final value 12 us
  after the start of the ramp and 1 us after the load, at 25 C and at
  -40 C.
- The drift runs at -40 and 105 C keep the trimmed code on CODE_IN from
  power-up and end at 20 us, with no pre-trim phase.
- The search raises TRIM_EN at 12 us in place of 24 us. At the tester's
  supplies the cell current lies within 0.06 % of its settled value at
  9 us and within 0.002 % at 11 us, at ss and at ff. It still reads the
  result 2.5 us after DONE. Every bench that trims uses this search, so
  each gains about 5 s a run.

The settling figures come from scratch copies of iq.sp (commit a2053a0)
and of the search deck with TRIM_EN at 12 us (commit 6d758d9), run beside
signoff's start-up file at ss_hot sample 1 and at ff_cold with no mismatch
(extracted).

The results before (commit a2053a0) and after (commit 8429d65) are listed
below, from ``signoff sim signoff/wigeon_pa.toml trim --samples 2 -j 2``
(trim bench, extracted). Every code and figure is the same to its last
printed digit.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - iq_ma
     - iq_pretrim_ma
     - iq_drift_pct
   * - tt, 1
     - 14
     - 17.4630
     - 17.4630
     - 19.390
   * - tt, 2
     - 15
     - 18.4542
     - 18.0746
     - 18.441
   * - ss_hot, 1
     - 19
     - 16.1758
     - 14.6655
     - 19.447
   * - ss_hot, 2
     - 20
     - 17.2232
     - 15.3057
     - 17.903

The CPU time a sample, from the same runs, is given below. The last column
splits the new figure of the first sample between the search and the runs
of iq.sp at 25, -40 and 105 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (s)
     - After (s)
     - After, sample 1, by run (s)
   * - tt
     - 72.4
     - 21.7
     - 10.5, 3.9, 3.7, 3.4
   * - ss_hot
     - 69.1
     - 24.1
     - 9.7, 4.9, 4.1, 3.9

The same two samples at ss_cold, ff_cold and ff_hot also gave the same codes
and figures before and after (codes 6 to 21), and their ngspice runs took
19 to 24 s a sample after the change.

The trim_open bench uses the same search with ITRIM open. Its highest
1.8 V terminal pair moved from 1.9472 to 1.9475 V (trim_open bench, tt,
extracted, commits a2053a0 and 8429d65).

3 Sweep bench
-------------

The placed run is about 80 % of the sweep's cost. Its step limit and
tolerance are set by the phase convergence (note Drive sweep levels and
phase convergence), so it is left as it was. The coarse run only places the
levels, and its levels now last 24 periods, of which the last 12 are read,
in place of 36 and 24. This cuts its time points from 15,831 to 10,979 at
ss_hot and moves its estimates of the drives by 0.02 dB or less at ss_hot
and by up to 0.06 dB (the 1 dB compression drive) at ff_cold.

Other cheaper coarse runs moved the estimates too far (scratch coarse decks
through signoff's start-up file, ss_hot, code 20, extracted, commit
a2053a0). A step limit of 1/25 of a period moved the saturation drive by
0.43 dB at the coarse run's reltol and by 0.37 dB at four times that
reltol, and levels of 18 periods moved it by 0.04 dB and the 1 dB drive by
0.06 dB. A power-up of 12 us in place of 20 us moved no estimate by more
than 0.0002 dB. The power-up steps up to 42 ns, so it takes fewer than
1,000 of the sweep's 74,000 time points, and the model bench runs the same
deck, so it stays at 20 us.

The figures before (commit a2053a0) and after (commit 752a38d) are listed
below (sweep bench, --samples 0, extracted). The limits on the change were
0.01 dB, 0.1 %, 0.05 deg and 5 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot before
     - ss_hot after
     - ff_cold before
     - ff_cold after
   * - psat_dbm
     - 14.3100
     - 14.3102
     - 18.8564
     - 18.8564
   * - pae_sat_pct
     - 29.442
     - 29.443
     - 46.192
     - 46.191
   * - ampm_deg
     - 0.5001
     - 0.5004
     - 1.0843
     - 1.0955
   * - vpk_cs_v
     - 1.2076
     - 1.2075
     - 1.2650
     - 1.2649
   * - vpk_cg_gd_v
     - 3.1298
     - 3.1298
     - 4.6061
     - 4.6061
   * - vpk_cg_gs_v
     - 1.5243
     - 1.5243
     - 1.9249
     - 1.9249

AM-PM at ff_cold moved most (+0.011 deg), because its end, the 1 dB
compression drive, is interpolated between levels that moved by 0.06 dB.

The CPU time of the whole bench is given below. The side-by-side pair at
ss_hot is the fairer comparison. After the change, the search, coarse and
placed runs at ss_hot took 9.7, 39.9 and 215.5 s.

.. list-table::
   :header-rows: 1

   * - Runs
     - Before (s)
     - After (s)
   * - ss_hot, side by side
     - 288.3
     - 269.9
   * - ss_hot, at different times
     - 361.6
     - 287.2
   * - ff_cold, at different times
     - 380.8
     - 297.8

4 Price of every bench
----------------------

This section priced the benches before the extracted cell's fingers were
merged (section 6), which made every bench that holds the cell several
times cheaper, so its estimate for two segments no longer holds.

Each bench was run once at tt with ``signoff sim`` (commit 752a38d, the
trim bench at 8429d65, extracted, core and trim with two samples). A run in
CI is one corner of one sample, and each planted fault reruns its row at
every corner of that row. The model bench runs its two-tone check at tt
only, and elsewhere costs its search and sweep, about 224 s. The table
below gives the CPU time of one run, the runs in CI and their sum, and the
estimate on a cell with two segments.

.. list-table::
   :header-rows: 1

   * - Bench
     - One run at tt (s)
     - Runs in CI
     - Sum, alone (min)
     - Two-segment factor
     - Two segments, alone (min)
   * - trim
     - 21.7
     - 50
     - 18.1
     - 2.28
     - 41.1
   * - sweep
     - 258.6
     - 5
     - 21.6
     - 2.50
     - 53.8
   * - model
     - 420.1
     - 5
     - 21.9
     - 2.57
     - 56.5
   * - system
     - 70.4
     - 5
     - 5.9
     - 2.55
     - 15.0
   * - sparam
     - 17.1
     - 10
     - 2.9
     - 2.2
     - 6.3
   * - trim_open
     - 9.7
     - 10
     - 1.6
     - 2.35
     - 3.8
   * - ibias
     - 15.3
     - 1
     - 0.3
     - 2.2
     - 0.6
   * - loop
     - 13.2
     - 5
     - 1.1
     - 2.2
     - 2.4
   * - startup
     - 9.3
     - 10
     - 1.6
     - 2.2
     - 3.4
   * - core
     - 2.4
     - 50
     - 2.0
     - 2.2
     - 4.4
   * - logic
     - 1.1
     - 2
     - 0.0
     - 1
     - 0.0
   * - flow
     - 64.8
     - 1
     - 1.1
     - 1
     - 1.1
   * - Total
     -
     -
     - 78.1
     -
     - 188.4

The factors come from scratch copies of the composed decks in which a
second extracted pa_core is placed on the same nodes as the first, drains,
gates, bias and bodies alike, which doubles the cell's transistors. They were
run at tt beside signoff's start-up file (commit 752a38d), the search and
iq.sp twice each and the sweeps once, both sweeps on the levels of the
one-segment bench. They are listed below.

.. list-table::
   :header-rows: 1

   * - Deck
     - One segment (s)
     - Two segments (s)
     - Factor
   * - trim search
     - 9.5
     - 22.2
     - 2.35
   * - iq.sp at 25 C
     - 3.4
     - 7.4
     - 2.2
   * - coarse sweep, code 15
     - 43.6
     - 92.3
     - 2.12
   * - placed sweep, code 15
     - 199.0
     - 513.3
     - 2.58

Each bench's factor weighs those of its runs by their shares of its time. The
system and model benches take the placed sweep's factor for their RF
transients, the small-signal and quiescent decks take that of iq.sp, and
logic and flow do not simulate the cell.

Before the changes the same benches summed to about 125 CPU-minutes alone
(trim 60.3, the sweep 1.5 more and the searches of the other benches about
3 more), against 184 in CI. The ratio of 1.48 holds CI's load and the work
outside the benches (set-up, tests, DRC, LVS and extraction). With the same
ratio the present rows take about 115 CPU-minutes in CI after the changes.
On an extracted cell of two segments they take about 278, which is over the
200 allowed before any high-power row is added, and the sweep, model and
system benches hold two thirds of it.

5 CPU time printed by CI
------------------------

.ci/run ends with a line that names the figures, followed by the shell's
``times``, at every exit. The first line of ``times`` is the script's own
user and system time, and the second that of its children, which holds every
``signoff run`` and make. The second line's user time is the figure that the
budget of section 1 counts.

6 Merged fingers and the two-segment cell
-----------------------------------------

Magic's extraction gives each finger of the cell a device of its own. The
cell's 822 fingers are now merged, by tools/merge_fingers.py after ``make
extract``, into one kit instance for each device with the same per-finger
size and junctions and mult and m set to the finger count, so that the
mismatch of a device of N fingers keeps its spread of 1/sqrt(N). On the
one-segment cell the figures of the sweep bench at ss_hot were the same to
their last printed digit with Magic's netlist and with the merged one, and
tests/test_merge_fingers.py checks the merge on a small case.

The whole sign-off run of signoff/wigeon_pa.toml on the two-segment cell
(commit c48cf7d, eight cores, every row at five corners, the trim rows with
ten samples, and five planted faults) took 6.2 minutes and 38.4
CPU-minutes of user time; that of signoff/pa_core.toml took 0.4 minutes and
1.2 CPU-minutes. The ngspice CPU time that the run's logs record is listed
below by bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice CPU (min)
   * - trim (search and three iq.sp a sample)
     - 50 samples
     - 5.9
   * - sweep, sweep_hp
     - 5 and 5
     - 5.4, 5.9
   * - model, model_hp
     - 5 and 5
     - 6.6, 4.4
   * - mode (corner temperature and 25 C)
     - 10
     - 2.4
   * - system
     - 5
     - 1.5
   * - sparam, loop, trim_open, ibias
     - 5, 5, 5, 1
     - 0.8, 0.4, 0.2, 0.1
   * - Sum of the logs that record it
     -
     - 33.7

The high-power sweep and model therefore run at all five corners in CI, and
no row stands at fewer corners for cost. The CPU time of the whole of CI on
a clean clone is the figure that .ci/run prints (section 5), recorded in
section 7.

7 Clean-clone run
-----------------

``.ci/run`` on a clean clone of commit 5e0caa0 with an empty HOME, on the
eight-core machine, ended SIGNOFF PASS for signoff/pa_core.toml and
signoff/wigeon_pa.toml in 7 minutes 41 seconds. The CPU time it printed for
its children was 43 minutes 27 seconds of user time and 1 minute 45 seconds
of system time, against the 200 CPU-minutes allowed, so a two-core machine
would need about 25 minutes. Before the fingers were merged the one-segment
cell took 184 CPU-minutes.

8 Thirty samples and the trim's accuracy
-----------------------------------------

The trim's accuracy work added the rows iq_trim_30 and iq_trim_30_hp on
thirty samples at five corners, iq_centre and iq_line on the nominal part,
and the start-up bench at the trimmed code. signoff runs samples 1 to 30
of each corner once, and the ten-sample rows read the first ten of them, so
the trim bench runs 155 times (thirty samples and the nominal part at each
corner). The flip and rail-extreme decks run for the nominal part only.

``.ci/run`` on a clean clone of commit dee6149 with an empty HOME, on the
eight-core machine, ended SIGNOFF PASS for signoff/pa_core.toml and
signoff/wigeon_pa.toml in about 11 minutes. The CPU time it printed for
its children was 67 minutes 43 seconds of user time and 1 minute 41
seconds of system time, against the 100 CPU-minutes that this step allows,
so a two-core machine would need about 35 minutes. The ngspice CPU time
that the run's logs record is listed below by bench, in minutes.

A second clean-clone run, of commit 44d7f15, took 89 minutes 17 seconds of
user time for the same benches, 35 to 45 % more in every bench, and
failed at the loop bench (note on the loop bench's operating point). The
run of commit 098fccf, which ended SIGNOFF PASS for both configurations,
took 66 minutes 58 seconds of user time and 1 minute 39 seconds of system
time, in 10 minutes 43 seconds, and the run of commit 1025a1f, whose
changes after it are documents only, took 72 minutes 51 seconds of user
time in 11 minutes 54 seconds and ended SIGNOFF PASS as well. The same work
thus costs up to about 90
CPU-minutes on this machine under another load, which leaves only about
10 % of the 100 CPU-minutes as margin; the trim bench's drift runs on
samples 11 to 30, which no row reads, are the first cost to take out.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-minutes
   * - trim, 155 runs
     - 20.5
   * - sweep, sweep_hp
     - 7.4, 7.7
   * - model, model_hp
     - 7.5, 6.2
   * - mode
     - 3.5
   * - sparam, system
     - 2.0, 1.9
   * - startup_trimmed, loop, trim_open, ibias, startup
     - 1.1, 0.6, 0.3, 0.1, below 0.1
   * - planted faults (neutralisation_uncrossed, segment_pullup_fast,
       comparator_cascode_missing)
     - 2.3, 1.9, 0.3

9 Every block drawn
-------------------

With every analog block drawn, .ci/run on a clean clone of commit 0745adf
with an empty HOME, on this eight-core machine and with no other load,
ended SIGNOFF PASS for all eleven configurations in 18 minutes 56 seconds.
The CPU time that it printed for its children was 109 minutes 46 seconds of
user time and 2 minutes 42 seconds of system time, against the 150
CPU-minutes that this step allows, so a two-core machine would need about
57 minutes. The ngspice CPU time that the run's logs record is listed
below by bench, in minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-minutes
   * - trim, 155 runs
     - 27.0
   * - sweep, sweep_hp
     - 11.4, 12.2
   * - model, model_hp
     - 12.4, 9.8
   * - mode
     - 5.5
   * - sparam, system
     - 3.5, 3.2
   * - startup_trimmed, loop, trim_open, ibias, startup
     - 1.5, 1.2, 0.5, 0.3, below 0.1

The nine new block configurations take seconds each, and the planted faults
3.9 minutes of the run's 19. The extracted blocks themselves cost 10 to
25 % a run: on one quiet machine the sweep bench at tt took 118 s of ngspice
CPU time with the blocks as schematics (commit 5e0f6a3) and 130 s with them
extracted (commit 0745adf), and the nominal trim bench at tt 18.2 s and
22.4 s (``signoff sim ... --samples 0``). The rest of the rise against
section 8 comes from the four faults that now remake every extraction
before their row runs, and from the machine's load, which moved the same
work between 67 and 89 CPU-minutes before. The trim bench's drift runs were
taken off the samples past the ten that the drift row reads.
