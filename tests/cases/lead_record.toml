# Test case: a lead record in the form that `altogm size --structure lead` writes, from a search over 45 stack
# candidates of each kind (N and P lengths 0.35 to 4 um, widths 8 to 128 um) in place of the full list.
# The netlists, schematics and layouts are built from this record.
kit = "sky130A"

[ranking]
rank = 1
ranked = 8
inside = 14
note = "this sizing's place in the search's order by the priority, among the sizings it ranks; inside counts those it puts inside dc_gain, phase_at_ugf, offset_3sigma and gm_flatness"

[request]
ibias_ua = [0.1, 3]

[window]
vrep_high_v = 1.167
vrep_high_at = "ss, -40 C, Ibias 3 uA"
room_v = 0.02228
mp9_room_v = 0.269
mp10_drop_v = 0.02228
headroom_v = 0.01115
vdd_v = 1.2
gain_low_db = 40.88
gain_low_at = "ff, 125 C, Ibias 1 uA"
stack_n_v = 0.2362
stack_p_v = 0.3474
gain_needed_db = 40
spread_pct = 14.08
candidates = 18225
working = 1140
best_gain_working_db = 57.1
best_spread_working_pct = 9.247
best_spread_with_gain_pct = 9.247
best_phase_with_gain_deg = 0.365
best_gain_in_phase_db = 45.81
best_spread_with_gain_in_phase_pct = 9.247
phase_error_deg = 0.4878
offset_3sigma_mv = 7.504
short_of = "none"
empty = false

[structure]
name = "lead"
about = "the cascode structure with a lead capacitor on a degeneration node of every core unit, the core on the replica's own vpos fed by MP10 alone, with no follower and no MP7, and composite MP8 and MP9"
p_well = "vnw"
forward_m40c_v = 0.4
forward_27c_v = 0.1
forward_125c_v = -0.4
cascode_n_ut = 6
cascode_p_ut = 3
vcn_above_vm_m40c_v = 0.1205
vcp_below_vm_m40c_v = 0.06027
vcn_above_vm_27c_v = 0.1552
vcp_below_vm_27c_v = 0.07759
vcn_above_vm_125c_v = 0.2059
vcp_below_vm_125c_v = 0.1029
lead_node = "na"

[transconductor]
units = 4
p_well = "vnw"
cascodes = true
lead = "na"

[transconductor.MN1]
model = "nfet_01v8_lvt"
w = 32
l = 0.5
role = "triode, gate vbn"

[transconductor.MN2]
model = "nfet_01v8_lvt"
w = 32
l = 0.5
role = "saturated, gate in"

[transconductor.MP1]
model = "pfet_01v8_lvt"
w = 8
l = 4
role = "triode, gate vbp"

[transconductor.MP2]
model = "pfet_01v8_lvt"
w = 32
l = 4
role = "saturated, gate in"

[transconductor.MN13]
model = "nfet_01v8_lvt"
w = 32
l = 0.35
role = "cascode of MN2, gate vcn"

[transconductor.MP11]
model = "pfet_01v8_lvt"
w = 32
l = 1
role = "cascode of MP2, gate vcp"

[transconductor.CL]
model = "cap_mim_m3_1"
w = 7
l = 7
node = "na"
capacitance_f = 1.0260e-13
role = "lead capacitor from na to vss, one a unit"

[replica]
units = 1
share_of_ibias = 0.25
devices = "MN3, MN4, MN14, MP3, MP4 and MP12, one unit of MN1, MN2, MN13, MP1, MP2 and MP11"

[bias_generator.MN7]
model = "nfet_01v8_lvt"
w = 4
l = 4
units = 8
role = "diode, takes Ibias, lower unit"

[bias_generator.MN16]
model = "nfet_01v8_lvt"
w = 64
l = 4
units = 8
role = "upper unit of MN7's composite diode"

[bias_generator.MN9]
model = "nfet_01v8_lvt"
w = 4
l = 4
units = 1
role = "mirrors Ibias/8 into MP8, lower unit"

[bias_generator.MN10]
model = "nfet_01v8_lvt"
w = 64
l = 4
units = 1
role = "MN9's cascode, the upper unit of its composite"

[bias_generator.MP8]
model = "pfet_01v8_lvt"
w = 1
l = 8
units = 1
role = "diode, lower unit"

[bias_generator.MP14]
model = "pfet_01v8_lvt"
w = 4
l = 2
units = 1
role = "MP8's cascode, the upper unit of its composite"

