large-signal drive sweep at the trimmed code
* ------------------------------------------------------------------------------
* sweep.sp    power-up, then eight drive levels at 2.45 GHz
* ------------------------------------------------------------------------------
.include ../spice/wigeon_pa.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14 freq=2.45g
.param t_ramp=2u t_reset=4u t_rf=20u periods=36 t_level={periods / freq}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
.func peak(drive) {sqrt(8 * 50 * 1m * pwr(10, drive / 10))}

* ------------------------------------------------------------------------------
* Drive levels
* ------------------------------------------------------------------------------
* Available power in dBm. The bench runs the coarse plan below first and
* places the eight levels of its second run from what that run finds.
.param drive1=-26 drive2=-12 drive3=-9 drive4=-6 drive5=-3 drive6=0 drive7=3 drive8=6
.param swing1={peak(drive1)} swing2={peak(drive2)} swing3={peak(drive3)} swing4={peak(drive4)}
.param swing5={peak(drive5)} swing6={peak(drive6)} swing7={peak(drive7)} swing8={peak(drive8)}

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
* Each source adds one level's increase from the start of that level. A level
* is a whole number of periods, so every step falls on a zero crossing and the
* drive stays one continuous sine.
vlev1 lev1   0    sin(0 {swing1}          {freq} {t_rf} 0 0)
vlev2 lev2   lev1 sin(0 {swing2 - swing1} {freq} {t_rf + 1 * t_level} 0 0)
vlev3 lev3   lev2 sin(0 {swing3 - swing2} {freq} {t_rf + 2 * t_level} 0 0)
vlev4 lev4   lev3 sin(0 {swing4 - swing3} {freq} {t_rf + 3 * t_level} 0 0)
vlev5 lev5   lev4 sin(0 {swing5 - swing4} {freq} {t_rf + 4 * t_level} 0 0)
vlev6 lev6   lev5 sin(0 {swing6 - swing5} {freq} {t_rf + 5 * t_level} 0 0)
vlev7 lev7   lev6 sin(0 {swing7 - swing6} {freq} {t_rf + 6 * t_level} 0 0)
vlev8 rf_src lev7 sin(0 {swing8 - swing7} {freq} {t_rf + 7 * t_level} 0 0)
rsrc  rf_src rfin 50
rload rfout 0 50

xpa rfin rfout vpa vdd 0 itrim_pin clk rst_n trim_en hp_en
+ code_in4 code_in3 code_in2 code_in1 code_in0 code4 code3 code2 code1 code0 done sat wigeon_pa

* ------------------------------------------------------------------------------
* Accuracy
* ------------------------------------------------------------------------------
* The power-up runs at the default tolerances. From just before the drive the
* run tightens reltol and holds every step to rf_step, so that every level
* sees the same numerical phase lag and AM-PM reads only the circuit's own.
* A check run divides the step by tighten and reltol by its square. Newton's
* error in each step's charge is divided by the step, so a tenfold shorter
* step at only a tenfold lower reltol read the output 0.015 dB high.
.param tighten=1 rf_reltol={1e-4 / (tighten * tighten)} rf_step={1 / (200 * freq * tighten)}
.csparam rf_reltol={rf_reltol} rf_start={t_rf - 10n}

.option method=gear num_threads=1
.save v(rf_src) v(rfin) v(rfout) v(vpa) i(vvpa) i(v.xpa.xmacro.xanalog.vdnw)
+ v(xpa.inp) v(xpa.inn) v(xpa.xmacro.xanalog.dp) v(xpa.xmacro.xanalog.dn)
+ v(xpa.xmacro.xanalog.bp) v(xpa.xmacro.xanalog.bn) v(xpa.xmacro.xanalog.outp_cell) v(xpa.xmacro.xanalog.outn_cell)
+ v(xpa.xmacro.xanalog.vcas) i(v.xpa.vcell)
+ v(xpa.xmacro.xanalog.inp2) v(xpa.xmacro.xanalog.inn2) v(xpa.xmacro.xanalog.dp2) v(xpa.xmacro.xanalog.dn2)
+ v(xpa.xmacro.xanalog.bp2) v(xpa.xmacro.xanalog.bn2) v(xpa.xmacro.xanalog.vcas2)
+ v(xpa.ret) v(xpa.xosw.gate)
.tran {rf_step} {t_rf+8*t_level} {t_rf-2u}

* ngspice takes tstep as the step limit only while nostepsizelimit is unset,
* and rereads the limit and the options when a run resumes. The power-up
* therefore steps up to (tstop - tstart) / 50.
.control
set wr_singlescale
set nostepsizelimit
stop when time = $&rf_start
run
delete all
unset nostepsizelimit
option reltol=$&rf_reltol
resume
wrdata sweep_levels.dat v(rf_src) v(rfin) v(rfout) v(vpa) i(vvpa) i(v.xpa.xmacro.xanalog.vdnw)
+ v(xpa.inp) v(xpa.inn) v(xpa.xmacro.xanalog.dp) v(xpa.xmacro.xanalog.dn)
+ v(xpa.xmacro.xanalog.bp) v(xpa.xmacro.xanalog.bn) v(xpa.xmacro.xanalog.outp_cell) v(xpa.xmacro.xanalog.outn_cell)
+ v(xpa.xmacro.xanalog.vcas) i(v.xpa.vcell)
+ v(xpa.xmacro.xanalog.inp2) v(xpa.xmacro.xanalog.inn2) v(xpa.xmacro.xanalog.dp2) v(xpa.xmacro.xanalog.dn2)
+ v(xpa.xmacro.xanalog.bp2) v(xpa.xmacro.xanalog.bn2) v(xpa.xmacro.xanalog.vcas2)
+ v(xpa.ret) v(xpa.xosw.gate)
.endc
.end
