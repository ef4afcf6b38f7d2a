* sky130_fd_sc_hd__clkinv_8 extracted by Magic with resistance and capacitance (jiage/magic/extract.tcl)
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
X0 Y.t12 A.t7 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VPWR.t11 A.t14 Y.t11 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 Y.t15 A.t1 VGND.t3 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 Y.t16 A.t3 VGND.t4 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 Y.t1 A.t15 VPWR.t1 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X5 VPWR.t6 A.t18 Y.t6 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.135 ps=1.27 w=1 l=0.15
X6 VPWR.t0 A.t16 Y.t0 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X7 Y.t14 A.t5 VGND.t2 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X8 Y.t10 A.t9 VPWR.t10 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X9 VGND.t1 A.t2 Y.t13 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X10 Y.t9 A.t17 VPWR.t9 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.1375 ps=1.275 w=1 l=0.15
X11 VPWR.t7 A.t8 Y.t7 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X12 VGND.t7 A.t4 Y.t19 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X13 VPWR.t8 A.t10 Y.t8 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X14 Y.t3 A.t11 VPWR.t3 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X15 VGND.t6 A.t6 Y.t18 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X16 VPWR.t4 A.t12 Y.t4 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X17 Y.t5 A.t13 VPWR.t5 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X18 Y.t2 A.t19 VPWR.t2 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X19 VGND.t5 A.t0 Y.t17 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
R0 VGND.n4 VGND.t5 245.494
R1 VGND.n15 VGND.t0 240.127
R2 VGND.n6 VGND.n5 200.127
R3 VGND.n9 VGND.n8 200.127
R4 VGND.n13 VGND.n2 200.127
R5 VGND.n5 VGND.t3 40.0005
R6 VGND.n5 VGND.t1 40.0005
R7 VGND.n8 VGND.t4 40.0005
R8 VGND.n8 VGND.t7 40.0005
R9 VGND.n2 VGND.t2 40.0005
R10 VGND.n2 VGND.t6 40.0005
R11 VGND.n9 VGND.n7 27.4829
R12 VGND.n13 VGND.n1 22.9652
R13 VGND.n14 VGND.n13 21.4593
R14 VGND.n15 VGND.n14 18.4476
R15 VGND.n9 VGND.n1 16.9417
R16 VGND.n7 VGND.n6 12.424
R17 VGND.n7 VGND.n3 9.3005
R18 VGND.n10 VGND.n9 9.3005
R19 VGND.n11 VGND.n1 9.3005
R20 VGND.n13 VGND.n12 9.3005
R21 VGND.n14 VGND.n0 9.3005
R22 VGND.n16 VGND.n15 7.26269
R23 VGND.n6 VGND.n4 6.80308
R24 VGND.n4 VGND.n3 0.797793
R25 VGND VGND.n16 0.231207
R26 VGND.n16 VGND.n0 0.15127
R27 VGND.n10 VGND.n3 0.120292
R28 VGND.n11 VGND.n10 0.120292
R29 VGND.n12 VGND.n11 0.120292
R30 VGND.n12 VGND.n0 0.120292
R31 Y.n15 Y.n6 317.498
R32 Y.n14 Y.n7 313.452
R33 Y.n1 Y.n0 313.452
R34 Y.n12 Y.n9 313.026
R35 Y.n13 Y.n8 312.618
R36 Y.n11 Y.n10 312.226
R37 Y.n19 Y.n2 207.569
R38 Y.n18 Y.n3 207.569
R39 Y.n17 Y.n4 207.569
R40 Y.n16 Y.n5 207.569
R41 Y.n16 Y.n15 172.8
R42 Y.n20 Y.n19 65.1299
R43 Y.n19 Y.n18 50.4476
R44 Y.n18 Y.n17 50.4476
R45 Y.n17 Y.n16 50.4476
R46 Y.n15 Y.n14 45.177
R47 Y.n14 Y.n13 45.177
R48 Y.n12 Y.n11 44.8005
R49 Y.n11 Y.n1 44.424
R50 Y.n13 Y.n12 44.0476
R51 Y.n2 Y.t17 40.0005
R52 Y.n2 Y.t15 40.0005
R53 Y.n3 Y.t13 40.0005
R54 Y.n3 Y.t16 40.0005
R55 Y.n4 Y.t19 40.0005
R56 Y.n4 Y.t14 40.0005
R57 Y.n5 Y.t18 40.0005
R58 Y.n5 Y.t12 40.0005
R59 Y.n6 Y.t6 26.5955
R60 Y.n6 Y.t2 26.5955
R61 Y.n7 Y.t0 26.5955
R62 Y.n7 Y.t9 26.5955
R63 Y.n8 Y.t11 26.5955
R64 Y.n8 Y.t1 26.5955
R65 Y.n9 Y.t4 26.5955
R66 Y.n9 Y.t5 26.5955
R67 Y.n10 Y.t8 26.5955
R68 Y.n10 Y.t3 26.5955
R69 Y.n0 Y.t7 26.5955
R70 Y.n0 Y.t10 26.5955
R71 Y Y.n1 17.1648
R72 Y Y.n20 15.4079
R73 Y.n20 Y 0.711611
R74 VPWR.n9 VPWR.t7 349.815
R75 VPWR.n25 VPWR.t2 343.651
R76 VPWR.n17 VPWR.n6 318.558
R77 VPWR.n11 VPWR.n10 318.038
R78 VPWR.n8 VPWR.n7 317.538
R79 VPWR.n23 VPWR.n2 317.058
R80 VPWR.n4 VPWR.n3 317.058
R81 VPWR.n16 VPWR.n15 34.6358
R82 VPWR.n18 VPWR.n4 34.2593
R83 VPWR.n12 VPWR.n11 32.7534
R84 VPWR.n23 VPWR.n22 28.2358
R85 VPWR.n2 VPWR.t6 27.5805
R86 VPWR.n2 VPWR.t9 26.5955
R87 VPWR.n3 VPWR.t1 26.5955
R88 VPWR.n3 VPWR.t0 26.5955
R89 VPWR.n6 VPWR.t5 26.5955
R90 VPWR.n6 VPWR.t11 26.5955
R91 VPWR.n7 VPWR.t3 26.5955
R92 VPWR.n7 VPWR.t4 26.5955
R93 VPWR.n10 VPWR.t10 26.5955
R94 VPWR.n10 VPWR.t8 26.5955
R95 VPWR.n25 VPWR.n24 22.2123
R96 VPWR.n24 VPWR.n23 21.4593
R97 VPWR.n22 VPWR.n4 15.4358
R98 VPWR.n12 VPWR.n8 12.0476
R99 VPWR.n18 VPWR.n17 10.1652
R100 VPWR.n13 VPWR.n12 9.3005
R101 VPWR.n15 VPWR.n14 9.3005
R102 VPWR.n16 VPWR.n5 9.3005
R103 VPWR.n19 VPWR.n18 9.3005
R104 VPWR.n20 VPWR.n4 9.3005
R105 VPWR.n22 VPWR.n21 9.3005
R106 VPWR.n23 VPWR.n1 9.3005
R107 VPWR.n24 VPWR.n0 9.3005
R108 VPWR.n26 VPWR.n25 9.3005
R109 VPWR.n11 VPWR.n9 6.31727
R110 VPWR.n17 VPWR.n16 6.02403
R111 VPWR.n15 VPWR.n8 3.38874
R112 VPWR.n13 VPWR.n9 0.58942
R113 VPWR.n14 VPWR.n13 0.120292
R114 VPWR.n14 VPWR.n5 0.120292
R115 VPWR.n19 VPWR.n5 0.120292
R116 VPWR.n20 VPWR.n19 0.120292
R117 VPWR.n21 VPWR.n20 0.120292
R118 VPWR.n21 VPWR.n1 0.120292
R119 VPWR.n1 VPWR.n0 0.120292
R120 VPWR.n26 VPWR.n0 0.120292
R121 VPWR VPWR.n26 0.0213333
R122 A.n5 A.t8 225.911
R123 A.n28 A.t19 205.375
R124 A.n4 A.t9 192.8
R125 A.n8 A.t10 192.8
R126 A.n2 A.t11 192.8
R127 A.n15 A.t12 192.8
R128 A.n20 A.t13 192.8
R129 A.n23 A.t14 192.8
R130 A.n39 A.t15 192.8
R131 A.n25 A.t16 192.8
R132 A.n33 A.t17 192.8
R133 A.n27 A.t18 192.8
R134 A.n6 A.n5 169.067
R135 A.n7 A.n6 152
R136 A.n11 A.n10 152
R137 A.n13 A.n12 152
R138 A.n17 A.n16 152
R139 A.n19 A.n18 152
R140 A.n22 A.n0 152
R141 A.n42 A.n41 152
R142 A.n38 A.n37 152
R143 A.n36 A.n35 152
R144 A.n32 A.n31 152
R145 A.n30 A.n26 152
R146 A.n29 A.n28 152
R147 A.n34 A.t7 117.287
R148 A.n24 A.t6 117.287
R149 A.n40 A.t5 117.287
R150 A.n21 A.t4 117.287
R151 A.n1 A.t3 117.287
R152 A.n14 A.t2 117.287
R153 A.n9 A.t1 117.287
R154 A.n3 A.t0 117.287
R155 A.n32 A.n26 28.5014
R156 A.n21 A.n20 24.3101
R157 A.n28 A.n27 22.6335
R158 A.n41 A.n23 21.3762
R159 A.n4 A.n3 20.957
R160 A.n10 A.n8 19.6996
R161 A.n35 A.n34 18.8614
R162 A.n16 A.n1 17.1848
R163 A.n18 A.n17 17.0672
R164 A.n37 A.n36 17.0672
R165 A.n30 A.n29 17.0672
R166 A.n42 A 16.5652
R167 A.n12 A 15.5613
R168 A.n39 A.n38 14.6701
R169 A.n11 A 13.5534
R170 A.n9 A.n2 13.4127
R171 A.n13 A.n2 12.9935
R172 A.n15 A.n14 12.5744
R173 A A.n0 12.5495
R174 A.n31 A 11.5456
R175 A.n31 A 11.5456
R176 A.n19 A.n1 11.317
R177 A.n38 A.n24 11.317
R178 A A.n0 10.5417
R179 A.n40 A.n39 10.0596
R180 A.n14 A.n13 9.6405
R181 A A.n11 9.53776
R182 A.n25 A.n24 9.22137
R183 A.n8 A.n7 8.80224
R184 A.n34 A.n33 8.38311
R185 A.n35 A.n25 7.96398
R186 A.n12 A 7.52991
R187 A.n23 A.n22 7.12572
R188 A A.n42 6.52599
R189 A.n16 A.n15 6.28746
R190 A.n27 A.n26 5.86833
R191 A.n36 A 5.52207
R192 A A.n30 5.52207
R193 A.n7 A.n3 5.4492
R194 A.n18 A 4.51815
R195 A.n22 A.n21 3.77267
R196 A.n41 A.n40 3.77267
R197 A.n6 A 3.51423
R198 A.n5 A.n4 2.09615
R199 A.n10 A.n9 2.09615
R200 A.n17 A 1.50638
R201 A.n33 A.n32 1.25789
R202 A.n37 A 0.502461
R203 A.n29 A 0.502461
R204 A.n20 A.n19 0.41963
R205 VPB.t1 VPB.t2 251.559
R206 VPB.t10 VPB.t11 248.599
R207 VPB.t9 VPB.t10 248.599
R208 VPB.t8 VPB.t9 248.599
R209 VPB.t7 VPB.t8 248.599
R210 VPB.t6 VPB.t7 248.599
R211 VPB.t5 VPB.t6 248.599
R212 VPB.t4 VPB.t5 248.599
R213 VPB.t3 VPB.t4 248.599
R214 VPB.t2 VPB.t3 248.599
R215 VPB.t0 VPB.t1 248.599
R216 VPB VPB.t0 189.409
R217 VNB VNB.t0 3602.59
R218 VNB.t6 VNB.t7 1224.6
R219 VNB.t5 VNB.t6 1224.6
R220 VNB.t4 VNB.t5 1224.6
R221 VNB.t3 VNB.t4 1224.6
R222 VNB.t2 VNB.t3 1224.6
R223 VNB.t1 VNB.t2 1224.6
R224 VNB.t0 VNB.t1 1224.6
C0 VPWR A 0.27908f
C1 VPB A 0.37183f
C2 VPWR VPB 0.15921f
C3 Y A 1.25589f
C4 VGND A 0.18315f
C5 VPWR Y 1.08213f
C6 Y VPB 0.02868f
C7 VPWR VGND 0.124f
C8 VGND VPB 0.01445f
C9 Y VGND 0.56763f
C10 VGND VNB 0.77936f
C11 Y VNB 0.25032f
C12 VPWR VNB 0.59421f
C13 A VNB 0.95245f
C14 VPB VNB 1.27008f
C15 VPB.t11 VNB 0.11601f
C16 VPB.t10 VNB 0.03792f
C17 VPB.t9 VNB 0.03792f
C18 VPB.t8 VNB 0.03792f
C19 VPB.t7 VNB 0.03792f
C20 VPB.t6 VNB 0.03792f
C21 VPB.t5 VNB 0.03792f
C22 VPB.t4 VNB 0.03792f
C23 VPB.t3 VNB 0.03792f
C24 VPB.t2 VNB 0.03814f
C25 VPB.t1 VNB 0.03814f
C26 VPB.t0 VNB 0.0334f
C27 A.n0 VNB 0.01993f
C28 A.t14 VNB 0.03415f
C29 A.t4 VNB 0.01338f
C30 A.t13 VNB 0.03415f
C31 A.t3 VNB 0.01338f
C32 A.n1 VNB 0.04252f
C33 A.t12 VNB 0.03415f
C34 A.t2 VNB 0.01338f
C35 A.t11 VNB 0.03415f
C36 A.n2 VNB 0.04607f
C37 A.t10 VNB 0.03415f
C38 A.t0 VNB 0.01338f
C39 A.n3 VNB 0.04008f
C40 A.t8 VNB 0.0442f
C41 A.t9 VNB 0.03415f
C42 A.n4 VNB 0.04216f
C43 A.n5 VNB 0.10245f
C44 A.n6 VNB 0.04387f
C45 A.n7 VNB 0.0166f
C46 A.n8 VNB 0.04851f
C47 A.t1 VNB 0.01338f
C48 A.n9 VNB 0.02737f
C49 A.n10 VNB 0.0254f
C50 A.n11 VNB 0.01993f
C51 A.n12 VNB 0.01993f
C52 A.n13 VNB 0.02637f
C53 A.n14 VNB 0.03519f
C54 A.n15 VNB 0.03727f
C55 A.n16 VNB 0.02735f
C56 A.n17 VNB 0.01603f
C57 A.n18 VNB 0.01863f
C58 A.n19 VNB 0.01367f
C59 A.n20 VNB 0.04411f
C60 A.n21 VNB 0.04203f
C61 A.n22 VNB 0.01269f
C62 A.n23 VNB 0.04851f
C63 A.t5 VNB 0.01338f
C64 A.t15 VNB 0.03415f
C65 A.t6 VNB 0.01338f
C66 A.n24 VNB 0.03324f
C67 A.t16 VNB 0.03415f
C68 A.n25 VNB 0.03532f
C69 A.t7 VNB 0.01338f
C70 A.t17 VNB 0.03415f
C71 A.n26 VNB 0.04006f
C72 A.t18 VNB 0.03415f
C73 A.n27 VNB 0.04851f
C74 A.t19 VNB 0.03689f
C75 A.n28 VNB 0.08291f
C76 A.n29 VNB 0.01517f
C77 A.n30 VNB 0.0195f
C78 A.n31 VNB 0.01993f
C79 A.n32 VNB 0.03468f
C80 A.n33 VNB 0.02653f
C81 A.n34 VNB 0.04105f
C82 A.n35 VNB 0.03126f
C83 A.n36 VNB 0.0195f
C84 A.n37 VNB 0.01517f
C85 A.n38 VNB 0.03028f
C86 A.n39 VNB 0.04411f
C87 A.n40 VNB 0.02542f
C88 A.n41 VNB 0.0293f
C89 A.n42 VNB 0.01993f
C90 VPWR.n0 VNB 0.05038f
C91 VPWR.t2 VNB 0.05892f
C92 VPWR.n1 VNB 0.05038f
C93 VPWR.t9 VNB 0.0154f
C94 VPWR.t6 VNB 0.01597f
C95 VPWR.n2 VNB 0.03462f
C96 VPWR.t1 VNB 0.0154f
C97 VPWR.t0 VNB 0.0154f
C98 VPWR.n3 VNB 0.03405f
C99 VPWR.n4 VNB 0.06919f
C100 VPWR.n5 VNB 0.05038f
C101 VPWR.t5 VNB 0.0154f
C102 VPWR.t11 VNB 0.0154f
C103 VPWR.n6 VNB 0.03403f
C104 VPWR.t3 VNB 0.0154f
C105 VPWR.t4 VNB 0.0154f
C106 VPWR.n7 VNB 0.03404f
C107 VPWR.n8 VNB 0.05921f
C108 VPWR.t7 VNB 0.06025f
C109 VPWR.n9 VNB 0.13682f
C110 VPWR.t10 VNB 0.0154f
C111 VPWR.t8 VNB 0.0154f
C112 VPWR.n10 VNB 0.03404f
C113 VPWR.n11 VNB 0.06982f
C114 VPWR.n12 VNB 0.01154f
C115 VPWR.n13 VNB 0.20919f
C116 VPWR.n14 VNB 0.05038f
C117 VPWR.n15 VNB 0.00979f
C118 VPWR.n16 VNB 0.01047f
C119 VPWR.n17 VNB 0.05712f
C120 VPWR.n18 VNB 0.01144f
C121 VPWR.n19 VNB 0.05038f
C122 VPWR.n20 VNB 0.05038f
C123 VPWR.n21 VNB 0.05038f
C124 VPWR.n22 VNB 0.01125f
C125 VPWR.n23 VNB 0.06919f
C126 VPWR.n24 VNB 0.01125f
C127 VPWR.n25 VNB 0.06052f
C128 VPWR.n26 VNB 0.02957f
C129 Y.t7 VNB 0.03499f
C130 Y.t10 VNB 0.03499f
C131 Y.n0 VNB 0.07624f
C132 Y.n1 VNB 0.15551f
C133 Y.t17 VNB 0.01524f
C134 Y.t15 VNB 0.01524f
C135 Y.n2 VNB 0.03404f
C136 Y.t13 VNB 0.01524f
C137 Y.t16 VNB 0.01524f
C138 Y.n3 VNB 0.03404f
C139 Y.t19 VNB 0.01524f
C140 Y.t14 VNB 0.01524f
C141 Y.n4 VNB 0.03404f
C142 Y.t18 VNB 0.01524f
C143 Y.t12 VNB 0.01524f
C144 Y.n5 VNB 0.03404f
C145 Y.t6 VNB 0.03499f
C146 Y.t2 VNB 0.03499f
C147 Y.n6 VNB 0.07675f
C148 Y.t0 VNB 0.03499f
C149 Y.t9 VNB 0.03499f
C150 Y.n7 VNB 0.07624f
C151 Y.t11 VNB 0.03499f
C152 Y.t1 VNB 0.03499f
C153 Y.n8 VNB 0.07626f
C154 Y.t4 VNB 0.03499f
C155 Y.t5 VNB 0.03499f
C156 Y.n9 VNB 0.07625f
C157 Y.t8 VNB 0.03499f
C158 Y.t3 VNB 0.03499f
C159 Y.n10 VNB 0.07626f
C160 Y.n11 VNB 0.17476f
C161 Y.n12 VNB 0.16951f
C162 Y.n13 VNB 0.17226f
C163 Y.n14 VNB 0.16788f
C164 Y.n15 VNB 0.2527f
C165 Y.n16 VNB 0.189f
C166 Y.n17 VNB 0.11308f
C167 Y.n18 VNB 0.11308f
C168 Y.n19 VNB 0.12167f
C169 Y.n20 VNB 0.0619f
C170 VGND.n0 VNB 0.0468f
C171 VGND.n1 VNB 0.00772f
C172 VGND.t2 VNB 0.00504f
C173 VGND.t6 VNB 0.00504f
C174 VGND.n2 VNB 0.01149f
C175 VGND.n3 VNB 0.21375f
C176 VGND.t5 VNB 0.01909f
C177 VGND.n4 VNB 0.09067f
C178 VGND.t3 VNB 0.00504f
C179 VGND.t1 VNB 0.00504f
C180 VGND.n5 VNB 0.01149f
C181 VGND.n6 VNB 0.04229f
C182 VGND.n7 VNB 0.00772f
C183 VGND.t4 VNB 0.00504f
C184 VGND.t7 VNB 0.00504f
C185 VGND.n8 VNB 0.01149f
C186 VGND.n9 VNB 0.04168f
C187 VGND.n10 VNB 0.03784f
C188 VGND.n11 VNB 0.03784f
C189 VGND.n12 VNB 0.03784f
C190 VGND.n13 VNB 0.04168f
C191 VGND.n14 VNB 0.00772f
C192 VGND.t0 VNB 0.01791f
C193 VGND.n15 VNB 0.04757f
C194 VGND.n16 VNB 0.06013f
.ends
