review case 3: hd inv_2 output edge against input slew
* ---------------------------------------------------------------------------
* input_slew.sp          Output delay and slew at 20 and 600 ps input
* ---------------------------------------------------------------------------
* A template: tests/review.rs renders it from the kit under $PDK_ROOT, with
* the tt model section and the cell from the kit netlist, and runs it.

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vdd  vpwr 0 1.8
vin  a    0 pwl(0 1.8 100p 1.8 133.3p 0)
x1   a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2
cl   y    0 5f

.control
set temp = 25
foreach load 5f 100f
  alter cl = $load
  alter @vin[pwl] = [ 0 1.8 100p 1.8 133.3p 0 ]
  tran 1p 3n
  meas tran delay_fast_$load trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  meas tran slew_fast_$load trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
  alter @vin[pwl] = [ 0 1.8 100p 1.8 1100p 0 ]
  tran 1p 4n
  meas tran delay_slow_$load trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  meas tran slew_slow_$load trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
end
quit
.endc
.end
