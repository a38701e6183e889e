bias and trim current, power cell excluded
* ------------------------------------------------------------------------------
* ibias.sp    bias current of both rails without the power cell
* ------------------------------------------------------------------------------
.include ../spice/wigeon_analog.spice
.include ../spice/balun_in.spice
.include ../spice/balun_out.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14 itrim=90u
.param t_ramp=2u t_trim=20u t_end=40u t_avg=4u
.csparam t_trim={t_trim} t_end={t_end} t_avg={t_avg}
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

* normal mode, then trim mode with the tester current
ven    en 0 pwl(0 0 {t_trim} 0 {t_trim+100n} {vdd})
iitrim 0 itrim pwl(0 0 {t_trim} 0 {t_trim+100n} {itrim})
ritrim itrim 0 100meg

* ------------------------------------------------------------------------------
* Amplifier with its baluns
* ------------------------------------------------------------------------------
* The bias blocks' VPA current is read on the macro's probe vbias, which
* leaves out the cell's drain damping resistors and deep n-wells.
vrf    rf_src 0 0
rsrc   rf_src rfin 50
rload  rfout 0 50
xbin   rfin inp inn 0                                     balun_in
xanalog inp inn outp outn vpa vdd 0 itrim en d4 d3 d2 d1 d0 cmp hp_en wigeon_analog
vcell  vpa vpa_cell 0
xbout  outp outn vpa_cell rfout ret 0                     balun_out
xosw   hp_en ret vpa vdd 0                                out_sw

.option method=gear num_threads=1
.save i(vvpa) i(vvdd) i(vcell) i(v.xanalog.vbias) i(v.xanalog.vdnw)
.tran 20n {t_end}

.control
* Both modes, HP_EN held high from the ramp in the second.
set suffix = ""
foreach hp_mode 0 1
  if $hp_mode = 1
    alterparam hp = 1
    reset
    set suffix = "_hp"
  end

  run

  * averages, normal mode then trim mode
  let t_normal = t_trim - t_avg
  let t_trimmed = t_end - t_avg
  let bias_vpa = i(v.xanalog.vbias)
  let bias_vdd = -i(vvdd)
  let bias_all = bias_vpa + bias_vdd
  let trim_vdd_a = -1
  let trim_vpa_a = -1
  let trim_all_a = -1
  let normal_all_a = -1
  meas tran trim_vdd_a avg bias_vdd from=$&t_trimmed to=$&t_end
  meas tran trim_vpa_a avg bias_vpa from=$&t_trimmed to=$&t_end
  meas tran trim_all_a avg bias_all from=$&t_trimmed to=$&t_end
  meas tran normal_all_a avg bias_all from=$&t_normal to=$&t_trim

  if trim_vdd_a > 0 and trim_vpa_a > 0 and trim_all_a > 0 and normal_all_a > 0
    let i_ma$suffix = 1000 * trim_all_a
    let i_vdd_ma$suffix = 1000 * trim_vdd_a
    let i_vpa_bias_ma$suffix = 1000 * trim_vpa_a
    let i_normal_ma$suffix = 1000 * normal_all_a
    print i_ma$suffix i_vdd_ma$suffix i_vpa_bias_ma$suffix i_normal_ma$suffix
  else
    echo "ibias: a current average failed"
    quit 1
  end
end
.endc
.end
