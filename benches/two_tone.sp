two tones 20 MHz apart at the trimmed code
* ------------------------------------------------------------------------------
* two_tone.sp    power-up, then two equal tones around 2.45 GHz
* ------------------------------------------------------------------------------
.include ../spice/wigeon_pa.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14 freq=2.45g spacing=20meg tone_dbm=-14
.param t_ramp=2u t_reset=4u t_rf=20u t_settle=30n envelopes=2
.param t_stop={t_rf + t_settle + envelopes / spacing}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
.func peak(drive) {sqrt(8 * 50 * 1m * pwr(10, drive / 10))}

* ------------------------------------------------------------------------------
* Supplies and SoC pins
* ------------------------------------------------------------------------------
vvpa  vpa_src 0 pwl(0 0 {t_ramp} {vpa})
rvpa  vpa_src vpa 0.2
vvdd  vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rvdd  vdd_src vdd 0.5

vrst  rst_src 0 pwl(0 0 {t_ramp} {vdd} {t_reset-1u} {vdd} {t_reset-1u+1n} 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst  rst_src rst_n 50
vten  trim_en 0 0
vhp   hp_src 0 pwl(0 0 {t_ramp} {vdd*hp})
rhp   hp_src hp_en 50
vclk  clk 0 0
vci4  ci4_src 0 pwl(0 0 {t_ramp} {vdd*bit(code,16)})
vci3  ci3_src 0 pwl(0 0 {t_ramp} {vdd*bit(code,8)})
vci2  ci2_src 0 pwl(0 0 {t_ramp} {vdd*bit(code,4)})
vci1  ci1_src 0 pwl(0 0 {t_ramp} {vdd*bit(code,2)})
vci0  ci0_src 0 pwl(0 0 {t_ramp} {vdd*bit(code,1)})
rci4  ci4_src code_in4 50
rci3  ci3_src code_in3 50
rci2  ci2_src code_in2 50
rci1  ci1_src code_in1 50
rci0  ci0_src code_in0 50
ritrim itrim_pin 0 100meg

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------
* Both tones start at t_rf in sine phase, so the drive starts from zero.
* Each has tone_dbm of available power from the 50 Ohm source.
vlow  tone_low 0        sin(0 {peak(tone_dbm)} {freq - spacing / 2} {t_rf} 0 0)
vhigh rf_src   tone_low sin(0 {peak(tone_dbm)} {freq + spacing / 2} {t_rf} 0 0)
rsrc  rf_src rfin 50
rload rfout 0 50

xpa rfin rfout vpa vdd 0 itrim_pin clk rst_n trim_en hp_en
+ code_in4 code_in3 code_in2 code_in1 code_in0 code4 code3 code2 code1 code0 done sat wigeon_pa

* ------------------------------------------------------------------------------
* Accuracy
* ------------------------------------------------------------------------------
* As in the drive sweep: default tolerances for the power-up, then reltol
* 1e-4 and a step limit of 1/200 of the carrier period from just before the
* tones.
.param rf_reltol=1e-4 rf_step={1 / (200 * freq)}
.csparam rf_reltol={rf_reltol} rf_start={t_rf - 10n}

.option method=gear num_threads=1
.save v(rf_src) v(rfin) v(rfout) v(vpa) i(vvpa) v(xpa.xmacro.xanalog.bp) v(xpa.xmacro.xanalog.bn)
+ v(xpa.xmacro.xanalog.vb)
.tran {rf_step} {t_stop} {t_rf-2u}

.control
set wr_singlescale
set nostepsizelimit
stop when time = $&rf_start
run
delete all
unset nostepsizelimit
option reltol=$&rf_reltol
resume
wrdata two_tone.dat v(rf_src) v(rfin) v(rfout) v(vpa) i(vvpa) v(xpa.xmacro.xanalog.bp) v(xpa.xmacro.xanalog.bn)
+ v(xpa.xmacro.xanalog.vb)
.endc
.end
