* levels: hipnel_nls, OUT 2 us after each IN edge, {cload} on OUT
vsupply vdd 0 {vdd}
vground vss 0 0
vneg vnn 0 {vnn}
vinput in 0 pwl(0 0 100n 0 100.1n {vdd} 2.1u {vdd} 2.1001u 0)

xdut in out vdd vnn vss hipnel_nls
cout out vss {cload}

.option method=gear
.tran 1n 4.1u 0 5n

.meas tran out_high find v(out) at=2.1u
.meas tran vnn_high find v(vnn) at=2.1u
.meas tran out_low find v(out) at=4.1u
.meas tran vnn_error_mv param='abs(out_high - vnn_high)*1000'
.meas tran gnd_error_mv param='abs(out_low)*1000'
.end
