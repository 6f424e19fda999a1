# Test case: eight units at the 0.42 um minimum W, each device in a row of its own.
kit = "sky130A"

[transconductor]
units = 8

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 0.42
l = 0.35

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 0.42
l = 2.0

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 0.42
l = 1.0

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 0.42
l = 0.35
