swank pins {{cell}} {{corner}}
* ---------------------------------------------------------------------------
* pins.sp                Input charge over swing, then leakage of each vector
* ---------------------------------------------------------------------------

{{models}}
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
* pin capacitance at the default gmin that the sign-off's own decks keep
{{pincap}}
* junction and node conductance left at the default 1e-12 S would carry more current than the
* off devices leak, so leakage is solved with 1e-15 S
option gmin = 1e-15
{{leakage}}
quit
.endc

.end
