# ------------------------------------------------------------------
#  nokit_nbti.toml   configuration whose limits name no jiage kit
# ------------------------------------------------------------------

include = "signoff/nokit_limits.toml"
