# Written by `altogm size` from the device tables in build/tables; do not edit.
# The netlists, schematics and layouts are built from this record.
kit = "sky130A"

[request]
ibias_ua = [0.1, 3]

[window]
vrep_high_v = 1.179
vrep_high_at = "ss, -40 C, Ibias 3 uA"
room_v = 0.01471
mp7_drop_v = 0.01471
mp9_room_v = 0.269
mp10_drop_v = 0.01471
headroom_v = 0.005838
vdd_v = 1.2
gain_low_db = 40.53
gain_low_at = "ff, 125 C, Ibias 1 uA"
stack_n_v = 0.3534
stack_p_v = 0.2938
gain_needed_db = 40
spread_pct = 44.9
candidates = 4862025
working = 944619
best_gain_working_db = 42.21
best_spread_working_pct = 9.097
best_spread_with_gain_pct = 18.05
best_phase_with_gain_deg = 0.1763
best_gain_in_phase_db = 42.04
best_spread_with_gain_in_phase_pct = 30.77
phase_error_deg = 1.283
offset_3sigma_mv = 7.725
short_of = "gm_flatness"
empty = true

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

[replica]
units = 1
share_of_ibias = 0.25
devices = "MN3, MN4, MP3 and MP4, one unit of MN1, MN2, MP1 and MP2"

[bias_generator.MN7]
model = "nfet_01v8_lvt"
w = 4
l = 4
units = 8
role = "diode, takes Ibias"

[bias_generator.MN8]
model = "nfet_01v8_lvt"
w = 4
l = 4
units = 2
role = "the follower's tail"

[bias_generator.MN9]
model = "nfet_01v8_lvt"
w = 4
l = 4
units = 1
role = "mirror into MP8"

[bias_generator.MN10]
model = "nfet_01v8_lvt"
w = 4
l = 4
units = 1
role = "MN9's cascode"

[bias_generator.MP8]
model = "pfet_01v8_lvt"
w = 4
l = 8
units = 1
role = "diode"
vsg_ff_125c_least_v = 0.1273
vsg_ss_m40c_greatest_v = 0.8214

[bias_generator.MP9]
model = "pfet_01v8_lvt"
w = 4
l = 8
units = 2
role = "feeds the reference diode MN11/MN12"

[bias_generator.reference]
devices = "MN11 and MN12, one unit of MN1 and MN2 as a composite diode"
share_of_ibias = 0.25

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

[bias_generator.filter]
model = "pfet_01v8_lvt"
w = 1
l = 4
devices = 4
capacitor_f = 2.0000e-12
corner_ss_m40c_hz = 2.2724e-04
corner_ff_125c_hz = 3854

[bias_generator.vpos]
capacitor_f = 1.2812e-11
lead_deg = 1
note = "the greatest over the corners at Ibias 1 uA"
loop = "not computed until the follower's driver is chosen"

[predicted.supply_current]
value = 1.969
unit = "uA"
corner = "every corner"
max = 2.2
note = "mirror ratios and budgets at Ibias 1 uA: MP8 0.125 uA, MP9 0.25 uA, follower 0.25 uA, core 1 uA, MP10 0.25 uA, regulator 0.0625 uA, well driver 0.0312 uA"
meets = true

[predicted.gm_flatness]
value = 44.9
unit = "%"
corner = "ff, 27 C"
max = 15
meets = false

[predicted.dc_gain]
value = 40.53
unit = "dB"
corner = "ff, 125 C"
min = 40
meets = true

[predicted.phase_at_ugf]
value = -91.3
unit = "deg"
corner = "tt, 125 C"
min = -93
max = -87
note = "finite gain, the stacks' middle nodes and gates, and the vpos budget; layout not counted"
meets = true

[predicted.ugf_supply_drift]
value = 3.346
unit = "%"
corner = "ss, -40 C"
max = 5
note = "MN9 0.5 % and follower 1.0 % are budgets"
meets = true

[predicted.offset_3sigma]
value = 7.725
unit = "mV"
corner = "ss, 125 C"
max = 10
note = "follower 1.5 mV sigma and filters 0.3 mV are budgets"
meets = true

