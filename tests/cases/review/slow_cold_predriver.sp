hdll inv_2 at ss: straight ramp against a pre-driven input
* ---------------------------------------------------------------------------
* slow_cold_predriver.sp hdll inv_2 at ss, ramp and pre-driver input edges
* ---------------------------------------------------------------------------
* A template: tests/review.rs renders it from the kit under $PDK_ROOT, with
* the ss model section and the cells from the kit netlist, and runs it.
* The hdll headers name driver_model snps_predriver with a ratio of 0.5 but
* give neither the pre-driver nor how the ratio applies. Here the pre-driver
* is the kit's hdll inv_8, driven by a straight ramp whose full time is 0.5 of
* the straight ramp of the same index slew; a capacitor on its output is set
* by secant steps until the cell input's 20 to 80 % time is 0.75 of the index
* slew, the header's derate. A second inv_2 takes that straight ramp in the
* same run. The points are at 1.44 V and -40 C, for index slews 79.3701 and
* 629.961 ps and loads 4.0836 and 95.3103 fF (indexes 2 and 4, 2 and 5 of the
* kit's inv_2 tables). Delay is from the cell input's 50 % crossing and the
* transition is the output's 20 to 80 % time. Names end in the output edge,
* the slew index and the load index; pre_input is the achieved input time.

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vpwr    vpwr   0 1.44

* straight ramp
vramp   a_ramp 0 pwl(0 0 1 0)
x_ramp  a_ramp 0 0 vpwr vpwr y_ramp sky130_fd_sc_hdll__inv_2
cl_ramp y_ramp 0 1f

* pre-driver
vpre    p      0 pwl(0 0 1 0)
xpre    p 0 0 vpwr vpwr a sky130_fd_sc_hdll__inv_8
cpre    a      0 1e-18
x1      a 0 0 vpwr vpwr y sky130_fd_sc_hdll__inv_2
cl      y      0 1f

.control
set temp = -40

* fall 2 2: 79.3701 ps index slew, 4.0836 fF
alter cl = 4.0836e-15
alter cl_ramp = 4.0836e-15
alter @vramp[pwl] = [ 0 0 5e-11 0 1.49213e-10 1.44 ]
alter @vpre[pwl] = [ 0 1.44 5e-11 1.44 9.96063e-11 0 ]
set c_a = 1e-18
alter cpre = $c_a
tran 1.03386e-12 2.06772e-09 0 1.03386e-11
meas tran edge trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
set s_a = "$&edge"
set c_b = 1.70079e-14
setplot const
let k = 0
while k < 6
  alter cpre = $c_b
  tran 1.03386e-12 2.06772e-09 0 1.03386e-11
  meas tran edge trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
  let c_n = $c_b
  if abs(edge - $s_a) > 1e-16
    let c_n = $c_b + (5.95276e-11 - edge) * ($c_b - $c_a) / (edge - $s_a)
  end
  if c_n < 1e-18
    let c_n = 1e-18
  end
  set c_a = $c_b
  set s_a = "$&edge"
  set c_b = "$&c_n"
  setplot const
  let k = k + 1
end
alter cpre = $c_b
tran 1.03386e-12 2.06772e-09 0 1.03386e-11
meas tran ramp_delay_fall_2_2 trig v(a_ramp) val=0.72 rise=1 targ v(y_ramp) val=0.72 fall=1
meas tran ramp_transition_fall_2_2 trig v(y_ramp) val=1.152 fall=1 targ v(y_ramp) val=0.288 fall=1
meas tran pre_input_fall_2_2 trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
meas tran pre_delay_fall_2_2 trig v(a) val=0.72 rise=1 targ v(y) val=0.72 fall=1
meas tran pre_transition_fall_2_2 trig v(y) val=1.152 fall=1 targ v(y) val=0.288 fall=1

* rise 2 2: 79.3701 ps index slew, 4.0836 fF
alter cl = 4.0836e-15
alter cl_ramp = 4.0836e-15
alter @vramp[pwl] = [ 0 1.44 5e-11 1.44 1.49213e-10 0 ]
alter @vpre[pwl] = [ 0 0 5e-11 0 9.96063e-11 1.44 ]
set c_a = 1e-18
alter cpre = $c_a
tran 1.03386e-12 2.06772e-09 0 1.03386e-11
meas tran edge trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
set s_a = "$&edge"
set c_b = 1.70079e-14
setplot const
let k = 0
while k < 6
  alter cpre = $c_b
  tran 1.03386e-12 2.06772e-09 0 1.03386e-11
  meas tran edge trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
  let c_n = $c_b
  if abs(edge - $s_a) > 1e-16
    let c_n = $c_b + (5.95276e-11 - edge) * ($c_b - $c_a) / (edge - $s_a)
  end
  if c_n < 1e-18
    let c_n = 1e-18
  end
  set c_a = $c_b
  set s_a = "$&edge"
  set c_b = "$&c_n"
  setplot const
  let k = k + 1
end
alter cpre = $c_b
tran 1.03386e-12 2.06772e-09 0 1.03386e-11
meas tran ramp_delay_rise_2_2 trig v(a_ramp) val=0.72 fall=1 targ v(y_ramp) val=0.72 rise=1
meas tran ramp_transition_rise_2_2 trig v(y_ramp) val=0.288 rise=1 targ v(y_ramp) val=1.152 rise=1
meas tran pre_input_rise_2_2 trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
meas tran pre_delay_rise_2_2 trig v(a) val=0.72 fall=1 targ v(y) val=0.72 rise=1
meas tran pre_transition_rise_2_2 trig v(y) val=0.288 rise=1 targ v(y) val=1.152 rise=1

* fall 2 5: 79.3701 ps index slew, 95.3103 fF
alter cl = 9.53103e-14
alter cl_ramp = 9.53103e-14
alter @vramp[pwl] = [ 0 0 5e-11 0 1.49213e-10 1.44 ]
alter @vpre[pwl] = [ 0 1.44 5e-11 1.44 9.96063e-11 0 ]
set c_a = 1e-18
alter cpre = $c_a
tran 3.31453e-12 6.62906e-09 0 3.31453e-11
meas tran edge trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
set s_a = "$&edge"
set c_b = 1.70079e-14
setplot const
let k = 0
while k < 6
  alter cpre = $c_b
  tran 3.31453e-12 6.62906e-09 0 3.31453e-11
  meas tran edge trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
  let c_n = $c_b
  if abs(edge - $s_a) > 1e-16
    let c_n = $c_b + (5.95276e-11 - edge) * ($c_b - $c_a) / (edge - $s_a)
  end
  if c_n < 1e-18
    let c_n = 1e-18
  end
  set c_a = $c_b
  set s_a = "$&edge"
  set c_b = "$&c_n"
  setplot const
  let k = k + 1
end
alter cpre = $c_b
tran 3.31453e-12 6.62906e-09 0 3.31453e-11
meas tran ramp_delay_fall_2_5 trig v(a_ramp) val=0.72 rise=1 targ v(y_ramp) val=0.72 fall=1
meas tran ramp_transition_fall_2_5 trig v(y_ramp) val=1.152 fall=1 targ v(y_ramp) val=0.288 fall=1
meas tran pre_input_fall_2_5 trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
meas tran pre_delay_fall_2_5 trig v(a) val=0.72 rise=1 targ v(y) val=0.72 fall=1
meas tran pre_transition_fall_2_5 trig v(y) val=1.152 fall=1 targ v(y) val=0.288 fall=1

* rise 2 5: 79.3701 ps index slew, 95.3103 fF
alter cl = 9.53103e-14
alter cl_ramp = 9.53103e-14
alter @vramp[pwl] = [ 0 1.44 5e-11 1.44 1.49213e-10 0 ]
alter @vpre[pwl] = [ 0 0 5e-11 0 9.96063e-11 1.44 ]
set c_a = 1e-18
alter cpre = $c_a
tran 3.31453e-12 6.62906e-09 0 3.31453e-11
meas tran edge trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
set s_a = "$&edge"
set c_b = 1.70079e-14
setplot const
let k = 0
while k < 6
  alter cpre = $c_b
  tran 3.31453e-12 6.62906e-09 0 3.31453e-11
  meas tran edge trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
  let c_n = $c_b
  if abs(edge - $s_a) > 1e-16
    let c_n = $c_b + (5.95276e-11 - edge) * ($c_b - $c_a) / (edge - $s_a)
  end
  if c_n < 1e-18
    let c_n = 1e-18
  end
  set c_a = $c_b
  set s_a = "$&edge"
  set c_b = "$&c_n"
  setplot const
  let k = k + 1
end
alter cpre = $c_b
tran 3.31453e-12 6.62906e-09 0 3.31453e-11
meas tran ramp_delay_rise_2_5 trig v(a_ramp) val=0.72 fall=1 targ v(y_ramp) val=0.72 rise=1
meas tran ramp_transition_rise_2_5 trig v(y_ramp) val=0.288 rise=1 targ v(y_ramp) val=1.152 rise=1
meas tran pre_input_rise_2_5 trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
meas tran pre_delay_rise_2_5 trig v(a) val=0.72 fall=1 targ v(y) val=0.72 rise=1
meas tran pre_transition_rise_2_5 trig v(y) val=0.288 rise=1 targ v(y) val=1.152 rise=1

* fall 4 2: 629.961 ps index slew, 4.0836 fF
alter cl = 4.0836e-15
alter cl_ramp = 4.0836e-15
alter @vramp[pwl] = [ 0 0 5e-11 0 8.37451e-10 1.44 ]
alter @vpre[pwl] = [ 0 1.44 5e-11 1.44 4.43726e-10 0 ]
set c_a = 1e-18
alter cpre = $c_a
tran 3.85564e-12 7.71128e-09 0 3.85564e-11
meas tran edge trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
set s_a = "$&edge"
set c_b = 1.34992e-13
setplot const
let k = 0
while k < 6
  alter cpre = $c_b
  tran 3.85564e-12 7.71128e-09 0 3.85564e-11
  meas tran edge trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
  let c_n = $c_b
  if abs(edge - $s_a) > 1e-16
    let c_n = $c_b + (4.72471e-10 - edge) * ($c_b - $c_a) / (edge - $s_a)
  end
  if c_n < 1e-18
    let c_n = 1e-18
  end
  set c_a = $c_b
  set s_a = "$&edge"
  set c_b = "$&c_n"
  setplot const
  let k = k + 1
end
alter cpre = $c_b
tran 3.85564e-12 7.71128e-09 0 3.85564e-11
meas tran ramp_delay_fall_4_2 trig v(a_ramp) val=0.72 rise=1 targ v(y_ramp) val=0.72 fall=1
meas tran ramp_transition_fall_4_2 trig v(y_ramp) val=1.152 fall=1 targ v(y_ramp) val=0.288 fall=1
meas tran pre_input_fall_4_2 trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
meas tran pre_delay_fall_4_2 trig v(a) val=0.72 rise=1 targ v(y) val=0.72 fall=1
meas tran pre_transition_fall_4_2 trig v(y) val=1.152 fall=1 targ v(y) val=0.288 fall=1

* rise 4 2: 629.961 ps index slew, 4.0836 fF
alter cl = 4.0836e-15
alter cl_ramp = 4.0836e-15
alter @vramp[pwl] = [ 0 1.44 5e-11 1.44 8.37451e-10 0 ]
alter @vpre[pwl] = [ 0 0 5e-11 0 4.43726e-10 1.44 ]
set c_a = 1e-18
alter cpre = $c_a
tran 3.85564e-12 7.71128e-09 0 3.85564e-11
meas tran edge trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
set s_a = "$&edge"
set c_b = 1.34992e-13
setplot const
let k = 0
while k < 6
  alter cpre = $c_b
  tran 3.85564e-12 7.71128e-09 0 3.85564e-11
  meas tran edge trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
  let c_n = $c_b
  if abs(edge - $s_a) > 1e-16
    let c_n = $c_b + (4.72471e-10 - edge) * ($c_b - $c_a) / (edge - $s_a)
  end
  if c_n < 1e-18
    let c_n = 1e-18
  end
  set c_a = $c_b
  set s_a = "$&edge"
  set c_b = "$&c_n"
  setplot const
  let k = k + 1
end
alter cpre = $c_b
tran 3.85564e-12 7.71128e-09 0 3.85564e-11
meas tran ramp_delay_rise_4_2 trig v(a_ramp) val=0.72 fall=1 targ v(y_ramp) val=0.72 rise=1
meas tran ramp_transition_rise_4_2 trig v(y_ramp) val=0.288 rise=1 targ v(y_ramp) val=1.152 rise=1
meas tran pre_input_rise_4_2 trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
meas tran pre_delay_rise_4_2 trig v(a) val=0.72 fall=1 targ v(y) val=0.72 rise=1
meas tran pre_transition_rise_4_2 trig v(y) val=0.288 rise=1 targ v(y) val=1.152 rise=1

* fall 4 5: 629.961 ps index slew, 95.3103 fF
alter cl = 9.53103e-14
alter cl_ramp = 9.53103e-14
alter @vramp[pwl] = [ 0 0 5e-11 0 8.37451e-10 1.44 ]
alter @vpre[pwl] = [ 0 1.44 5e-11 1.44 4.43726e-10 0 ]
set c_a = 1e-18
alter cpre = $c_a
tran 6.13631e-12 1.22726e-08 0 6.13631e-11
meas tran edge trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
set s_a = "$&edge"
set c_b = 1.34992e-13
setplot const
let k = 0
while k < 6
  alter cpre = $c_b
  tran 6.13631e-12 1.22726e-08 0 6.13631e-11
  meas tran edge trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
  let c_n = $c_b
  if abs(edge - $s_a) > 1e-16
    let c_n = $c_b + (4.72471e-10 - edge) * ($c_b - $c_a) / (edge - $s_a)
  end
  if c_n < 1e-18
    let c_n = 1e-18
  end
  set c_a = $c_b
  set s_a = "$&edge"
  set c_b = "$&c_n"
  setplot const
  let k = k + 1
end
alter cpre = $c_b
tran 6.13631e-12 1.22726e-08 0 6.13631e-11
meas tran ramp_delay_fall_4_5 trig v(a_ramp) val=0.72 rise=1 targ v(y_ramp) val=0.72 fall=1
meas tran ramp_transition_fall_4_5 trig v(y_ramp) val=1.152 fall=1 targ v(y_ramp) val=0.288 fall=1
meas tran pre_input_fall_4_5 trig v(a) val=0.288 rise=1 targ v(a) val=1.152 rise=1
meas tran pre_delay_fall_4_5 trig v(a) val=0.72 rise=1 targ v(y) val=0.72 fall=1
meas tran pre_transition_fall_4_5 trig v(y) val=1.152 fall=1 targ v(y) val=0.288 fall=1

* rise 4 5: 629.961 ps index slew, 95.3103 fF
alter cl = 9.53103e-14
alter cl_ramp = 9.53103e-14
alter @vramp[pwl] = [ 0 1.44 5e-11 1.44 8.37451e-10 0 ]
alter @vpre[pwl] = [ 0 0 5e-11 0 4.43726e-10 1.44 ]
set c_a = 1e-18
alter cpre = $c_a
tran 6.13631e-12 1.22726e-08 0 6.13631e-11
meas tran edge trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
set s_a = "$&edge"
set c_b = 1.34992e-13
setplot const
let k = 0
while k < 6
  alter cpre = $c_b
  tran 6.13631e-12 1.22726e-08 0 6.13631e-11
  meas tran edge trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
  let c_n = $c_b
  if abs(edge - $s_a) > 1e-16
    let c_n = $c_b + (4.72471e-10 - edge) * ($c_b - $c_a) / (edge - $s_a)
  end
  if c_n < 1e-18
    let c_n = 1e-18
  end
  set c_a = $c_b
  set s_a = "$&edge"
  set c_b = "$&c_n"
  setplot const
  let k = k + 1
end
alter cpre = $c_b
tran 6.13631e-12 1.22726e-08 0 6.13631e-11
meas tran ramp_delay_rise_4_5 trig v(a_ramp) val=0.72 fall=1 targ v(y_ramp) val=0.72 rise=1
meas tran ramp_transition_rise_4_5 trig v(y_ramp) val=0.288 rise=1 targ v(y_ramp) val=1.152 rise=1
meas tran pre_input_rise_4_5 trig v(a) val=1.152 fall=1 targ v(a) val=0.288 fall=1
meas tran pre_delay_rise_4_5 trig v(a) val=0.72 fall=1 targ v(y) val=0.72 rise=1
meas tran pre_transition_rise_4_5 trig v(y) val=0.288 rise=1 targ v(y) val=1.152 rise=1
quit
.endc
.end
