* lost_inside: a made-up extraction whose capacitor C1 joins two pieces of STAGE1, which the loop merges into one
* net and so cannot carry: 0.99 fF of STAGE1's 99.99 fF, just inside the 1% that the loop may lose.
.subckt hipnel_nls in out vdd vnn vss
C0 stage1__a_1_2t0 vss 99e-15
C1 stage1__a_1_2t0 stage1__a_1_2n1 0.99e-15
R0 stage1__a_1_2t0 stage1__a_1_2n1 12.5
.ends hipnel_nls
