* test case: a mismatch deck that sets its seed twice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=20261223
.option itl1=100 itl2=50 itl4=10 seed=1
vgn gn 0 0.6
xm dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.end
