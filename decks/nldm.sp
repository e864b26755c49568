swank nldm {{cell}} {{corner}}
* ---------------------------------------------------------------------------
* nldm.sp                Delay, transition and energy of every arc
* ---------------------------------------------------------------------------

.lib {{model_library}} {{process}}
{{netlist}}
{{options}}

* supplies; wells tie to their rails, energy is read from vpwr
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* ideal ramps drive the inputs directly, an ideal capacitor loads the output
{{sources}}
xdut {{nodes}} {{cell_name}}
cload {{output}} 0 1f

.control
set temp = {{temperature}}
{{points}}
quit
.endc

.end
