v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=iout dir=out}
T {vdd} 0 -35 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 25 0 0 0.15 0.15 {hcenter=true}
T {iout} 55 -7 0 1 0.15 0.15 {}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -60 0 0 0.2 0.2 {}
