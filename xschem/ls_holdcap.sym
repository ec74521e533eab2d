v {xschem version=3.4.5 file_version=1.2}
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
B 5 -2.5 -62.5 2.5 -57.5 {name=hold dir=inout}
L 7 0 -60 0 -40 {}
T {hold} 5 -57 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} -35 -30 0 0 0.2 0.2 {}
