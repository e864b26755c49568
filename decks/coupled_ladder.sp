swank coupled ladder {{case}} {{side}}
* ---------------------------------------------------------------------------
* coupled_ladder.sp      Victim held, aggressor switching, coupled ladders
* ---------------------------------------------------------------------------
{{options}}
{{models}}

{{subcircuits}}

* supplies, wells tied to their rails
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* aggressor input ramp and the victim's held inputs
{{sources}}

* Each copy is one victim line and one aggressor line of pi sections, with
* the ground and coupling capacitance of a section split over its two ends.
* A reference deck holds a second copy of twice the sections beside the
* first, so that one run gives the ladder's discretisation.
{{copies}}

* Newton starts from the held level on every victim node and the aggressor's
* first level on every aggressor node. From zero, the model deck of nor2_1 at
* 32 sections reached its operating point only by source stepping, past a
* singular-matrix warning.
{{nodesets}}

.control
set temp = {{temperature}}
tran {{print_step}} {{stop_time}} 0 {{max_step}}
{{measures}}
quit
.endc

.end
