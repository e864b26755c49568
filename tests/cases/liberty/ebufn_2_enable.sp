hd ebufn_2 enable after a bus turnaround and after a held output, written apart from the nldm template
* ---------------------------------------------------------------------------
* ebufn_2_enable.sp      hd ebufn_2, Z rising into 3.2537 fF, two histories
* ---------------------------------------------------------------------------
* The test `enable_spread_against_a_separate_deck` of tests/liberty.rs renders
* the tt model section and the cell from the kit under $PDK_ROOT into its two
* fields. A is high, so Z rises when TE_B falls over the
* kit's slowest slew, 1.5 ns / 0.6 = 2.5 ns from 0 to 100 %. The other driver is
* a switch of 16.6667 ps / 3.2537 fF = 5122.4 ohm to the node bus. In the first
* run bus falls from 1.8 V to 0 V from 20 to 36.667 ps, the switch opens halfway
* through its control ramp from 2520 to 2536.667 ps, and TE_B starts to fall at
* 2536.667 ps. The second run holds bus at 0 V from the operating point.

{{models}}
{{netlist}}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vdd   supply 0 1.8
va    a      0 1.8
vteb  teb    0 pwl(0 1.8 2536.667p 1.8 5036.667p 0)
xbuf  a teb 0 0 supply supply z sky130_fd_sc_hd__ebufn_2
cz    z      0 3.2537f

vbus  bus    0 pwl(0 1.8 20p 1.8 36.667p 0)
vctl  ctl    0 pwl(0 1 2520p 1 2536.667p 0)
sbus  z bus ctl 0 other
.model other sw vt=0.5 vh=0 ron=5122.4 roff=1e15

.control
set temp = 25
tran 1p 6n 0 5p
meas tran turnaround_delay trig v(teb) val=0.9 fall=1 targ v(z) val=0.9 rise=1
alter @vbus[pwl] = [ 0 0 1 0 ]
tran 1p 6n 0 5p
meas tran held_delay trig v(teb) val=0.9 fall=1 targ v(z) val=0.9 rise=1
quit
.endc

.end
