bias DAC step at the major carry
* ------------------------------------------------------------------------------
* bias_dac.sp    DAC step at the major carry, in LSB
* ------------------------------------------------------------------------------
.param vdd=1.8 vpa=3.3 iref=9.52u vx=2.0 vicopy=0.7 code=0
.csparam vdd={vdd}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

vvdd   vdd 0 {vdd}
vvpa   vpa 0 {vpa}
iiref  vdd iref {iref}
vx     x 0 {vx}
vcopy  icopy 0 {vicopy}
ven    en 0 0

vd4    d4 0 {vdd*bit(code,16)}
vd3    d3 0 {vdd*bit(code,8)}
vd2    d2 0 {vdd*bit(code,4)}
vd1    d1 0 {vdd*bit(code,2)}
vd0    d0 0 {vdd*bit(code,1)}

xdac   vpa vdd 0 iref d4 d3 d2 d1 d0 en x icopy          bias_dac

.option num_threads=1
.save i(vx)

.control
foreach level 0 15 16 31
  alterparam code = $level
  reset
  op
  let ix = i(vx)
  set ix_$level = "$&ix"
end
let ix_0 = $ix_0
let ix_15 = $ix_15
let ix_16 = $ix_16
let ix_31 = $ix_31
let lsb = (ix_31 - ix_0) / 31
let ix_15_ua = ix_15 * 1e6
let ix_16_ua = ix_16 * 1e6
let lsb_ua = lsb * 1e6
let carry_step_lsb = (ix_16 - ix_15) / lsb
print ix_15_ua ix_16_ua lsb_ua carry_step_lsb
quit
.endc
.end
