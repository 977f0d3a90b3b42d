* R+C of trapeza_pfal__xnor2_1: extresist's R, the C-only extraction's C (trapeza.parasitics)

.subckt trapeza_pfal__xnor2_1 VGND VPWR VPB VNB A A_N B B_N Y Y_N PC
X0 PC.t1 Y_N.t5 Y.t1 VPB.t0 sky130_fd_pr__pfet_01v8 ad=0.1596 pd=1.22 as=0.252 ps=2.28 w=0.84 l=0.15
X1 a_150_80.t1 A_N.t1 Y.t3 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.1407 ps=1.51 w=0.42 l=0.15
X2 Y.t2 A.t1 a_362_80.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0798 ps=0.8 w=0.42 l=0.15
X3 VGND.t1 Y_N.t4 Y.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0651 ps=0.73 w=0.42 l=0.15
X4 a_758_80.t0 A.t0 Y_N.t0 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0651 ps=0.73 w=0.42 l=0.15
X5 PC.t3 B_N.t0 a_758_80.t1 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15
X6 a_970_80.t0 B.t0 PC.t4 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15
X7 Y_N.t1 Y.t5 PC.t0 VPB.t1 sky130_fd_pr__pfet_01v8 ad=0.252 pd=2.28 as=0.1596 ps=1.22 w=0.84 l=0.15
X8 PC.t2 B_N.t1 a_150_80.t0 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15
X9 a_362_80.t1 B.t1 PC.t5 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15
X10 Y_N.t2 Y.t4 VGND.t0 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0798 ps=0.8 w=0.42 l=0.15
X11 Y_N.t3 A_N.t0 a_970_80.t1 VNB.t9 sky130_fd_pr__nfet_01v8 ad=0.1407 pd=1.51 as=0.0798 ps=0.8 w=0.42 l=0.15
R0 VGND VGND.n0 226.835
R1 VGND.n0 VGND.t0 54.2862
R2 VGND.n0 VGND.t1 54.2862
R3 A.n0 A.t0 559.308
R4 A.n0 A.t1 528.713
R5 A A.n0 12.8005
R6 B.n0 B.t0 561.054
R7 B.n0 B.t1 528.713
R8 B B.n0 12.8005
R9 B_N.n0 B_N.t0 561.707
R10 B_N.n0 B_N.t1 528.713
R11 B_N B_N.n0 12.8005
R12 A_N.n0 A_N.t0 562.801
R13 A_N.n0 A_N.t1 528.713
R14 A_N A_N.n0 12.8005
R15 PC.n3 PC.n2 309.613
R16 PC.n3 PC.n1 195.055
R17 PC.n3 PC.n0 195.055
R18 PC.n1 PC.t4 54.2862
R19 PC.n1 PC.t3 54.2862
R20 PC.n0 PC.t5 54.2862
R21 PC.n0 PC.t2 54.2862
R22 PC.n2 PC.t0 44.56
R23 PC.n2 PC.t1 44.56
R24 PC PC.n3 0.0557885
R25 Y.n0 Y.t4 813.726
R26 Y.n3 Y.t3 421.498
R27 Y.n1 Y.t1 368.998
R28 Y.n0 Y.t5 232.113
R29 Y.n3 Y.n2 210.225
R30 Y.n1 Y.n0 200.941
R31 Y Y.n3 80.9417
R32 Y Y.n1 76.8005
R33 Y.n2 Y.t0 44.2862
R34 Y.n2 Y.t2 44.2862
R35 Y_N.n0 Y_N.t4 595.221
R36 Y_N.n0 Y_N.t5 450.62
R37 Y_N.n3 Y_N.t3 421.498
R38 Y_N.n1 Y_N.t1 420.199
R39 Y_N.n3 Y_N.n2 210.225
R40 Y_N.n1 Y_N.n0 200.941
R41 Y_N Y_N.n3 80.9417
R42 Y_N.n2 Y_N.t0 44.2862
R43 Y_N.n2 Y_N.t2 44.2862
R44 Y_N Y_N.n1 25.6005
R45 VPB VPB.t0 1007.3
R46 VPB.t0 VPB.t1 195.915
R47 VNB VNB.t8 900
R48 VNB.t7 VNB.t9 706.668
R49 VNB.t4 VNB.t7 706.668
R50 VNB.t2 VNB.t4 706.668
R51 VNB.t0 VNB.t5 706.668
R52 VNB.t6 VNB.t1 706.668
R53 VNB.t3 VNB.t6 706.668
R54 VNB.t8 VNB.t3 706.668
R55 VNB.t5 VNB.t2 613.333
R56 VNB.t1 VNB.t0 613.333
R57 a_970_80.t0 a_970_80.t1 108.572
R58 a_758_80.t0 a_758_80.t1 108.572
R59 a_362_80.t0 a_362_80.t1 108.572
R60 a_150_80.t0 a_150_80.t1 108.572
C0 A A_N 0.00332f
C1 A B 0.47861f
C2 A B_N 0.26529f
C3 A PC 0.28989f
C4 A VGND 0.01273f
C5 A VNB 0.0588706f
C6 A.n0 VNB 0.221123f
C7 A.t0 VNB 0.0261029f
C8 A.t1 VNB 0.0198334f
C9 A VPB 0.05119f
C10 A VPWR 0.01977f
C11 A Y 0.2083f
C12 A Y_N 0.20734f
C13 A a_362_80.t0 0f
C14 A a_758_80.t0 0f
C15 A_N B 0.66632f
C16 A_N B_N 0.75954f
C17 A_N PC 0.01177f
C18 A_N VGND 0.03062f
C19 A_N VNB 0.193951f
C20 A_N.n0 VNB 0.417648f
C21 A_N.t0 VNB 0.0389448f
C22 A_N.t1 VNB 0.0258264f
C23 A_N VPB 0.11258f
C24 A_N VPWR 0.05011f
C25 A_N Y 0.03902f
C26 A_N Y_N 0.03829f
C27 A_N a_150_80.t0 0f
C28 A_N a_970_80.t0 0f
C29 B B_N 0.62002f
C30 B PC 0.05144f
C31 B VGND 0.02119f
C32 B VNB 0.0477011f
C33 B.n0 VNB 0.239396f
C34 B.t0 VNB 0.0246728f
C35 B.t1 VNB 0.0175198f
C36 B VPB 0.07305f
C37 B VPWR 0.02689f
C38 B Y 0.04615f
C39 B Y_N 0.04034f
C40 B a_362_80.t0 0f
C41 B a_758_80.t0 0f
C42 B a_970_80.t0 0.00113f
C43 B_N PC 0.03545f
C44 B_N VGND 0.02013f
C45 B_N VNB 0.0732694f
C46 B_N.n0 VNB 0.297368f
C47 B_N.t0 VNB 0.027757f
C48 B_N.t1 VNB 0.0187052f
C49 B_N VPB 0.1348f
C50 B_N VPWR 0.0973f
C51 B_N Y 0.03836f
C52 B_N Y_N 0.0442f
C53 B_N a_150_80.t0 0f
C54 PC VGND 0.40234f
C55 PC VNB 0.0113777f
C56 PC.n0 VNB 0.00392346f
C57 PC.n1 VNB 0.00392346f
C58 PC.n2 VNB 0.00791307f
C59 PC.n3 VNB 0.0836919f
C60 PC.t0 VNB 0.00375468f
C61 PC.t1 VNB 0.00375468f
C62 PC.t2 VNB 0.00187776f
C63 PC.t3 VNB 0.00187776f
C64 PC.t4 VNB 0.00187776f
C65 PC.t5 VNB 0.00187776f
C66 PC VPB 0.02713f
C67 PC VPWR 0.03541f
C68 PC Y 0.24366f
C69 PC Y_N 0.23352f
C70 PC a_150_80.t0 0.00518f
C71 PC a_362_80.t0 0.0085f
C72 PC a_758_80.t0 0.0085f
C73 PC a_970_80.t0 0.00518f
C74 VGND VNB 0.720978f
C75 VGND.n0 VNB 0.00975586f
C76 VGND.t0 VNB 0.00365299f
C77 VGND.t1 VNB 0.00365299f
C78 VGND VPB 0.01252f
C79 VGND VPWR 0.01677f
C80 VGND Y 0.11965f
C81 VGND Y_N 0.12653f
C82 VGND a_150_80.t0 0.00648f
C83 VGND a_362_80.t0 0.00393f
C84 VGND a_758_80.t0 0.00393f
C85 VGND a_970_80.t0 0.00648f
C86 VNB VPB 1.45605f
C87 VNB VPB.t0 0.171081f
C88 VNB VPB.t1 0.334285f
C89 VNB VPWR 0.57086f
C90 VNB Y 0.117141f
C91 VNB Y.n0 0.0436631f
C92 VNB Y.n1 0.0464242f
C93 VNB Y.n2 0.00940762f
C94 VNB Y.n3 0.0712674f
C95 VNB Y.t0 0.0042593f
C96 VNB Y.t1 0.0323175f
C97 VNB Y.t2 0.0042593f
C98 VNB Y.t3 0.0306477f
C99 VNB Y.t4 0.0265107f
C100 VNB Y.t5 0.0130719f
C101 VNB Y_N 0.121369f
C102 VNB Y_N.n0 0.0453982f
C103 VNB Y_N.n1 0.0522688f
C104 VNB Y_N.n2 0.00975648f
C105 VNB Y_N.n3 0.0739125f
C106 VNB Y_N.t0 0.00441845f
C107 VNB Y_N.t1 0.0372441f
C108 VNB Y_N.t2 0.00441845f
C109 VNB Y_N.t3 0.031784f
C110 VNB Y_N.t4 0.0206045f
C111 VNB Y_N.t5 0.0203354f
C112 VPB VPWR 0.3345f
C113 VPB Y 0.14319f
C114 VPB Y_N 0.12535f
C115 VPWR Y 0.03008f
C116 VPWR Y_N 0.02533f
C117 VPWR a_150_80.t0 0f
C118 VPWR a_362_80.t0 0f
C119 VPWR a_758_80.t0 0f
C120 VPWR a_970_80.t0 0f
C121 Y Y_N 0.41116f
C122 Y a_150_80.t0 0.00887f
C123 Y a_362_80.t0 0.00897f
C124 Y_N a_758_80.t0 0.00897f
C125 Y_N a_970_80.t0 0.00887f
.ends
