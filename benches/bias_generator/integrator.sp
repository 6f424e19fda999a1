* integrator: the transconductor on the generator's vpos against one on an ideal vpos, and Z_vpos at f_u
.include conditions.spice
.include circuit_probe.spice

* INTEGRATOR ON VPOS
* the generator's core: 2 pF on out, its DC level held at vm through a large inductor
vcut probe driver 0
vin core_in core_mid dc 0 ac 1
cload core_out 0 {cload}
lhold core_out core_mid 1e9

* INTEGRATOR ON AN IDEAL VPOS
evideal videal 0 vrep 0 1
xideal core_in ideal_out vbn vbn videal vnw 0 transconductor
cideal ideal_out 0 {cload}
lideal ideal_out core_mid 1e9

* VPOS INJECTION
iz 0 vpos dc 0 ac 0

.control
set num_threads=1
op

* BOTH INTEGRATORS
ac dec 40 1e3 1e9
let real_gain = mag(v(core_out) / v(core_in))
let ideal_gain = mag(v(ideal_out) / v(core_in))
let real_phase = 180 / pi * cph(-v(core_out) / v(core_in))
let ideal_phase = 180 / pi * cph(-v(ideal_out) / v(core_in))
meas ac real_ugf when real_gain = 1 fall = 1
meas ac ideal_ugf when ideal_gain = 1 fall = 1
meas ac real_at find real_phase at = real_ugf
meas ac ideal_at find ideal_phase at = ideal_ugf
let lead = real_at - ideal_at
echo ugf_hz = $&real_ugf
echo ugf_ideal_hz = $&ideal_ugf
echo phase_real_deg = $&real_at
echo phase_ideal_deg = $&ideal_at
echo lead_vpos_deg = $&lead

* VPOS IMPEDANCE
* 1 A into vpos at the real integrator's f_u, the loop closed
set ugf = $&real_ugf
alter vin ac = 0
alter iz ac = 1
ac lin 1 $ugf $ugf
let z_mag = mag(v(vpos))
let z_phase = 180 / pi * ph(v(vpos))
echo z_vpos_ohm = $&z_mag
echo z_phase_deg = $&z_phase
echo altogm bench finished
.endc
.end
