# ----------------------------------------------------------------------
#  garbled.toml   profile that does not parse
# ----------------------------------------------------------------------

years       = 10
temperature = 105 C
supply      = "nominal"
