# Test case: the saturated devices at half the triode devices' W and one L, so each stack takes two rows.
kit = "sky130A"

[transconductor]
units = 4

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 20.0
l = 0.5

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 10.0
l = 0.5

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 30.0
l = 0.5

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 15.0
l = 0.5
