Core Rollett factor on the extracted cell
=========================================

With pa_core extracted, the sparam bench gave a least Rollett factor of
-0.30 for the core's differential mode and 0.44 for its common mode, both at
10 GHz, and mu of 0.93 and 0.92 (sparam bench, ff_hot, extracted, with the
package). The schematic had given 1.14 at the same corner. The amplifier
through its baluns stayed above 3.

Cause: the drawn common-gate fingers couple each drain to its own source by
about 90 fF (layout note, section 4). A drain voltage then moves the
source through the source node's capacitance, and the common-gate device
returns a current that lags it, so the drain shows a negative conductance of
about w^2 Cds Cdp / gm. At ff_hot \|Sdd22\| of the core rose above 1 from
5.5 GHz up.

Attempts, all on the extracted cell at ff_hot unless noted:

1. A series RC from each drain to VSS, whose conductance grows as w^2 like
   the fault. 130 Ohm and 0.3 pF gave K of 3.65 and 2.04 but the sweep at
   ss_hot fell to 11.8 dBm, because the RC loads the fundamental by about
   2 mS a side. 30 Ohm and 0.3 pF left the common mode at 0.98.
2. A shunt resistor across the gates made the differential mode worse
   (-0.68 with 800 Ohm), because the fault is on the output side.
3. Neutralisation: 90 fF MIM capacitors from each drain to the other half's
   source cancel the coupling for the differential signal (K 1.95), and
   double it for the common mode (-0.35). A series RC from the drains'
   midpoint to VSS (two 0.5 pF capacitors and 50 Ohm) damps the common mode
   alone (2.04) and is lossless for the differential signal.

Fix: attempt 3, as the schematic block out_damp beside the drawn cell, which
now brings out its sources dp and dn as ports. The 0.25 pF that out_damp
puts across the drains detuned the output balun, so its primary went from
7.93 nH to 3.8 nH with a turns ratio raised by 10 % (sweep bench, ss_hot,
extracted: 13.50, 13.70, 13.84, 13.85, 13.89 and 13.95 dBm over six balun
settings). The drain damping resistors were raised from 2 kOhm to 4 kOhm,
since out_damp now carries the damping. With them the sparam bench gave a
least K of 1.55 (ff_cold, common mode) and a least mu of 1.007 (ss_cold,
differential) over the five corners (extracted).
