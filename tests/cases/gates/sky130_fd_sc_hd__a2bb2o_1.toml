# ----------------------------------------------------------------------
#  sky130_fd_sc_hd__a2bb2o_1.toml   PMOS gate and source logic
# ----------------------------------------------------------------------
#
# Labelled by reading each netlist. The netlist read is the Magic RC
# extraction of the cell, build/netlist/tt_100C_1v80/sky130_fd_sc_hd__a2bb2o_1.sp
# (a copy sits in tests/cases/netlists). The cell has three stages.
#
# X2 (A1_N) and X0 (A2_N) are a series stack from VPWR through a_226_297
# to a_226_47, and with X8 and X9 they form the NOR a_226_47 = !A1_N & !A2_N.
# X1 (B1) and X3 (B2) sit in parallel from VPWR to a_489_413, and X4, gated
# by a_226_47, stacks from there onto a_76_199, so a_76_199 is
# !(a_226_47 | B1 & B2). X10 is the output inverter from VPWR to X. Every
# device is a single finger. X3 has VPWR on its drain terminal.
#
# The two series sources float in one state each, a_226_297 with A1_N and
# A2_N high and a_489_413 with B1, B2 and a_226_47 high. Both are labelled 0
# there because the devices above them are off. The label cannot stress X0
# or X4, because their gate is high in that state. Leakage of the off
# devices holds these nodes at 1.76 and 1.78 V in the stress operating
# points (tt, 105 C, 1.8 V). Where a node is pulled low only through the
# PMOS below it (A1_N high with A2_N low, or B1 and B2 high with a_226_47
# low), it stops at 0.32 to 0.34 V and is labelled 0.

cell   = "sky130_fd_sc_hd__a2bb2o_1"
inputs = ["A1_N", "A2_N", "B1", "B2"]

[device]
X0  = { gate = "A2_N",                       source = "!A1_N",      gate_net = "A2_N",     source_net = "a_226_297" }
X1  = { gate = "B1",                         source = "1",          gate_net = "B1",       source_net = "VPWR" }
X2  = { gate = "A1_N",                       source = "1",          gate_net = "A1_N",     source_net = "VPWR" }
X3  = { gate = "B2",                         source = "1",          gate_net = "B2",       source_net = "VPWR" }
X4  = { gate = "!A1_N & !A2_N",              source = "!(B1 & B2)", gate_net = "a_226_47", source_net = "a_489_413" }
X10 = { gate = "!(!A1_N & !A2_N | B1 & B2)", source = "1",          gate_net = "a_76_199", source_net = "VPWR" }
