mode change of the second segment, then the rated drive
* ------------------------------------------------------------------------------
* mode.sp    cell current through HP_EN edges, then output power
* ------------------------------------------------------------------------------
.include ../spice/wigeon_analog.spice
.include ../spice/balun_in.spice
.include ../spice/balun_out.spice

.param vdd=1.8 vpa=3.3 code=14 pin_dbm=2 freq=2.45g
.param t_ramp=2u t_up=12u t_down=20u t_rf=28u t_end={t_rf + 40 / freq}
.param vrf={sqrt(8 * 50 * 1m * pwr(10, pin_dbm / 10))}
.csparam t_up={t_up} t_down={t_down} t_rf={t_rf} t_end={t_end} period={1 / freq}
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
ven    en 0 0
ritrim itrim 0 100meg

* HP_EN up and down with the drive off, 1 ns edges through 50 Ohm
vhp    hp_src 0 pwl(0 0 {t_up} 0 {t_up+1n} {vdd} {t_down} {vdd} {t_down+1n} 0)
rhp    hp_src hp_en 50

* ------------------------------------------------------------------------------
* Amplifier with its baluns
* ------------------------------------------------------------------------------
vrf    rf_src 0 sin(0 {vrf} {freq} {t_rf} 0 0)
rsrc   rf_src rfin 50
rload  rfout 0 50
xbin   rfin inp inn 0                                     balun_in

xanalog inp inn outp outn vpa vdd 0 itrim en d4 d3 d2 d1 d0 cmp hp_en wigeon_analog

vcell  vpa vpa_cell 0
xbout  outp outn vpa_cell rfout ret 0                     balun_out
xosw   hp_en ret vpa vdd 0                                out_sw

* ------------------------------------------------------------------------------
* Accuracy
* ------------------------------------------------------------------------------
* The step is held to 2 ns, which resolves a current peak of tens of ns when
* the second segment's gates join VB. The drive runs at the tighter reltol
* of the sweep, and the truncation error sets its step.
.option method=gear num_threads=1
.save i(vcell) v(rfout) v(xanalog.vcas)
.tran 2n {t_end}

.control
stop when time = $&t_rf
run
option reltol=1e-4
resume

* final current of each mode, just before the next edge or the drive
let icell_a = i(vcell)
let high_from = t_down - 1u
let low_from = t_rf - 1u
meas tran icell_high avg icell_a from=$&high_from to=$&t_down
meas tran icell_low avg icell_a from=$&low_from to=$&t_rf
let up_final = icell_high
let down_final = icell_low

* last exit from the 2 % band after each edge
let up_error = abs(icell_a / up_final - 1)
let down_error = abs(icell_a / down_final - 1)
let t_up_exit = -1
let t_down_exit = -1
meas tran t_up_exit when up_error=0.02 cross=last from=$&t_up to=$&t_down
meas tran t_down_exit when down_error=0.02 cross=last from=$&t_down to=$&t_rf

* VCAS steps between its two taps, settled to 2 % of the step
let std_from = t_up - 1u
meas tran vcas_std avg v(xanalog.vcas) from=$&std_from to=$&t_up
meas tran vcas_hp avg v(xanalog.vcas) from=$&high_from to=$&t_down
meas tran vcas_back avg v(xanalog.vcas) from=$&low_from to=$&t_rf
let vcas_step = vcas_std - vcas_hp
let vcas_up_error = abs((v(xanalog.vcas) - vcas_hp) / vcas_step)
let vcas_down_error = abs((v(xanalog.vcas) - vcas_back) / vcas_step)
let t_vcas_up = -1
let t_vcas_down = -1
meas tran t_vcas_up when vcas_up_error=0.02 cross=last from=$&t_up to=$&t_down
meas tran t_vcas_down when vcas_down_error=0.02 cross=last from=$&t_down to=$&t_rf

* peak cell current through both changes
let icell_peak = -1
meas tran icell_peak max icell_a from=$&t_up to=$&t_rf

* output power over the last 20 periods of the drive
let rf_from = t_end - 20 * period
let vout_rms = -1
meas tran vout_rms rms v(rfout) from=$&rf_from to=$&t_end

let measured = 0
if t_up_exit > 0 and t_down_exit > 0 and icell_peak > 0 and vout_rms > 0
  if t_vcas_up > 0 and t_vcas_down > 0 and vcas_step > 0
    let measured = 1
  end
end
if measured > 0
  let settle_up_us = 1e6 * (t_up_exit - t_up)
  let settle_down_us = 1e6 * (t_down_exit - t_down)
  let vcas_settle_up_us = 1e6 * (t_vcas_up - t_up)
  let vcas_settle_down_us = 1e6 * (t_vcas_down - t_down)
  let vcas_step_v = vcas_step
  let vcas_std_v = vcas_std
  let vcas_hp_v = vcas_hp
  print vcas_settle_up_us vcas_settle_down_us vcas_step_v vcas_std_v vcas_hp_v
  let settle_us = max(max(settle_up_us, settle_down_us), max(vcas_settle_up_us, vcas_settle_down_us))
  let icell_hp_ma = 1000 * up_final
  let icell_std_ma = 1000 * down_final
  let icell_peak_ma = 1000 * icell_peak
  let pout_dbm = 10 * log10(vout_rms^2 / 50 / 1m)
  print settle_up_us settle_down_us settle_us icell_hp_ma icell_std_ma icell_peak_ma pout_dbm
else
  echo "mode: a measure failed"
  quit 1
end
.endc
.end
