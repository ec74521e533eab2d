v {xschem version=3.4.5 file_version=1.2}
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
B 5 -82.5 -2.5 -77.5 2.5 {name=rail dir=in}
L 7 -80 0 -60 0 {}
T {rail} -55 -7 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=att dir=out}
L 7 60 0 80 0 {}
T {att} 55 -7 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
L 7 -80 20 -60 20 {}
T {pd} -55 13 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 7 0 -60 0 -40 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {@symname} -45 15 0 0 0.2 0.2 {}
T {@name} -45 -35 0 0 0.2 0.2 {}
