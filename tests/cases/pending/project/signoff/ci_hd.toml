# ---------------------------------------------------------------------------
# ci_hd.toml             Configuration whose kind and corners are included
# ---------------------------------------------------------------------------

include = "signoff/ci_hd.limits.toml"

[library]
cells = ["sky130_fd_sc_hd__inv_2"]
