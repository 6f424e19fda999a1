# Test case: the first-cut sizes with the P stack's bulk on its own n-well bias, vnw.
kit = "sky130A"

[transconductor]
units = 4            # identical units in each core device
p_well = "vnw"

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 4.0              # um, one unit
l = 0.5

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.5

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 8.0
l = 0.5

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 8.0
l = 0.5
