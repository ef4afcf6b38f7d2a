# ----------------------------------------------------------------------
#  overrides.toml   cell pin over pin over default
# ----------------------------------------------------------------------

years       = 10
temperature = 105
supply      = 1.5
bus_low     = 0.4

[probability]
default                      = 0.5
S                            = 0.9
"sky130_fd_sc_hd__mux2i_2/S" = 0.2
