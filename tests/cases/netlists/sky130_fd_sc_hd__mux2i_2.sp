* sky130_fd_sc_hd__mux2i_2 extracted by Magic (extract.tcl), sa, sb and sd from the layout, nrd = nrs = 0, by jiage/netlist.py
.subckt sky130_fd_sc_hd__mux2i_2 A0 A1 S VGND VNB VPB VPWR Y
X0 a_361_47.t2 A0.t1 Y.t7 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=1.76 sd=0.27 nrd=0 nrs=0
X1 Y.t6 A0.t2 a_193_297.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.155 pd=1.31 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=1.34 sd=0.27 nrd=0 nrs=0
X2 VPWR.t2 a_27_47.t4 a_361_297.t0 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 sa=1.94 sb=0.26 sd=0.27 nrd=0 nrs=0
X3 a_361_297.t1 a_27_47.t5 VPWR.t3 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=1.52 sb=0.68 sd=0.27 nrd=0 nrs=0
X4 VPWR.t0 S.t3 a_193_297.t3 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=1.1 sb=1.1 sd=0.27 nrd=0 nrs=0
X5 Y.t2 A0.t0 a_361_47.t3 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=1.34 sd=0.27 nrd=0 nrs=0
X6 a_193_297.t2 S.t4 VPWR.t1 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=1.52 sd=0.27 nrd=0 nrs=0
X7 a_361_297.t2 A1.t3 Y.t4 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.155 ps=1.31 w=1 l=0.15 sa=1.14 sb=0.88 sd=0.275 nrd=0 nrs=0
X8 a_193_47.t2 S.t1 VGND.t0 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=1.52 sd=0.27 nrd=0 nrs=0
X9 a_361_47.t1 a_27_47.t3 VGND.t3 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.52 sb=0.68 sd=0.27 nrd=0 nrs=0
X10 a_193_297.t0 A0.t3 Y.t5 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=1.76 sd=0.27 nrd=0 nrs=0
X11 Y.t3 A1.t2 a_361_297.t3 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.455 pd=2.91 as=0.1375 ps=1.275 w=1 l=0.15 sa=1.565 sb=0.455 sd=0.275 nrd=0 nrs=0
X12 Y.t0 A1.t0 a_193_47.t1 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.29575 pd=2.21 as=0.08937 ps=0.925 w=0.65 l=0.15 sa=1.565 sb=0.455 sd=0.275 nrd=0 nrs=0
X13 VGND.t2 S.t0 a_193_47.t3 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.1 sb=1.1 sd=0.27 nrd=0 nrs=0
X14 VGND.t1 a_27_47.t2 a_361_47.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.94 sb=0.26 sd=0.27 nrd=0 nrs=0
X15 a_193_47.t0 A1.t1 Y.t1 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.08937 pd=0.925 as=0.10075 ps=0.96 w=0.65 l=0.15 sa=1.14 sb=0.88 sd=0.275 nrd=0 nrs=0
X16 VPWR.t4 S.t5 a_27_47.t0 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=1.94 sd=0.27 nrd=0 nrs=0
X17 VGND.t4 S.t2 a_27_47.t1 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=1.94 sd=0.27 nrd=0 nrs=0
R0 VGND.n1 VGND.t1 301.7
R1 VGND.n6 VGND.n5 200.201
R2 VGND.n3 VGND.n2 116.112
R3 VGND.n2 VGND.t3 24.9236
R4 VGND.n2 VGND.t2 24.9236
R5 VGND.n5 VGND.t0 24.9236
R6 VGND.n5 VGND.t4 24.9236
R7 VGND.n6 VGND.n4 23.7181
R8 VGND.n4 VGND.n3 21.4593
R9 VGND.n4 VGND.n0 9.3005
R10 VGND.n7 VGND.n6 7.12063
R11 VGND.n3 VGND.n1 6.65102
R12 VGND.n1 VGND.n0 0.892006
R13 VGND.n7 VGND.n0 0.148519
R14 VGND VGND.n7 0.11354
R15 Y.n1 Y.t5 918.735
R16 Y.n2 Y.t3 738.703
R17 Y.n1 Y.n0 585
R18 Y.n4 Y.t7 331.325
R19 Y.n5 Y.t0 245.923
R20 Y.n4 Y.n3 185
R21 Y Y.n5 106.165
R22 Y.n5 Y.n4 81.3181
R23 Y.n2 Y.n1 65.5064
R24 Y.n3 Y.t1 32.3082
R25 Y.n0 Y.t4 30.5355
R26 Y.n0 Y.t6 30.5355
R27 Y.n3 Y.t2 24.9236
R28 Y Y.n2 22.7728
R29 VPWR.n2 VPWR.t2 879.044
R30 VPWR.n6 VPWR.n1 599.74
R31 VPWR.n4 VPWR.n3 599.74
R32 VPWR.n1 VPWR.t1 26.5955
R33 VPWR.n1 VPWR.t4 26.5955
R34 VPWR.n3 VPWR.t3 26.5955
R35 VPWR.n3 VPWR.t0 26.5955
R36 VPWR.n6 VPWR.n5 22.9652
R37 VPWR.n5 VPWR.n4 15.4358
R38 VPWR.n5 VPWR.n0 9.3005
R39 VPWR.n7 VPWR.n6 7.12063
R40 VPWR.n4 VPWR.n2 6.88313
R41 VPWR.n2 VPWR.n0 0.619932
R42 VPWR.n7 VPWR.n0 0.148519
R43 VPWR VPWR.n7 0.11354
R44 A1.n1 A1.t2 212.081
R45 A1.n0 A1.t3 212.081
R46 A1.n2 A1.n1 174.639
R47 A1.n1 A1.t0 139.78
R48 A1.n0 A1.t1 139.78
R49 A1.n1 A1.n0 62.0763
R50 A1 A1.n2 11.2251
R51 A1.n2 A1 2.16665
R52 A0.n1 A0.t2 212.081
R53 A0.n0 A0.t3 212.081
R54 A0.n6 A0.n5 206.627
R55 A0.n3 A0.n2 152
R56 A0.n5 A0.n4 152
R57 A0.n1 A0.t0 139.78
R58 A0.n0 A0.t1 139.78
R59 A0.n2 A0.n0 32.8641
R60 A0.n2 A0.n1 28.4823
R61 A0.n4 A0.n3 21.7605
R62 A0.n6 A0 18.8805
R63 A0.n5 A0.n0 17.3817
R64 A0 A0.n6 10.5605
R65 A0.n3 A0 4.8005
R66 A0.n4 A0 2.8805
R67 S.n0 S.t3 212.081
R68 S.n1 S.t4 212.081
R69 S.n2 S.t5 212.081
R70 S S.n3 155.685
R71 S.n0 S.t0 139.78
R72 S.n1 S.t1 139.78
R73 S.n2 S.t2 139.78
R74 S.n1 S.n0 61.346
R75 S.n3 S.n1 54.7732
R76 S.n3 S.n2 6.57323
R77 VPB.t2 VPB.t0 556.386
R78 VPB.t1 VPB.t4 272.274
R79 VPB.t4 VPB.t5 251.559
R80 VPB.t0 VPB.t1 248.599
R81 VPB.t3 VPB.t2 248.599
R82 VPB.t8 VPB.t3 248.599
R83 VPB.t7 VPB.t8 248.599
R84 VPB.t6 VPB.t7 248.599
R85 VPB VPB.t6 189.409
R86 VNB.t0 VNB.t2 2677.02
R87 VNB.t3 VNB.t4 1310.03
R88 VNB.t4 VNB.t5 1210.36
R89 VNB.t2 VNB.t3 1196.12
R90 VNB.t1 VNB.t0 1196.12
R91 VNB.t8 VNB.t1 1196.12
R92 VNB.t7 VNB.t8 1196.12
R93 VNB.t6 VNB.t7 1196.12
R94 VNB VNB.t6 911.327
R95 a_361_47.t2 a_361_47.n0 24.9236
R96 a_361_47.n0 a_361_47.t3 24.9236
R97 a_361_47.n0 a_361_47.n1 489.13
R98 a_361_47.n1 a_361_47.t1 24.9236
R99 a_361_47.n1 a_361_47.t0 24.9236
R100 a_193_47.n0 a_193_47.t0 24.9236
R101 a_193_47.t1 a_193_47.n0 25.8467
R102 a_193_47.n0 a_193_47.n1 410.267
R103 a_193_47.n1 a_193_47.t2 24.9236
R104 a_193_47.n1 a_193_47.t3 24.9236
R105 a_361_297.t2 a_361_297.n0 27.5805
R106 a_361_297.n0 a_361_297.t3 26.5955
R107 a_361_297.n0 a_361_297.n1 1349.97
R108 a_361_297.n1 a_361_297.t1 26.5955
R109 a_361_297.n1 a_361_297.t0 26.5955
R110 a_193_297.n0 a_193_297.t0 26.5955
R111 a_193_297.t1 a_193_297.n0 26.5955
R112 a_193_297.n0 a_193_297.n1 1345.62
R113 a_193_297.n1 a_193_297.t2 26.5955
R114 a_193_297.n1 a_193_297.t3 26.5955
R115 a_27_47.t1 a_27_47.n3 288.187
R116 a_27_47.n3 a_27_47.t0 872.39
R117 a_27_47.n3 a_27_47.n2 278.284
R118 a_27_47.n2 a_27_47.n1 14.4605
R119 a_27_47.n2 a_27_47.n0 53.0205
R120 a_27_47.n1 a_27_47.t5 212.081
R121 a_27_47.n1 a_27_47.t3 149.421
R122 a_27_47.n0 a_27_47.t4 212.081
R123 a_27_47.n0 a_27_47.t2 149.421
C0 S VPB 0.08726f
C1 S A1 0
C2 VPWR VGND 0.03922f
C3 VGND VPB 0.00473f
C4 VPWR A0 0.02039f
C5 S Y 0
C6 A0 VPB 0.08538f
C7 VGND A1 0.0186f
C8 A0 A1 0.05766f
C9 Y VGND 0.24047f
C10 Y A0 0.03276f
C11 S VGND 0.08643f
C12 VPWR VPB 0.11685f
C13 S A0 0
C14 VPWR A1 0.01949f
C15 A1 VPB 0.07355f
C16 A0 VGND 0.01541f
C17 VPWR Y 0.246f
C18 Y VPB 0.0221f
C19 Y A1 0.12105f
C20 VPWR S 0.05114f
C21 VGND VNB 0.6251f
C22 Y VNB 0.18967f
C23 VPWR VNB 0.5109f
C24 A1 VNB 0.20639f
C25 A0 VNB 0.20782f
C26 S VNB 0.21736f
C27 VPB VNB 1.09408f
C28 a_27_47.t1 VNB 0.08345f
C29 a_27_47.t2 VNB 0.02688f
C30 a_27_47.t4 VNB 0.04402f
C31 a_27_47.n0 VNB 0.06556f
C32 a_27_47.t3 VNB 0.02688f
C33 a_27_47.t5 VNB 0.04402f
C34 a_27_47.n1 VNB 0.05235f
C35 a_27_47.n2 VNB 0.06918f
C36 a_27_47.n3 VNB 0.28924f
C37 a_27_47.t0 VNB 0.10165f
C38 a_193_297.t1 VNB 0.03442f
C39 a_193_297.n0 VNB 0.19777f
C40 a_193_297.t2 VNB 0.03442f
C41 a_193_297.t3 VNB 0.03442f
C42 a_193_297.n1 VNB 0.19717f
C43 a_193_297.t0 VNB 0.03442f
C44 a_361_297.t2 VNB 0.03655f
C45 a_361_297.n0 VNB 0.20742f
C46 a_361_297.t1 VNB 0.03524f
C47 a_361_297.t0 VNB 0.03524f
C48 a_361_297.n1 VNB 0.20881f
C49 a_361_297.t3 VNB 0.03524f
C50 a_193_47.t1 VNB 0.02884f
C51 a_193_47.n0 VNB 0.26943f
C52 a_193_47.t2 VNB 0.02781f
C53 a_193_47.t3 VNB 0.02781f
C54 a_193_47.n1 VNB 0.27431f
C55 a_193_47.t0 VNB 0.02781f
C56 a_361_47.t2 VNB 0.0248f
C57 a_361_47.n0 VNB 0.15722f
C58 a_361_47.t1 VNB 0.0248f
C59 a_361_47.t0 VNB 0.0248f
C60 a_361_47.n1 VNB 0.15386f
C61 a_361_47.t3 VNB 0.0248f
C62 VPB.t5 VNB 0.09894f
C63 VPB.t4 VNB 0.04101f
C64 VPB.t1 VNB 0.04078f
C65 VPB.t0 VNB 0.06303f
C66 VPB.t2 VNB 0.06303f
C67 VPB.t3 VNB 0.03893f
C68 VPB.t8 VNB 0.03893f
C69 VPB.t7 VNB 0.03893f
C70 VPB.t6 VNB 0.03429f
C71 S.t4 VNB 0.04512f
C72 S.t1 VNB 0.02659f
C73 S.t3 VNB 0.04512f
C74 S.t0 VNB 0.02659f
C75 S.n0 VNB 0.07571f
C76 S.n1 VNB 0.09166f
C77 S.t5 VNB 0.04512f
C78 S.t2 VNB 0.02659f
C79 S.n2 VNB 0.05125f
C80 S.n3 VNB 0.03022f
C81 A0.t3 VNB 0.04771f
C82 A0.t1 VNB 0.02811f
C83 A0.n0 VNB 0.06289f
C84 A0.t2 VNB 0.04771f
C85 A0.t0 VNB 0.02811f
C86 A0.n1 VNB 0.06843f
C87 A0.n2 VNB 0.03149f
C88 A0.n3 VNB 0.01886f
C89 A0.n4 VNB 0.01749f
C90 A0.n5 VNB 0.06475f
C91 A0.n6 VNB 0.03297f
C92 A1.t2 VNB 0.03736f
C93 A1.t0 VNB 0.02202f
C94 A1.t3 VNB 0.03736f
C95 A1.t1 VNB 0.02202f
C96 A1.n0 VNB 0.06298f
C97 A1.n1 VNB 0.08755f
C98 A1.n2 VNB 0.02327f
C99 VPWR.n0 VNB 0.38782f
C100 VPWR.t1 VNB 0.01384f
C101 VPWR.t4 VNB 0.01384f
C102 VPWR.n1 VNB 0.02813f
C103 VPWR.t2 VNB 0.04884f
C104 VPWR.n2 VNB 0.16577f
C105 VPWR.t3 VNB 0.01384f
C106 VPWR.t0 VNB 0.01384f
C107 VPWR.n3 VNB 0.02813f
C108 VPWR.n4 VNB 0.04838f
C109 VPWR.n5 VNB 0.00889f
C110 VPWR.n6 VNB 0.05095f
C111 VPWR.n7 VNB 0.0432f
C112 Y.t5 VNB 0.08734f
C113 Y.t4 VNB 0.0279f
C114 Y.t6 VNB 0.0279f
C115 Y.n0 VNB 0.0558f
C116 Y.n1 VNB 0.09563f
C117 Y.t3 VNB 0.15281f
C118 Y.n2 VNB 0.05257f
C119 Y.t7 VNB 0.06216f
C120 Y.t1 VNB 0.02048f
C121 Y.t2 VNB 0.0158f
C122 Y.n3 VNB 0.03627f
C123 Y.n4 VNB 0.09324f
C124 Y.t0 VNB 0.08967f
C125 Y.n5 VNB 0.09788f
C126 VGND.n0 VNB 0.44485f
C127 VGND.t1 VNB 0.03468f
C128 VGND.n1 VNB 0.11856f
C129 VGND.t3 VNB 0.00934f
C130 VGND.t2 VNB 0.00934f
C131 VGND.n2 VNB 0.02614f
C132 VGND.n3 VNB 0.05771f
C133 VGND.n4 VNB 0.01085f
C134 VGND.t0 VNB 0.00934f
C135 VGND.t4 VNB 0.00934f
C136 VGND.n5 VNB 0.02051f
C137 VGND.n6 VNB 0.05599f
C138 VGND.n7 VNB 0.04484f
.ends
