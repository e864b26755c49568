# ---------------------------------------------------------------------------
# ci_hd.toml             Configuration with an unclosed list
# ---------------------------------------------------------------------------

kind = "models"

[library]
cells = ["sky130_fd_sc_hd__inv_2",
