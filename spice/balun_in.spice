* ------------------------------------------------------------------------------
* balun_in.spice    input balun, lumped coupled-inductor model
* ------------------------------------------------------------------------------
* A 1:2.5 step-up from 50 Ohm to the gates. In standard mode the gates
* present about 0.61 to 0.67 pF in parallel with 650 to 790 Ohm, most of it
* the gate feed resistors, with in_damp's series capacitors and the off
* segment's switches; in high-power mode about 1.25 pF and 340 Ohm. The
* windings are set for the standard mode and leave the high-power mode about
* 3 dB short of its own match (note on the second segment, section 5). Each
* winding has a series resistance for a Q of 12. The secondary floats, and
* the gates take their bias from VB.

.subckt balun_in RFIN INP INN VSS
.param freq=2.45g q=12 lpri=0.73n lsec=4.68n kcouple=0.8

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
cp     RFIN  VSS   2.04p
.ends balun_in
