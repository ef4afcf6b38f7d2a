# ------------------------------------------------------------------
#  nokit_limits.toml   limits of a kit that jiage does not carry
# ------------------------------------------------------------------

kind = "models"
kit  = "nokit"
