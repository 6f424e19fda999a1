# Test case: three units, so one row end is on out; MN2 is 5 nm past the 1 um dummy length.
kit = "sky130A"

[transconductor]
units = 3

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 5.0
l = 1.0

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 5.0
l = 1.005

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 12.0
l = 0.5

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 6.0
l = 1.0
