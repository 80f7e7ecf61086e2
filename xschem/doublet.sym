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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=itune dir=in}
T {vdd} 0 -55 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 45 0 0 0.15 0.15 {hcenter=true}
T {inp} -55 -27 0 0 0.15 0.15 {}
T {inn} -55 -7 0 0 0.15 0.15 {}
T {itune} -55 33 0 0 0.15 0.15 {}
T {outp} 55 -27 0 1 0.15 0.15 {}
T {outn} 55 -7 0 1 0.15 0.15 {}
T {@symname} 0 18 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -80 0 0 0.2 0.2 {}
