# ----------------------------------------------------------------------
#  sg13g2_a21oi_1.toml   PMOS gate and source logic
# ----------------------------------------------------------------------
#
# Labelled by reading each netlist. The netlist read is the kit's
# subcircuit in libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, as
# copied to build/netlist/slow_1p08V_125C/sg13g2_a21oi_1.sp (a copy sits
# in tests/cases/netlists). XP0 (A1) and XP1 (A2) sit in parallel from VDD
# to net2, and XP2 (B1) is stacked between net2 and Y. Every device is
# written drain, gate, source, so source_net is the third terminal.
#
# net2 is high whenever A1 or A2 is low. With A1 and A2 high and B1 low it
# is pulled down through XP2 to Y, which the NMOS stack holds low, so it is
# labelled 0 there although it only falls to about one threshold above
# VSS. With all three inputs high net2 floats. It is labelled 0 there as
# well, which does not change the stress of XP2 because B1 is high.

cell   = "sg13g2_a21oi_1"
inputs = ["A1", "A2", "B1"]

[device]
XP0 = { gate = "A1", source = "1",           gate_net = "A1", source_net = "VDD"  }
XP1 = { gate = "A2", source = "1",           gate_net = "A2", source_net = "VDD"  }
XP2 = { gate = "B1", source = "!(A1 & A2)",  gate_net = "B1", source_net = "net2" }