[budget.tt_m40c]
vrep_top = 1.082
vrep_bottom = 0.7413
vm = 0.489
vrep = 0.9497
stack_n = 0.489
stack_p = 0.4607
gm_per_ibias = 25.19
spread_pct = 32.05
gain_db = 42.49
share_p = 0.08718
phase_error_deg = -0.998
vpos_capacitor = 1.1586e-11
offset_3sigma_mv = 7.467
drift_mp9_pct = 1.769
drift_pct = 3.269
ugf_hz = 2.005e+06
lead_finite_gain_deg = 0.4301
lead_stack_n_deg = -3.011
lead_stack_p_deg = 0.5829
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.102
sigma_replica_MN1_mv = 0.2039
sigma_core_MN2_mv = 0.6714
sigma_replica_MN2_mv = 1.343
sigma_core_MP1_mv = 0.4789
sigma_replica_MP1_mv = 0.9578
sigma_core_MP2_mv = 0.02908
sigma_replica_MP2_mv = 0.05817
sigma_follower_mv = 1.5

[budget.tt_27c]
vrep_top = 1.021
vrep_bottom = 0.65
vm = 0.4391
vrep = 0.8781
stack_n = 0.4391
stack_p = 0.4391
gm_per_ibias = 22.48
spread_pct = 42.86
gain_db = 42.93
share_p = 0.09165
phase_error_deg = -1.044
vpos_capacitor = 1.1705e-11
offset_3sigma_mv = 7.558
drift_mp9_pct = 1.547
drift_pct = 3.047
ugf_hz = 1.789e+06
lead_finite_gain_deg = 0.409
lead_stack_n_deg = -2.826
lead_stack_p_deg = 0.3725
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.0708
sigma_replica_MN1_mv = 0.1416
sigma_core_MN2_mv = 0.6681
sigma_replica_MN2_mv = 1.336
sigma_core_MP1_mv = 0.518
sigma_replica_MP1_mv = 1.036
sigma_core_MP2_mv = 0.03058
sigma_replica_MP2_mv = 0.06115
sigma_follower_mv = 1.5

[budget.tt_125c]
vrep_top = 0.9106
vrep_bottom = 0.4872
vm = 0.3742
vrep = 0.7497
stack_n = 0.3742
stack_p = 0.3756
gm_per_ibias = 19.18
spread_pct = 42.83
gain_db = 42.28
share_p = 0.0969
phase_error_deg = -1.299
vpos_capacitor = 1.2345e-11
offset_3sigma_mv = 7.683
drift_mp9_pct = 1.381
drift_pct = 2.881
ugf_hz = 1.526e+06
lead_finite_gain_deg = 0.4408
lead_stack_n_deg = -2.706
lead_stack_p_deg = -0.03422
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.04355
sigma_replica_MN1_mv = 0.0871
sigma_core_MN2_mv = 0.6642
sigma_replica_MN2_mv = 1.328
sigma_core_MP1_mv = 0.5631
sigma_replica_MP1_mv = 1.126
sigma_core_MP2_mv = 0.03233
sigma_replica_MP2_mv = 0.06466
sigma_follower_mv = 1.5

[budget.ss_m40c]
vrep_top = 1.179
vrep_bottom = 0.8455
vm = 0.5099
vrep = 1.051
stack_n = 0.5099
stack_p = 0.5406
gm_per_ibias = 24.66
spread_pct = 28.92
gain_db = 42.54
share_p = 0.09049
phase_error_deg = -0.8637
vpos_capacitor = 1.2423e-11
offset_3sigma_mv = 7.56
drift_mp9_pct = 1.846
drift_pct = 3.346
ugf_hz = 1.962e+06
lead_finite_gain_deg = 0.4279
lead_stack_n_deg = -2.995
lead_stack_p_deg = 0.7038
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.1275
sigma_replica_MN1_mv = 0.2549
sigma_core_MN2_mv = 0.6689
sigma_replica_MN2_mv = 1.338
sigma_core_MP1_mv = 0.5067
sigma_replica_MP1_mv = 1.013
sigma_core_MP2_mv = 0.03019
sigma_replica_MP2_mv = 0.06037
sigma_follower_mv = 1.5

[budget.ss_27c]
vrep_top = 1.121
vrep_bottom = 0.7542
vm = 0.4599
vrep = 0.9802
stack_n = 0.4599
stack_p = 0.5203
gm_per_ibias = 22.19
spread_pct = 41.82
gain_db = 43.1
share_p = 0.09425
phase_error_deg = -0.9307
vpos_capacitor = 1.2353e-11
offset_3sigma_mv = 7.628
drift_mp9_pct = 1.596
drift_pct = 3.096
ugf_hz = 1.766e+06
lead_finite_gain_deg = 0.4009
lead_stack_n_deg = -2.818
lead_stack_p_deg = 0.4869
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.08466
sigma_replica_MN1_mv = 0.1693
sigma_core_MN2_mv = 0.6662
sigma_replica_MN2_mv = 1.332
sigma_core_MP1_mv = 0.5397
sigma_replica_MP1_mv = 1.079
sigma_core_MP2_mv = 0.03144
sigma_replica_MP2_mv = 0.06288
sigma_follower_mv = 1.5

