frozen-code cell current at the four rail extremes
* ------------------------------------------------------------------------------
* line.sp    cell current with a held code, rails stepped to their extremes
* ------------------------------------------------------------------------------
.include ../spice/wigeon_analog.spice
.include ../spice/balun_in.spice
.include ../spice/balun_out.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14
.param vdd_low=1.62 vdd_high=1.98 vpa_low=3.0 vpa_high=3.6
.param t_ramp=2u t_first=14u t_step=1u t_hold=7u t_avg=2u
.param t1={t_first} t2={t_first + t_hold} t3={t_first + 2 * t_hold} t4={t_first + 3 * t_hold}
.param t_end={t_first + 4 * t_hold}
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t_end={t_end} t_avg={t_avg}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
* The tester's supplies, then VDD and VPA low, VDD low with VPA high, VDD
* high with VPA low and both high, each held for t_hold.
vvpa   vpa_src 0 pwl(0 0 {t_ramp} {vpa} {t1} {vpa} {t1+t_step} {vpa_low} {t2} {vpa_low} {t2+t_step} {vpa_high}
+ {t3} {vpa_high} {t3+t_step} {vpa_low} {t4} {vpa_low} {t4+t_step} {vpa_high})
rvpa   vpa_src vpa 0.2
vvdd   vdd_src 0 pwl(0 0 {t_ramp} {vdd} {t1} {vdd} {t1+t_step} {vdd_low} {t3} {vdd_low} {t3+t_step} {vdd_high})
rvdd   vdd_src vdd 0.5

* The code pins follow VDD, as the trim logic's drivers do.
ed4    d4 0 vdd 0 {bit(code,16)}
ed3    d3 0 vdd 0 {bit(code,8)}
ed2    d2 0 vdd 0 {bit(code,4)}
ed1    d1 0 vdd 0 {bit(code,2)}
ed0    d0 0 vdd 0 {bit(code,1)}
ehp    hp_en 0 vdd 0 {hp}
ven    en 0 0
ritrim itrim 0 100meg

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
.save i(vcell)
.tran 20n {t_end}

.control
run
let to = t1
let from = to - t_avg
meas tran i_tester avg i(vcell) from=$&from to=$&to
let to = t2
let from = to - t_avg
meas tran i_low_low avg i(vcell) from=$&from to=$&to
let to = t3
let from = to - t_avg
meas tran i_low_high avg i(vcell) from=$&from to=$&to
let to = t4
let from = to - t_avg
meas tran i_high_low avg i(vcell) from=$&from to=$&to
let to = t_end
let from = to - t_avg
meas tran i_high_high avg i(vcell) from=$&from to=$&to

let iq_tester_ma = 1000 * i_tester
let line_low_low_pct = 100 * (i_low_low / i_tester - 1)
let line_low_high_pct = 100 * (i_low_high / i_tester - 1)
let line_high_low_pct = 100 * (i_high_low / i_tester - 1)
let line_high_high_pct = 100 * (i_high_high / i_tester - 1)
print iq_tester_ma line_low_low_pct line_low_high_pct line_high_low_pct line_high_high_pct
.endc
.end
