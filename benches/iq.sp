quiescent current with a code on CODE_IN
* ------------------------------------------------------------------------------
* iq.sp    power-cell current before and after the trimmed code is loaded
* ------------------------------------------------------------------------------
.include ../spice/wigeon_pa.spice

.param vdd=1.8 vpa=3.3 code=14 code_pre=14
.param t_ramp=2u t_reset=4u t_load=24u t_end=34u t_avg=4u t_guard=0.5u t_high=6u
.csparam t_load={t_load} t_end={t_end} t_avg={t_avg} t_stop={t_end + t_high}
.csparam t_quiet={t_reset + t_guard} t_busy={t_load - t_guard} t_settled={t_load + t_guard}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* supplies
vvpa  vpa_src 0 pwl(0 0 {t_ramp} {vpa})
rvpa  vpa_src vpa 0.2
vvdd  vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rvdd  vdd_src vdd 0.5

* SoC pins: reset and the fuse code released once the rails are up, a reset
* pulse, and the trimmed code at t_load. Pins that ramped with VDD crossed
* the logic threshold slowly, and a step rejected there stopped Icarus with a
* time reversal.
vrst  rst_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd} {t_reset-1u} {vdd} {t_reset-1u+1n} 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst  rst_src rst_n 50
vten  trim_en 0 0
* HP_EN rises once the standard mode is measured, for the high-power current
* that the same trimmed code gives.
vhp   hp_src 0 pwl(0 0 {t_end} 0 {t_end+1n} {vdd})
rhp   hp_src hp_en 50
vclk  clk 0 0
vci4  ci4_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd*bit(code_pre,16)} {t_load} {vdd*bit(code_pre,16)} {t_load+1n} {vdd*bit(code,16)})
vci3  ci3_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd*bit(code_pre,8)}  {t_load} {vdd*bit(code_pre,8)}  {t_load+1n} {vdd*bit(code,8)})
vci2  ci2_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd*bit(code_pre,4)}  {t_load} {vdd*bit(code_pre,4)}  {t_load+1n} {vdd*bit(code,4)})
vci1  ci1_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd*bit(code_pre,2)}  {t_load} {vdd*bit(code_pre,2)}  {t_load+1n} {vdd*bit(code,2)})
vci0  ci0_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd*bit(code_pre,1)}  {t_load} {vdd*bit(code_pre,1)}  {t_load+1n} {vdd*bit(code,1)})
rci4  ci4_src code_in4 50
rci3  ci3_src code_in3 50
rci2  ci2_src code_in2 50
rci1  ci1_src code_in1 50
rci0  ci0_src code_in0 50

* RF ports idle, ITRIM open
vrf   rf_src 0 0
rsrc  rf_src rfin 50
rload rfout 0 50
ritrim itrim_pin 0 100meg

xpa rfin rfout vpa vdd 0 itrim_pin clk rst_n trim_en hp_en
+ code_in4 code_in3 code_in2 code_in1 code_in0 code4 code3 code2 code1 code0 done sat wigeon_pa

* The power-up and the search run with gear integration, see the design notes.
.option num_threads=1 method=gear

.save i(v.xpa.vcell) i(vvpa) i(vvdd) i(v.xpa.xmacro.xanalog.vdnw)
.save v(xpa.xmacro.xanalog.br) v(xpa.xmacro.xanalog.bp) v(xpa.xmacro.xanalog.bn)
* ------------------------------------------------------------------------------
* Step limit
* ------------------------------------------------------------------------------
* The step is held to 10 ns while a logic pin moves: through the ramp and the
* reset, and around the load. A sample still met an Icarus time reversal with
* this limit alone, and releasing the logic pins after the ramp ended it. In
* between no logic input moves, so the step is let grow to (tstop - tstart) /
* 50 there. The stops fall exactly on their times.
.tran 10n {t_end + t_high}

.control
stop when time = $&t_quiet
if t_load < t_end
  stop when time = $&t_busy
  stop when time = $&t_settled
end
run
set nostepsizelimit
if t_load < t_end
  resume
  unset nostepsizelimit
  resume
  set nostepsizelimit
end
resume

* cell current before and after the load
let pre_from = t_load - 1u - t_avg
let pre_to = t_load - 1u
let from = t_end - 1u - t_avg
let to = t_end - 1u
meas tran iq_pre_a avg i(v.xpa.vcell) from=$&pre_from to=$&pre_to
meas tran iq_a avg i(v.xpa.vcell) from=$&from to=$&to
let iq_pre_ma = 1000 * iq_pre_a
let iq_ma = 1000 * iq_a

* replica body against the cell's, and the deep n-well current
meas tran vbr find v(xpa.xmacro.xanalog.br) at=$&to
meas tran vbp find v(xpa.xmacro.xanalog.bp) at=$&to
meas tran vbn find v(xpa.xmacro.xanalog.bn) at=$&to
meas tran idnw_a avg i(v.xpa.xmacro.xanalog.vdnw) from=$&from to=$&to
let body_offset_mv = 1000 * (vbr - (vbp + vbn) / 2)
let idnw_ua = 1e6 * idnw_a
print iq_pre_ma iq_ma body_offset_mv idnw_ua

* high-power mode
if t_stop > t_end
  let hp_from = t_stop - 1u - t_avg / 2
  let hp_to = t_stop - 1u
  meas tran iq_hp_a avg i(v.xpa.vcell) from=$&hp_from to=$&hp_to
  let iq_hp_ma = 1000 * iq_hp_a
  print iq_hp_ma
end
.endc
.end
