# Test case: one unit; the N row puts MN2 off centre, so the in wire jogs to the P row's strap.
kit = "sky130A"

[transconductor]
units = 1

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 3.0
l = 8.0

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 3.0
l = 0.35

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 6.0
l = 0.5

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 3.0
l = 0.5
