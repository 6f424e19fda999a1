* bias_generator cut at a pass device's gate, with one transconductor on vpos, for the small-signal benches
* loop_cut.spice defines bias_generator_cut on the copy cut at MP7 or MP10, and conditions.spice gives vdd, fwd,
* settle and ibias. The deck joins the cut ends, driver (the driver's net) and probe (the pass device's gate), and
* connects the core's in and out, which it finds beside core_mid, a copy of vm.

.include loop_cut.spice
vdd vdd 0 {vdd}
vib vib 0 {vdd}
iib vib ibs dc {ibias}
vsense ibs ibias 0
x1 ibias vpos vm vrep vnw vdd 0 driver probe bias_generator_cut

* LAW SOURCES
* vnw at vrep less the well law's forward bias, vbn and vbp at vm as the filters hold them at DC
evnw vnwx 0 vrep 0 1
vfw vnwx vnw {fwd}
evbn vbn 0 vm 0 1

* CORE
ecore core_mid 0 vm 0 1
xcore core_in core_out vbn vbn vpos vnw 0 transconductor

* BUDGETS
* the n-well driver, Ibias/32 from vdd, follows ibias through vsense
fwell vdd 0 vsense 0.03125

* SETTLE
* with settle high the two filter capacitors sit on vm
csettle1 vm 0 {2e-12 * settle + 1e-15}
csettle2 vm 0 {2e-12 * settle + 1e-15}
