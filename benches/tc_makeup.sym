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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 0 -20 0 20 {}
L 4 -8 10 0 20 {}
L 4 8 10 0 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=out dir=out}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {out} 5 45 0 0 0.15 0.15 {}
T {@symname} 45 -10 0 0 0.2 0.2 {}
T {@name} 45 -30 0 0 0.2 0.2 {}
