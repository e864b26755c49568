swank nldm {{cell}} {{corner}}
* ---------------------------------------------------------------------------
* nldm.sp                Delay, transition and energy of every arc
* ---------------------------------------------------------------------------

{{models}}
{{netlist}}
{{options}}

* supplies; wells tie to their rails, energy is read from vpwr
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* ideal ramps drive the inputs directly, an ideal capacitor loads the output
{{sources}}
xdut {{nodes}} {{cell_name}}
cload {{output}} 0 1f

* A conductance v(pull_g) pulls the output toward v(pull_v): it holds the
* opposite rail before an enable edge and is the resistor of a disable edge;
* every point sets both sources, which stay at zero for other arcs
vpull_g pull_g 0 pwl(0 0 1 0)
vpull_v pull_v 0 pwl(0 0 1 0)
bpull {{output}} 0 i = v(pull_g) * (v({{output}}) - v(pull_v))

.control
set temp = {{temperature}}
{{points}}
quit
.endc

.end
