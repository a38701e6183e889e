comparator flip with the trimmed code held
* ------------------------------------------------------------------------------
* flip.sp    tester current at which the comparator flips, code held
* ------------------------------------------------------------------------------
.include ../spice/wigeon_analog.spice
.include ../spice/balun_in.spice
.include ../spice/balun_out.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14 itrim=90u span=0.15
.param t_ramp=2u t_en=12u t_settle=2u t_sweep=27u
.param t_start={t_en + t_settle} t_top={t_en + t_settle + t_sweep} t_end={t_en + t_settle + 2 * t_sweep}
.param i_low={itrim * (1 - span)} i_high={itrim * (1 + span)}
.csparam t_en={t_en} t_start={t_start} t_top={t_top} t_sweep={t_sweep} t_end={t_end}
.csparam i_low={i_low} i_high={i_high} vdd={vdd}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vvpa   vpa_src 0 pwl(0 0 {t_ramp} {vpa})
rvpa   vpa_src vpa 0.2
vvdd   vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rvdd   vdd_src vdd 0.5

vd4    d4 0 pwl(0 0 {t_ramp} {vdd*bit(code,16)})
vd3    d3 0 pwl(0 0 {t_ramp} {vdd*bit(code,8)})
vd2    d2 0 pwl(0 0 {t_ramp} {vdd*bit(code,4)})
vd1    d1 0 pwl(0 0 {t_ramp} {vdd*bit(code,2)})
vd0    d0 0 pwl(0 0 {t_ramp} {vdd*bit(code,1)})
vhp    hp_en 0 pwl(0 0 {t_ramp} {vdd*hp})

* Trim mode with the code held, and the tester current swept up through the
* flip and back down. The mean of the two crossings takes out most of the
* comparator's delay.
ven    en 0 pwl(0 0 {t_en} 0 {t_en+100n} {vdd})
iitrim 0 itrim pwl(0 0 {t_en} 0 {t_en+100n} {i_low} {t_start} {i_low} {t_top} {i_high} {t_end} {i_low})

* ------------------------------------------------------------------------------
* Amplifier with its baluns
* ------------------------------------------------------------------------------
vrf    rf_src 0 0
rsrc   rf_src rfin 50
rload  rfout 0 50
xbin   rfin inp inn 0                                     balun_in
xanalog inp inn outp outn vpa vdd 0 itrim en d4 d3 d2 d1 d0 cmp hp_en wigeon_analog
vcell  vpa vpa_cell 0
xbout  outp outn vpa_cell rfout ret 0                     balun_out
xosw   hp_en ret vpa vdd 0                                out_sw

.option method=gear num_threads=1
.save i(vcell) v(cmp) v(itrim) v(xanalog.x) v(xanalog.icopy) v(xanalog.xcmp.sense) v(xanalog.xdac.pd)
.tran 20n {t_end}

.control
run

* cell current with the code held
let from = t_en - 3u
let to = t_en - 0.5u
meas tran iq_a avg i(vcell) from=$&from to=$&to
let iq_ma = 1000 * iq_a
print iq_ma

* tester current at each crossing
let half = vdd / 2
meas tran t_rise when v(cmp)=$&half rise=1 from=$&t_start to=$&t_top
meas tran t_fall when v(cmp)=$&half fall=1 from=$&t_top to=$&t_end
let i_rise = i_low + (t_rise - t_start) / t_sweep * (i_high - i_low)
let i_fall = i_high - (t_fall - t_top) / t_sweep * (i_high - i_low)
let flip_ua = 1e6 * (i_rise + i_fall) / 2
let flip_rise_ua = 1e6 * i_rise
let flip_fall_ua = 1e6 * i_fall
print flip_ua flip_rise_ua flip_fall_ua

* node voltages at the rising crossing
meas tran vx_flip find v(xanalog.x) at=t_rise
meas tran vpd_flip find v(xanalog.xdac.pd) at=t_rise
meas tran vicopy_flip find v(xanalog.icopy) at=t_rise
meas tran vsense_flip find v(xanalog.xcmp.sense) at=t_rise
meas tran vitrim_flip find v(itrim) at=t_rise
print vx_flip vpd_flip vicopy_flip vsense_flip vitrim_flip
.endc
.end
