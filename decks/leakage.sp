swank leakage {{cell}} {{corner}}
* ---------------------------------------------------------------------------
* leakage.sp             Supply power of every input vector at DC
* ---------------------------------------------------------------------------

.lib {{model_library}} {{process}}
{{netlist}}
{{options}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

{{sources}}
xdut {{nodes}} {{cell_name}}

.control
set temp = {{temperature}}
* junction and node conductance left at the default 1e-12 S would carry more current than the
* off devices leak, so leakage is solved with 1e-15 S
option gmin = 1e-15
{{points}}
quit
.endc

.end
