cell = "mirror_pair"

# Two switches facing each other, the second mirrored about its vertical axis; the tests move the second.
[[instance]]
name = "left"
cell = "hipnel_bootsw"
x = 0
y = 0

[[instance]]
name = "right"
cell = "hipnel_bootsw"
orientation = "FN"
x = 20
y = 0
