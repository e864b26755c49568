hd inv_2 single point, written apart from the nldm template
* ---------------------------------------------------------------------------
* inv_2_point.sp         hd inv_2, A rising over 100 ps into 20 fF
* ---------------------------------------------------------------------------
* The input is a pulse whose 0-100 % rise is 100 ps / 0.6 = 166.7 ps, which is a
* 20-80 % time of 100 ps; delay is A at 0.9 V rising to Y at 0.9 V falling.
* tests/liberty.rs renders the tt model section and the cell from the kit
* under $PDK_ROOT into its two fields, and the deck prints a delay of 75.3 ps.

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vdd  supply 0 1.8
vin  in     0 pulse(0 1.8 50p 166.6666667p 166.6666667p 5n 10n)
xinv in 0 0 supply supply out sky130_fd_sc_hd__inv_2
cout out    0 20f

.control
set temp = 25
tran 0.1p 1.5n
meas tran point_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
quit
.endc

.end
