* power_up: vdd from 0 in 10 us with Ibias on, and Ibias 50 us after vdd; both loops must reach their operating point
.include conditions.spice
.include circuit.spice
iib vib ibs dc {ibias}
* The window scales with 1/Ibias (15 ms at 0.1 uA), because the loops' tails and Miller currents do, and is 2 ms
* at least: at ss, 1.2 V, -40 C, 3 uA the pass devices' drivers start at their rail and vpos arrives after 600 us.
.csparam supply = {vdd}
.csparam current = {ibias}
.csparam window = {max(1.5e-9 / ibias, 2e-3)}

.control
set num_threads=1
option reltol=1e-4
save v(vpos) v(vrep) v(vm) v(x1.vmref)

* OPERATING POINT
op
let vpos_op = v(vpos)
let vrep_op = v(vrep)
let vm_vmref_op = 1e3 * (v(vm) - v(x1.vmref))
echo vpos_op_v = $&vpos_op
echo vrep_op_v = $&vrep_op
echo vm_vmref_op_mv = $&vm_vmref_op

* POWER-UP
* Case 1 ramps vdd with Ibias on, case 2 holds Ibias at zero until 50 us after vdd starts. The plot changes with
* each transient, so the operating point is read from plot op1 and the times are kept as variables.
let longest = window / 4000
set longest = $&longest
set window = $&window
alter @vdd[pwl] = [ 0 0 10u $&supply ]
foreach n 1 2
  if $n = 2
    alter @iib[pwl] = [ 0 0 50u 0 51u $&current ]
  end
  tran $longest $window 0 $longest
  meas tran vpos_end find v(vpos) at=$window
  meas tran vrep_end find v(vrep) at=$window
  meas tran vm_end find v(vm) at=$window
  meas tran vmref_end find v(x1.vmref) at=$window
  let vm_vmref = 1e3 * (vm_end - vmref_end)
  let vpos_off = 1e3 * (vpos_end - op1.vpos_op)
  let vrep_off = 1e3 * (vrep_end - op1.vrep_op)
  let vm_vmref_off = vm_vmref - op1.vm_vmref_op
  echo vpos_{$n}_v = $&vpos_end
  echo vrep_{$n}_v = $&vrep_end
  echo vm_vmref_{$n}_mv = $&vm_vmref
  echo vpos_off_{$n}_mv = $&vpos_off
  echo vrep_off_{$n}_mv = $&vrep_off
  echo vm_vmref_off_{$n}_mv = $&vm_vmref_off
end
echo altogm bench finished
.endc
.end
