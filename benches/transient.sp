* transient: hipnel_nls, two full IN cycles with 100 ps edges, {cload} on OUT
vsupply vdd 0 {vdd}
vground vss 0 0
vneg vnn 0 {vnn}
vinput in 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)

xdut in out vdd vnn vss hipnel_nls
cout out vss {cload}

.option method=gear
.tran 10p 215n 0 50p

.control
run
write transient.raw v(in) v(out) v(vdd) v(vnn) i(vsupply) i(vneg)

* DELAYS, 50% OF IN TO 50% OF OUT, BOTH CYCLES
* An edge of OUT that never comes keeps the whole half-period, 50 ns. One that comes only after a later IN edge reads
* the time from its own IN edge, more than 50 ns (113 ns at sf_m40_capl_1v3 in the sweep of doc/crossings.md).
let in_half = v(vdd)[0]/2
let out_half = v(vnn)[0]/2
let vnn_first = 50e-9
let gnd_first = 50e-9
let vnn_second = 50e-9
let gnd_second = 50e-9
meas tran vnn_first trig v(in) val=$&in_half rise=1 targ v(out) val=$&out_half fall=1
meas tran gnd_first trig v(in) val=$&in_half fall=1 targ v(out) val=$&out_half rise=1
meas tran vnn_second trig v(in) val=$&in_half rise=2 targ v(out) val=$&out_half fall=2
meas tran gnd_second trig v(in) val=$&in_half fall=2 targ v(out) val=$&out_half rise=2

* WORSE CYCLE, IN NS
let delay_to_vnn_ns = 1e9*vnn_first
if vnn_second > vnn_first
  let delay_to_vnn_ns = 1e9*vnn_second
end
let delay_to_gnd_ns = 1e9*gnd_first
if gnd_second > gnd_first
  let delay_to_gnd_ns = 1e9*gnd_second
end
print delay_to_vnn_ns delay_to_gnd_ns
.endc
.end
