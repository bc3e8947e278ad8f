cell = "finger_test"

[[well]]
name = "nmos"
kind = "substrate"
net = "vss"
tap = "strip"
devices = ["mn"]
channel = "middle"
x = 0
y = 0
margin = [0.7, 0.3]

[[channel]]
name = "middle"
above = ["nmos"]
tracks = ["y", "a"]

[[well]]
name = "pmos"
kind = "nwell"
net = "vdd"
tap = "strip"
devices = ["mp"]
channel = "middle"
above = "middle"
x = 0
margin = [2.5, 0.3]

[[pin]]
net = "a"
edge = "left"
on = "middle"
direction = "input"

[[pin]]
net = "y"
edge = "right"
on = "middle"
direction = "output"

[[pin]]
net = "vdd"
edge = "left"
on = "pmos"
use = "power"

[[pin]]
net = "vss"
edge = "left"
on = "nmos"
use = "ground"
