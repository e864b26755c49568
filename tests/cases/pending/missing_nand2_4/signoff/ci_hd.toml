# ---------------------------------------------------------------------------
# ci_hd.toml             Configuration beside the missing-cell rows
# ---------------------------------------------------------------------------

kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/lib/hd/sky130_fd_sc_hd__tt_025C_1v80.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__clkbuf_4"]
