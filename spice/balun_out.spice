* ------------------------------------------------------------------------------
* balun_out.spice    output balun, lumped coupled-inductor model
* ------------------------------------------------------------------------------
* The primary tunes out at 2.45 GHz the drains' own capacitance, their
* extracted wiring and the 0.25 pF that out_damp puts across them, and the
* turns ratio was set for output power at ss_hot on the extracted cell. Each
* winding has a series resistance for a Q of 12. The primary is two coupled
* halves about the centre tap on VPA.

.subckt balun_out OUTP OUTN VPA RFOUT VSS
.param freq=2.45g q=12 lpri=3.8n lsec=0.69n kcouple=0.8 khalf=0.9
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
cs     RFOUT VSS   3.72p
.ends balun_out
