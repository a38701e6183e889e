load switch of the output balun, closed resistance and open capacitance
* ------------------------------------------------------------------------------
* out_sw.sp    RET's resistance closed and its capacitance open
* ------------------------------------------------------------------------------
.include ../../spice/out_sw.spice

.param vdd=1.8 vpa=3.3 freq=2.45g
.csparam hp_on={vdd}
.csparam freq={freq}

vvpa  vpa 0 {vpa}
vvdd  vdd 0 {vdd}
vhp   hp_en 0 {vdd}
iret  0 ret dc 0 ac 1
xsw   hp_en ret vpa vdd 0 out_sw

.option num_threads=1

.control
* closed, 1 mA into RET
alter iret dc = 1m
op
let r_on = v(ret) / 1m
echo "r_on_ohm = $&r_on"

* open, RET at its bias from VDD
alter iret dc = 0
alter vhp dc = 0
ac lin 1 $&freq $&freq
let c_ret_pf = real(imag(1 / v(ret)) / (2 * pi * real(frequency))) * 1e12
echo "c_ret_pf = $&c_ret_pf"
.endc
.end
