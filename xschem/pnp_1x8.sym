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
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=e1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=e8 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {e1} -55 -27 0 0 0.15 0.15 {}
T {e8} -55 -7 0 0 0.15 0.15 {}
T {vss} 0 25 0 0 0.15 0.15 {hcenter=true}
T {@symname} -55 10 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
