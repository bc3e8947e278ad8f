* extracted_wiring: a made-up extraction for the wiring tests; the capacitors are what count
.subckt hipnel_nls in out vdd vnn vss
X0 out stage1__a_1_2t0 vnn vnn sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
C0 stage1__a_1_2t0 vss 2e-15
C1 stage1__a_1_2n1 stage2 1.5e-15
C2 xboot1_n1__w_3_4n0 vdd 4e-15
C3 xboot2_n1__w_5_6t1 vss 6e-15
C4 vdd vss 9e-15
R0 stage1__a_1_2t0 stage1__a_1_2n1 12.5
.ends hipnel_nls
