Output-stage gate of hd buf_8 held high under a falling aggressor
* ---------------------------------------------------------------------------
* holding_gate_feedback.sp   Miller feedback a one-port holding model lacks
* ---------------------------------------------------------------------------
* A template: tests/review.rs renders it from the kit under $PDK_ROOT, with
* the tt model section, the cells from the kit netlist, and in its gate_held
* field the kit's buf_8 renamed buf_8_gate_held, the gate node of its output
* stage brought out as a last port G. It runs the lumped holding playback
* bench of hd buf_8 held high (A=1) at 25 C with the largest coupling, 30 fF,
* beside a 20 fF load, under buf_8 falling. The victim once is the kit cell
* and once the copy with G held at 0 V by an ideal source. The kit cell's
* output-stage gate dips 26.3 mV through its Miller capacitance, which
* strengthens the holding pMOS, and holding that gate lowers the victim's
* peak by 6.7 mV (1340.1 against 1333.4 mV). The table model of the same
* bench erred by -5.9 mV in run V of reports/ci.md, so it lies within 1 mV of
* the gate-held cell: the error is this feedback, which a one-port table
* cannot carry.

{{models}}
{{netlist}}
{{gate_held}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vdd   vpwr 0 1.8
vhi   hi   0 1.8
vg    g    0 0
vin   in   0 pwl(0 1.8 100p 1.8 200p 0)

* aggressor and kit victim
xa1   in 0 0 vpwr vpwr a1 sky130_fd_sc_hd__buf_8
ca1   a1 0 10f
xv1   hi 0 0 vpwr vpwr v1 sky130_fd_sc_hd__buf_8
cc1   a1 v1 30f
cl1   v1 0 20f

* aggressor and gate-held victim
xa2   in 0 0 vpwr vpwr a2 sky130_fd_sc_hd__buf_8
ca2   a2 0 10f
xv2   hi 0 0 vpwr vpwr v2 g buf_8_gate_held
cc2   a2 v2 30f
cl2   v2 0 20f

.control
set temp = 25
tran 2p 3n 0 2p
meas tran peak_kit min v(v1) from=100p to=2.998n
meas tran peak_gate_held min v(v2) from=100p to=2.998n
meas tran gate_dip min v(xv1.{{gate_node}}) from=100p to=2.998n
quit
.endc
.end
