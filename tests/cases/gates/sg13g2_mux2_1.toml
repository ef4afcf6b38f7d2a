# ----------------------------------------------------------------------
#  sg13g2_mux2_1.toml   PMOS gate and source logic
# ----------------------------------------------------------------------
#
# Labelled by reading each netlist. The netlist read is the kit's
# subcircuit in libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, as
# copied to build/netlist/slow_1p08V_125C/sg13g2_mux2_1.sp (a copy sits in
# tests/cases/netlists). XP0 with XN0 is the inverter from S to Sb. The
# inverting mux drives net6 through two stacks a side, XP1 (S) over XP2
# (A0) by way of net4 and XP3 (Sb) over XP4 (A1) by way of net5, so net6 is
# the inverse of X. XP5 with XN5 is the output inverter. Every device is
# written drain, gate, source, so source_net is the third terminal.
#
# net4 is high while S is low. With S high and A0 low it follows net6
# (!A1) through XP2, and a low there only falls to about one threshold
# above VSS. With S and A0 both high it floats and is labelled !A1, which
# does not change the stress of XP2 because A0 is high. net5 is treated the
# same way. It is high while S is high, follows net6 (!A0) with S and A1
# low, and floats with S low and A1 high, where it is labelled !A0.

cell   = "sg13g2_mux2_1"
inputs = ["A0", "A1", "S"]

[device]
XP0 = { gate = "S",                          source = "1",        gate_net = "S",    source_net = "VDD"  }
XP1 = { gate = "S",                          source = "1",        gate_net = "S",    source_net = "VDD"  }
XP2 = { gate = "A0",                         source = "!S | !A1", gate_net = "A0",   source_net = "net4" }
XP3 = { gate = "!S",                         source = "1",        gate_net = "Sb",   source_net = "VDD"  }
XP4 = { gate = "A1",                         source = "S | !A0",  gate_net = "A1",   source_net = "net5" }
XP5 = { gate = "!(S & A1 | !S & A0)",        source = "1",        gate_net = "net6", source_net = "VDD"  }
