v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=clk dir=in}
L 7 -90 -40 -70 -40 {}
T {clk} -65 -47 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=seq_track dir=in}
L 7 -90 -10 -70 -10 {}
T {seq_track} -65 -17 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=seq_en dir=in}
L 7 -90 20 -70 20 {}
T {seq_en} -65 13 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=pd dir=in}
L 7 -90 40 -70 40 {}
T {pd} -65 33 0 0 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=m dir=out}
L 7 70 -20 90 -20 {}
T {m} 65 -27 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=d dir=out}
L 7 70 20 90 20 {}
T {d} 65 13 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} -45 -80 0 0 0.2 0.2 {}
