v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transconductor: written by `altogm schematic` from design/gm_cell.toml, do not edit} -160 -560 0 0 0.4 0.4 {}
T {4 identical units per core device; the input drives the saturated devices MN2 and MP2} -160 -520 0 0 0.3 0.3 {}
N -40 -390 20 -390 {lab=vpos}
N -40 90 20 90 {lab=vss}
N 20 -330 120 -330 {lab=vnw}
N 20 -210 120 -210 {lab=vnw}
N 20 -90 120 -90 {lab=vss}
N 20 30 120 30 {lab=vss}
N 20 -390 20 -360 {lab=vpos}
N 20 -300 20 -270 {lab=np}
N 20 -270 20 -240 {lab=np}
N 20 -180 20 -150 {lab=out}
N 20 -150 20 -120 {lab=out}
N 20 -60 20 -30 {lab=nn}
N 20 -30 20 0 {lab=nn}
N 20 60 20 90 {lab=vss}
N 120 -330 120 -210 {lab=vnw}
N 120 30 120 90 {lab=vss}
N 120 -90 120 30 {lab=vss}
N 20 -390 280 -390 {lab=vpos}
N 20 90 120 90 {lab=vss}
N 120 90 280 90 {lab=vss}
N 280 -330 380 -330 {lab=vnw}
N 280 -210 380 -210 {lab=vnw}
N 280 -90 380 -90 {lab=vss}
N 280 30 380 30 {lab=vss}
N 280 -390 280 -360 {lab=vpos}
N 280 -300 280 -270 {lab=np}
N 280 -270 280 -240 {lab=np}
N 280 -180 280 -150 {lab=out}
N 280 -150 280 -120 {lab=out}
N 280 -60 280 -30 {lab=nn}
N 280 -30 280 0 {lab=nn}
N 280 60 280 90 {lab=vss}
N 380 -330 380 -210 {lab=vnw}
N 380 30 380 90 {lab=vss}
N 380 -90 380 30 {lab=vss}
N 280 -390 540 -390 {lab=vpos}
N 280 90 380 90 {lab=vss}
N 380 90 540 90 {lab=vss}
N 540 -330 640 -330 {lab=vnw}
N 540 -210 640 -210 {lab=vnw}
N 540 -90 640 -90 {lab=vss}
N 540 30 640 30 {lab=vss}
N 540 -390 540 -360 {lab=vpos}
N 540 -300 540 -270 {lab=np}
N 540 -270 540 -240 {lab=np}
N 540 -180 540 -150 {lab=out}
N 540 -150 540 -120 {lab=out}
N 540 -60 540 -30 {lab=nn}
N 540 -30 540 0 {lab=nn}
N 540 60 540 90 {lab=vss}
N 640 -330 640 -210 {lab=vnw}
N 640 30 640 90 {lab=vss}
N 640 -90 640 30 {lab=vss}
N 540 -390 800 -390 {lab=vpos}
N 540 90 640 90 {lab=vss}
N 640 90 800 90 {lab=vss}
N 800 -330 900 -330 {lab=vnw}
N 800 -210 900 -210 {lab=vnw}
N 800 -90 900 -90 {lab=vss}
N 800 30 900 30 {lab=vss}
N 800 -390 800 -360 {lab=vpos}
N 800 -300 800 -270 {lab=np}
N 800 -270 800 -240 {lab=np}
N 800 -180 800 -150 {lab=out}
N 800 -150 800 -120 {lab=out}
N 800 -60 800 -30 {lab=nn}
N 800 -30 800 0 {lab=nn}
N 800 60 800 90 {lab=vss}
N 900 -330 900 -210 {lab=vnw}
N 900 30 900 90 {lab=vss}
N 900 -90 900 30 {lab=vss}
N 800 90 900 90 {lab=vss}
C {ipin.sym} -140 -150 0 0 {name=p1 lab=in}
C {opin.sym} 960 -150 0 0 {name=p2 lab=out}
C {ipin.sym} -140 30 0 0 {name=p3 lab=vbn}
C {ipin.sym} -140 -330 0 0 {name=p4 lab=vbp}
C {iopin.sym} -40 -390 0 1 {name=p5 lab=vpos}
C {iopin.sym} -40 -450 0 1 {name=p6 lab=vnw}
C {iopin.sym} -40 90 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 0 {name=MP1_0 W=8.0 L=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -210 0 0 {name=MP2_0 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l2 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -90 0 0 {name=MN2_0 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l3 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 30 0 0 {name=MN1_0 W=32.0 L=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -270 2 0 {name=l5 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 -150 2 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -30 2 0 {name=l7 sig_type=std_logic lab=nn}
C {lab_pin.sym} 120 -330 2 0 {name=l8 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -330 0 0 {name=MP1_1 W=8.0 L=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -210 0 0 {name=MP2_1 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -210 0 0 {name=l10 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -90 0 0 {name=MN2_1 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -90 0 0 {name=l11 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 30 0 0 {name=MN1_1 W=32.0 L=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -270 2 0 {name=l13 sig_type=std_logic lab=np}
C {lab_pin.sym} 280 -150 2 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -30 2 0 {name=l15 sig_type=std_logic lab=nn}
C {lab_pin.sym} 380 -330 2 0 {name=l16 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -330 0 0 {name=MP1_2 W=8.0 L=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -210 0 0 {name=MP2_2 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -210 0 0 {name=l18 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -90 0 0 {name=MN2_2 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -90 0 0 {name=l19 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 30 0 0 {name=MN1_2 W=32.0 L=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 -270 2 0 {name=l21 sig_type=std_logic lab=np}
C {lab_pin.sym} 540 -150 2 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 -30 2 0 {name=l23 sig_type=std_logic lab=nn}
C {lab_pin.sym} 640 -330 2 0 {name=l24 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -330 0 0 {name=MP1_3 W=8.0 L=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -210 0 0 {name=MP2_3 W=64.0 L=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 -210 0 0 {name=l26 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -90 0 0 {name=MN2_3 W=4.0 L=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 -90 0 0 {name=l27 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 30 0 0 {name=MN1_3 W=32.0 L=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 30 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 -270 2 0 {name=l29 sig_type=std_logic lab=np}
C {lab_pin.sym} 800 -150 2 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 -30 2 0 {name=l31 sig_type=std_logic lab=nn}
C {lab_pin.sym} 900 -330 2 0 {name=l32 sig_type=std_logic lab=vnw}
