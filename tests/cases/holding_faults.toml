# ---------------------------------------------------------------------------
# holding_faults.toml    Named cases of the two holding faults
# ---------------------------------------------------------------------------
#
# Each case is a held hd victim under a switching buf_8 aggressor at
# tt_025C_1v80, on two coupled lines of 1 mm of met2 at minimum spacing with
# the totals that OpenRCX extracts. Both lines take the same resistance and
# ground capacitance, and the coupling is the total between them. An inv_2
# receiver sits at the far end of each line. `swank cases` runs every case
# (`--name` picks one) and doc/faults.rst gives the hand calculation and the
# runs behind the figures below.
#
# Sections. The reference deck of a case holds the ladder at N and at 2N
# sections side by side and fails when the two peaks differ by more than
# 0.5 mV at the receiver input or the driver output. In run F2 of
# doc/faults.rst, 8 sections against 16 differed by up to 0.49 mV (hd nand2_4
# held high under a falling aggressor, driver output, 511.89 against
# 512.38 mV), at the edge of that share, and 16 against 32 by up to 0.12 mV
# (the same site, 512.38 against 512.50 mV). The cases take 16 sections.
#
# nand2_4 case. In run F3 of doc/faults.rst the table swap gave glitch errors
# of -126.3 mV held high under a falling aggressor, +113.0 mV held low under a
# rising one, +92.6 mV held low under a falling one and -82.7 mV held high
# under a rising one (each at the driver output, from errors of -1.0 to
# +0.5 mV without the fault in run F2). The case is held high under a falling
# aggressor. Its inputs are the held-high vector of run F1, whose tables the
# model is fitted from.

[[case]]
name                       = "nor2_1_held_high"
library                    = "hd"
corner                     = "tt_025C_1v80"
victim                     = "nor2_1"
held                       = "high"
victim_inputs              = "A=0 B=0"
aggressor                  = "buf_8"
aggressor_edge             = "fall"
receiver                   = "inv_2"
line_resistance_ohm        = 1237.8
line_ground_capacitance_ff = 52.1
coupling_capacitance_ff    = 104.5
sections                   = 16
reference_netlist          = "tests/fixtures/sky130_fd_sc_hd__nor2_1.spice"

[[case]]
name                       = "nand2_4_held_high"
library                    = "hd"
corner                     = "tt_025C_1v80"
victim                     = "nand2_4"
held                       = "high"
victim_inputs              = "A=0 B=1"
aggressor                  = "buf_8"
aggressor_edge             = "fall"
receiver                   = "inv_2"
line_resistance_ohm        = 1237.8
line_ground_capacitance_ff = 52.1
coupling_capacitance_ff    = 104.5
sections                   = 16
