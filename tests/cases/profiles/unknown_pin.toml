# ----------------------------------------------------------------------
#  unknown_pin.toml   pin that no cell has
# ----------------------------------------------------------------------

years       = 10
temperature = 105
supply      = "nominal"
bus_low     = 0.5

[probability]
default = 0.5
SCE     = 0.9