[bias_generator.MP9]
model = "pfet_01v8_lvt"
w = 1
l = 8
units = 2
role = "feeds the reference, lower unit"

[bias_generator.MP13]
model = "pfet_01v8_lvt"
w = 4
l = 2
units = 2
role = "MP9's cascode, the upper unit of its composite"

[bias_generator.reference]
devices = "MN11, MN12 and MN15, one unit of MN1, MN2 and MN13, MN15's gate on vcn"
share_of_ibias = 0.25

[bias_generator.MP10]
model = "pfet_01v8_lvt"
w = 32
l = 8
units = 1
role = "feeds vpos, the replica's and the core's top, its gate driven so that the replica's vm equals the reference's"
drop_v = 0.02228
leakage_screen_a = 1.0208e-08
leakage_screen = "ngspice at VDS 1.6 V"
leakage_ff_125c_a = 1.0148e-08
leakage_vdd_v = 1.8
leakage_vds_v = 1.475
leakage_limit_a = 1.2500e-08
leakage_meets = true

[bias_generator.CP]
model = "cap_mim_m3_1"
w = 40
l = 40
units = 5
capacitance_f = 1.6132e-11
role = "vpos decoupling, as the first generator step drew it"

[bias_generator.filter]
model = "pfet_01v8_lvt"
w = 1
l = 4
devices = 4
capacitor_f = 2.0000e-12
corner_ss_m40c_hz = 2.2724e-04
corner_ff_125c_hz = 3854

[predicted.supply_current]
value = 1.812
unit = "uA"
corner = "every corner"
max = 2.2
note = "mirror ratios and budgets at Ibias 1 uA: MP8 0.125 uA, MP9 0.25 uA, MP10 1.25 uA, regulator 0.0625 uA, folding bias 0.0312 uA, cascode bias 0.0625 uA, well driver 0.0312 uA"
meets = true

[predicted.gm_flatness]
value = 14.08
unit = "%"
corner = "tt, -40 C"
max = 15
meets = true

[predicted.dc_gain]
value = 40.88
unit = "dB"
corner = "ff, 125 C"
min = 40
meets = true

[predicted.phase_at_ugf]
value = -89.51
unit = "deg"
corner = "ff, 125 C"
min = -93
max = -87
note = "finite gain, the stacks' middle nodes and gates, the cascode nodes, the lead capacitor and vpos with CP; layout not counted"
meets = true

[predicted.ugf_supply_drift]
value = 1.638
unit = "%"
corner = "tt, 125 C"
max = 5
note = "MN9 0.5 % and the replica loop 1.0 % are budgets"
meets = true

[predicted.offset_3sigma]
value = 7.504
unit = "mV"
corner = "ss, 125 C"
max = 10
note = "the core and the replica, with the filters' 0.3 mV as a budget"
meets = true

[stretch.output_range]
value = 23.51
unit = "%"
corner = "ff, 1.8 V, 125 C"
min = 60
stretch = true
width_v = 0.4231
meets = false
note = "from the laws, gm within 10 % of its value at vm, Ibias 1 uA"

[budget.tt_m40c]
vrep_top = 1.065
vrep_bottom = 0.753
vm = 0.4397
vrep = 0.9463
stack_n = 0.4397
stack_p = 0.5065
gm_per_ibias = 20.39
spread_pct = 14.08
gain_db = 60.75
share_p = 0.1834
phase_error_deg = 0.113
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 6.966
drift_mp9_pct = 0.05507
drift_pct = 1.555
ugf_hz = 1.623e+06
phase_error_low_deg = 1.559
phase_error_high_deg = -1.337
lead_finite_gain_deg = 0.05257
lead_stacks_deg = -1.188
lead_cascode_deg = -2.16
lead_lead_deg = 2.447
lead_vpos_deg = 0.9616
sigma_core_MN1_mv = 0.5835
sigma_replica_MN1_mv = 1.167
sigma_core_MN2_mv = 0.6006
sigma_replica_MN2_mv = 1.201
sigma_core_MP1_mv = 0.528
sigma_replica_MP1_mv = 1.056
sigma_core_MP2_mv = 0.08651
sigma_replica_MP2_mv = 0.173

