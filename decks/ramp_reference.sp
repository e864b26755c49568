{{title}}
* ---------------------------------------------------------------------------
* ramp_reference.sp      Transistor cell into a lumped load, unseen points
* ---------------------------------------------------------------------------
* One cell instance serves every point, as in the V-t sweep: the side inputs
* stand at their levels, the related input is a straight ramp from rail to
* rail, and cload is set to the point's load by alter. The delay runs from
* the input's 50 % crossing to the output's. A window that ends before the
* output has passed 50 % is doubled, at most {{doublings}} times.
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
let window = 0
let longer = 0

foreach t {{temperatures}}
  set temp = $t
  set tname = "t$&ti"
  echo "temp_{$tname} = $t"
{{points}}
  let ti = ti + 1
end
.endc
.end
