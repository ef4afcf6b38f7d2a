# ------------------------------------------------------------------
#  nokit_lost.toml   configuration whose limits file is missing
# ------------------------------------------------------------------

include = "signoff/nokit_lost.limits.toml"