[budget.tt_27c]
vrep_top = 0.9745
vrep_bottom = 0.6231
vm = 0.3674
vrep = 0.8427
stack_n = 0.3674
stack_p = 0.4754
gm_per_ibias = 16.77
spread_pct = 11.69
gain_db = 60.63
share_p = 0.2045
phase_error_deg = 0.2011
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 7.182
drift_mp9_pct = 0.07075
drift_pct = 1.571
ugf_hz = 1.335e+06
phase_error_low_deg = 1.854
phase_error_high_deg = -1.514
lead_finite_gain_deg = 0.05332
lead_stacks_deg = -1.219
lead_cascode_deg = -2.265
lead_lead_deg = 2.4
lead_vpos_deg = 1.232
sigma_core_MN1_mv = 0.572
sigma_replica_MN1_mv = 1.144
sigma_core_MN2_mv = 0.5851
sigma_replica_MN2_mv = 1.17
sigma_core_MP1_mv = 0.6114
sigma_replica_MP1_mv = 1.223
sigma_core_MP2_mv = 0.09648
sigma_replica_MP2_mv = 0.193

[budget.tt_125c]
vrep_top = 0.8417
vrep_bottom = 0.4324
vm = 0.2617
vrep = 0.6908
stack_n = 0.2617
stack_p = 0.4291
gm_per_ibias = 13.41
spread_pct = 10.17
gain_db = 46.46
share_p = 0.2313
phase_error_deg = 0.2877
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 7.445
drift_mp9_pct = 0.1376
drift_pct = 1.638
ugf_hz = 1.067e+06
phase_error_low_deg = 5.588
phase_error_high_deg = -1.558
lead_finite_gain_deg = 0.2723
lead_stacks_deg = -1.515
lead_cascode_deg = -2.396
lead_lead_deg = 2.313
lead_vpos_deg = 1.613
sigma_core_MN1_mv = 0.5399
sigma_replica_MN1_mv = 1.08
sigma_core_MN2_mv = 0.5654
sigma_replica_MN2_mv = 1.131
sigma_core_MP1_mv = 0.7152
sigma_replica_MP1_mv = 1.43
sigma_core_MP2_mv = 0.1091
sigma_replica_MP2_mv = 0.2182

[budget.ss_m40c]
vrep_top = 1.167
vrep_bottom = 0.8608
vm = 0.4645
vrep = 1.051
stack_n = 0.4645
stack_p = 0.5868
gm_per_ibias = 20.47
spread_pct = 13.35
gain_db = 60.91
share_p = 0.1852
phase_error_deg = 0.236
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 7.038
drift_mp9_pct = 0.05895
drift_pct = 1.559
ugf_hz = 1.629e+06
phase_error_low_deg = 1.596
phase_error_high_deg = -1.123
lead_finite_gain_deg = 0.05158
lead_stacks_deg = -0.9637
lead_cascode_deg = -2.292
lead_lead_deg = 2.438
lead_vpos_deg = 1.002
sigma_core_MN1_mv = 0.584
sigma_replica_MN1_mv = 1.168
sigma_core_MN2_mv = 0.5993
sigma_replica_MN2_mv = 1.199
sigma_core_MP1_mv = 0.5487
sigma_replica_MP1_mv = 1.097
sigma_core_MP2_mv = 0.08737
sigma_replica_MP2_mv = 0.1747

[budget.ss_27c]
vrep_top = 1.078
vrep_bottom = 0.7315
vm = 0.3925
vrep = 0.9489
stack_n = 0.3925
stack_p = 0.5564
gm_per_ibias = 16.84
spread_pct = 11.31
gain_db = 61.04
share_p = 0.2061
phase_error_deg = 0.3274
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 7.248
drift_mp9_pct = 0.0763
drift_pct = 1.576
ugf_hz = 1.34e+06
phase_error_low_deg = 1.866
phase_error_high_deg = -1.299
lead_finite_gain_deg = 0.05084
lead_stacks_deg = -0.9909
lead_cascode_deg = -2.395
lead_lead_deg = 2.393
lead_vpos_deg = 1.27
sigma_core_MN1_mv = 0.572
sigma_replica_MN1_mv = 1.144
sigma_core_MN2_mv = 0.5839
sigma_replica_MN2_mv = 1.168
sigma_core_MP1_mv = 0.6286
sigma_replica_MP1_mv = 1.257
sigma_core_MP2_mv = 0.09724
sigma_replica_MP2_mv = 0.1945

