* sky130_fd_sc_hd__a2bb2o_1 extracted by Magic (extract.tcl), sa, sb and sd from the layout, nrd = nrs = 0, by jiage/netlist.py
.subckt sky130_fd_sc_hd__a2bb2o_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR X
X0 a_226_47.t0 A2_N.t1 a_226_297.t0 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0441 ps=0.63 w=0.42 l=0.15 sa=1.205 sb=0.265 sd=0.21 nrd=0 nrs=0
X1 a_489_413.t0 B1.t1 VPWR.t3 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=1.1 sb=0.26 sd=0.27 nrd=0 nrs=0
X2 a_226_297.t1 A1_N.t1 VPWR.t2 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.0441 pd=0.63 as=0.16675 ps=1.435 w=0.42 l=0.15 sa=0.845 sb=0.625 sd=0.21 nrd=0 nrs=0
X3 VPWR.t0 B2.t1 a_489_413.t2 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=0.68 sb=0.68 sd=0.27 nrd=0 nrs=0
X4 a_489_413.t1 a_226_47.t4 a_76_199.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 sa=0.26 sb=1.1 sd=0.27 nrd=0 nrs=0
X5 a_76_199.t2 a_226_47.t3 VGND.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1386 ps=1.08 w=0.42 l=0.15 sa=2.075 sb=1.1 sd=0.27 nrd=0 nrs=0
X6 VGND.t4 B1.t0 a_556_47.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=2.915 sb=0.26 sd=0.27 nrd=0 nrs=0
X7 a_556_47.t1 B2.t0 a_76_199.t0 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=2.495 sb=0.68 sd=0.27 nrd=0 nrs=0
X8 VGND.t0 A2_N.t0 a_226_47.t1 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.08 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=1.265 sb=1.91 sd=0.27 nrd=0 nrs=0
X9 a_226_47.t2 A1_N.t0 VGND.t3 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1201 ps=1.085 w=0.42 l=0.15 sa=0.845 sb=2.33 sd=0.27 nrd=0 nrs=0
X10 VPWR.t1 a_76_199.t4 X.t1 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.16675 pd=1.435 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=0.410863 sd=0.435 nrd=0 nrs=0
X11 VGND.t2 a_76_199.t3 X.t0 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.1201 pd=1.085 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=0.691364 sd=0.435 nrd=0 nrs=0
R0 VGND.n2 VGND.t4 243.315
R1 VGND.n13 VGND.n12 198.248
R2 VGND.n6 VGND.n5 185
R3 VGND.n4 VGND.n3 185
R4 VGND.n5 VGND.n4 111.43
R5 VGND.n12 VGND.t3 85.7148
R6 VGND.n4 VGND.t1 38.5719
R7 VGND.n5 VGND.t0 38.5719
R8 VGND.n3 VGND.n2 32.5922
R9 VGND.n11 VGND.n1 29.8804
R10 VGND.n12 VGND.t2 25.9346
R11 VGND.n14 VGND.n13 21.4593
R12 VGND.n13 VGND.n11 15.4358
R13 VGND.n8 VGND.n7 9.3005
R14 VGND.n9 VGND.n1 9.3005
R15 VGND.n11 VGND.n10 9.3005
R16 VGND.n13 VGND.n0 9.3005
R17 VGND.n15 VGND.n14 9.3005
R18 VGND.n7 VGND.n6 8.64611
R19 VGND.n14 VGND 6.02403
R20 VGND.n6 VGND.n1 1.68471
R21 VGND.n8 VGND.n2 0.660127
R22 VGND.n9 VGND.n8 0.120292
R23 VGND.n10 VGND.n9 0.120292
R24 VGND.n10 VGND.n0 0.120292
R25 VGND.n15 VGND.n0 0.120292
R26 VGND.n7 VGND.n3 0.112781
R27 VGND VGND.n15 0.0213333
R28 A2_N.n0 A2_N.t0 206.19
R29 A2_N A2_N.n0 154.429
R30 A2_N.n0 A2_N.t1 142.344
R31 A1_N.n0 A1_N.t0 206.19
R32 A1_N.n1 A1_N.n0 152
R33 A1_N.n0 A1_N.t1 148.35
R34 A1_N.n1 A1_N 11.055
R35 A1_N A1_N.n1 2.13383
R36 VPWR.n1 VPWR.n0 610.957
R37 VPWR.n3 VPWR.n2 602.213
R38 VPWR.n2 VPWR.t2 143.06
R39 VPWR.n0 VPWR.t3 63.3219
R40 VPWR.n0 VPWR.t0 63.3219
R41 VPWR.n2 VPWR.t1 25.6105
R42 VPWR.n4 VPWR.n3 21.4593
R43 VPWR.n5 VPWR.n4 9.3005
R44 VPWR.n3 VPWR.n1 7.10332
R45 VPWR.n4 VPWR 6.02403
R46 VPWR.n5 VPWR.n1 0.15687
R47 VPWR VPWR.n5 0.0213333
R48 X X.t1 755.631
R49 X.n1 X.t1 755.481
R50 X.n0 X.t0 209.923
R51 X.n1 X.n0 76.1746
R52 X.n0 X 6.64665
R53 X X.n1 1.23127
R54 B1.n0 B1.t1 327.057
R55 B1.n0 B1.t0 239.768
R56 B1.n1 B1.n0 152
R57 B1.n1 B1 14.0313
R58 B1 B1.n1 2.70819
R59 B2.n0 B2.t0 305.803
R60 B2.n0 B2.t1 235.109
R61 B2 B2.n0 158.188
R62 VPB.t3 VPB.t1 565.265
R63 VPB.t2 VPB.t4 346.262
R64 VPB.t5 VPB.t0 248.599
R65 VPB.t1 VPB.t5 248.599
R66 VPB.t4 VPB.t3 213.084
R67 VPB VPB.t2 189.409
R68 VNB.t3 VNB.t1 2306.8
R69 VNB.t2 VNB.t4 1666.02
R70 VNB.t5 VNB.t0 1196.12
R71 VNB.t1 VNB.t5 1196.12
R72 VNB.t4 VNB.t3 1196.12
R73 VNB VNB.t2 911.327
R74 a_556_47.t0 a_556_47.t1 77.1434
R75 a_226_297.t0 a_226_297.t1 98.5005
R76 a_489_413.t0 a_489_413.n0 1331.51
R77 a_489_413.n0 a_489_413.t1 63.3219
R78 a_489_413.n0 a_489_413.t2 63.3219
R79 a_226_47.t0 a_226_47.n1 710.439
R80 a_226_47.n1 a_226_47.n0 152
R81 a_226_47.n1 a_226_47.n2 272.719
R82 a_226_47.n2 a_226_47.t2 38.5719
R83 a_226_47.n2 a_226_47.t1 38.5719
R84 a_226_47.n0 a_226_47.t3 131.099
R85 a_226_47.n0 a_226_47.t4 286.32
R86 a_76_199.n0 a_76_199.t2 38.5719
R87 a_76_199.t0 a_76_199.n0 38.5719
R88 a_76_199.n0 a_76_199.n1 320.529
R89 a_76_199.n1 a_76_199.n2 318.526
R90 a_76_199.n2 a_76_199.t3 169.237
R91 a_76_199.n2 a_76_199.t4 241.536
R92 a_76_199.n1 a_76_199.t1 648.322
C0 B1 VGND 0.04784f
C1 A1_N A2_N 0.10971f
C2 B1 B2 0.18184f
C3 X VPB 0.0136f
C4 B1 VPWR 0.01879f
C5 VGND X 0.06404f
C6 VGND VPB 0.0141f
C7 B2 VPB 0.06455f
C8 X VPWR 0.05983f
C9 VPWR VPB 0.10391f
C10 VGND B2 0.03352f
C11 VGND VPWR 0.07464f
C12 A1_N X 0.0025f
C13 A1_N VPB 0.03387f
C14 VPWR B2 0.01729f
C15 A1_N VGND 0.02822f
C16 X A2_N 0
C17 A2_N VPB 0.03274f
C18 A1_N VPWR 0.00678f
C19 VGND A2_N 0.01735f
C20 A2_N VPWR 0.00449f
C21 B1 VPB 0.08034f
C22 VGND VNB 0.47814f
C23 A2_N VNB 0.16557f
C24 A1_N VNB 0.18423f
C25 VPWR VNB 0.38596f
C26 X VNB 0.16652f
C27 B1 VNB 0.28598f
C28 B2 VNB 0.05393f
C29 VPB VNB 0.85054f
C30 a_76_199.t0 VNB 0.01744f
C31 a_76_199.n0 VNB 0.09058f
C32 a_76_199.t1 VNB 0.06231f
C33 a_76_199.n1 VNB 0.4539f
C34 a_76_199.t4 VNB 0.06996f
C35 a_76_199.t3 VNB 0.04393f
C36 a_76_199.n2 VNB 0.18267f
C37 a_76_199.t2 VNB 0.01744f
C38 a_226_47.t0 VNB 0.07033f
C39 a_226_47.t4 VNB 0.06453f
C40 a_226_47.t3 VNB 0.03753f
C41 a_226_47.n0 VNB 0.25804f
C42 a_226_47.n1 VNB 0.22615f
C43 a_226_47.t2 VNB 0.01826f
C44 a_226_47.t1 VNB 0.01826f
C45 a_226_47.n2 VNB 0.0668f
C46 a_489_413.t0 VNB 0.14928f
C47 a_489_413.t1 VNB 0.01582f
C48 a_489_413.t2 VNB 0.01582f
C49 a_489_413.n0 VNB 0.1337f
C50 a_226_297.t0 VNB 0.00453f
C51 a_226_297.t1 VNB 0.00453f
C52 a_556_47.t0 VNB 0.0073f
C53 a_556_47.t1 VNB 0.0073f
C54 VPB.t0 VNB 0.11934f
C55 VPB.t5 VNB 0.05761f
C56 VPB.t1 VNB 0.09431f
C57 VPB.t3 VNB 0.09019f
C58 VPB.t4 VNB 0.06481f
C59 VPB.t2 VNB 0.06207f
C60 B2.t1 VNB 0.10797f
C61 B2.t0 VNB 0.13317f
C62 B2.n0 VNB 0.29381f
C63 B1.t1 VNB 0.05436f
C64 B1.t0 VNB 0.04299f
C65 B1.n0 VNB 0.13347f
C66 B1.n1 VNB 0.0267f
C67 X.t1 VNB 0.05815f
C68 X.t0 VNB 0.04163f
C69 X.n0 VNB 0.04287f
C70 X.n1 VNB 0.04074f
C71 VPWR.t3 VNB 0.00598f
C72 VPWR.t0 VNB 0.00598f
C73 VPWR.n0 VNB 0.01333f
C74 VPWR.n1 VNB 0.4241f
C75 VPWR.t2 VNB 0.01352f
C76 VPWR.t1 VNB 0.01372f
C77 VPWR.n2 VNB 0.04362f
C78 VPWR.n3 VNB 0.05411f
C79 VPWR.n4 VNB 0.00655f
C80 VPWR.n5 VNB 0.04434f
C81 A1_N.t1 VNB 0.03547f
C82 A1_N.t0 VNB 0.0445f
C83 A1_N.n0 VNB 0.09931f
C84 A1_N.n1 VNB 0.04006f
C85 A2_N.t1 VNB 0.04366f
C86 A2_N.t0 VNB 0.05453f
C87 A2_N.n0 VNB 0.1271f
C88 VGND.n0 VNB 0.03352f
C89 VGND.n1 VNB 0.01522f
C90 VGND.t4 VNB 0.01702f
C91 VGND.n2 VNB 0.07729f
C92 VGND.n3 VNB 0.01926f
C93 VGND.t1 VNB 0.0043f
C94 VGND.n4 VNB 0.01673f
C95 VGND.t0 VNB 0.0043f
C96 VGND.n5 VNB 0.01673f
C97 VGND.n6 VNB 0.0199f
C98 VGND.n7 VNB 0.01687f
C99 VGND.n8 VNB 0.11323f
C100 VGND.n9 VNB 0.03352f
C101 VGND.n10 VNB 0.03352f
C102 VGND.n11 VNB 0.008f
C103 VGND.t3 VNB 0.00956f
C104 VGND.t2 VNB 0.00736f
C105 VGND.n12 VNB 0.02088f
C106 VGND.n13 VNB 0.04512f
C107 VGND.n14 VNB 0.00471f
C108 VGND.n15 VNB 0.01967f
.ends
