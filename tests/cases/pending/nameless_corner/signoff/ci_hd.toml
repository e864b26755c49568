# ---------------------------------------------------------------------------
# ci_hd.toml             Configuration with a corner that has no name
# ---------------------------------------------------------------------------

kind = "models"

[[corner]]
process = "tt"
vdd = 1.8
temp = 25

[library]
cells = ["sky130_fd_sc_hd__inv_2"]
