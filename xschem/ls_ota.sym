v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 60 0 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 7 -80 -40 -60 -40 {}
T {+} -55 -50 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
L 7 -80 -20 -60 -20 {}
T {-} -55 -30 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=fb dir=out}
L 7 20 20 80 20 {}
T {fb} 55 23 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 7 60 0 80 0 {}
T {out} 55 -17 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pbias dir=in}
L 7 -80 20 -60 20 {}
T {pbias} -55 13 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pd dir=in}
L 7 -80 40 -60 40 {}
T {pd} -55 33 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 7 0 -60 0 -30 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 30 0 60 {}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
