{{title}}
* ---------------------------------------------------------------------------
* holding_playback.sp    Held victim under a switching aggressor, lumped
* ---------------------------------------------------------------------------
* Each bench is one coupling capacitance and one aggressor edge. The
* transistor-level aggressor drives its own load and, through the coupling
* capacitor, the transistor-level victim held by its input vector. A copy of
* the aggressor's output, an ideal voltage source, drives the same coupling
* into the holding subcircuit and into its linear form, each with the same
* victim load, so the three victims see one aggressor waveform.
{{options}}
{{models}}

{{cell_netlists}}

{{model_subckts}}

vvdd       vdd       0        {{vdd}}
{{victim_inputs}}
vedge_rise edge_rise 0        pwl(0 0 {{edge_start}} 0 {{edge_end}} {{vdd}})
vedge_fall edge_fall 0        pwl(0 {{vdd}} {{edge_start}} {{vdd}} {{edge_end}} 0)
{{victim_start}}

{{benches}}

.control
set temp = {{temperature}}
tran {{time_step}} {{stop_time}} 0 {{time_step}}
{{measures}}
quit
.endc
.end
