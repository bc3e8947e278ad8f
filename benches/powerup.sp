* powerup: hipnel_nls, VDD ramped from 0 V over 3 us with VNN still at 0 V, IN held low in one copy and high in the other
vsupply vdd 0 pwl(0 0 3u {vdd})
vground vss 0 0
vneg vnn 0 0

xlow vss outlow vdd vnn vss hipnel_nls
coutlow outlow vss {cload}
xhigh vdd outhigh vdd vnn vss hipnel_nls
couthigh outhigh vss {cload}

.option method=gear
.tran 1n 3.2u 0 5n

* EACH SWITCH'S N1 ABOVE VSS, THE SOURCE OF ITS MN2, AT ITS HIGHEST
.meas tran low_n1_first max v(xlow.xboot1.n1)
.meas tran low_n1_second max v(xlow.xboot2.n1)
.meas tran high_n1_first max v(xhigh.xboot1.n1)
.meas tran high_n1_second max v(xhigh.xboot2.n1)
.meas tran n1_in_low_v param='max(low_n1_first, low_n1_second)'
.meas tran n1_in_high_v param='max(high_n1_first, high_n1_second)'
.meas tran n1_peak_v param='max(n1_in_low_v, n1_in_high_v)'
.end
