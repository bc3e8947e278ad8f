* renamed: the joined case with the first switch's N1 under a name that the schematic does not have, as a new
* extraction might name it; the loop must fail and name the net.
.subckt hipnel_nls in out vdd vnn vss
X0 out stage1__a_1_2t0 vnn vnn sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
C0 stage1__a_1_2t0 vss 2e-15
C1 stage1__a_1_2n1 vss__label2xn4 1e-15
C2 xboot2_d1__a_7_8n0 in__label0xn1 1.5e-15
C3 xboot1_n2__a_3_4n2 stage1 0.25e-15
C4 xboot1_nb1__w_5_6t1 xboot2_n1__w_9_9n0 0.5e-15
C5 vdd vss 9e-15
R0 stage1__a_1_2t0 stage1__a_1_2n1 12.5
.ends hipnel_nls
