* resistor_divider: three 10 GOhm resistors meeting at Y, and one diode held
* in reverse from VDD to VSS, whose current is Is plus gmin times the supply
* (ngspice places gmin across each junction), so a leakage figure can be
* worked by hand
.subckt resistor_divider Y A VDD VSS
R1 VDD Y 10G
R2 Y VSS 10G
R3 A Y 10G
D1 VSS VDD leak
.model leak d is=1e-12 tnom=25
.ends
