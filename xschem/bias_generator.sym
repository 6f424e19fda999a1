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
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=vpos dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vm dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vrep dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vnw dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ibias} -55 -26 0 0 0.2 0.2 {}
T {vpos} 55 -46 0 1 0.2 0.2 {}
T {vm} 55 -6 0 1 0.2 0.2 {}
T {vrep} 55 34 0 1 0.2 0.2 {}
T {vnw} -55 14 0 0 0.2 0.2 {}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vss} -8 43 0 0 0.2 0.2 {}
T {@symname} 0 12 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {bias_generator: written by `altogm schematic` from design/gm_cell.toml, do not edit} -60 95 0 0 0.1 0.1 {hide=instance}
