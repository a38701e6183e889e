drain neutralisation against the core's coupling
* ------------------------------------------------------------------------------
* out_damp.sp    neutralisation capacitance of out_damp at 1 GHz
* ------------------------------------------------------------------------------
.include ../../spice/out_damp.spice

.param vdd=1.8 vpa=3.3

* The common-gate drain-source coupling from OUTP to dp in the extracted
* pa_core (Cw150 of its merged netlist, note on the power cell's layout,
* section 4). The cell is not simulated here, so it stands as a constant.
.csparam c_core_ff=89.89

* OUTP driven at the rail, every other port held by a probe
vout   outp_src 0 dc {vpa} ac 1
voutp  outp_src outp 0
voutn  outn 0 dc {vpa}
vdp    dp 0 dc {vdd}
vdn    dn 0 dc {vdd}
vdp2   dp2 0 dc {vdd}
vdn2   dn2 0 dc {vdd}
xdut   outp outn dp dn dp2 dn2 0 out_damp

.ac lin 1 1g 1g

.control
run
let w = 2 * pi * 1e9
let cn_ff = 1e15 * imag(i(vdn)) / w
let cn2_ff = 1e15 * imag(i(vdn2)) / w
let cown_ff = 1e15 * imag(i(vdp)) / w
let ratio = cn_ff / c_core_ff
print cn_ff cn2_ff cown_ff ratio
.endc
.end
