v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_switch: NMOS sampling switch with a half-width NMOS dummy on the opposite phase.
Main M: 12 fingers of nfet_01v8, W = 10 um, L = 0.15 (120 um), drain att, source hold,
gate phi_m, body vss. The width is set by dRon over 0.2 to 0.6 V at ss_cold (1.62 V, -20 C,
Ron about 9 Ohm at 0.2 V and 28 Ohm at 0.6 V): dRon goes as 1/W, and 120 um gives 19 Ohm,
under the 20 Ohm that THD allows. Standard Vt: off, it never sees Vgs above -0.2 V (the
range starts at 0.2 V). With the buffer on hold, the hold node's net leakage at ff_hot
and 105 C is 0.14 nA with these junction areas (blk_leak).
Dummy Md: 6 fingers of the same width (half the main's), drain and source both on hold,
gate phi_d, which rises 0.3 to 2 ns after phi_m falls. The main switch turns off in the
slow regime, and with equal capacitance on its two sides its channel charge splits in
half; the dummy's channel (half the main's) and its two overlaps (one main overlap) take
back the half that reaches hold and the main's gate feedthrough.
Each finger is its own instance so that mismatch draws differ. Junction areas are the
layout's: one row on shared diffusion, att | M | hold | D | hold | M | att ..., so each
hold strip (0.33 um) is shared by a main and a dummy finger: 39.6 um2 on hold in all.
Typed out by gen_leaf_cells.py beside it: edit the sizes there.} 0 -680 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -360 0 0 {name=p1 lab=att}
C {devices/iopin.sym} 0 -330 0 0 {name=p2 lab=hold}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=phi_m}
C {devices/ipin.sym} 0 -270 0 0 {name=p4 lab=phi_d}
C {devices/iopin.sym} 0 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MM1
W=10
L=0.15
nf=1
mult=1
ad=3.1 pd=20.62 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=lMM1d lab=att}
C {devices/lab_pin.sym} 180 -60 0 0 {name=lMM1g lab=phi_m}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMM1s lab=hold}
C {devices/lab_pin.sym} 220 -60 0 1 {name=lMM1b lab=vss}
T {MM1: main finger 1 of 12,
W = 10, L = 0.15 (least charge
for its Ron), at a row end} 140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MM2
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -90 0 1 {name=lMM2d lab=att}
C {devices/lab_pin.sym} 380 -60 0 0 {name=lMM2g lab=phi_m}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMM2s lab=hold}
C {devices/lab_pin.sym} 420 -60 0 1 {name=lMM2b lab=vss}
T {MM2: main finger 2 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MM3
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -90 0 1 {name=lMM3d lab=att}
C {devices/lab_pin.sym} 580 -60 0 0 {name=lMM3g lab=phi_m}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMM3s lab=hold}
C {devices/lab_pin.sym} 620 -60 0 1 {name=lMM3b lab=vss}
T {MM3: main finger 3 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 540 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MM4
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -90 0 1 {name=lMM4d lab=att}
C {devices/lab_pin.sym} 780 -60 0 0 {name=lMM4g lab=phi_m}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMM4s lab=hold}
C {devices/lab_pin.sym} 820 -60 0 1 {name=lMM4b lab=vss}
T {MM4: main finger 4 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 740 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MM5
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=lMM5d lab=att}
C {devices/lab_pin.sym} 980 -60 0 0 {name=lMM5g lab=phi_m}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMM5s lab=hold}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=lMM5b lab=vss}
T {MM5: main finger 5 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 940 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MM6
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=lMM6d lab=att}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=lMM6g lab=phi_m}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lMM6s lab=hold}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=lMM6b lab=vss}
T {MM6: main finger 6 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 1140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MM7
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=lMM7d lab=att}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=lMM7g lab=phi_m}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lMM7s lab=hold}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=lMM7b lab=vss}
T {MM7: main finger 7 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 1340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=MM8
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=lMM8d lab=att}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=lMM8g lab=phi_m}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMM8s lab=hold}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=lMM8b lab=vss}
T {MM8: main finger 8 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 1540 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -60 0 0 {name=MM9
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=lMM9d lab=att}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=lMM9g lab=phi_m}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lMM9s lab=hold}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=lMM9b lab=vss}
T {MM9: main finger 9 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 1740 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -60 0 0 {name=MM10
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=lMM10d lab=att}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=lMM10g lab=phi_m}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lMM10s lab=hold}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=lMM10b lab=vss}
T {MM10: main finger 10 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 1940 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -60 0 0 {name=MM11
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=lMM11d lab=att}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=lMM11g lab=phi_m}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=lMM11s lab=hold}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=lMM11b lab=vss}
T {MM11: main finger 11 of 12,
W = 10, L = 0.15 (least charge
for its Ron)} 2140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -60 0 0 {name=MM12
W=10
L=0.15
nf=1
mult=1
ad=3.1 pd=20.62 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=lMM12d lab=att}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=lMM12g lab=phi_m}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=lMM12s lab=hold}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=lMM12b lab=vss}
T {MM12: main finger 12 of 12,
W = 10, L = 0.15 (least charge
for its Ron), at a row end} 2340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MD1
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 210 0 1 {name=lMD1d lab=hold}
C {devices/lab_pin.sym} 180 240 0 0 {name=lMD1g lab=phi_d}
C {devices/lab_pin.sym} 220 270 0 1 {name=lMD1s lab=hold}
C {devices/lab_pin.sym} 220 240 0 1 {name=lMD1b lab=vss}
T {MD1: dummy finger 1 of 6,
W = 10, L = 0.15, S = D = hold
(half the main's charge)} 140 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MD2
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 210 0 1 {name=lMD2d lab=hold}
C {devices/lab_pin.sym} 380 240 0 0 {name=lMD2g lab=phi_d}
C {devices/lab_pin.sym} 420 270 0 1 {name=lMD2s lab=hold}
C {devices/lab_pin.sym} 420 240 0 1 {name=lMD2b lab=vss}
T {MD2: dummy finger 2 of 6,
W = 10, L = 0.15, S = D = hold
(half the main's charge)} 340 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MD3
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 210 0 1 {name=lMD3d lab=hold}
C {devices/lab_pin.sym} 580 240 0 0 {name=lMD3g lab=phi_d}
C {devices/lab_pin.sym} 620 270 0 1 {name=lMD3s lab=hold}
C {devices/lab_pin.sym} 620 240 0 1 {name=lMD3b lab=vss}
T {MD3: dummy finger 3 of 6,
W = 10, L = 0.15, S = D = hold
(half the main's charge)} 540 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MD4
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 210 0 1 {name=lMD4d lab=hold}
C {devices/lab_pin.sym} 780 240 0 0 {name=lMD4g lab=phi_d}
C {devices/lab_pin.sym} 820 270 0 1 {name=lMD4s lab=hold}
C {devices/lab_pin.sym} 820 240 0 1 {name=lMD4b lab=vss}
T {MD4: dummy finger 4 of 6,
W = 10, L = 0.15, S = D = hold
(half the main's charge)} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MD5
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 210 0 1 {name=lMD5d lab=hold}
C {devices/lab_pin.sym} 980 240 0 0 {name=lMD5g lab=phi_d}
C {devices/lab_pin.sym} 1020 270 0 1 {name=lMD5s lab=hold}
C {devices/lab_pin.sym} 1020 240 0 1 {name=lMD5b lab=vss}
T {MD5: dummy finger 5 of 6,
W = 10, L = 0.15, S = D = hold
(half the main's charge)} 940 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MD6
W=10
L=0.15
nf=1
mult=1
ad=1.65 pd=10.33 as=1.65 ps=10.33
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 210 0 1 {name=lMD6d lab=hold}
C {devices/lab_pin.sym} 1180 240 0 0 {name=lMD6g lab=phi_d}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lMD6s lab=hold}
C {devices/lab_pin.sym} 1220 240 0 1 {name=lMD6b lab=vss}
T {MD6: dummy finger 6 of 6,
W = 10, L = 0.15, S = D = hold
(half the main's charge)} 1140 290 0 0 0.15 0.15 {}
T {No estimated wire loads: the cell is drawn (layout/ls_switch.tcl), and its extracted
netlist carries the wiring capacitance.} 1200 140 0 0 0.2 0.2 {}
