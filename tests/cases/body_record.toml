# Test case: the body record of design/gm_cell.toml at bed8fc6, its structure, core and pass devices only.
# tests/structure_decks.py writes the netlists and decks that the cascode structure must leave as they were.
kit = "sky130A"

[structure]
name = "body"
about = "the regulated structure with the P stacks' n-well (vnw) at vrep less a bias that falls with temperature"
p_well = "vnw"
forward_m40c_v = 0.5
forward_27c_v = 0.2
forward_125c_v = -0.2

[transconductor]
units = 4
p_well = "vnw"

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 32
l = 0.35
role = "triode, gate vbn"

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 4
l = 4
role = "saturated, gate in"

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 8
l = 4
role = "triode, gate vbp"

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 64
l = 4
role = "saturated, gate in"

[bias_generator.MP10]
model = "pfet_01v8_lvt"
w = 1.25
l = 1
units = 1
role = "the replica's pass device, its gate driven so that the replica's vm equals the reference's"
drop_v = 0.01471
leakage_ff_125c_a = 1.9667e-08
leakage_vdd_v = 1.8
leakage_vds_v = 1.415
leakage_limit_a = 1.2500e-08
leakage_meets = false

[bias_generator.MP7]
model = "pfet_01v8_lvt"
w = 5
l = 1
units = 1
role = "follower output"
drop_v = 0.01471
leakage_ff_125c_a = 3.4842e-08
leakage_vdd_v = 1.8
leakage_vds_v = 1.415
leakage_limit_a = 5.0000e-08
leakage_meets = true
