trim comparator trip against a fixed copy current
* ------------------------------------------------------------------------------
* trim_cmp.sp    CMP's trip current against a fixed ICOPY
* ------------------------------------------------------------------------------
.param vdd=1.8 vpa=3.3 icopy=90u
.csparam vdd={vdd} icopy={icopy}

vvdd   vdd 0 {vdd}
vvpa   vpa 0 {vpa}
ven    en  0 {vdd}

* ICOPY from the VPA rail, with the compliance of a mirror output: it falls
* to zero as ICOPY reaches VPA, where an ideal source would leave the node
* undefined while the sense side is cut off.
bcopy  vpa icopy i={icopy}*tanh(max(v(vpa)-v(icopy), 0)/0.05)

* the tester's current, swept through the flip
itrim  vpa itrim 0

xcmp   vdd 0 en icopy itrim cmp                            trim_cmp

.option num_threads=1
.save v(cmp)

.control
dc itrim 86u 94u 5n
let half = vdd / 2
let itrip = -1
meas dc itrip when v(cmp)=half cross=1
if itrip < 0
  echo "trim_cmp: CMP did not flip"
  quit 1
end
let trip_ua = itrip * 1e6
let trip_error_pct = (itrip / icopy - 1) * 100
print trip_ua trip_error_pct
quit
.endc
.end
