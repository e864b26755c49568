slow-cold grid: one arc of one cell over the kit's index
* ---------------------------------------------------------------------------
* slow_cold_grid.sp      One arc over the kit's index with both edges
* ---------------------------------------------------------------------------
* A template: tests/review.rs fills every field from the kit under $PDK_ROOT
* and runs it. The model section and thresholds set the devices, the drive is
* a straight ramp or the pre-driver of slow_cold_predriver.sp, and the points
* run each (slew, load) of the kit's table with both output edges.

{{models}}
{{thresholds}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vpwr vpwr 0 {{vdd}}
{{drive}}
xdut {{nodes}} {{cell_name}}
cl   y    0 1f

.control
set temp = {{temperature}}
{{points}}
quit
.endc
.end
