power-up, fuse code, reset and rated drive
* ------------------------------------------------------------------------------
* system.sp    whole amplifier from power-up to rated output
* ------------------------------------------------------------------------------
.include ../spice/wigeon_pa.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14 pin_dbm=2 freq=2.45g
.param t_ramp=2u t_reset=4u t_pulse=14u t_rf=20u t_end={t_rf+20n}
.param vrf={sqrt(8 * 50 * 1m * pwr(10, pin_dbm / 10))}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* supplies, VPA first
vvpa  vpa_src 0 pwl(0 0 {t_ramp} {vpa})
rvpa  vpa_src vpa 0.2
vvdd  vdd_src 0 pwl(0 0 {t_ramp/2} 0 {t_ramp*1.5} {vdd})
rvdd  vdd_src vdd 0.5

* SoC pins: fuse code with VDD, reset at power-up and again after the bias settles
vrst  rst_src 0 pwl(0 0 {t_ramp*1.5} {vdd} {t_reset-1u} {vdd} {t_reset-1u+1n} 0 {t_reset} 0 {t_reset+1n} {vdd} {t_pulse} {vdd} {t_pulse+1n} 0 {t_pulse+1u} 0 {t_pulse+1u+1n} {vdd})
rrst  rst_src rst_n 50
vten  trim_en 0 0
vhp   hp_src 0 pwl(0 0 {t_ramp} {vdd*hp})
rhp   hp_src hp_en 50
vclk  clk 0 0
vci4  ci4_src 0 pwl(0 0 {t_ramp*1.5} {vdd*bit(code,16)})
vci3  ci3_src 0 pwl(0 0 {t_ramp*1.5} {vdd*bit(code,8)})
vci2  ci2_src 0 pwl(0 0 {t_ramp*1.5} {vdd*bit(code,4)})
vci1  ci1_src 0 pwl(0 0 {t_ramp*1.5} {vdd*bit(code,2)})
vci0  ci0_src 0 pwl(0 0 {t_ramp*1.5} {vdd*bit(code,1)})
rci4  ci4_src code_in4 50
rci3  ci3_src code_in3 50
rci2  ci2_src code_in2 50
rci1  ci1_src code_in1 50
rci0  ci0_src code_in0 50
ritrim itrim_pin 0 100meg

* rated drive from 50 Ohm, 50 Ohm load
vrf   rf_src 0 sin(0 {vrf} {freq} {t_rf} 0 0)
rsrc  rf_src rfin 50
rload rfout 0 50

xpa rfin rfout vpa vdd 0 itrim_pin clk rst_n trim_en hp_en
+ code_in4 code_in3 code_in2 code_in1 code_in0 code4 code3 code2 code1 code0 done sat wigeon_pa

* The power-up and the search run with gear integration, see the design notes.
* reltol=1e-4 holds the output within 0.003 dB of a run at 1e-5, where the
* default read 0.011 dB low. The burst's steps are set by truncation error,
* and a 0.2 ns limit moved the output by less than 0.0001 dB.
.option num_threads=1 method=gear reltol=1e-4

.save v(rfout) i(v.xpa.vcell)
.tran 0.1n {t_end} 0 2n

.control
run
meas tran iq_a avg i(v.xpa.vcell) from=10u to=13u
meas tran iq_reset_a avg i(v.xpa.vcell) from=17u to=19.5u
let iq_ma = 1000 * iq_a
let iq_after_reset_ma = 1000 * iq_reset_a
print iq_ma iq_after_reset_ma
wrdata system_rfout.dat v(rfout)
.endc
.end
