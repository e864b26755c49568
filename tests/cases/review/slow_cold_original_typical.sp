hd inv_2 at tt with the original device models
* ---------------------------------------------------------------------------
* slow_cold_original_typical.sp hd inv_2 drive, original models at tt
* ---------------------------------------------------------------------------
* A template: tests/review.rs renders it from the kit under $PDK_ROOT, with
* the tt section of sky130A/libs.tech/ngspice/sky130.lib.spice, which holds
* the original binned device models in place of the continuous ones, and the
* cell from the kit netlist. The bench, loads and figures are those of
* slow_cold_typical.sp, and the figure names end in tt.

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vpwr vpwr 0 1.8
vin  a    0 pwl(0 0 1 0)
x1   a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2
cl   y    0 0.5f

.control
set temp = 25

* intrinsic delay
alter cl = 0.5f
alter @vin[pwl] = [ 0 0 50p 0 66.667p 1.8 1.05n 1.8 1.066667n 0 ]
tran 0.5p 2n 0 5p
meas tran d_fall_tt trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran d_rise_tt trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1

* the two largest loads
alter cl = 112.242f
alter @vin[pwl] = [ 0 0 50p 0 66.667p 1.8 10.05n 1.8 10.066667n 0 ]
tran 5p 30n 0 50p
meas tran fall_1 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise_1 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
set fall_1 = "$&fall_1"
set rise_1 = "$&rise_1"
alter cl = 331.431f
alter @vin[pwl] = [ 0 0 50p 0 66.667p 1.8 15.05n 1.8 15.066667n 0 ]
tran 10p 60n 0 100p
meas tran fall_2 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise_2 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
let r_fall = (fall_2 - $fall_1) / 219.189e-15
let r_rise = (rise_2 - $rise_1) / 219.189e-15
echo "r_fall_tt = $&r_fall"
echo "r_rise_tt = $&r_rise"
quit
.endc
.end
