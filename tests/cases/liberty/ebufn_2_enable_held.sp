ebufn_2 enable from an output held at the opposite rail, written apart from the nldm template
* ---------------------------------------------------------------------------
* ebufn_2_enable_held.sp Z rising from a bus held at 0 V, TE_B falling
* ---------------------------------------------------------------------------
* The test `hdll_ebufn_2_enable_table_against_a_held_output` of tests/liberty.rs
* renders the model section and the cell from the kit under $PDK_ROOT, and the
* supply, temperature, full TE_B ramps and loads of its points, into the fields.
* A is high, so Z rises when TE_B falls. A 100 ohm switch holds Z at 0 V from
* the operating point and opens halfway through its control ramp at 99.5 ps;
* TE_B starts to fall at 100 ps. Each point echoes held_delay_k, TE_B 50 % to
* Z 50 %, and held_transition_k, Z 20 % to 80 %.

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vdd   supply 0 {{vdd}}
va    a      0 {{vdd}}
vteb  teb    0 pwl(0 {{vdd}} 100p {{vdd}} 1100p 0)
xbuf  a teb 0 0 supply supply z {{cell}}
cz    z      0 1f

vctl  ctl    0 pwl(0 1 99p 1 100p 0)
sbus  z 0 ctl 0 other
.model other sw vt=0.5 vh=0 ron=100 roff=1e15

.control
set temp = {{temperature}}
compose ramps values {{ramps}}
compose loads values {{loads}}
let k = 0
while k < length(ramps)
  compose wave values 0 {{vdd}} 1e-10 {{vdd}} 1.1e-9 0
  let wave[4] = 1e-10 + ramps[k]
  alter @vteb[pwl] = wave
  alter cz = loads[k]
  let stop = 1.1e-9 + ramps[k]
  tran 1p $&stop 0 5p
  let held_delay = 0
  unlet held_delay
  meas tran held_delay trig v(teb) val={{half}} fall=1 targ v(z) val={{half}} rise=1 > /dev/null
  let held_transition = 0
  unlet held_transition
  meas tran held_transition trig v(z) val={{lower}} rise=1 targ v(z) val={{upper}} rise=1 > /dev/null
  echo "held_delay_k$&k = $&held_delay"
  echo "held_transition_k$&k = $&held_transition"
  destroy all
  let k = k + 1
end
quit
.endc

.end
