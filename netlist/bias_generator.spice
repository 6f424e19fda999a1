* bias_generator: written by `altogm netlist` from design/gm_cell.toml, do not edit
* step 1, the vpos path: the n-well driver and the bias filters are not drawn yet, so vnw is a port and vm is
* brought out for the bench's bias sources

.subckt bias_generator ibias vpos vm vrep vnw vdd vss
* MIRRORS
XMN7_0 x7 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN7_1 x7 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN7_2 x7 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN7_3 x7 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN7_4 x7 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN7_5 x7 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN7_6 x7 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN7_7 x7 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN16_0 ibias ibias x7 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMN16_1 ibias ibias x7 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMN16_2 ibias ibias x7 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMN16_3 ibias ibias x7 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMN16_4 ibias ibias x7 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMN16_5 ibias ibias x7 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMN16_6 ibias ibias x7 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMN16_7 ibias ibias x7 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMN9_0 x9 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN10_0 g8 ibias x9 vss sky130_fd_pr__nfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMP8_0 x8 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP14_0 g8 g8 x8 vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=2.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP9_0 x13 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP9_1 x13 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP13_0 vmref g8 x13 vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=2.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP13_1 vmref g8 x13 vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=2.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
* REFERENCE AND REPLICA
XMN11_0 xr vmref vss vss sky130_fd_pr__nfet_01v8_lvt w=32.0 l=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34
XMN12_0 vmref vmref xr vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN3_0 xn vm vss vss sky130_fd_pr__nfet_01v8_lvt w=32.0 l=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34
XMN4_0 vm vm xn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP4_0 vm vm xp vnw sky130_fd_pr__pfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMP3_0 xp vm vrep vnw sky130_fd_pr__pfet_01v8_lvt w=8.0 l=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP10_0 vrep g10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.0 l=8.0 nf=1 ad=1.7 as=1.7 pd=10.34 ps=10.34
* CASCODE BIAS OF BOTH AMPLIFIERS
XMP21_0 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMN28_0 vcp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84
* REPLICA LOOP AMPLIFIER, FOLDED CASCODE AND A COMMON-SOURCE STAGE
XMN19_0 t10 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN17_0 xa vm t10 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=4.0 nf=1 ad=2.72 as=2.72 pd=16.34 ps=16.34
XMN18_0 xb vmref t10 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=4.0 nf=1 ad=2.72 as=2.72 pd=16.34 ps=16.34
XMP15_0 xa g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP16_0 xb g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP17_0 za vcp xa vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=4.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMP20_0 zb vcp xb vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=4.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34
XMN20_0 zb zb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN26_0 za zb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN29_0 g10 za vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN29_1 g10 za vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMP22_0 g10 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP22_1 g10 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XC10_0 g10 za sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
* FOLLOWER: LEVEL SHIFTERS, FOLDED CASCODE, A COMMON-SOURCE STAGE AND MP7
XMN21_0 vdd vrep sa vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=8.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN22_0 sa ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN22_1 sa ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN23_0 vdd vpos sb vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=8.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMN24_0 sb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN24_1 sb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN8_0 t5 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN8_1 t5 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84
XMN5_0 ya sa t5 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=4.0 nf=1 ad=2.72 as=2.72 pd=16.34 ps=16.34
XMN6_0 yb sb t5 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=4.0 nf=1 ad=2.72 as=2.72 pd=16.34 ps=16.34
XMP5_0 ya g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP5_1 ya g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP6_0 yb g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP6_1 yb g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP18_0 wa vcp ya vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP19_0 wb vcp yb vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN27_0 wa wa vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN25_0 wb wa vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN30_0 g7 wb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMN30_1 g7 wb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34
XMP23_0 g7 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP23_1 g7 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP23_2 g7 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XMP23_3 g7 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76
XC7_0 g7 wb sky130_fd_pr__cap_mim_m3_1 w=50.0 l=50.0
XMP7_0 vpos g7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.0 l=4.0 nf=1 ad=3.4 as=3.4 pd=20.34 ps=20.34
* VPOS DECOUPLING
XCP_0 vpos vss sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
XCP_1 vpos vss sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
XCP_2 vpos vss sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
XCP_3 vpos vss sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
XCP_4 vpos vss sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
.ends bias_generator
