# ----------------------------------------------------------------------
#  sky130_fd_sc_hd__mux2i_2.toml   PMOS gate and source logic
# ----------------------------------------------------------------------
#
# Labelled by reading each netlist. The netlist read is the Magic RC
# extraction of the cell, build/netlist/tt_100C_1v80/sky130_fd_sc_hd__mux2i_2.sp
# (a copy sits in tests/cases/netlists). X16 with X17 is the inverter
# a_27_47 = !S. The inverting mux is two stacks of two fingers each.
#
# X4 and X6 (S) run from VPWR to a_193_297, then X1 and X10 (A0) to Y.
# X2 and X3 (a_27_47) run from VPWR to a_361_297, then X7 and X11 (A1)
# to Y. Magic swaps drain and source from finger to finger, so X16, X4,
# X2, X10 and X7 have the upper node on their drain terminal.
#
# The stack nodes follow Y through the lower fingers when the upper pair
# is off. With S high and A0 low, a_193_297 is at Y = !A1, so X1 and X10
# are stressed with A0 and A1 low and S high although their stack carries
# no current. a_193_297 floats with S and A0 high and is labelled !A1
# there. a_361_297 mirrors it (S | !A0, floating with S low and A1 high).
# Neither floating state can stress the device, because its gate is high.
# In the stress operating points (tt, 105 C, 1.8 V) a floating stack node
# sits at 1.74 to 1.80 V, held up by leakage, whatever its label. A stack
# node pulled low through the PMOS below it stops at 0.31 to 0.33 V and is
# labelled 0.

cell   = "sky130_fd_sc_hd__mux2i_2"
inputs = ["A0", "A1", "S"]

[device]
X1  = { gate = "A0", source = "!S | !A1", gate_net = "A0",      source_net = "a_193_297" }
X2  = { gate = "!S", source = "1",        gate_net = "a_27_47", source_net = "VPWR" }
X3  = { gate = "!S", source = "1",        gate_net = "a_27_47", source_net = "VPWR" }
X4  = { gate = "S",  source = "1",        gate_net = "S",       source_net = "VPWR" }
X6  = { gate = "S",  source = "1",        gate_net = "S",       source_net = "VPWR" }
X7  = { gate = "A1", source = "S | !A0",  gate_net = "A1",      source_net = "a_361_297" }
X10 = { gate = "A0", source = "!S | !A1", gate_net = "A0",      source_net = "a_193_297" }
X11 = { gate = "A1", source = "S | !A0",  gate_net = "A1",      source_net = "a_361_297" }
X16 = { gate = "S",  source = "1",        gate_net = "S",       source_net = "VPWR" }
