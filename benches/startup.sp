bias start-up in both rail orders
* ------------------------------------------------------------------------------
* startup.sp    bias settling and surge for both rail orders
* ------------------------------------------------------------------------------
.include ../spice/wigeon_analog.spice
.include ../spice/balun_in.spice
.include ../spice/balun_out.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14
.param t_ramp=2u t_first=0.5u t_second=5u t_end=40u t_avg=2u
.param t_vpa={t_first} t_vdd={t_second}
.csparam t_ramp={t_ramp} t_first={t_first} t_second={t_second} t_end={t_end} t_avg={t_avg}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vvpa   vpa_src 0 pwl(0 0 {t_vpa} 0 {t_vpa+t_ramp} {vpa})
rvpa   vpa_src vpa 0.2
vvdd   vdd_src 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd})
rvdd   vdd_src vdd 0.5

* code pins follow VDD, normal mode, ITRIM open
vd4    d4 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd*bit(code,16)})
vd3    d3 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd*bit(code,8)})
vd2    d2 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd*bit(code,4)})
vd1    d1 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd*bit(code,2)})
vd0    d0 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd*bit(code,1)})
vhp    hp_en 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd*hp})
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
.save v(xanalog.vb) v(xanalog.x) i(v.xanalog.viref) i(vcell) i(vvpa)
.tran 20n {t_end}

.control
let t_settled = t_second + t_ramp
let t_final = t_end - t_avg
* Both modes, HP_EN following VDD in the second.
set suffix = ""
foreach hp_mode 0 1
  if $hp_mode = 1
    alterparam hp = 1
    set suffix = "_hp"
  end

  set pass = 0
  foreach order vpa_first vdd_first
    if $pass = 1
      alterparam t_vpa = $&t_second
      alterparam t_vdd = $&t_first
    else
      alterparam t_vpa = $&t_first
      alterparam t_vdd = $&t_second
    end
    reset
    set pass = 1
    run

    * final values
    let iref_a = i(v.xanalog.viref)
    let icell_a = i(vcell)
    let ivpa_a = -i(vvpa)
    let iref_final = -1
    let icell_final = -1
    let vb_final = -1
    meas tran iref_final avg iref_a from=$&t_final to=$&t_end
    meas tran icell_final avg icell_a from=$&t_final to=$&t_end
    meas tran vb_final avg v(xanalog.vb) from=$&t_final to=$&t_end

    * last exit from the 2 % band
    let iref_error = abs(iref_a / iref_final - 1)
    let icell_error = abs(icell_a / icell_final - 1)
    let t_iref = -1
    let t_icell = -1
    meas tran t_iref when iref_error=0.02 cross=last
    meas tran t_icell when icell_error=0.02 cross=last

    * surge
    let vb_peak = -1
    let x_peak = -1
    let icell_peak = -1
    let ivpa_peak = -1
    meas tran vb_peak max v(xanalog.vb)
    meas tran x_peak max v(xanalog.x)
    meas tran icell_peak max icell_a
    meas tran ivpa_peak max ivpa_a

    let measured = 0
    if iref_final > 0 and icell_final > 0 and vb_final > 0 and t_iref > 0 and t_icell > 0
      if vb_peak > 0 and x_peak > 0 and icell_peak > 0 and ivpa_peak > 0
        let measured = 1
      end
    end
    if measured < 1
      echo "startup: a measure failed in the $order run"
      quit 1
    end

    * Settling before the second ramp ends counts as zero.
    let settle = max(t_iref, t_icell) - t_settled
    if settle < 0
      let settle = 0
    end
    let settle_run = 1e6 * settle
    let settle_us_$order$suffix = settle_run
    let vb_final_v_$order$suffix = vb_final
    let vb_peak_v_$order$suffix = vb_peak
    let x_peak_v_$order$suffix = x_peak
    let icell_peak_ma_$order$suffix = 1000 * icell_peak
    let ivpa_peak_ma_$order$suffix = 1000 * ivpa_peak
    print settle_us_$order$suffix vb_final_v_$order$suffix vb_peak_v_$order$suffix x_peak_v_$order$suffix
    print icell_peak_ma_$order$suffix ivpa_peak_ma_$order$suffix
    set settle_$order = "$&settle_run"
    let icell_peak_run = 1000 * icell_peak
    set icell_peak_$order = "$&icell_peak_run"
    let iref_run = 1e6 * iref_final
    let icell_run = 1000 * icell_final
    set iref_$order = "$&iref_run"
    set icell_$order = "$&icell_run"
    let iref_final_ua_$order$suffix = iref_run
    let icell_final_ma_$order$suffix = icell_run
    print iref_final_ua_$order$suffix icell_final_ma_$order$suffix
  end

  * worst order
  let settle_us$suffix = $settle_vpa_first
  if $settle_vdd_first gt $settle_vpa_first
    let settle_us$suffix = $settle_vdd_first
  end
  let icell_peak_ma$suffix = $icell_peak_vpa_first
  if $icell_peak_vdd_first gt $icell_peak_vpa_first
    let icell_peak_ma$suffix = $icell_peak_vdd_first
  end
  print settle_us$suffix icell_peak_ma$suffix

  * A reference or loop that settles dead also settles fast, so the final
  * currents are printed for their own rows.
  let iref_low_ua$suffix = $iref_vpa_first
  if $iref_vdd_first lt $iref_vpa_first
    let iref_low_ua$suffix = $iref_vdd_first
  end
  let icell_low_ma$suffix = $icell_vpa_first
  if $icell_vdd_first lt $icell_vpa_first
    let icell_low_ma$suffix = $icell_vdd_first
  end
  print iref_low_ua$suffix icell_low_ma$suffix
end
.endc
.end
