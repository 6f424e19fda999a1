* Composite P mirror at the ends of its range (design review X7): the circuit that
* composite_mirror_ff125.sp and composite_mirror_ss_m40.sp run. MN7/MN16 and MN9/MN10 mirror Ibias at 1/8
* into the MP8/MP14 diode, and MP9/MP13 (two units) feed the reference MN11/MN12/MN15 of the lead record's
* N stack. The P units' sizes are the parameters lw, ll (lower) and uw, ul (upper), in um.
.param lw=1 ll=8 uw=4 ul=2 ut=0.0343
vdd vdd 0 1.2
iib vdd ibias dc {current}

* N COMPOSITES
XMN7_0 x7 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN7_1 x7 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN7_2 x7 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN7_3 x7 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN7_4 x7 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN7_5 x7 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN7_6 x7 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN7_7 x7 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN16_0 ibias ibias x7 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1
XMN16_1 ibias ibias x7 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1
XMN16_2 ibias ibias x7 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1
XMN16_3 ibias ibias x7 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1
XMN16_4 ibias ibias x7 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1
XMN16_5 ibias ibias x7 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1
XMN16_6 ibias ibias x7 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1
XMN16_7 ibias ibias x7 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1
XMN9 x9 ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
XMN10 g8 ibias x9 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1

* P COMPOSITES
XMP8 x8 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={lw} l={ll} nf=1
XMP14 g8 g8 x8 vdd sky130_fd_pr__pfet_01v8_lvt w={uw} l={ul} nf=1
XMP9_0 x13 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={lw} l={ll} nf=1
XMP9_1 x13 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={lw} l={ll} nf=1
XMP13_0 d13 g8 x13 vdd sky130_fd_pr__pfet_01v8_lvt w={uw} l={ul} nf=1
XMP13_1 d13 g8 x13 vdd sky130_fd_pr__pfet_01v8_lvt w={uw} l={ul} nf=1
v9 d13 vmref 0

* REFERENCE, ONE UNIT OF THE LEAD RECORD'S N STACK, ITS CASCODE GATE 6 UT OVER vmref
XMN11 xr vmref 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=1
XMN12 yr vmref xr 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=1
XMN15 vmref vcn yr 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 nf=1
bcn vcn 0 v = v(vmref) + 6 * ut

