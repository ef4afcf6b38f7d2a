# ----------------------------------------------------------------------
#  sg13g2_inv_8.toml   PMOS gate and source logic
# ----------------------------------------------------------------------
#
# Labelled by reading each netlist. The netlist read is the kit's
# subcircuit in libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, as
# copied to build/netlist/slow_1p08V_125C/sg13g2_inv_8.sp (a copy sits in
# tests/cases/netlists). XP0 is one eight-finger device from VDD to Y.

cell   = "sg13g2_inv_8"
inputs = ["A"]

[device]
XP0 = { gate = "A", source = "1", gate_net = "A", source_net = "VDD" }
