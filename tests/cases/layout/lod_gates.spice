* lod_gates of lod.gds, device lines written by hand in Magic's RC form

.subckt lod_gates IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 OUT1 OUT2 OUT3 OUT4 VGND VNB VPB VPWR
X0 OUT2.t0 IN3.t0 a_490_400.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 OUT1.t0 IN1.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X2 OUT3.t0 IN7.t0 a_1200_0.t1 VNB.t1 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X3 a_670_400.t1 IN5.t0 VPWR.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 OUT4.t0 IN8.t0 VGND.t2 VNB.t2 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X5 a_490_400.t0 IN2.t0 VPWR.t0 VPB.t2 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 a_1200_0.t0 IN6.t0 VGND.t1 VNB.t3 sky130_fd_pr__nfet_01v8 w=0.2 l=0.15
X7 a_670_400.t0 IN4.t0 OUT2.t1 VPB.t3 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
R0 OUT2.t0 OUT2.t1 12.5
C0 OUT1 VGND 0.1f
.ends
