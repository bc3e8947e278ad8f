* finger_test: an inverter of multi-finger devices for the placer's tests

.subckt finger_test a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=3
.ends finger_test
