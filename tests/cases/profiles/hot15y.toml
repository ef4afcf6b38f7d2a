# ----------------------------------------------------------------------
#  hot15y.toml   a user's profile: 15 years at 125 C
# ----------------------------------------------------------------------

years       = 15
temperature = 125
supply      = "nominal"
bus_low     = 0.3

[probability]
default          = 0.6
A                = 0.7
S                = 0.85
"sg13g2_inv_8/A" = 0.2
