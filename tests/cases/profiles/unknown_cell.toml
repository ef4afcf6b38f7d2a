# ----------------------------------------------------------------------
#  unknown_cell.toml   cell pin of a cell not in the kit
# ----------------------------------------------------------------------

years       = 10
temperature = 105
supply      = "nominal"
bus_low     = 0.5

[probability]
default                     = 0.5
"sky130_fd_sc_hd__mux4_1/S" = 0.9
