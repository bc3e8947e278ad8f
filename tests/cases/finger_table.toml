# An inverter of multi-finger devices for the placer's tests: two fingers of NMOS and three of PMOS, with w the
# width of all fingers together as in the schematic.

[finger_test.mn]
model = "nfet_01v8"
w = 2
l = 0.5
nf = 2

[finger_test.mp]
model = "pfet_01v8"
w = 3
l = 0.5
nf = 3
