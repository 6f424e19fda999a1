* supply: the current from vdd at Ibias 1 uA, the n-well driver at its budget, and the generator's branches
.include conditions.spice
.include circuit.spice
iib vib ibs dc 1u

.control
set num_threads=1
op
let idd = -i(vdd)

* BRANCHES FROM VDD
* Each branch is read at its devices on vdd (drain current of every unit), so a unit left out shows in rest_ua.
let mp8 = @m.x1.xmp8_0.msky130_fd_pr__pfet_01v8_lvt[id]
let mp9 = @m.x1.xmp9_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xmp9_1.msky130_fd_pr__pfet_01v8_lvt[id]
let mp10 = @m.x1.xmp10_0.msky130_fd_pr__pfet_01v8_lvt[id]
let mp7 = @m.x1.xmp7_0.msky130_fd_pr__pfet_01v8_lvt[id]
let replica_loop = @m.x1.xmp15_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xmp16_0.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.x1.xmp22_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xmp22_1.msky130_fd_pr__pfet_01v8_lvt[id]
let shifters = @m.x1.xmn21_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x1.xmn23_0.msky130_fd_pr__nfet_01v8_lvt[id]
let follower_sources = @m.x1.xmp5_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xmp5_1.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.x1.xmp6_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xmp6_1.msky130_fd_pr__pfet_01v8_lvt[id]
let driver_load = @m.x1.xmp23_0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xmp23_1.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.x1.xmp23_2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xmp23_3.msky130_fd_pr__pfet_01v8_lvt[id]
let follower = shifters + follower_sources + driver_load
let vcp_bias = @m.x1.xmp21_0.msky130_fd_pr__pfet_01v8_lvt[id]
let well = 0.03125 * i(vsense)
let rest = idd - mp8 - mp9 - mp10 - mp7 - replica_loop - follower - vcp_bias - well

* The body structure has no stack cascodes, so the cascode gate bias of the budget (Ibias/16) is zero here.
let idd_ua = 1e6 * idd
let mp8_ua = 1e6 * mp8
let mp9_ua = 1e6 * mp9
let mp10_ua = 1e6 * mp10
let mp7_ua = 1e6 * mp7
let replica_loop_ua = 1e6 * replica_loop
let follower_ua = 1e6 * follower
let vcp_bias_ua = 1e6 * vcp_bias
let well_ua = 1e6 * well
let rest_ua = 1e6 * rest
echo idd_ua = $&idd_ua
echo mp8_ua = $&mp8_ua
echo mp9_ua = $&mp9_ua
echo mp10_ua = $&mp10_ua
echo mp7_ua = $&mp7_ua
echo replica_loop_ua = $&replica_loop_ua
echo follower_ua = $&follower_ua
echo vcp_bias_ua = $&vcp_bias_ua
echo well_ua = $&well_ua
echo rest_ua = $&rest_ua
echo altogm bench finished
.endc
.end
