* joined: a made-up extraction of hipnel_nls for the loop's flat netlist. Each capacitor must land between the two
* nets that it joins: pieces NET__* merged into NET, the second switch's D1 to IN, the first switch's N2 to the stage
* node, and N1 of one switch to N1 of the other.
.subckt hipnel_nls in out vdd vnn vss
X0 out stage1__a_1_2t0 vnn vnn sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
C0 stage1__a_1_2t0 vss 2e-15
C1 stage1__a_1_2n1 vss__label2xn4 1e-15
C2 xboot2_d1__a_7_8n0 in__label0xn1 1.5e-15
C3 xboot1_n2__a_3_4n2 stage1 0.25e-15
C4 xboot1_n1__w_5_6t1 xboot2_n1__w_9_9n0 0.5e-15
C5 vdd vss 9e-15
R0 stage1__a_1_2t0 stage1__a_1_2n1 12.5
.ends hipnel_nls
