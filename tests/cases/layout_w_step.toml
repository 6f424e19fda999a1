# Test case: MN2 5 nm wider than MN1, which takes two rows.
kit = "sky130A"

[transconductor]
units = 4

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.5

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 4.005
l = 0.5

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 8.0
l = 0.5

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 8.0
l = 0.5
