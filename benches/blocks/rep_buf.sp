replica follower level shift
* ------------------------------------------------------------------------------
* rep_buf.sp    level shift of the follower with X held at its operating voltage
* ------------------------------------------------------------------------------
.include ../../spice/rep_buf.spice

.param vdd=1.8 vpa=3.3

* X where the replica loop holds it at ff_hot (loop bench, 1.86 V), where
* its headroom above the floor is least
.param x_op=1.86

vvpa   vpa 0 {vpa}
vvdd   vdd 0 {vdd}
vx     x 0 {x_op}
xdut   x vb vpa vdd 0 rep_buf

.op

.control
run
let shift_v = v(x) - v(vb)
let vb_v = v(vb)
let if_ua = -1e6 * i(vvpa)
print shift_v vb_v if_ua
.endc
.end
