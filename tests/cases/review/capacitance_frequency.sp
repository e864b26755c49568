output capacitance of a disabled hd ebufn_2 at two frequencies
* ---------------------------------------------------------------------------
* capacitance_frequency.sp   Disabled output capacitance at 100 Hz, 100 MHz
* ---------------------------------------------------------------------------
* A template: tests/review.rs renders it from the kit under $PDK_ROOT, with
* the tt model section and the cell from the kit netlist, and runs it.
* TE_B=1 and A=0, the output forced to 1.125 V at -40 C; gmin and abstol are
* lowered as the sweep deck lowers them for disabled outputs. It prints 2.23 fF
* at 100 Hz and 1.29 fF at 100 MHz.

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vdd   vpwr 0 1.8
va    a    0 0
vte   te_b 0 1.8
vout  z    0 dc 1.125 ac 1
x1    a te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_2

.control
set temp = -40
option gmin = 1e-18
option abstol = 1e-16
foreach f 100 1e8
  ac lin 1 $f $f
  let c = -imag(vout#branch) / (2 * pi * $f)
  echo "capacitance_at_$f = $&c"
  destroy all
end
quit
.endc
.end
