cascode gate divider, VCAS over VPA in both modes
* ------------------------------------------------------------------------------
* cas_div.sp    divider ratio at each tap
* ------------------------------------------------------------------------------
.include ../../spice/cas_div.spice

.param vdd=1.8 vpa=3.3
.csparam hp_on={vdd}

vvpa  vpa 0 {vpa}
vhp   hp  0 {vdd}
xdiv  vpa 0 vcas voff hp cas_div

.option num_threads=1

.control
alter vhp dc = 0
op
let ratio_std = v(vcas) / v(vpa)
let voff_std = v(voff) / v(vpa)
echo "ratio_std = $&ratio_std"
echo "voff_std = $&voff_std"

alter vhp dc = $&hp_on
op
let ratio_hp = v(vcas) / v(vpa)
echo "ratio_hp = $&ratio_hp"
.endc
.end
