# ----------------------------------------------------------------------
#  no_bus_low.toml   profile without a bus state
# ----------------------------------------------------------------------

years       = 10
temperature = 105
supply      = "nominal"

[probability]
default = 0.5
