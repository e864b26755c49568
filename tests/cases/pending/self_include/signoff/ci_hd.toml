# ---------------------------------------------------------------------------
# ci_hd.toml             Configuration that includes itself
# ---------------------------------------------------------------------------

include = "signoff/ci_hd.toml"
kind = "models"
