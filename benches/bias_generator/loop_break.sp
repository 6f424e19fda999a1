* loop_break: Tian's double injection at the gate of MP7 or MP10, the loop closed at DC
.include conditions.spice
.include circuit_probe.spice

* CORE
* in and out held at vm, so the core carries four replica currents from vpos
vcore_in core_in core_mid 0
vcore_out core_out core_mid 0

* INJECTION
vinj probe driver dc 0 ac 1
iinj 0 driver dc 0 ac 0

.control
set num_threads=1
op

* VOLTAGE INJECTION
ac dec 40 1 1e9
let tv = -v(driver) / v(probe)

* CURRENT INJECTION
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let ib = -i(vinj)
let ti = (1 - ib) / ib

* LOOP GAIN
* Middlebrook's combination of both, whose phase sits near 0 deg at low frequency for a negative-feedback loop
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_mag = mag(t)
let t_phase = 180 / pi * cph(t)
meas ac loop_fc when t_mag = 1 fall = 1
meas ac loop_phase find t_phase at = loop_fc
meas ac loop_gain find t_mag at = 10
let loop_pm = 180 + loop_phase
let loop_db = db(loop_gain)
let low_phase = t_phase[0]
echo pm_deg = $&loop_pm
echo fc_hz = $&loop_fc
echo gain_db = $&loop_db
echo phase_low_deg = $&low_phase
echo altogm bench finished
.endc
.end
