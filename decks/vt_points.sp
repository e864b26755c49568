{{title}}
* ---------------------------------------------------------------------------
* vt_points.sp           V-t crossings of a cell at points off its sweep grid
* ---------------------------------------------------------------------------
* Each point repeats the V-t steps of the sweep deck with its own values
* written out: the side inputs stand at their levels, the related input is a
* straight ramp from {{ramp_start}} s, cload is set by alter, the transient
* stops at its first point past 95 % of the swing and past the input ramp, a
* window that ends short of 95 % is doubled at most {{vt_doublings}} times, and
* the crossings of 5 to 95 % of the swing are timed from the input's 50 %.
{{options}}
{{models}}

{{cell_netlist}}

vvdd       vdd     0       {{vdd}}
{{input_sources}}
{{cell_instance}}
cload      y       0       {{first_load}}

.control
* Counters that outlive an analysis are made before the first one, in the
* const plot, because each analysis makes a new current plot.
let ti = 0
let vt_stop = 0
let longer = 0
let final = 0
let f = 0
let level = 0

foreach t {{temperatures}}
  set temp = $t
  set tname = "t$&ti"
  echo "temp_{$tname} = $t"
{{points}}
  let ti = ti + 1
end
.endc
.end
