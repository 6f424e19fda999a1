# Test case: the triode devices at half the saturated devices' L and one W, so each stack shares one ABBA row.
kit = "sky130A"

[transconductor]
units = 4

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 20.0
l = 0.5

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 20.0
l = 1.0

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 30.0
l = 0.5

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 30.0
l = 1.0
