# ----------------------------------------------------------------------
#  p_below.toml   select probability below the unit range
# ----------------------------------------------------------------------

years       = 10
temperature = 105
supply      = "nominal"
bus_low     = 0.5

[probability]
default = 0.5
S       = -0.01
