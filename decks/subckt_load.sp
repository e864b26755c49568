{{title}}
* ---------------------------------------------------------------------------
* subckt_load.sp         A written subcircuit file, loaded and biased
* ---------------------------------------------------------------------------
* swank: any warning fails this deck
* The file's text is taken in whole, so that a job whose file is unchanged
* finds this deck in the cache. Each subcircuit of the file is instantiated
* once with its pin held by a source at its own rail, or at the floating
* level for a disabled output. Each ramp is placed once with its default
* td, slew and ceff and nothing on its pin. One operating point is
* solved, so ngspice parses and evaluates every table.
{{options}}
* {{file}}, as written
{{subcircuits}}

{{instances}}

.control
op
{{prints}}
quit
.endc
.end
