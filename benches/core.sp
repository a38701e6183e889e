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

xcore  inp inn outp outn vb vcas x vpa 0 bp bn br dp dn   pa_core
xwells bp bn br vpa x 0                                   pa_wells
xbuf   x vb vpa vdd 0                                     rep_buf
xdiv   vpa 0 vcas                                         cas_div

* The cell draws its current through the centre tap, read by this probe.
vcell  vpa vpa_cell 0
xbout  outp outn vpa_cell rfout 0                         balun_out
rload  rfout 0 50

* The power-up runs with gear integration, as in the amplifier's benches.
.option num_threads=1 method=gear

.save i(vcell) v(x) v(vb) v(bp) v(bn) v(br)
.tran 50n {t_end}

.control
run
meas tran iq_a avg i(vcell) from=24u to=28u
meas tran vx find v(x) at=28u
meas tran vbr find v(br) at=28u
meas tran vbp find v(bp) at=28u
meas tran vbn find v(bn) at=28u
let iq_ma = 1000 * iq_a
let body_offset_mv = 1000 * (vbr - (vbp + vbn) / 2)
print iq_ma vx body_offset_mv
.endc
.end
