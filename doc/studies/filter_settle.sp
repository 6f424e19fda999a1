* bias filter settling after a 90 mV step at ss, -40 C: 1/4 um pfet_01v8_lvt pair, 2 pF, gmin 1e-18 S
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option gmin=1e-18 itl1=100 itl2=50 itl4=10
.option method=gear reltol=1e-4 vntol=1e-7 chgtol=1e-17

* FILTER
xa vbn vbn vm vm sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xb vm vm vbn vm sky130_fd_pr__pfet_01v8_lvt w=1 l=4
cf vbn 0 2p

* STEP
vm vm 0 dc 0.40
.ic v(vbn)=0.49

* ANALYSES
.control
tran 0.00271 54.1 0 0.00271 uic
meas tran settle when v(vbn)=0.401 fall=1
meas tran vbn_min min v(vbn) from=27.1 to=54.1
wrdata vbn.txt v(vbn) v(vm)
.endc

.end
