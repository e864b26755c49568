{{title}}
* ---------------------------------------------------------------------------
* subckt_load.sp         A written subcircuit file, loaded and biased
* ---------------------------------------------------------------------------
* swank: any warning fails this deck
* Each subcircuit of the file is instantiated once with its pin held by a
* source at its own rail, or at mid-supply for a disabled output, and one
* operating point is solved, so ngspice parses and evaluates every table.
{{options}}
.include {{file}}

{{instances}}

.control
op
{{prints}}
quit
.endc
.end
