# ---------------------------------------------------------------------------
# ci_hd.toml             Configuration that includes a missing file
# ---------------------------------------------------------------------------

include = ["signoff/absent.limits.toml"]

[library]
cells = ["sky130_fd_sc_hd__inv_2"]
