{{title}}
* ---------------------------------------------------------------------------
* ramp_model.sp          Ramp subcircuits into lumped loads, unseen points
* ---------------------------------------------------------------------------
* swank: any warning fails this deck
* Each bench is one ramp subcircuit at one load and input slew, with td at
* the 50 % crossing of its own input source. That source only marks the
* time, so the delay is measured as in the reference deck, from the input's
* 50 % crossing to the output's.
{{options}}
{{ramp_subckts}}

{{benches}}

.control
tran {{time_step}} {{stop_time}} 0 {{max_step}}
{{measures}}
quit
.endc
.end
