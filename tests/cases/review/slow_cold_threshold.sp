hd inv_2 at ss with shifted thresholds: output drive and intrinsic delay
* ---------------------------------------------------------------------------
* slow_cold_threshold.sp hd inv_2 drive at ss with raised thresholds
* ---------------------------------------------------------------------------
* A template: tests/review.rs renders it from the kit under $PDK_ROOT, with
* the ss model section and the cell from the kit netlist, and runs it.
* The bench, loads and figures are those of slow_cold_drive.sp at -40 C. After
* the model section, two corner parameters are set again, and the later value
* is the one ngspice takes: the nfet_01v8 threshold shift goes from the ss
* section's +15 mV to +40 mV, and the pfet_01v8_hvt shift from -20 mV to
* -30 mV, which makes both devices slower than in the model library's ss
* section.

{{models}}
.param sw_vth0_sky130_fd_pr__nfet_01v8 = 0.040
.param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = -0.030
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

quit
.endc
.end
