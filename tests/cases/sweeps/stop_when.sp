swank sweeps stop when
* ---------------------------------------------------------------------------
* stop_when.sp           Early stop of a V-t transient and its pending pause
* ---------------------------------------------------------------------------

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vin  in   0    dc 0 pwl(0 0 50p 0 1.05n 1)
r1   in   y    1k
c1   y    0    1p

.control
* the whole window, then the same window stopped past 95 % and the ramp
tran 1p 20n 0 30p
meas tran full_crossing trig v(in) val=0.5 cross=1 targ v(y) val=0.95 cross=1
let full_points = length(time)
echo "full_points = $&full_points"
destroy all
stop when v(y) > 0.95 when time > 1.05e-9
tran 1p 20n 0 30p
meas tran stopped_crossing trig v(in) val=0.5 cross=1 targ v(y) val=0.95 cross=1
let stopped_end = time[length(time) - 1]
echo "stopped_end = $&stopped_end"
delete all
destroy all

* a stop met at the window's last point pauses the next analysis at once
stop when v(in) > 0.999
tran 1p 1.05n 0 30p
delete all
destroy all
tran 1p 1.05n 0 30p
let pending_points = length(time)
echo "pending_points = $&pending_points"
destroy all

* unless a 1 ps transient takes the pause first
stop when v(in) > 0.999
tran 1p 1.05n 0 30p
let window_points = length(time)
echo "window_points = $&window_points"
delete all
destroy all
tran 1p 1p
destroy all
tran 1p 1.05n 0 30p
let flushed_points = length(time)
echo "flushed_points = $&flushed_points"
quit
.endc

.end
