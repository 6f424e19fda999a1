* transconductor: written by `altogm netlist` from design/gm_cell.toml, do not edit
* 4 identical units per core device; the input drives the saturated devices MN2 and MP2

.subckt transconductor in out vbn vbp vpos vnw vss
XMN1_0 nn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=32.0 l=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34
XMN1_1 nn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=32.0 l=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34
XMN1_2 nn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=32.0 l=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34
XMN1_3 nn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=32.0 l=0.35 nf=1 ad=5.44 as=5.44 pd=32.34 ps=32.34
XMN2_0 out in nn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN2_1 out in nn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN2_2 out in nn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMN2_3 out in nn vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34
XMP1_0 np vbp vpos vnw sky130_fd_pr__pfet_01v8_lvt w=8.0 l=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP1_1 np vbp vpos vnw sky130_fd_pr__pfet_01v8_lvt w=8.0 l=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP1_2 np vbp vpos vnw sky130_fd_pr__pfet_01v8_lvt w=8.0 l=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP1_3 np vbp vpos vnw sky130_fd_pr__pfet_01v8_lvt w=8.0 l=4.0 nf=1 ad=1.36 as=1.36 pd=8.34 ps=8.34
XMP2_0 out in np vnw sky130_fd_pr__pfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMP2_1 out in np vnw sky130_fd_pr__pfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMP2_2 out in np vnw sky130_fd_pr__pfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
XMP2_3 out in np vnw sky130_fd_pr__pfet_01v8_lvt w=64.0 l=4.0 nf=1 ad=10.88 as=10.88 pd=64.34 ps=64.34
.ends transconductor
