second segment's input switches, series resistance and off isolation
* ------------------------------------------------------------------------------
* seg_sw.sp    INP to INP2 closed and open
* ------------------------------------------------------------------------------
.include ../../spice/seg_sw.spice

.param vdd=1.8 vpa=3.3 vgate=0.6 freq=2.45g
.csparam hp_on={vdd}
.csparam freq={freq}

vvpa   vpa 0 {vpa}
vvdd   vdd 0 {vdd}
vvcas  vcas 0 {0.7 * vpa}
vvoff  voff 0 {0.45 * vpa}
vhp    hp_en 0 {vdd}

* the inputs at about VB, the CS gates' bias
vinp   inp 0 dc {vgate} ac 1
vinn   inn 0 dc {vgate}
iinp2  0 inp2 dc 0
xsw    hp_en inp inn inp2 inn2 vcas voff vcas2 vpa vdd 0 hp seg_sw

.option num_threads=1

.control
* high-power mode, 1 mA through the series switch
alter iinp2 dc = 1m
op
let r_ser = (v(inp2) - v(inp)) / 1m
echo "r_ser_ohm = $&r_ser"

* standard mode, INP2 held by the shunt
alter iinp2 dc = 0
alter vhp dc = 0
ac lin 1 $&freq $&freq
let iso = real(db(v(inp2)))
echo "iso_db = $&iso"
.endc
.end
