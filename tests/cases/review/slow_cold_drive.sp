hd inv_2 at ss: output drive and intrinsic delay over supply and temperature
* ---------------------------------------------------------------------------
* slow_cold_drive.sp     hd inv_2 drive at ss against supply and temperature
* ---------------------------------------------------------------------------
* A template: tests/review.rs renders it from the kit under $PDK_ROOT, with
* the ss model section and the cell from the kit netlist, and runs it.
* A 10 ps input (20 to 80 %) rises at 50 ps and falls half a window later into
* 0.5, 121.13 and 363.169 fF, the smallest and the two largest ss loads of the
* kit's inv_2 tables. The drive resistance of an output edge is its delay step
* between the two largest loads over their difference (r_fall, r_rise, ohm),
* and the intrinsic delay is its delay into 0.5 fF (d_fall, d_rise, s).
* The cases are 1.28, 1.44 and 1.76 V at -40 C (names end n40_1280 and so on)
* and 1.44 V at 25, 100 and 150 C (names end 1440_25 and so on).

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vpwr vpwr 0 1.44
vin  a    0 pwl(0 0 1 0)
x1   a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2
cl   y    0 0.5f

.control
* supply at -40 C
set temp = -40
foreach mv 1280 1440 1760
  set case = n40_$mv
  let vdd = $mv / 1000
  let half = vdd / 2
  alter vpwr dc = $&vdd

  * intrinsic delay
  alter cl = 0.5f
  alter @vin[pwl] = [ 0 0 50p 0 66.667p $&vdd 1.05n $&vdd 1.066667n 0 ]
  tran 0.5p 2n 0 5p
  meas tran d_fall_$case trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran d_rise_$case trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1

  * the two largest loads
  alter cl = 121.13f
  alter @vin[pwl] = [ 0 0 50p 0 66.667p $&vdd 10.05n $&vdd 10.066667n 0 ]
  tran 5p 30n 0 50p
  meas tran fall_1 trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran rise_1 trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  set fall_1 = "$&fall_1"
  set rise_1 = "$&rise_1"
  alter cl = 363.169f
  alter @vin[pwl] = [ 0 0 50p 0 66.667p $&vdd 15.05n $&vdd 15.066667n 0 ]
  tran 10p 60n 0 100p
  meas tran fall_2 trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran rise_2 trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  let r_fall = (fall_2 - $fall_1) / 242.039e-15
  let r_rise = (rise_2 - $rise_1) / 242.039e-15
  echo "r_fall_$case = $&r_fall"
  echo "r_rise_$case = $&r_rise"
end

* temperature at 1.44 V
foreach t 25 100 150
  set temp = $t
  set case = "1440_$t"
  let vdd = 1.44
  let half = vdd / 2
  alter vpwr dc = $&vdd

  * intrinsic delay
  alter cl = 0.5f
  alter @vin[pwl] = [ 0 0 50p 0 66.667p $&vdd 1.05n $&vdd 1.066667n 0 ]
  tran 0.5p 2n 0 5p
  meas tran d_fall_$case trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran d_rise_$case trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1

  * the two largest loads
  alter cl = 121.13f
  alter @vin[pwl] = [ 0 0 50p 0 66.667p $&vdd 10.05n $&vdd 10.066667n 0 ]
  tran 5p 30n 0 50p
  meas tran fall_1 trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran rise_1 trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  set fall_1 = "$&fall_1"
  set rise_1 = "$&rise_1"
  alter cl = 363.169f
  alter @vin[pwl] = [ 0 0 50p 0 66.667p $&vdd 15.05n $&vdd 15.066667n 0 ]
  tran 10p 60n 0 100p
  meas tran fall_2 trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran rise_2 trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  let r_fall = (fall_2 - $fall_1) / 242.039e-15
  let r_rise = (rise_2 - $rise_1) / 242.039e-15
  echo "r_fall_$case = $&r_fall"
  echo "r_rise_$case = $&r_rise"
end
quit
.endc
.end
