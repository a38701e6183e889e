* ------------------------------------------------------------------------------
* balun_out.spice    output balun, lumped coupled-inductor model
* ------------------------------------------------------------------------------
* The primary is two coupled halves about the centre tap on VPA, and each
* winding has a series resistance for a Q of 12. The drains see about
* 240 Ohm in parallel with an inductance that tunes out 580 fF, between the
* core's own 622 fF at ss_hot and 535 fF with low capacitors.

.subckt balun_out OUTP OUTN VPA RFOUT VSS
.param freq=2.45g q=12 kcouple=0.8 khalf=0.9
.param lpri=5.14n                                 $ tunes out 580 fF across the drains, with lsec and cs
.param lsec=1.10n                                 $ turns ratio 2.16, for 240 Ohm across the drains
.param lhalf={lpri / (2 * (1 + khalf))} khs={kcouple * sqrt(lpri / lhalf) / 2}

* ------------------------------------------------------------------------------
* Windings
* ------------------------------------------------------------------------------
lpa    OUTP  pa    {lhalf}
rpa    pa    VPA   {2 * 3.14159265 * freq * lpri / (2 * q)}
lpb    VPA   pb    {lhalf}
rpb    pb    OUTN  {2 * 3.14159265 * freq * lpri / (2 * q)}
ls     RFOUT sa    {lsec}
rs     sa    VSS   {2 * 3.14159265 * freq * lsec / q}

kab    lpa lpb  {khalf}
kas    lpa ls   {khs}
kbs    lpb ls   {khs}

* ------------------------------------------------------------------------------
* Tuning
* ------------------------------------------------------------------------------
cs     RFOUT VSS   1.62p                          $ least winding loss at that load, 79 % efficiency
.ends balun_out
