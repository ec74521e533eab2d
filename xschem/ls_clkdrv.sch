v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_clkdrv: switch drivers. Four inverters from m to phi_m (the main switch's gate) and four from d
to phi_d (the dummy's gate); even counts, so phi_m follows m and phi_d follows d. Load: the main,
12 x 10 um nfet_01v8 at L = 0.15 (about 0.13 pF of gate), and the dummy, 6 x 10 um. Main gate fall
>= 15 V/ns from 1.3 to 0.6 V at every corner; the dummy's rise is matched to it; both chains have
the same input stage, so m and d see equal loads and the non-overlap made in ls_clkgen reaches the
gates unchanged. Every pfet is L = 0.25: at ff_hot a pfet_01v8 of L = 0.15 leaks about 100 nA/um
when off, at L = 0.25 under 0.01 nA/um. Drawn in layout/ls_clkdrv.tcl, so the wire loads come from
extraction.}} 0 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -540 0 0 {name=p1 lab=m}
C {devices/ipin.sym} 0 -510 0 0 {name=p2 lab=d}
C {devices/opin.sym} 0 -480 0 0 {name=p3 lab=phi_m}
C {devices/opin.sym} 0 -450 0 0 {name=p4 lab=phi_d}
C {devices/iopin.sym} 0 -420 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -390 0 0 {name=p6 lab=vss}
T {Main chain, m to phi_m: taper about 3.5 a stage into the main switch's gate.} 200 -420 0 0 0.3 0.3 {}
T {MPM1: W = 1.68, L = 0.25, twice the nfet; the input stage, the
same in both chains so that m and d are loaded alike.} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPM1
W=1.68
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=m}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=ma}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=vdd}
T {MNM1: W = 0.84, L = 0.15; input stage, about 4 fF on m.} 260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MNM1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l5 lab=ma}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l6 lab=m}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l8 lab=vss}
T {MPM2: W = 6, L = 0.25; second stage, 3.5 x the first.} 660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPM2
W=6
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=ma}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=mb}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=vdd}
T {MNM2: W = 3, L = 0.15; second stage.} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MNM2
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l13 lab=mb}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l14 lab=ma}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l16 lab=vss}
T {MPM3: W = 18 (4 fingers), L = 0.25; its fall of mc
turns on the last stage's wide nfet (MNM4) quickly.} 1060 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPM3
W=18
L=0.25
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l18 lab=mb}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l19 lab=mc}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l20 lab=vdd}
T {MNM3: W = 9 (2 fingers), L = 0.15; third stage.} 1060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=MNM3
W=9
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l21 lab=mc}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l22 lab=mb}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l24 lab=vss}
T {MPM4: W = 54 (12 fingers), L = 0.25; raises phi_m, the start of
track, where speed matters less than leakage in power-down (off there).} 1460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPM4
W=54
L=0.25
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l26 lab=mc}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l27 lab=phi_m}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l28 lab=vdd}
T {MNM4: W = 27 (6 fingers), L = 0.15; pulls the main's gate down:
at least 22 V/ns from 1.3 to 0.6 V at the ss corners into the 12 main fingers, for THD
(the sampling instant moves with the input as (1 + eta) dV / slew).} 1460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -140 0 0 {name=MNM4
W=27
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l29 lab=phi_m}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l30 lab=mc}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l32 lab=vss}
T {Dummy chain, d to phi_d: the same first two stages; the last two drive half the
load, with a wide pfet so that phi_d rises about as fast as phi_m falls.} 200 80 0 0 0.3 0.3 {}
T {MPD1: W = 1.68, L = 0.25; the same as MPM1.} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPD1
W=1.68
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=d}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 lab=da}
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 lab=vdd}
T {MND1: W = 0.84, L = 0.15; the same as MNM1.} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MND1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 330 0 1 {name=l37 lab=da}
C {devices/lab_pin.sym} 180 360 0 0 {name=l38 lab=d}
C {devices/lab_pin.sym} 220 390 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 220 360 0 1 {name=l40 lab=vss}
T {MPD2: W = 6, L = 0.25; the same as MPM2.} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPD2
W=6
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=da}
C {devices/lab_pin.sym} 620 230 0 1 {name=l43 lab=db}
C {devices/lab_pin.sym} 620 200 0 1 {name=l44 lab=vdd}
T {MND2: W = 3, L = 0.15; the same as MNM2.} 660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MND2
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 330 0 1 {name=l45 lab=db}
C {devices/lab_pin.sym} 580 360 0 0 {name=l46 lab=da}
C {devices/lab_pin.sym} 620 390 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 360 0 1 {name=l48 lab=vss}
T {MPD3: W = 18 (4 fingers), L = 0.25; as MPM3: it lets dc
rise (phi_d falling) as MPM3 lets mc rise.} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPD3
W=18
L=0.25
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l50 lab=db}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l51 lab=dc}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l52 lab=vdd}
T {MND3: W = 6 (2 fingers), L = 0.15; pulls down the gate of the
wide MPD4, whose turn-on starts phi_d's rise.} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MND3
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l53 lab=dc}
C {devices/lab_pin.sym} 980 360 0 0 {name=l54 lab=db}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l56 lab=vss}
T {MPD4: W = 54 (12 fingers), L = 0.25; raises the dummy's gate (half the
main's load): a pfet near the top of its swing is in triode, so it is as wide
as MPM4 to bring phi_d's rise within about 80 % of phi_m's fall at ss_cold.} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPD4
W=54
L=0.25
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l58 lab=dc}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l59 lab=phi_d}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l60 lab=vdd}
T {MND4: W = 13.5 (3 fingers), L = 0.15; half of MNM4 for half the load.} 1460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MND4
W=13.5
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l61 lab=phi_d}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l62 lab=dc}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l64 lab=vss}
