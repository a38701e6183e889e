bias reference current into the DAC's diode
* ------------------------------------------------------------------------------
* bias_ref.sp    IREF into a copy of the DAC's diode
* ------------------------------------------------------------------------------
.param vdd=1.8 t_ramp=2u t_end=30u t_avg=2u
.csparam t_end={t_end} t_avg={t_avg}

vvdd   vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rvdd   vdd_src vdd 0.5

xref   vdd 0 iref                                        bias_ref

* the DAC's xmd, ten units of w = 1, l = 2
viref  iref diode 0
xmd    diode diode 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10
+ ad=2.9 as=2.9 pd=25.8 ps=25.8

.option num_threads=1 method=gear
.save i(viref)
.tran 20n {t_end}

.control
run
let t_from = t_end - t_avg
let iref = -1
meas tran iref avg i(viref) from=$&t_from to=$&t_end
if iref < 0
  echo "bias_ref: no reference current"
  quit 1
end
let iref_ua = iref * 1e6
print iref_ua
quit
.endc
.end
