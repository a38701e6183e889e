* ------------------------------------------------------------------------------
* balun_out.spice    output balun, lumped coupled-inductor model
* ------------------------------------------------------------------------------
* The primary is two coupled halves about the centre tap on VPA, and each
* winding has a series resistance for a Q of 12. The drains see about
* 240 Ohm in parallel with an inductance that tunes out 580 fF, between the
* core's own 622 fF at ss_hot and 535 fF with low capacitors.

.subckt balun_out OUTP OUTN VPA RFOUT RET VSS
.param freq=2.45g q=12 kcouple=0.8 khalf=0.9
.param lpri=3.536n                                 $ tunes out 850 fF across the drains, with lsec and cs
.param lsec=2.036n                                 $ 240 Ohm across the drains with cret in the return, 120 Ohm without
.param ctune=0.716p cblk=10p
.param lhalf={lpri / (2 * (1 + khalf))} khs={kcouple * sqrt(lpri / lhalf) / 2}

* ------------------------------------------------------------------------------
* Windings
* ------------------------------------------------------------------------------
lpa    OUTP  pa    {lhalf}
rpa    pa    VPA   {2 * 3.14159265 * freq * lpri / (2 * q)}
lpb    VPA   pb    {lhalf}
rpb    pb    OUTN  {2 * 3.14159265 * freq * lpri / (2 * q)}
ls     top   sa    {lsec}
rs     sa    RET   {2 * 3.14159265 * freq * lsec / q}

kab    lpa lpb  {khalf}
kas    lpa ls   {khs}
kbs    lpb ls   {khs}

* ------------------------------------------------------------------------------
* Tuning
* ------------------------------------------------------------------------------
cblk   top   RFOUT {cblk}                           $ DC block, the secondary sits at VDD in standard mode
cs     RFOUT VSS   {ctune}
.ends balun_out
