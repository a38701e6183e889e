Power-up surge, attempt 1: VPA detector on the clamp release
============================================================

Seen: with VDD up first, the startup bench at ff_hot gave a peak cell
current of 22.4 mA against the project's bound of 21.24 mA (startup bench,
ff_hot, code 14, schematic), with a final current of 19.8 mA.

Tried: a VPA detector in series with the clamp release of rep_buf (4/11 of
VPA on an nfet_g5v0d10v5 gate), so that VB and X stay clamped until VPA is
up.

Result: the clamp released near 1.6 V of VPA at ff_hot and the peak stayed
at 22.4 mA. A threshold high enough to help would have held the cell off at
ss_cold with VPA at 3.0 V, so the detector was dropped.
