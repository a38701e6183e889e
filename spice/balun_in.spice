* ------------------------------------------------------------------------------
* balun_in.spice    input balun, lumped coupled-inductor model
* ------------------------------------------------------------------------------
* A 1:2.35 step-up from 50 Ohm to the gates. In standard mode the gates
* present about 0.54 to 0.58 pF in parallel with 640 to 820 Ohm, most of it
* the gate feed resistors, with in_damp's series capacitors and the off
* segment's switches; in high-power mode about 1.2 pF and 300 to 390 Ohm.
* The windings are set for the standard mode at ss_cold, where the gain is
* least, and hold the high-power mode's transfer where it was, about 4.5 dB
* short of its own match (note on the small-signal gain at ss_cold). Each
* winding has a series resistance for a Q of 12. The secondary floats, and
* the gates take their bias from VB.

.subckt balun_in RFIN INP INN VSS
.param freq=2.45g q=12 lpri=1.0n lsec=5.54n kcouple=0.8

* ------------------------------------------------------------------------------
* Windings
* ------------------------------------------------------------------------------
lp     RFIN  pa    {lpri}
rp     pa    VSS   {2 * 3.14159265 * freq * lpri / q}
ls     INP   sa    {lsec}
rs     sa    INN   {2 * 3.14159265 * freq * lsec / q}
kps    lp ls {kcouple}

* ------------------------------------------------------------------------------
* Tuning
* ------------------------------------------------------------------------------
cp     RFIN  VSS   1.69p
.ends balun_in