[budget.ss_125c]
vrep_top = 1.011
vrep_bottom = 0.5909
vm = 0.3951
vrep = 0.8518
stack_n = 0.3951
stack_p = 0.4567
gm_per_ibias = 19.05
spread_pct = 42.64
gain_db = 43.05
share_p = 0.09922
phase_error_deg = -1.228
vpos_capacitor = 1.2812e-11
offset_3sigma_mv = 7.725
drift_mp9_pct = 1.409
drift_pct = 2.909
ugf_hz = 1.516e+06
lead_finite_gain_deg = 0.4032
lead_stack_n_deg = -2.681
lead_stack_p_deg = 0.05005
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.04986
sigma_replica_MN1_mv = 0.09972
sigma_core_MN2_mv = 0.6625
sigma_replica_MN2_mv = 1.325
sigma_core_MP1_mv = 0.5766
sigma_replica_MP1_mv = 1.153
sigma_core_MP2_mv = 0.0331
sigma_replica_MP2_mv = 0.0662
sigma_follower_mv = 1.5

[budget.ff_m40c]
vrep_top = 0.9848
vrep_bottom = 0.6371
vm = 0.4683
vrep = 0.8487
stack_n = 0.4683
stack_p = 0.3804
gm_per_ibias = 25.61
spread_pct = 34.77
gain_db = 42.29
share_p = 0.08493
phase_error_deg = -1.142
vpos_capacitor = 1.0940e-11
offset_3sigma_mv = 7.383
drift_mp9_pct = 1.693
drift_pct = 3.193
ugf_hz = 2.038e+06
lead_finite_gain_deg = 0.44
lead_stack_n_deg = -3.02
lead_stack_p_deg = 0.4385
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.08172
sigma_replica_MN1_mv = 0.1634
sigma_core_MN2_mv = 0.673
sigma_replica_MN2_mv = 1.346
sigma_core_MP1_mv = 0.4522
sigma_replica_MP1_mv = 0.9044
sigma_core_MP2_mv = 0.02833
sigma_replica_MP2_mv = 0.05666
sigma_follower_mv = 1.5

[budget.ff_27c]
vrep_top = 0.9224
vrep_bottom = 0.5459
vm = 0.4181
vrep = 0.7759
stack_n = 0.4181
stack_p = 0.3578
gm_per_ibias = 22.75
spread_pct = 44.9
gain_db = 42.61
share_p = 0.08901
phase_error_deg = -1.156
vpos_capacitor = 1.1122e-11
offset_3sigma_mv = 7.492
drift_mp9_pct = 1.499
drift_pct = 2.999
ugf_hz = 1.81e+06
lead_finite_gain_deg = 0.4242
lead_stack_n_deg = -2.831
lead_stack_p_deg = 0.2507
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.05992
sigma_replica_MN1_mv = 0.1198
sigma_core_MN2_mv = 0.67
sigma_replica_MN2_mv = 1.34
sigma_core_MP1_mv = 0.496
sigma_replica_MP1_mv = 0.9921
sigma_core_MP2_mv = 0.02969
sigma_replica_MP2_mv = 0.05939
sigma_follower_mv = 1.5

[budget.ff_125c]
vrep_top = 0.8102
vrep_bottom = 0.3852
vm = 0.3534
vrep = 0.6472
stack_n = 0.3534
stack_p = 0.2938
gm_per_ibias = 19.29
spread_pct = 42.25
gain_db = 40.53
share_p = 0.09439
phase_error_deg = -1.271
vpos_capacitor = 1.2058e-11
offset_3sigma_mv = 7.637
drift_mp9_pct = 1.355
drift_pct = 2.855
ugf_hz = 1.535e+06
lead_finite_gain_deg = 0.5391
lead_stack_n_deg = -2.731
lead_stack_p_deg = -0.07921
lead_vpos_deg = 1
sigma_core_MN1_mv = 0.0383
sigma_replica_MN1_mv = 0.0766
sigma_core_MN2_mv = 0.6661
sigma_replica_MN2_mv = 1.332
sigma_core_MP1_mv = 0.5477
sigma_replica_MP1_mv = 1.095
sigma_core_MP2_mv = 0.03149
sigma_replica_MP2_mv = 0.06298
sigma_follower_mv = 1.5
