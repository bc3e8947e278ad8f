* mirror_pair: two switches side by side, for the placer's tests

.subckt mirror_pair in1 boot1 in2 boot2 vdd vss
Xleft in1 boot1 vdd vss hipnel_bootsw
Xright in2 boot2 vdd vss hipnel_bootsw
.ends mirror_pair
