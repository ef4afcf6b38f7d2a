# ----------------------------------------------------------------------
#  sky130_fd_sc_hd__clkinv_8.toml   PMOS gate and source logic
# ----------------------------------------------------------------------
#
# Labelled by reading each netlist. The netlist read is the Magic RC
# extraction of the cell, build/netlist/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8.sp
# (a copy sits in tests/cases/netlists). All twelve PMOS fingers hang from
# VPWR with their gate on a piece of A. Magic swaps drain and source from
# finger to finger, so source_net names the VPWR terminal wherever it sits.

cell   = "sky130_fd_sc_hd__clkinv_8"
inputs = ["A"]

[device]
X1  = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X4  = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X5  = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X6  = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X8  = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X10 = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X11 = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X13 = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X14 = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X16 = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X17 = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
X18 = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }
