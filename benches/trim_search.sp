trim search at the tester's conditions
* ------------------------------------------------------------------------------
* trim_search.sp    power-up, reset and trim with the tester current
* ------------------------------------------------------------------------------
.include ../spice/wigeon_pa.spice

.param vdd=1.8 vpa=3.3 hp=0 itrim=90u

* TRIM_EN rises once the bias has settled, which takes about 9 us from the
* start of the ramp at ss and ff.
.param t_ramp=2u t_reset=4u t_trim=12u period=1u t_read={t_trim + 8.5 * period}
.csparam t_sample={t_trim + 8 * period}

* tester supplies
vvpa  vpa_src 0 pwl(0 0 {t_ramp} {vpa})
rvpa  vpa_src vpa 0.2
vvdd  vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rvdd  vdd_src vdd 0.5

* tester pins, 1 ns edges through 50 Ohm, reset held until the rails are up
vrst  rst_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd} {t_reset-1u} {vdd} {t_reset-1u+1n} 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst  rst_src rst_n 50
vten  ten_src 0 pwl(0 0 {t_trim} 0 {t_trim+1n} {vdd})
rten  ten_src trim_en 50
vhp   hp_src 0 pwl(0 0 {t_ramp} {vdd*hp})
rhp   hp_src hp_en 50
vclk  clk_src 0 pulse(0 {vdd} {t_trim+period/2} 1n 1n {period/2-1n} {period})
rclk  clk_src clk 50
itrim 0 itrim_pin dc {itrim}
rci4  code_in4 0 100k
rci3  code_in3 0 100k
rci2  code_in2 0 100k
rci1  code_in1 0 100k
rci0  code_in0 0 100k

* RF ports idle
vrf   rf_src 0 0
rsrc  rf_src rfin 50
rload rfout 0 50

xpa rfin rfout vpa vdd 0 itrim_pin clk rst_n trim_en hp_en
+ code_in4 code_in3 code_in2 code_in1 code_in0 code4 code3 code2 code1 code0 done sat wigeon_pa

* tester inputs
cc4 code4 0 5p
cc3 code3 0 5p
cc2 code2 0 5p
cc1 code1 0 5p
cc0 code0 0 5p
cdn done  0 5p
cst sat   0 5p

* The power-up and the search run with gear integration, see the design notes.
.option num_threads=1 method=gear

.save v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(sat) v(vdd)
* The step is held to 10 ns. A sample still met an Icarus time reversal with
* this limit alone, and releasing the logic pins after the ramp ended it.
.tran 20n {t_read} 0 10n

.control
run
meas tran b4 find v(code4) at=$&t_sample
meas tran b3 find v(code3) at=$&t_sample
meas tran b2 find v(code2) at=$&t_sample
meas tran b1 find v(code1) at=$&t_sample
meas tran b0 find v(code0) at=$&t_sample
meas tran vdone find v(done) at=$&t_sample
meas tran vsat find v(sat) at=$&t_sample
meas tran vdd_end find v(vdd) at=$&t_sample
let half = vdd_end / 2
let code = 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let done = vdone gt half
let sat = vsat gt half
print code done sat
.endc
.end
