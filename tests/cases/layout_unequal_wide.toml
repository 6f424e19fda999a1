# Test case: two units with W and L unequal in both stacks, MN1 and MP2 60 um wide.
kit = "sky130A"

[transconductor]
units = 2

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 60.0
l = 0.5

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 20.0
l = 1.0

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 30.0
l = 1.0

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 60.0
l = 0.35
