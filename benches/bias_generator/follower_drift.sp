* follower_drift: one mismatch sample of the generator, the follower's offset vpos - vrep at both supply ends
.include conditions.spice
.include circuit.spice
iib vib ibs dc {ibias}

.control
set num_threads=1
alter vdd dc = 1.2
alter vib dc = 1.2
op
let offset_low = 1000 * (v(vpos) - v(vrep))
echo offset_1v2_mv = $&offset_low
echo vrep_1v2_v = $&v(vrep)
alter vdd dc = 1.8
alter vib dc = 1.8
op
let offset_high = 1000 * (v(vpos) - v(vrep))
echo offset_1v8_mv = $&offset_high
echo vrep_1v8_v = $&v(vrep)
echo altogm bench finished
.endc
.end
