* bias_generator with one transconductor on vpos, its bias sources and the budgets of the parts not built yet
* The deck gives the ibias source, iib from vib into ibs, and conditions.spice gives vdd, fwd and settle.

vdd vdd 0 {vdd}
vib vib 0 {vdd}
vsense ibs ibias 0
x1 ibias vpos vm vrep vnw vdd 0 bias_generator

* LAW SOURCES
* vnw at vrep less the well law's forward bias, vbn and vbp at vm as the filters hold them at DC
evnw vnwx 0 vrep 0 1
vfw vnwx vnw {fwd}
evbn vbn 0 vm 0 1

* CORE
* in and out held at vm, so the core carries four replica currents from vpos
ein cin 0 vm 0 1
xcore cin cin vbn vbn vpos vnw 0 transconductor

* BUDGETS
* the n-well driver, Ibias/32 from vdd, follows ibias through vsense
fwell vdd 0 vsense 0.03125

* SETTLE
* with settle high the two filter capacitors sit on vm
csettle1 vm 0 {2e-12 * settle + 1e-15}
csettle2 vm 0 {2e-12 * settle + 1e-15}
