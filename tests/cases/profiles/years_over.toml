# ----------------------------------------------------------------------
#  years_over.toml   40 years, past the model's 30
# ----------------------------------------------------------------------

years       = 40
temperature = 105
supply      = "nominal"
bus_low     = 0.5

[probability]
default = 0.5
