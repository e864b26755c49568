swank pincap {{cell}} {{corner}}
* ---------------------------------------------------------------------------
* pincap.sp              Input charge over swing during a ramp
* ---------------------------------------------------------------------------

.lib {{model_library}} {{process}}
{{netlist}}
{{options}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* the switching input carries the charge; others sit at non-controlling levels
{{sources}}
xdut {{nodes}} {{cell_name}}
cload {{output}} 0 {{load}}

.control
set temp = {{temperature}}
{{points}}
quit
.endc

.end
