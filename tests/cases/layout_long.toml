# Test case: one unit 100 um wide at 8 um L beside a narrow partner, so the dummies stop at 1 um.
kit = "sky130A"

[transconductor]
units = 1

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 100.0
l = 8.0

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 0.42
l = 0.35

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 100.0
l = 0.35

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 0.5
l = 8.0
