# Test case: MP1 l is 2 nm off the 5 nm manufacturing grid.
kit = "sky130A"

[transconductor]
units = 4

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.5

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.5

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 8.0
l = 0.502

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 8.0
l = 0.5
