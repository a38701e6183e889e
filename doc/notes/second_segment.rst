Second segment and the high-power mode
======================================

The figures below come from the whole sign-off run of signoff/wigeon_pa.toml
at commit c48cf7d on the extracted two-segment cell (pa_core extracted, the
other blocks as schematics) unless a line names another run. Scratch runs are copies of the
blocks or decks under build, run through ``signoff sim``.

1 Segment and mode pin
----------------------

The second segment repeats the cell's unit: two common-source halves in
isolated wells over deep n-wells on VPA with their own body resistors,
dummies and common-gate halves (note on the power cell's layout). The one
1:100 replica biases both, so one trim at 25 C in standard mode sets both.
HP_EN (VDD domain) selects the standard mode (low, one segment) or the
high-power mode (high, both). seg_sw switches the segment's gates and
common-gate gates, and out_sw halves the drain load.

2 The off segment (S2)
----------------------

With HP_EN low, series switches (nfet_g5v0d10v5, 300 um) cut INP2 and INN2
from the inputs and shunt switches hold them at VSS; the common-gate gates
sit on VCAS2, switched to cas_div's VOFF at 0.45 VPA and decoupled. The off
segment's peaks at standard-mode saturation are the rows vpk_off_cs,
vpk_off_cg_gd and vpk_off_cg_gs, at five corners from the standard-mode
sweep, so they cost no run of their own.

2.1 Shunt switches of thin oxide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first shunt switches were nfet_01v8 (30 um) with their gates on VDD.
At the ff corners VDD is 1.98 V, so the gate-source pair already sat at the
limit of 1.98 V, and any swing of INP2 below VSS through the open series
switch's capacitance put the gate-drain pair above it. Fix: nfet_g5v0d10v5
of 200 um (about 30 Ohm), whose 5.5 V limit the VDD gate drive is far from.

2.2 VOFF at 0.4 VPA
~~~~~~~~~~~~~~~~~~~

With VOFF at 0.4 VPA the off common-gate gate-drain peak reached 5.355 V at
ff_cold, 0.15 V below its limit (sweep bench, ff_cold, extracted, before
commit 45538f9). Fix: VOFF at 0.45 VPA, which gave 5.17 V there, and
5.11 V with the later changes. The off common-source devices' peaks stay at
1.01 V or less.

3 Neutralisation (S3)
---------------------

The second segment's drain-source coupling is present in both modes, so
out_damp carries a second crossed pair of 90 fF (xcnp2, xcnn2), always
connected. Its common-mode RC at the drains is shared by both segments.

4 Load switch
-------------

The high-power mode needs half the standard mode's drain load for twice the
current. out_sw places a 3000 um nfet_g5v0d10v5 across a capacitor in the
return of the output balun's secondary (RET). Open, the capacitor and the
switch's own 1078 fF stay in the loop and the drains see 240 Ohm; closed, the
loop is shorted and the drains see 120 Ohm (primary 3.536 nH, secondary
2.036 nH, 0.716 pF). The open switch costs 0.19 dB in standard mode (note on
the standard mode's Psat budget). RET is biased to VDD through 10 kOhm in
standard mode, so it never swings far below VSS. Once drawn, the switch's fingers carry
the capacitance that the separate RET capacitor gave, which was then
removed (note on the drawn mode circuits). The switch's peak terminal
voltage at saturation is the rows vpk_sw and vpk_sw_hp from the two sweeps
(at most 4.12 V at ff_cold in standard mode and 3.64 V at ff_hot in
high-power mode).

5 Input match and the gate feed resistors
-----------------------------------------

The gate feed resistors had been lowered from 400 to 250 Ohm to damp the
high-power mode's common mode. With them the small-signal gain fell to
15.1 dB at ss_cold, and the output power at the rated drive (the locked row
function) missed at 13.63 dBm against 14 dBm (first whole sign-off run of
the two-segment cell, before commit ea7f9b0).

Cause: two losses at the input. The gate feed resistors are the input's
differential load, and at 250 Ohm each the gates present 436 Ohm in
parallel with 388 fF at ss_cold, against 647 Ohm with 400 Ohm resistors
(scratch input-admittance deck, ss_cold, extracted). The input balun was
still set for the one-segment gates and passed 63 % of the available power
to that load, against 78 % for windings set for it (the balun's lumped
model, computed from the admittance).

Fix: the gate feed resistors return to 400 Ohm, and in_damp, two 0.5 pF MIM
capacitors from the gates to a midpoint with 150 Ohm to VSS, damps the
gates' common mode alone; the differential signal sees only the capacitors
in series. The input balun was set for the standard mode (primary 0.73 nH,
secondary 4.68 nH, 2.04 pF at its input), which leaves the high-power mode
about 3 dB short of its own match. The function row then gave 14.54 dBm at
ss_cold (14.64 dBm with the later changes of section 6).

6 High-power mode's common mode
-------------------------------

Without in_damp, the gate feed at 400 Ohm left the high-power mode's core
with a Rollett factor of 0.87 at ff_cold (scratch copy of pa_core and its
extraction, sparam bench), and lowering VB's decoupling from 8 to 4 pF to
help the loop brought it to 0.93, so VB keeps 8 pF.

The first run of the crossings (ss at VDD 1.98 V, VPA 3.6 V, -40 C) then
gave 0.897 at 0.60 GHz in the high-power mode's common mode (sparam bench,
``make crossings``, commit ea7f9b0). Larger in_damp capacitors of 1 pF gave
1.15 but cost the input 0.8 dB of gain by the balun's lumped model, a series resistor in VB's
decoupling lowered the factor (0.64 to 0.73), and 12 or 16 pF on VB gave
only 0.91 and 0.92, and at 16 pF the loop's phase margin fell below 45 deg. The common-gate
gates' decoupling was the lever: 10 pF on VCAS2 gave 1.01, and 30 pF on VCAS
with 15 pF on VCAS2 gave 1.28 at the crossing and 1.33 at ff_cold (scratch
copies of cas_div and seg_sw, sparam bench). Fix: VCAS 30 pF, VCAS2 15 pF.

The larger capacitor slowed VCAS at power-up: with VDD first, the replica's
common-gate device waited for VCAS while VPA ramped, the loop drove X to
2.8 V and VB to 1.25 V, and the standard mode's power-up peak reached
28.2 mA at ff_hot against 21.24 mA (whole sign-off run of commit 6d60f8b).
Leaving VCAS at 20 pF and VCAS2 at 10 pF still gave 24.2 mA. Fix: cas_div's
units go from 5.5 to 2.7 kOhm (res_high_po 0.69 by 4.6 um), which halves the
divider's time constant for about 32 uA more at 3.3 V; the peak is then 21.03 mA
at ff_hot and 39.08 mA at ff_cold in high-power mode (startup bench,
extracted, commit c48cf7d).

7 Mode change (S5)
------------------

The mode bench raises HP_EN at 12 us and lowers it at 20 us with the drive
off, then drives the rated 2 dBm in standard mode at 28 us, at a 2 ns step
limit. It prints the settling of the cell current to 2 % after each edge,
the peak through both edges and the output power.

The series switches' gate gser first rose through a pull-up of 0.42 by 6 um.
At ff_hot and 25 C the cell current peaked at 42.91 mA against the bound of
42.48 mA (mode bench, extracted, commit ea7f9b0 with that pull-up). Cause: a
scratch copy of the deck that saved VB, INP2 and gser showed VB rising,
not falling, by 36 mV, 150 ns after the edge, with INP2 at VB: gser's edge
couples into the inputs and VB through the switches' gate capacitance faster
than the follower can sink it. Fix: a pull-up of 0.42 by 18 um, which brings
gser to 90 % of VPA in about 1.8 us at tt, and the cell current settles in
0.55 us there. The planted fault segment_pullup_fast, a strong pull-up,
gives up to 60.5 mA (ff_cold, 25 C) and is caught by mode_peak at three
of the five corners.

The row judges the peak at 25 C, where the bound of the trimmed current
holds. At 105 C the settled high-power current itself lies above it
(44.0 mA at ff_hot), as the standard mode's lies above 21.24 mA there, by the
drift of the frozen code.

8 Start-up surge
----------------

With the gate feed at 400 Ohm the power-up surge with VDD first rose to
21.30 mA at ff_hot in standard mode (locked bound 21.24 mA) and 42.54 mA at
ff_cold in high-power mode (bound 42.48 mA). VB peaks near 0.9 V while VPA
ramps, before the loop pulls X down. Three changes were tried (startup,
loop and sparam benches, ff_cold and ff_hot, scratch copies of rep_buf):
VB's decoupling at 4 pF (20.87 and 42.36 mA, but the high-power Rollett
factor fell to 0.93), the loop capacitor at 20 pF (21.09 and 42.12 mA, but
the high-power phase margin fell to 44.4 deg at ff_hot), and the follower's
sink at 8 and 6 kOhm (20.40 and 42.35 mA, and 20.22 and 42.21 mA, with the
phase margin rising to 55.7 deg at ff_hot). Fix: the 6 kOhm sink, 120 uA,
which adds about 40 uA of bias current (ibias 0.437 mA at tt). The faster
cascode divider of section 6 later lowered the high-power peak to 39.08 mA,
and the standard mode's at ff_hot keeps the least margin, about 1 %.

9 Trim and the high-power current
---------------------------------

The trim bench searches once, in standard mode at 25 C, and reads the cell
current with HP_EN high from the same run (iq_hp_ma), so the high-power
quiescent current costs no second search. Over its fifty samples it lies
between 29.95 and 39.26 mA against 29.52 to 42.48 mA (row iq_trim_hp).

VCAS has since moved to 0.7 VPA in the standard mode and 0.647 VPA in the
high-power mode, with the divider's units at 1.34 kOhm (note on the cascode
bias per mode).
