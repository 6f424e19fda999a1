# Test case: the N stack at the 1.65 um W that holds three tracks over one row, the P stack 5 nm under it.
kit = "sky130A"

[transconductor]
units = 5

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 1.65
l = 0.5

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 1.65
l = 0.6

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 1.645
l = 0.5

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 1.645
l = 0.6
