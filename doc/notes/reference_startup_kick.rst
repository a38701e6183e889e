Start-up kick of the weak-inversion reference overshoots IREF
=============================================================

The first weak-inversion core kept the previous start-up, a weak pull-up, a
detector nfet on gn and a kick nfet (w = 0.42, l = 1) that pulls gp down.
After a 2 us VDD ramp at tt, IREF peaked at 126 uA against 9.52 uA final
(scratch deck through signoff sim, schematic). The startup bench gave cell
peaks of 71 to 195 mA with VPA first, against the 21.24 mA of the
startup_surge row (startup bench at all five corners, schematic). Two kick
devices of l = 16 in series still gave 14.3 uA against 7.8 uA at ff,
1.98 V, -40 C (scratch deck), and 26.7 mA at ff_cold (startup bench).

Cause: the kick current flows in the mirror diode xm4, and xm5 copies it
four times into the DAC. The core's gates (about 1800 um2 of xm1 and xm2)
are charged only by the mirrored kick, so gn and the detector on it see the
core about a microsecond after gp has passed its final level, and the kick
stays on for that time.

Fix: a pfet kick (xms3) feeds the cascode diode gc, so its current reaches
the output only through the loop, and a copy of xm4 (xms2) turns it off as
soon as the pfet side conducts. A source follower from VDD into gc was
tried first, but at ss, 1.62 V, -40 C it could not lift gc past 0.88 V and
IREF was still below 0.1 nA after 40 us (scratch deck). With the pfet kick
the peak equals the final current at tt and at ss and ff at both supply and
temperature extremes (scratch deck), and the cell peak with VPA first
equals the cell's final current at every corner (startup bench).
