replica bias loop phase margin
* ------------------------------------------------------------------------------
* loop.sp    phase margin and headroom of the replica bias loop
* ------------------------------------------------------------------------------
.include ../spice/wigeon_analog.spice
.include ../spice/balun_in.spice
.include ../spice/balun_out.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14
.param t_ramp=2u t_end=20u t_avg=2u
.csparam t_end={t_end} t_avg={t_avg}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
* The operating point takes the DC values and the transient the ramps.
vvpa   vpa_src 0 dc {vpa} pwl(0 0 {t_ramp} {vpa})
rvpa   vpa_src vpa 0.2
vvdd   vdd_src 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
rvdd   vdd_src vdd 0.5

vd4    d4 0 dc {vdd*bit(code,16)} pwl(0 0 {t_ramp} {vdd*bit(code,16)})
vd3    d3 0 dc {vdd*bit(code,8)}  pwl(0 0 {t_ramp} {vdd*bit(code,8)})
vd2    d2 0 dc {vdd*bit(code,4)}  pwl(0 0 {t_ramp} {vdd*bit(code,4)})
vd1    d1 0 dc {vdd*bit(code,2)}  pwl(0 0 {t_ramp} {vdd*bit(code,2)})
vd0    d0 0 dc {vdd*bit(code,1)}  pwl(0 0 {t_ramp} {vdd*bit(code,1)})
vhp    hp_en 0 dc {vdd*hp} pwl(0 0 {t_ramp} {vdd*hp})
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

* The drains sit at VPA through the output balun. Without this guess the
* operating point at ss_hot found a branch with the drains below VSS.
.nodeset v(outp)={vpa} v(outn)={vpa}

* ------------------------------------------------------------------------------
* Loop injection at VB
* ------------------------------------------------------------------------------
* The series voltage goes in on the macro's 0 V probe vinj, between the
* follower's output (vb_drive) and the gates (vb). The shunt current enters
* vb_drive.
iinj   0 xanalog.vb_drive dc 0 ac 0

* Copy of the replica's common-gate device at its terminal voltages, for its
* saturation voltage. The cell's own devices lose their names on extraction.
egate  sense_g 0 xanalog.vcas 0 1
edrain sense_d 0 xanalog.x 0 1
esrc   sense_s 0 xanalog.xcore.dr 0 1
xsense sense_d sense_g sense_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

.option method=gear num_threads=1
.save i(vcell) i(v.xanalog.vinj) v(xanalog.x) v(xanalog.xcore.dr) v(vpa)
+ v(xanalog.vb_drive) v(xanalog.vb)
.tran 20n {t_end}

.control
* Both modes, each from a power-up of its own. The second segment's gates
* hang on VB in high-power mode and load the follower.
set suffix = ""
foreach hp_mode 0 1
  if $hp_mode = 1
    alterparam hp = 1
    reset
    set suffix = "_hp"
  end

  run
  let t_from = t_end - t_avg
  let iq_tran = -1
  meas tran iq_tran avg i(vcell) from=$&t_from to=$&t_end
  set iq_tran_value = "$&iq_tran"

  * operating point, checked against the power-up
  op
  let iq_ma$suffix = 1000 * i(vcell)
  print iq_ma$suffix
  let op_matches = 0
  if abs(i(vcell) / $iq_tran_value - 1) < 0.01
    let op_matches = 1
  end
  if op_matches < 1
    echo "loop: the operating point is off the power-up's cell current"
    quit 1
  end

  * headroom of X
  let vdsat_cg = @m.xsense.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let x_headroom_v$suffix = v(xanalog.x) - v(xanalog.xcore.dr) - vdsat_cg - 0.2
  let x_top_v$suffix = v(vpa) - 0.5 - v(xanalog.x)
  print x_headroom_v$suffix x_top_v$suffix

  * Middlebrook's double injection
  alter v.xanalog.vinj ac = 1
  ac dec 40 1k 10g
  let tv = -v(xanalog.vb_drive) / v(xanalog.vb)
  set voltage_plot = $curplot
  alter v.xanalog.vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1k 10g
  alter iinj ac = 0
  let ti = -(1 + i(v.xanalog.vinj)) / i(v.xanalog.vinj)
  let loop_gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_deg = 180 / pi * cph(loop_gain)

  * Negative feedback gives a loop phase near zero at low frequency.
  let lf_phase = loop_deg[0]
  let lf_phase_deg$suffix = lf_phase
  let lf_gain_db$suffix = loop_db[0]
  print lf_phase_deg$suffix lf_gain_db$suffix
  if abs(lf_phase) > 45
    echo "loop: the low-frequency loop phase is not near zero, so the feedback sign is wrong"
    quit 1
  end

  * unity-gain crossings
  let points = length(loop_db)
  let crossings = 0
  let k = 1
  while k < points
    if (loop_db[k] gt 0) ne (loop_db[k - 1] gt 0)
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  let ugf_crossings$suffix = crossings
  print ugf_crossings$suffix

  let ugf = -1
  let phase_ugf = -1e3
  meas ac ugf when loop_db=0 fall=last
  meas ac phase_ugf find loop_deg at=ugf
  if ugf > 0 and phase_ugf > -900 and crossings > 0
    let pm_deg$suffix = 180 + phase_ugf
    let ugf_mhz$suffix = ugf / 1e6
    print pm_deg$suffix ugf_mhz$suffix
  else
    echo "loop: no unity-gain crossing"
    quit 1
  end
end
.endc
.end