[budget.ss_125c]
vrep_top = 0.9469
vrep_bottom = 0.5414
vm = 0.2872
vrep = 0.7985
stack_n = 0.2872
stack_p = 0.5112
gm_per_ibias = 13.46
spread_pct = 9.727
gain_db = 51.78
share_p = 0.2325
phase_error_deg = 0.3085
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 7.504
drift_mp9_pct = 0.1364
drift_pct = 1.636
ugf_hz = 1.071e+06
phase_error_low_deg = 4.209
phase_error_high_deg = -1.452
lead_finite_gain_deg = 0.1475
lead_stacks_deg = -1.285
lead_cascode_deg = -2.51
lead_lead_deg = 2.31
lead_vpos_deg = 1.646
sigma_core_MN1_mv = 0.54
sigma_replica_MN1_mv = 1.08
sigma_core_MN2_mv = 0.5645
sigma_replica_MN2_mv = 1.129
sigma_core_MP1_mv = 0.7287
sigma_replica_MP1_mv = 1.457
sigma_core_MP2_mv = 0.1097
sigma_replica_MP2_mv = 0.2194

[budget.ff_m40c]
vrep_top = 0.9641
vrep_bottom = 0.6454
vm = 0.415
vrep = 0.8415
stack_n = 0.415
stack_p = 0.4264
gm_per_ibias = 20.3
spread_pct = 13.78
gain_db = 60.44
share_p = 0.1809
phase_error_deg = -0.01641
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 6.924
drift_mp9_pct = 0.04497
drift_pct = 1.545
ugf_hz = 1.615e+06
phase_error_low_deg = 1.573
phase_error_high_deg = -1.615
lead_finite_gain_deg = 0.05448
lead_stacks_deg = -1.428
lead_cascode_deg = -2.019
lead_lead_deg = 2.457
lead_vpos_deg = 0.919
sigma_core_MN1_mv = 0.5891
sigma_replica_MN1_mv = 1.178
sigma_core_MN2_mv = 0.6024
sigma_replica_MN2_mv = 1.205
sigma_core_MP1_mv = 0.5078
sigma_replica_MP1_mv = 1.016
sigma_core_MP2_mv = 0.08536
sigma_replica_MP2_mv = 0.1707

[budget.ff_27c]
vrep_top = 0.8718
vrep_bottom = 0.515
vm = 0.3424
vrep = 0.7374
stack_n = 0.3424
stack_p = 0.395
gm_per_ibias = 16.69
spread_pct = 11.66
gain_db = 59.16
share_p = 0.2021
phase_error_deg = 0.08588
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 7.145
drift_mp9_pct = 0.06458
drift_pct = 1.565
ugf_hz = 1.328e+06
phase_error_low_deg = 1.944
phase_error_high_deg = -1.715
lead_finite_gain_deg = 0.0631
lead_stacks_deg = -1.459
lead_cascode_deg = -2.119
lead_lead_deg = 2.409
lead_vpos_deg = 1.192
sigma_core_MN1_mv = 0.5762
sigma_replica_MN1_mv = 1.152
sigma_core_MN2_mv = 0.5868
sigma_replica_MN2_mv = 1.174
sigma_core_MP1_mv = 0.5964
sigma_replica_MP1_mv = 1.193
sigma_core_MP2_mv = 0.09535
sigma_replica_MP2_mv = 0.1907

[budget.ff_125c]
vrep_top = 0.7369
vrep_bottom = 0.3245
vm = 0.2362
vrep = 0.5836
stack_n = 0.2362
stack_p = 0.3474
gm_per_ibias = 13.37
spread_pct = 9.577
gain_db = 40.88
share_p = 0.2303
phase_error_deg = 0.4878
vpos_capacitor = 1.6132e-11
offset_3sigma_mv = 7.382
drift_mp9_pct = 0.1358
drift_pct = 1.636
ugf_hz = 1.064e+06
phase_error_low_deg = 8.866
phase_error_high_deg = -1.606
lead_finite_gain_deg = 0.5179
lead_stacks_deg = -1.77
lead_cascode_deg = -2.149
lead_lead_deg = 2.314
lead_vpos_deg = 1.575
sigma_core_MN1_mv = 0.5426
sigma_replica_MN1_mv = 1.085
sigma_core_MN2_mv = 0.5661
sigma_replica_MN2_mv = 1.132
sigma_core_MP1_mv = 0.6985
sigma_replica_MP1_mv = 1.397
sigma_core_MP2_mv = 0.1086
sigma_replica_MP2_mv = 0.2173
