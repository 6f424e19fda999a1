# Test case: three units, and MN1, MN2, MP1 and MP2 each with a W and L of its own.
kit = "sky130A"

[transconductor]
units = 3

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 3.0
l = 0.6

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 5.5
l = 0.4

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 9.0
l = 0.7

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 6.5
l = 0.45
