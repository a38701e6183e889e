gate common-mode damping resistance
* ------------------------------------------------------------------------------
* in_damp.sp    common-mode resistance of in_damp at 1.1 GHz
* ------------------------------------------------------------------------------
.include ../../spice/in_damp.spice

.param vdd=1.8 vpa=3.3

* both gates driven together, so the capacitors carry the common mode alone
vcm    cm 0 dc 0 ac 1
vinp   cm inp 0
vinn   cm inn 0
xdut   inp inn 0 in_damp

.ac lin 1 1.1g 1.1g

.control
run
let zcm = v(cm) / (-i(vcm))
let rcm_ohm = real(zcm)
let ccm_pf = -1e12 / (2 * pi * 1.1e9 * imag(zcm))
print rcm_ohm ccm_pf
.endc
.end
