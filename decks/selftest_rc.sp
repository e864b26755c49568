swank selftest rc
* ---------------------------------------------------------------------------
* selftest_rc.sp         RC low-pass delay for runner self-tests
* ---------------------------------------------------------------------------

{{options}}

.param r_value = {{r}}
.param c_value = {{c}}
.param tau     = {r_value * c_value}
.csparam tau   = {tau}

* pulse input into the low-pass
vin  in   0    pulse(0 1.8 {tau} {tau/1000} {tau/1000} {100*tau} {200*tau})
r1   in   out  {r_value}
c1   out  0    {c_value}

.control
let tstep = tau / 1000
let tstop = tau * 10
tran $&tstep $&tstop
meas tran tdelay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
quit
.endc

.end
