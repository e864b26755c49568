# ---------------------------------------------------------------------------
# ci_hd.limits.toml      Kind and corner of the case configuration
# ---------------------------------------------------------------------------

kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/lib/hd/sky130_fd_sc_hd__tt_025C_1v80.lib"]
