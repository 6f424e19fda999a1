v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 -40 -60 -40 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vbp dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vpos dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=vnw dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -55 -6 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {vbn} -55 34 0 0 0.2 0.2 {}
T {vbp} -55 -46 0 0 0.2 0.2 {}
T {vpos} -10 -55 0 0 0.2 0.2 {}
T {vnw} 30 -55 0 0 0.2 0.2 {}
T {vss} -8 43 0 0 0.2 0.2 {}
T {@symname} 0 12 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {transconductor: written by `altogm schematic` from design/gm_cell.toml, do not edit} -60 95 0 0 0.1 0.1 {hide=instance}
