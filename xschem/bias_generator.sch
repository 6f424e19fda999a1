v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_generator: written by `altogm schematic` from design/gm_cell.toml, do not edit} -320 -300 0 0 0.4 0.4 {}
T {one instance per unit, named as in the netlist, with nets joined by their labels} -320 -260 0 0 0.3 0.3 {}
T {mirrors} -40 -140 0 0 0.3 0.3 {}
T {MN7: diode, takes Ibias, lower unit} -40 -80 0 0 0.2 0.2 {}
T {MN16: upper unit of MN7's composite diode} -40 80 0 0 0.2 0.2 {}
T {MN9: mirrors Ibias/8 into MP8, lower unit} -40 240 0 0 0.2 0.2 {}
T {MN10: MN9's cascode, the upper unit of its composite} -40 400 0 0 0.2 0.2 {}
T {MP8: diode, lower unit} -40 560 0 0 0.2 0.2 {}
T {MP14: MP8's cascode, the upper unit of its composite} -40 720 0 0 0.2 0.2 {}
T {MP9: feeds the reference diode MN11/MN12, lower unit} -40 880 0 0 0.2 0.2 {}
T {MP13: MP9's cascode, the upper unit of its composite} -40 1040 0 0 0.2 0.2 {}
T {reference and replica} 2240 -140 0 0 0.3 0.3 {}
T {MN11: reference diode, one unit of MN1} 2240 -80 0 0 0.2 0.2 {}
T {MN12: reference diode, one unit of MN2} 2240 80 0 0 0.2 0.2 {}
T {MN3: replica, one unit of MN1} 2240 240 0 0 0.2 0.2 {}
T {MN4: replica, one unit of MN2} 2240 400 0 0 0.2 0.2 {}
T {MP4: replica, one unit of MP2} 2240 560 0 0 0.2 0.2 {}
T {MP3: replica, one unit of MP1} 2240 720 0 0 0.2 0.2 {}
T {MP10: the replica's pass device} 2240 880 0 0 0.2 0.2 {}
T {cascode bias of both amplifiers} 2700 -140 0 0 0.3 0.3 {}
T {MP21: diode that sets vcp} 2700 -80 0 0 0.2 0.2 {}
T {MN28: MP21's current} 2700 80 0 0 0.2 0.2 {}
T {replica loop amplifier, folded cascode and a common-source stage} 3160 -140 0 0 0.3 0.3 {}
T {MN19: tail} 3160 -80 0 0 0.2 0.2 {}
T {MN17: input pair, gate vm} 3160 80 0 0 0.2 0.2 {}
T {MN18: input pair, gate vmref} 3160 240 0 0 0.2 0.2 {}
T {MP15: folding source} 3160 400 0 0 0.2 0.2 {}
T {MP16: folding source} 3160 560 0 0 0.2 0.2 {}
T {MP17: folding cascode} 3160 720 0 0 0.2 0.2 {}
T {MP20: folding cascode} 3160 880 0 0 0.2 0.2 {}
T {MN20: folded mirror, diode} 3160 1040 0 0 0.2 0.2 {}
T {MN26: folded mirror, output} 3160 1200 0 0 0.2 0.2 {}
T {MN29: second stage} 3160 1360 0 0 0.2 0.2 {}
T {MP22: second stage load} 3160 1520 0 0 0.2 0.2 {}
T {C10: Miller capacitor} 3160 1680 0 0 0.2 0.2 {}
T {follower: level shifters, folded cascode, a common-source stage and MP7} 3880 -140 0 0 0.3 0.3 {}
T {MN21: level shifter of vrep} 3880 -80 0 0 0.2 0.2 {}
T {MN22: level shifter's sink} 3880 80 0 0 0.2 0.2 {}
T {MN23: level shifter of vpos} 3880 240 0 0 0.2 0.2 {}
T {MN24: level shifter's sink} 3880 400 0 0 0.2 0.2 {}
T {MN8: the follower's tail} 3880 560 0 0 0.2 0.2 {}
T {MN5: input pair, gate vrep shifted} 3880 720 0 0 0.2 0.2 {}
T {MN6: input pair, gate vpos shifted} 3880 880 0 0 0.2 0.2 {}
T {MP5: folding source} 3880 1040 0 0 0.2 0.2 {}
T {MP6: folding source} 3880 1200 0 0 0.2 0.2 {}
T {MP18: folding cascode} 3880 1360 0 0 0.2 0.2 {}
T {MP19: folding cascode} 3880 1520 0 0 0.2 0.2 {}
T {MN27: folded mirror, diode} 3880 1680 0 0 0.2 0.2 {}
T {MN25: folded mirror, output} 3880 1840 0 0 0.2 0.2 {}
T {MN30: second stage, MP7's driver} 3880 2000 0 0 0.2 0.2 {}
T {MP23: second stage load} 3880 2160 0 0 0.2 0.2 {}
T {C7: Miller capacitor} 3880 2320 0 0 0.2 0.2 {}
T {MP7: follower output, feeds the core} 3880 2480 0 0 0.2 0.2 {}
T {vpos decoupling} 5120 -140 0 0 0.3 0.3 {}
T {CP: vpos decoupling capacitor} 5120 -80 0 0 0.2 0.2 {}
N 20 -50 20 -30 {lab=x7}
N 20 30 20 50 {lab=vss}
N 20 0 120 0 {lab=vss}
N 280 -50 280 -30 {lab=x7}
N 280 30 280 50 {lab=vss}
N 280 0 380 0 {lab=vss}
N 540 -50 540 -30 {lab=x7}
N 540 30 540 50 {lab=vss}
N 540 0 640 0 {lab=vss}
N 800 -50 800 -30 {lab=x7}
N 800 30 800 50 {lab=vss}
N 800 0 900 0 {lab=vss}
N 1060 -50 1060 -30 {lab=x7}
N 1060 30 1060 50 {lab=vss}
N 1060 0 1160 0 {lab=vss}
N 1320 -50 1320 -30 {lab=x7}
N 1320 30 1320 50 {lab=vss}
N 1320 0 1420 0 {lab=vss}
N 1580 -50 1580 -30 {lab=x7}
N 1580 30 1580 50 {lab=vss}
N 1580 0 1680 0 {lab=vss}
N 1840 -50 1840 -30 {lab=x7}
N 1840 30 1840 50 {lab=vss}
N 1840 0 1940 0 {lab=vss}
N 20 110 20 130 {lab=ibias}
N 20 190 20 210 {lab=x7}
N 20 160 120 160 {lab=vss}
N 280 110 280 130 {lab=ibias}
N 280 190 280 210 {lab=x7}
N 280 160 380 160 {lab=vss}
N 540 110 540 130 {lab=ibias}
N 540 190 540 210 {lab=x7}
N 540 160 640 160 {lab=vss}
N 800 110 800 130 {lab=ibias}
N 800 190 800 210 {lab=x7}
N 800 160 900 160 {lab=vss}
N 1060 110 1060 130 {lab=ibias}
N 1060 190 1060 210 {lab=x7}
N 1060 160 1160 160 {lab=vss}
N 1320 110 1320 130 {lab=ibias}
N 1320 190 1320 210 {lab=x7}
N 1320 160 1420 160 {lab=vss}
N 1580 110 1580 130 {lab=ibias}
N 1580 190 1580 210 {lab=x7}
N 1580 160 1680 160 {lab=vss}
N 1840 110 1840 130 {lab=ibias}
N 1840 190 1840 210 {lab=x7}
N 1840 160 1940 160 {lab=vss}
N 20 270 20 290 {lab=x9}
N 20 350 20 370 {lab=vss}
N 20 320 120 320 {lab=vss}
N 20 430 20 450 {lab=g8}
N 20 510 20 530 {lab=x9}
N 20 480 120 480 {lab=vss}
N 20 590 20 610 {lab=vdd}
N 20 670 20 690 {lab=x8}
N 20 640 120 640 {lab=vdd}
N 20 750 20 770 {lab=x8}
N 20 830 20 850 {lab=g8}
N 20 800 120 800 {lab=vdd}
N 20 910 20 930 {lab=vdd}
N 20 990 20 1010 {lab=x13}
N 20 960 120 960 {lab=vdd}
N 280 910 280 930 {lab=vdd}
N 280 990 280 1010 {lab=x13}
N 280 960 380 960 {lab=vdd}
N 20 1070 20 1090 {lab=x13}
N 20 1150 20 1170 {lab=vmref}
N 20 1120 120 1120 {lab=vdd}
N 280 1070 280 1090 {lab=x13}
N 280 1150 280 1170 {lab=vmref}
N 280 1120 380 1120 {lab=vdd}
N 2300 -50 2300 -30 {lab=xr}
N 2300 30 2300 50 {lab=vss}
N 2300 0 2400 0 {lab=vss}
N 2300 110 2300 130 {lab=vmref}
N 2300 190 2300 210 {lab=xr}
N 2300 160 2400 160 {lab=vss}
N 2300 270 2300 290 {lab=xn}
N 2300 350 2300 370 {lab=vss}
N 2300 320 2400 320 {lab=vss}
N 2300 430 2300 450 {lab=vm}
N 2300 510 2300 530 {lab=xn}
N 2300 480 2400 480 {lab=vss}
N 2300 590 2300 610 {lab=xp}
N 2300 670 2300 690 {lab=vm}
N 2300 640 2400 640 {lab=vnw}
N 2300 750 2300 770 {lab=vrep}
N 2300 830 2300 850 {lab=xp}
N 2300 800 2400 800 {lab=vnw}
N 2300 910 2300 930 {lab=vdd}
N 2300 990 2300 1010 {lab=vrep}
N 2300 960 2400 960 {lab=vdd}
N 2760 -50 2760 -30 {lab=vdd}
N 2760 30 2760 50 {lab=vcp}
N 2760 0 2860 0 {lab=vdd}
N 2760 110 2760 130 {lab=vcp}
N 2760 190 2760 210 {lab=vss}
N 2760 160 2860 160 {lab=vss}
N 3220 -50 3220 -30 {lab=t10}
N 3220 30 3220 50 {lab=vss}
N 3220 0 3320 0 {lab=vss}
N 3220 110 3220 130 {lab=xa}
N 3220 190 3220 210 {lab=t10}
N 3220 160 3320 160 {lab=vss}
N 3220 270 3220 290 {lab=xb}
N 3220 350 3220 370 {lab=t10}
N 3220 320 3320 320 {lab=vss}
N 3220 430 3220 450 {lab=vdd}
N 3220 510 3220 530 {lab=xa}
N 3220 480 3320 480 {lab=vdd}
N 3220 590 3220 610 {lab=vdd}
N 3220 670 3220 690 {lab=xb}
N 3220 640 3320 640 {lab=vdd}
N 3220 750 3220 770 {lab=xa}
N 3220 830 3220 850 {lab=za}
N 3220 800 3320 800 {lab=vdd}
N 3220 910 3220 930 {lab=xb}
N 3220 990 3220 1010 {lab=zb}
N 3220 960 3320 960 {lab=vdd}
N 3220 1070 3220 1090 {lab=zb}
N 3220 1150 3220 1170 {lab=vss}
N 3220 1120 3320 1120 {lab=vss}
N 3220 1230 3220 1250 {lab=za}
N 3220 1310 3220 1330 {lab=vss}
N 3220 1280 3320 1280 {lab=vss}
N 3220 1390 3220 1410 {lab=g10}
N 3220 1470 3220 1490 {lab=vss}
N 3220 1440 3320 1440 {lab=vss}
N 3480 1390 3480 1410 {lab=g10}
N 3480 1470 3480 1490 {lab=vss}
N 3480 1440 3580 1440 {lab=vss}
N 3220 1550 3220 1570 {lab=vdd}
N 3220 1630 3220 1650 {lab=g10}
N 3220 1600 3320 1600 {lab=vdd}
N 3480 1550 3480 1570 {lab=vdd}
N 3480 1630 3480 1650 {lab=g10}
N 3480 1600 3580 1600 {lab=vdd}
N 3200 1710 3200 1730 {lab=g10}
N 3200 1790 3200 1810 {lab=za}
N 3940 -50 3940 -30 {lab=vdd}
N 3940 30 3940 50 {lab=sa}
N 3940 0 4040 0 {lab=vss}
N 3940 110 3940 130 {lab=sa}
N 3940 190 3940 210 {lab=vss}
N 3940 160 4040 160 {lab=vss}
N 4200 110 4200 130 {lab=sa}
N 4200 190 4200 210 {lab=vss}
N 4200 160 4300 160 {lab=vss}
N 3940 270 3940 290 {lab=vdd}
N 3940 350 3940 370 {lab=sb}
N 3940 320 4040 320 {lab=vss}
N 3940 430 3940 450 {lab=sb}
N 3940 510 3940 530 {lab=vss}
N 3940 480 4040 480 {lab=vss}
N 4200 430 4200 450 {lab=sb}
N 4200 510 4200 530 {lab=vss}
N 4200 480 4300 480 {lab=vss}
N 3940 590 3940 610 {lab=t5}
N 3940 670 3940 690 {lab=vss}
N 3940 640 4040 640 {lab=vss}
N 4200 590 4200 610 {lab=t5}
N 4200 670 4200 690 {lab=vss}
N 4200 640 4300 640 {lab=vss}
N 3940 750 3940 770 {lab=ya}
N 3940 830 3940 850 {lab=t5}
N 3940 800 4040 800 {lab=vss}
N 3940 910 3940 930 {lab=yb}
N 3940 990 3940 1010 {lab=t5}
N 3940 960 4040 960 {lab=vss}
N 3940 1070 3940 1090 {lab=vdd}
N 3940 1150 3940 1170 {lab=ya}
N 3940 1120 4040 1120 {lab=vdd}
N 4200 1070 4200 1090 {lab=vdd}
N 4200 1150 4200 1170 {lab=ya}
N 4200 1120 4300 1120 {lab=vdd}
N 3940 1230 3940 1250 {lab=vdd}
N 3940 1310 3940 1330 {lab=yb}
N 3940 1280 4040 1280 {lab=vdd}
N 4200 1230 4200 1250 {lab=vdd}
N 4200 1310 4200 1330 {lab=yb}
N 4200 1280 4300 1280 {lab=vdd}
N 3940 1390 3940 1410 {lab=ya}
N 3940 1470 3940 1490 {lab=wa}
N 3940 1440 4040 1440 {lab=vdd}
N 3940 1550 3940 1570 {lab=yb}
N 3940 1630 3940 1650 {lab=wb}
N 3940 1600 4040 1600 {lab=vdd}
N 3940 1710 3940 1730 {lab=wa}
N 3940 1790 3940 1810 {lab=vss}
N 3940 1760 4040 1760 {lab=vss}
N 3940 1870 3940 1890 {lab=wb}
N 3940 1950 3940 1970 {lab=vss}
N 3940 1920 4040 1920 {lab=vss}
N 3940 2030 3940 2050 {lab=g7}
N 3940 2110 3940 2130 {lab=vss}
N 3940 2080 4040 2080 {lab=vss}
N 4200 2030 4200 2050 {lab=g7}
N 4200 2110 4200 2130 {lab=vss}
N 4200 2080 4300 2080 {lab=vss}
N 3940 2190 3940 2210 {lab=vdd}
N 3940 2270 3940 2290 {lab=g7}
N 3940 2240 4040 2240 {lab=vdd}
N 4200 2190 4200 2210 {lab=vdd}
N 4200 2270 4200 2290 {lab=g7}
N 4200 2240 4300 2240 {lab=vdd}
N 4460 2190 4460 2210 {lab=vdd}
N 4460 2270 4460 2290 {lab=g7}
N 4460 2240 4560 2240 {lab=vdd}
N 4720 2190 4720 2210 {lab=vdd}
N 4720 2270 4720 2290 {lab=g7}
N 4720 2240 4820 2240 {lab=vdd}
N 3920 2350 3920 2370 {lab=g7}
N 3920 2430 3920 2450 {lab=wb}
N 3940 2510 3940 2530 {lab=vdd}
N 3940 2590 3940 2610 {lab=vpos}
N 3940 2560 4040 2560 {lab=vdd}
N 5160 -50 5160 -30 {lab=vpos}
N 5160 30 5160 50 {lab=vss}
N 5420 -50 5420 -30 {lab=vpos}
N 5420 30 5420 50 {lab=vss}
N 5680 -50 5680 -30 {lab=vpos}
N 5680 30 5680 50 {lab=vss}
N 5940 -50 5940 -30 {lab=vpos}
N 5940 30 5940 50 {lab=vss}
N 6200 -50 6200 -30 {lab=vpos}
N 6200 30 6200 50 {lab=vss}
C {ipin.sym} -320 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -320 60 0 0 {name=p2 lab=vpos}
C {opin.sym} -320 120 0 0 {name=p3 lab=vm}
C {opin.sym} -320 180 0 0 {name=p4 lab=vrep}
C {ipin.sym} -320 240 0 0 {name=p5 lab=vnw}
C {iopin.sym} -320 300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -320 360 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN7_0 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -50 2 0 {name=l2 sig_type=std_logic lab=x7}
C {lab_pin.sym} 20 50 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MN7_1 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 -50 2 0 {name=l6 sig_type=std_logic lab=x7}
C {lab_pin.sym} 280 50 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MN7_2 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 -50 2 0 {name=l10 sig_type=std_logic lab=x7}
C {lab_pin.sym} 540 50 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MN7_3 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 -50 2 0 {name=l14 sig_type=std_logic lab=x7}
C {lab_pin.sym} 800 50 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MN7_4 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 -50 2 0 {name=l18 sig_type=std_logic lab=x7}
C {lab_pin.sym} 1060 50 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MN7_5 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 -50 2 0 {name=l22 sig_type=std_logic lab=x7}
C {lab_pin.sym} 1320 50 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MN7_6 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 -50 2 0 {name=l26 sig_type=std_logic lab=x7}
C {lab_pin.sym} 1580 50 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=MN7_7 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 -50 2 0 {name=l30 sig_type=std_logic lab=x7}
C {lab_pin.sym} 1840 50 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MN16_0 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 110 2 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 210 2 0 {name=l35 sig_type=std_logic lab=x7}
C {lab_pin.sym} 120 160 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 160 0 0 {name=MN16_1 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 160 0 0 {name=l37 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 110 2 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 210 2 0 {name=l39 sig_type=std_logic lab=x7}
C {lab_pin.sym} 380 160 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 160 0 0 {name=MN16_2 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 160 0 0 {name=l41 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 110 2 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 210 2 0 {name=l43 sig_type=std_logic lab=x7}
C {lab_pin.sym} 640 160 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 160 0 0 {name=MN16_3 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 160 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 110 2 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 210 2 0 {name=l47 sig_type=std_logic lab=x7}
C {lab_pin.sym} 900 160 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 160 0 0 {name=MN16_4 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 160 0 0 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 110 2 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 210 2 0 {name=l51 sig_type=std_logic lab=x7}
C {lab_pin.sym} 1160 160 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 160 0 0 {name=MN16_5 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 160 0 0 {name=l53 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 110 2 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 210 2 0 {name=l55 sig_type=std_logic lab=x7}
C {lab_pin.sym} 1420 160 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 160 0 0 {name=MN16_6 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 160 0 0 {name=l57 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 110 2 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 210 2 0 {name=l59 sig_type=std_logic lab=x7}
C {lab_pin.sym} 1680 160 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 160 0 0 {name=MN16_7 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 160 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 110 2 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 210 2 0 {name=l63 sig_type=std_logic lab=x7}
C {lab_pin.sym} 1940 160 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MN9_0 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l65 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 270 2 0 {name=l66 sig_type=std_logic lab=x9}
C {lab_pin.sym} 20 370 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 320 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MN10_0 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l69 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 430 2 0 {name=l70 sig_type=std_logic lab=g8}
C {lab_pin.sym} 20 530 2 0 {name=l71 sig_type=std_logic lab=x9}
C {lab_pin.sym} 120 480 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MP8_0 W=1.0 L=8.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l73 sig_type=std_logic lab=g8}
C {lab_pin.sym} 20 590 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 690 2 0 {name=l75 sig_type=std_logic lab=x8}
C {lab_pin.sym} 120 640 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP14_0 W=4.0 L=2.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l77 sig_type=std_logic lab=g8}
C {lab_pin.sym} 20 750 2 0 {name=l78 sig_type=std_logic lab=x8}
C {lab_pin.sym} 20 850 2 0 {name=l79 sig_type=std_logic lab=g8}
C {lab_pin.sym} 120 800 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MP9_0 W=1.0 L=8.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l81 sig_type=std_logic lab=g8}
C {lab_pin.sym} 20 910 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1010 2 0 {name=l83 sig_type=std_logic lab=x13}
C {lab_pin.sym} 120 960 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 960 0 0 {name=MP9_1 W=1.0 L=8.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 960 0 0 {name=l85 sig_type=std_logic lab=g8}
C {lab_pin.sym} 280 910 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1010 2 0 {name=l87 sig_type=std_logic lab=x13}
C {lab_pin.sym} 380 960 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MP13_0 W=4.0 L=2.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l89 sig_type=std_logic lab=g8}
C {lab_pin.sym} 20 1070 2 0 {name=l90 sig_type=std_logic lab=x13}
C {lab_pin.sym} 20 1170 2 0 {name=l91 sig_type=std_logic lab=vmref}
C {lab_pin.sym} 120 1120 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1120 0 0 {name=MP13_1 W=4.0 L=2.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 1120 0 0 {name=l93 sig_type=std_logic lab=g8}
C {lab_pin.sym} 280 1070 2 0 {name=l94 sig_type=std_logic lab=x13}
C {lab_pin.sym} 280 1170 2 0 {name=l95 sig_type=std_logic lab=vmref}
C {lab_pin.sym} 380 1120 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 0 0 0 {name=MN11_0 W=32.0 L=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 0 0 0 {name=l97 sig_type=std_logic lab=vmref}
C {lab_pin.sym} 2300 -50 2 0 {name=l98 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2300 50 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 0 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 160 0 0 {name=MN12_0 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 160 0 0 {name=l101 sig_type=std_logic lab=vmref}
C {lab_pin.sym} 2300 110 2 0 {name=l102 sig_type=std_logic lab=vmref}
C {lab_pin.sym} 2300 210 2 0 {name=l103 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2400 160 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 320 0 0 {name=MN3_0 W=32.0 L=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 320 0 0 {name=l105 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2300 270 2 0 {name=l106 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2300 370 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 320 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 480 0 0 {name=MN4_0 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 480 0 0 {name=l109 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2300 430 2 0 {name=l110 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2300 530 2 0 {name=l111 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2400 480 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 640 0 0 {name=MP4_0 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 640 0 0 {name=l113 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2300 590 2 0 {name=l114 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2300 690 2 0 {name=l115 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2400 640 2 0 {name=l116 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 800 0 0 {name=MP3_0 W=8.0 L=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 800 0 0 {name=l117 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2300 750 2 0 {name=l118 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2300 850 2 0 {name=l119 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2400 800 2 0 {name=l120 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 960 0 0 {name=MP10_0 W=10.0 L=8.0 nf=1 ad=1.7 as=1.7 pd=10.34 ps=10.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 960 0 0 {name=l121 sig_type=std_logic lab=g10}
C {lab_pin.sym} 2300 910 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1010 2 0 {name=l123 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2400 960 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 0 0 0 {name=MP21_0 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 0 0 0 {name=l125 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2760 -50 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 50 2 0 {name=l127 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2860 0 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 160 0 0 {name=MN28_0 W=2.5 L=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 160 0 0 {name=l129 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2760 110 2 0 {name=l130 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2760 210 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 160 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MN19_0 W=2.5 L=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l133 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3220 -50 2 0 {name=l134 sig_type=std_logic lab=t10}
C {lab_pin.sym} 3220 50 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 0 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 160 0 0 {name=MN17_0 W=16.0 L=4.0 nf=1 ad=2.72 as=2.72 pd=16.34 ps=16.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 160 0 0 {name=l137 sig_type=std_logic lab=vm}
C {lab_pin.sym} 3220 110 2 0 {name=l138 sig_type=std_logic lab=xa}
C {lab_pin.sym} 3220 210 2 0 {name=l139 sig_type=std_logic lab=t10}
C {lab_pin.sym} 3320 160 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 320 0 0 {name=MN18_0 W=16.0 L=4.0 nf=1 ad=2.72 as=2.72 pd=16.34 ps=16.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 320 0 0 {name=l141 sig_type=std_logic lab=vmref}
C {lab_pin.sym} 3220 270 2 0 {name=l142 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3220 370 2 0 {name=l143 sig_type=std_logic lab=t10}
C {lab_pin.sym} 3320 320 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 480 0 0 {name=MP15_0 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 480 0 0 {name=l145 sig_type=std_logic lab=g8}
C {lab_pin.sym} 3220 430 2 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 530 2 0 {name=l147 sig_type=std_logic lab=xa}
C {lab_pin.sym} 3320 480 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 640 0 0 {name=MP16_0 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 640 0 0 {name=l149 sig_type=std_logic lab=g8}
C {lab_pin.sym} 3220 590 2 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 690 2 0 {name=l151 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3320 640 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 800 0 0 {name=MP17_0 W=1.0 L=4.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 800 0 0 {name=l153 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3220 750 2 0 {name=l154 sig_type=std_logic lab=xa}
C {lab_pin.sym} 3220 850 2 0 {name=l155 sig_type=std_logic lab=za}
C {lab_pin.sym} 3320 800 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 960 0 0 {name=MP20_0 W=1.0 L=4.0 nf=1 ad=0.17 as=0.17 pd=1.34 ps=1.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 960 0 0 {name=l157 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3220 910 2 0 {name=l158 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3220 1010 2 0 {name=l159 sig_type=std_logic lab=zb}
C {lab_pin.sym} 3320 960 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1120 0 0 {name=MN20_0 W=2.0 L=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 1120 0 0 {name=l161 sig_type=std_logic lab=zb}
C {lab_pin.sym} 3220 1070 2 0 {name=l162 sig_type=std_logic lab=zb}
C {lab_pin.sym} 3220 1170 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 1120 2 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1280 0 0 {name=MN26_0 W=2.0 L=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 1280 0 0 {name=l165 sig_type=std_logic lab=zb}
C {lab_pin.sym} 3220 1230 2 0 {name=l166 sig_type=std_logic lab=za}
C {lab_pin.sym} 3220 1330 2 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 1280 2 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1440 0 0 {name=MN29_0 W=2.0 L=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 1440 0 0 {name=l169 sig_type=std_logic lab=za}
C {lab_pin.sym} 3220 1390 2 0 {name=l170 sig_type=std_logic lab=g10}
C {lab_pin.sym} 3220 1490 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 1440 2 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3460 1440 0 0 {name=MN29_1 W=2.0 L=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3440 1440 0 0 {name=l173 sig_type=std_logic lab=za}
C {lab_pin.sym} 3480 1390 2 0 {name=l174 sig_type=std_logic lab=g10}
C {lab_pin.sym} 3480 1490 2 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 1440 2 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1600 0 0 {name=MP22_0 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 1600 0 0 {name=l177 sig_type=std_logic lab=g8}
C {lab_pin.sym} 3220 1550 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1650 2 0 {name=l179 sig_type=std_logic lab=g10}
C {lab_pin.sym} 3320 1600 2 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 1600 0 0 {name=MP22_1 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3440 1600 0 0 {name=l181 sig_type=std_logic lab=g8}
C {lab_pin.sym} 3480 1550 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 1650 2 0 {name=l183 sig_type=std_logic lab=g10}
C {lab_pin.sym} 3580 1600 2 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1760 0 0 {name=C10_0 W=40.0 L=40.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 1710 2 0 {name=l185 sig_type=std_logic lab=g10}
C {lab_pin.sym} 3200 1810 2 0 {name=l186 sig_type=std_logic lab=za}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 0 0 0 {name=MN21_0 W=8.0 L=8.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 0 0 0 {name=l187 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 3940 -50 2 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 50 2 0 {name=l189 sig_type=std_logic lab=sa}
C {lab_pin.sym} 4040 0 2 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 160 0 0 {name=MN22_0 W=2.5 L=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 160 0 0 {name=l191 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3940 110 2 0 {name=l192 sig_type=std_logic lab=sa}
C {lab_pin.sym} 3940 210 2 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 160 2 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 160 0 0 {name=MN22_1 W=2.5 L=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4160 160 0 0 {name=l195 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4200 110 2 0 {name=l196 sig_type=std_logic lab=sa}
C {lab_pin.sym} 4200 210 2 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4300 160 2 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 320 0 0 {name=MN23_0 W=8.0 L=8.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 320 0 0 {name=l199 sig_type=std_logic lab=vpos}
C {lab_pin.sym} 3940 270 2 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 370 2 0 {name=l201 sig_type=std_logic lab=sb}
C {lab_pin.sym} 4040 320 2 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 480 0 0 {name=MN24_0 W=2.5 L=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 480 0 0 {name=l203 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3940 430 2 0 {name=l204 sig_type=std_logic lab=sb}
C {lab_pin.sym} 3940 530 2 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 480 2 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 480 0 0 {name=MN24_1 W=2.5 L=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4160 480 0 0 {name=l207 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4200 430 2 0 {name=l208 sig_type=std_logic lab=sb}
C {lab_pin.sym} 4200 530 2 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4300 480 2 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 640 0 0 {name=MN8_0 W=2.5 L=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 640 0 0 {name=l211 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3940 590 2 0 {name=l212 sig_type=std_logic lab=t5}
C {lab_pin.sym} 3940 690 2 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 640 2 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 640 0 0 {name=MN8_1 W=2.5 L=20.0 nf=1 ad=0.425 as=0.425 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4160 640 0 0 {name=l215 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4200 590 2 0 {name=l216 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4200 690 2 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4300 640 2 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 800 0 0 {name=MN5_0 W=16.0 L=4.0 nf=1 ad=2.72 as=2.72 pd=16.34 ps=16.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 800 0 0 {name=l219 sig_type=std_logic lab=sa}
C {lab_pin.sym} 3940 750 2 0 {name=l220 sig_type=std_logic lab=ya}
C {lab_pin.sym} 3940 850 2 0 {name=l221 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4040 800 2 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 960 0 0 {name=MN6_0 W=16.0 L=4.0 nf=1 ad=2.72 as=2.72 pd=16.34 ps=16.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 960 0 0 {name=l223 sig_type=std_logic lab=sb}
C {lab_pin.sym} 3940 910 2 0 {name=l224 sig_type=std_logic lab=yb}
C {lab_pin.sym} 3940 1010 2 0 {name=l225 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4040 960 2 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 1120 0 0 {name=MP5_0 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 1120 0 0 {name=l227 sig_type=std_logic lab=g8}
C {lab_pin.sym} 3940 1070 2 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 1170 2 0 {name=l229 sig_type=std_logic lab=ya}
C {lab_pin.sym} 4040 1120 2 0 {name=l230 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4180 1120 0 0 {name=MP5_1 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4160 1120 0 0 {name=l231 sig_type=std_logic lab=g8}
C {lab_pin.sym} 4200 1070 2 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 1170 2 0 {name=l233 sig_type=std_logic lab=ya}
C {lab_pin.sym} 4300 1120 2 0 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 1280 0 0 {name=MP6_0 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 1280 0 0 {name=l235 sig_type=std_logic lab=g8}
C {lab_pin.sym} 3940 1230 2 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 1330 2 0 {name=l237 sig_type=std_logic lab=yb}
C {lab_pin.sym} 4040 1280 2 0 {name=l238 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4180 1280 0 0 {name=MP6_1 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4160 1280 0 0 {name=l239 sig_type=std_logic lab=g8}
C {lab_pin.sym} 4200 1230 2 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 1330 2 0 {name=l241 sig_type=std_logic lab=yb}
C {lab_pin.sym} 4300 1280 2 0 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 1440 0 0 {name=MP18_0 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 1440 0 0 {name=l243 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3940 1390 2 0 {name=l244 sig_type=std_logic lab=ya}
C {lab_pin.sym} 3940 1490 2 0 {name=l245 sig_type=std_logic lab=wa}
C {lab_pin.sym} 4040 1440 2 0 {name=l246 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 1600 0 0 {name=MP19_0 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 1600 0 0 {name=l247 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3940 1550 2 0 {name=l248 sig_type=std_logic lab=yb}
C {lab_pin.sym} 3940 1650 2 0 {name=l249 sig_type=std_logic lab=wb}
C {lab_pin.sym} 4040 1600 2 0 {name=l250 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 1760 0 0 {name=MN27_0 W=2.0 L=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 1760 0 0 {name=l251 sig_type=std_logic lab=wa}
C {lab_pin.sym} 3940 1710 2 0 {name=l252 sig_type=std_logic lab=wa}
C {lab_pin.sym} 3940 1810 2 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 1760 2 0 {name=l254 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 1920 0 0 {name=MN25_0 W=2.0 L=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 1920 0 0 {name=l255 sig_type=std_logic lab=wa}
C {lab_pin.sym} 3940 1870 2 0 {name=l256 sig_type=std_logic lab=wb}
C {lab_pin.sym} 3940 1970 2 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 1920 2 0 {name=l258 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 2080 0 0 {name=MN30_0 W=2.0 L=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 2080 0 0 {name=l259 sig_type=std_logic lab=wb}
C {lab_pin.sym} 3940 2030 2 0 {name=l260 sig_type=std_logic lab=g7}
C {lab_pin.sym} 3940 2130 2 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 2080 2 0 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 2080 0 0 {name=MN30_1 W=2.0 L=16.0 nf=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4160 2080 0 0 {name=l263 sig_type=std_logic lab=wb}
C {lab_pin.sym} 4200 2030 2 0 {name=l264 sig_type=std_logic lab=g7}
C {lab_pin.sym} 4200 2130 2 0 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4300 2080 2 0 {name=l266 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 2240 0 0 {name=MP23_0 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 2240 0 0 {name=l267 sig_type=std_logic lab=g8}
C {lab_pin.sym} 3940 2190 2 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 2290 2 0 {name=l269 sig_type=std_logic lab=g7}
C {lab_pin.sym} 4040 2240 2 0 {name=l270 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4180 2240 0 0 {name=MP23_1 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4160 2240 0 0 {name=l271 sig_type=std_logic lab=g8}
C {lab_pin.sym} 4200 2190 2 0 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 2290 2 0 {name=l273 sig_type=std_logic lab=g7}
C {lab_pin.sym} 4300 2240 2 0 {name=l274 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4440 2240 0 0 {name=MP23_2 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 2240 0 0 {name=l275 sig_type=std_logic lab=g8}
C {lab_pin.sym} 4460 2190 2 0 {name=l276 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 2290 2 0 {name=l277 sig_type=std_logic lab=g7}
C {lab_pin.sym} 4560 2240 2 0 {name=l278 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 2240 0 0 {name=MP23_3 W=0.42 L=20.0 nf=1 ad=0.0714 as=0.0714 pd=0.76 ps=0.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4680 2240 0 0 {name=l279 sig_type=std_logic lab=g8}
C {lab_pin.sym} 4720 2190 2 0 {name=l280 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 2290 2 0 {name=l281 sig_type=std_logic lab=g7}
C {lab_pin.sym} 4820 2240 2 0 {name=l282 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 2400 0 0 {name=C7_0 W=50.0 L=50.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3920 2350 2 0 {name=l283 sig_type=std_logic lab=g7}
C {lab_pin.sym} 3920 2450 2 0 {name=l284 sig_type=std_logic lab=wb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 2560 0 0 {name=MP7_0 W=20.0 L=4.0 nf=1 ad=3.4 as=3.4 pd=20.34 ps=20.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 2560 0 0 {name=l285 sig_type=std_logic lab=g7}
C {lab_pin.sym} 3940 2510 2 0 {name=l286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 2610 2 0 {name=l287 sig_type=std_logic lab=vpos}
C {lab_pin.sym} 4040 2560 2 0 {name=l288 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5160 0 0 0 {name=CP_0 W=40.0 L=40.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5160 -50 2 0 {name=l289 sig_type=std_logic lab=vpos}
C {lab_pin.sym} 5160 50 2 0 {name=l290 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5420 0 0 0 {name=CP_1 W=40.0 L=40.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5420 -50 2 0 {name=l291 sig_type=std_logic lab=vpos}
C {lab_pin.sym} 5420 50 2 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5680 0 0 0 {name=CP_2 W=40.0 L=40.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5680 -50 2 0 {name=l293 sig_type=std_logic lab=vpos}
C {lab_pin.sym} 5680 50 2 0 {name=l294 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5940 0 0 0 {name=CP_3 W=40.0 L=40.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5940 -50 2 0 {name=l295 sig_type=std_logic lab=vpos}
C {lab_pin.sym} 5940 50 2 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 0 0 0 {name=CP_4 W=40.0 L=40.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6200 -50 2 0 {name=l297 sig_type=std_logic lab=vpos}
C {lab_pin.sym} 6200 50 2 0 {name=l298 sig_type=std_logic lab=vss}
