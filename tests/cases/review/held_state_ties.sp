held-low candidates of hd nor2_1: current and output capacitance
* ---------------------------------------------------------------------------
* held_state_ties.sp     nor2_1 held low by A or by B, at mid-supply
* ---------------------------------------------------------------------------
* A template: tests/review.rs renders it from the kit under $PDK_ROOT, with
* the tt model section and the cell from the kit netlist, and runs it.
* The output is forced to 0.9 V at 25 C; the current into the pin and the
* capacitance at 100 Hz are printed for A=1 B=0 and for A=0 B=1. Both currents
* are 0.263 mA, equal to six digits, and the capacitance is 1.96 fF held by A
* against 0.76 fF held by B.

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vdd   vpwr 0 1.8
va    a    0 1.8
vb    b    0 0
vout  y    0 dc 0.9 ac 1
x1    a b 0 0 vpwr vpwr y sky130_fd_sc_hd__nor2_1

.control
set temp = 25
op
let current_a = -vout#branch
echo "current_held_by_a = $&current_a"
ac lin 1 100 100
let c = -imag(vout#branch) / (2 * pi * 100)
echo "capacitance_held_by_a = $&c"
destroy all
alter va dc = 0
alter vb dc = 1.8
op
let current_b = -vout#branch
echo "current_held_by_b = $&current_b"
ac lin 1 100 100
let c = -imag(vout#branch) / (2 * pi * 100)
echo "capacitance_held_by_b = $&c"
quit
.endc
.end
