drawn power cell at its trimmed replica current
* ------------------------------------------------------------------------------
* core.sp    idle current of pa_core with the replica fed its nominal current
* ------------------------------------------------------------------------------
.include ../spice/rep_buf.spice
.include ../spice/cas_div.spice
.include ../spice/pa_wells.spice
.include ../spice/balun_in.spice
.include ../spice/balun_out.spice

.param vdd=1.8 vpa=3.3 ix=180u
.param t_ramp=2u t_end=30u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvpa   vpa_src 0 pwl(0 0 {t_ramp} {vpa})
rvpa   vpa_src vpa 0.2
vvdd   vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rvdd   vdd_src vdd 0.5

* DAC output at the nominal code, ramped with the rails
ixdac  vpa x pwl(0 0 {t_ramp} {ix})

* ------------------------------------------------------------------------------
* Cell with its bias, wells and baluns
* ------------------------------------------------------------------------------
vrf    rf_src 0 0
rsrc   rf_src rfin 50
xbin   rfin inp inn 0                                     balun_in

xcore  inp inn inp2 inn2 outp outn vb vcas vcas2 x vpa 0 bp bn br dp dn bp2 bn2 dp2 dn2
+      pa_core
xwells bp bn br bp2 bn2 vpa x 0                           pa_wells
xbuf   x vb vpa vdd 0                                     rep_buf
xdiv   vpa 0 vcas voff hp                                 cas_div

* Second segment, held off for the first power-up (gates on VSS, cascode gates
* on VOFF) and joined to the first for the second, with the divider on its
* high-power tap. The control block swaps the values.
rinp2_on   inp2  inp   1t
rinp2_off  inp2  0     1m
rinn2_on   inn2  inn   1t
rinn2_off  inn2  0     1m
rcas2_on   vcas2 vcas  1t
rcas2_off  vcas2 voff  1m
rhp_on     hp    vdd   1t
rhp_off    hp    0     1m

* The cell draws its current through the centre tap, read by this probe. The
* balun's secondary returns to VSS, as through the closed load switch; the
* secondary carries no DC, so the idle current does not depend on it.
vcell  vpa vpa_cell 0
xbout  outp outn vpa_cell rfout 0 0                       balun_out
rload  rfout 0 50

* The power-up runs with gear integration, as in the amplifier's benches.
.option num_threads=1 method=gear

.save i(vcell) v(x) v(vb) v(bp) v(bn) v(br) v(bp2) v(bn2)
.tran 50n {t_end}

.control
* first segment alone
run
meas tran iq_a avg i(vcell) from=24u to=28u
meas tran vx find v(x) at=28u
meas tran vbr find v(br) at=28u
meas tran vbp find v(bp) at=28u
meas tran vbn find v(bn) at=28u
let iq_ma = 1000 * iq_a
let body_offset_mv = 1000 * (vbr - (vbp + vbn) / 2)
print iq_ma vx body_offset_mv
set iq_first = "$&iq_a"

* both segments, the second taken as the rise over the first
alter rinp2_on = 1m
alter rinp2_off = 1t
alter rinn2_on = 1m
alter rinn2_off = 1t
alter rcas2_on = 1m
alter rcas2_off = 1t
alter rhp_on = 1m
alter rhp_off = 1t
run
meas tran iq_both_a avg i(vcell) from=24u to=28u
meas tran vx_both find v(x) at=28u
meas tran vbr_both find v(br) at=28u
meas tran vbp2 find v(bp2) at=28u
meas tran vbn2 find v(bn2) at=28u
let iq2_ma = 1000 * (iq_both_a - $iq_first)
let body_offset2_mv = 1000 * (vbr_both - (vbp2 + vbn2) / 2)
print iq2_ma vx_both body_offset2_mv
.endc
.end
