v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_clkgen: the sampling clock. clk (high = track) enters a Schmitt NAND with pdb, so pd = 1 stops it at the
first gate: nothing behind it toggles in power-down while clk runs. A NAND mux passes clk, or seq_track when
seq_en = 1 (pd also blocks that path). A cross-coupled NOR pair makes m (high = track, the main switch's phase)
and d (high = hold, the dummy's phase); each NOR waits for the other output, delayed by two long-channel
inverters, so d rises about 0.7 ns (tt) after m falls and m rises as long after d falls; ls_clkdrv has matched
chains, so the gap reaches phi_m and phi_d. pd = 1: m low and d high, the state of every hold: the dummy's
channel charge is then already in place when pd falls, the first period after wake is like every other, and
no extra gate is needed. Every pfet is L >= 0.25: at ff_hot a pfet_01v8 of L = 0.15 leaks about 100 nA/um.} 0 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -540 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 0 -510 0 0 {name=p2 lab=seq_track}
C {devices/ipin.sym} 0 -480 0 0 {name=p3 lab=seq_en}
C {devices/ipin.sym} 0 -450 0 0 {name=p4 lab=pd}
C {devices/opin.sym} 0 -420 0 0 {name=p5 lab=m}
C {devices/opin.sym} 0 -390 0 0 {name=p6 lab=d}
C {devices/iopin.sym} 0 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -330 0 0 {name=p8 lab=vss}
T {Static inverters: pdb (enables the clock path) and seb (selects clk); minimum size, they switch only with pd and seq_en.} 200 -420 0 0 0.25 0.25 {}
T {MPPD: W = 0.84, L = 0.25; off in power-down, long for leakage.} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPPD
W=0.84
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
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=vdd}
T {MNPD: W = 0.42, L = 0.15; minimum.} 780 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=MNPD
W=0.42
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
C {devices/lab_pin.sym} 740 -330 0 1 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l8 lab=vss}
T {MPSE: W = 0.84, L = 0.25; minimum at L = 0.25.} 1300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -300 0 0 {name=MPSE
W=0.84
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
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l10 lab=seq_en}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l11 lab=seb}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l12 lab=vdd}
T {MNSE: W = 0.42, L = 0.15; minimum.} 1820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -300 0 0 {name=MNSE
W=0.42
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
C {devices/lab_pin.sym} 1780 -330 0 1 {name=l13 lab=seb}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l14 lab=seq_en}
C {devices/lab_pin.sym} 1780 -270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l16 lab=vss}
T {MPCB: W = 0.84, L = 0.25; sb to clkg, squares up the Schmitt output.} 2340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -300 0 0 {name=MPCB
W=0.84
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
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l18 lab=sb}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l19 lab=clkg}
C {devices/lab_pin.sym} 2300 -300 0 1 {name=l20 lab=vdd}
T {MNCB: W = 0.42, L = 0.15; minimum.} 2860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MNCB
W=0.42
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
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l21 lab=clkg}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l22 lab=sb}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l24 lab=vss}
T {Schmitt NAND: sb = not (clk and pdb). The feedback devices MNS3 and MPS3 set the thresholds: about 1.1 V rising and
0.6 V falling at tt, so a slow or ringing edge gives one clean edge. pd = 1 opens the nfet stack (MNS0) and holds sb high (MPS0).} 200 -200 0 0 0.25 0.25 {}
T {MPS2: W = 2, L = 0.25; upper pull-up, in series with MPS1.} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MPS2
W=2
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
C {devices/lab_pin.sym} 220 -110 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l27 lab=sy}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l28 lab=vdd}
T {MPS1: W = 2, L = 0.25; lower pull-up, to sb.} 780 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -80 0 0 {name=MPS1
W=2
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
C {devices/lab_pin.sym} 740 -110 0 1 {name=l29 lab=sy}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 740 -50 0 1 {name=l31 lab=sb}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l32 lab=vdd}
T {MPS3: W = 0.84, L = 0.25; feedback: while sb is low it
holds sy low and so lowers the falling threshold.} 1300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -80 0 0 {name=MPS3
W=0.84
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
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l33 lab=sy}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l34 lab=sb}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l36 lab=vdd}
T {MPS0: W = 0.42, L = 0.25; pd = 1 holds sb high.} 1820 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -80 0 0 {name=MPS0
W=0.42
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
C {devices/lab_pin.sym} 1780 -110 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1740 -80 0 0 {name=l38 lab=pdb}
C {devices/lab_pin.sym} 1780 -50 0 1 {name=l39 lab=sb}
C {devices/lab_pin.sym} 1780 -80 0 1 {name=l40 lab=vdd}
T {MNS1: W = 1, L = 0.15; upper pull-down, from sb.} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MNS1
W=1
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
C {devices/lab_pin.sym} 220 110 0 1 {name=l41 lab=sb}
C {devices/lab_pin.sym} 180 140 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 220 170 0 1 {name=l43 lab=sx}
C {devices/lab_pin.sym} 220 140 0 1 {name=l44 lab=vss}
T {MNS2: W = 1, L = 0.15; lower pull-down.} 780 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=MNS2
W=1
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
C {devices/lab_pin.sym} 740 110 0 1 {name=l45 lab=sx}
C {devices/lab_pin.sym} 700 140 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 740 170 0 1 {name=l47 lab=sz}
C {devices/lab_pin.sym} 740 140 0 1 {name=l48 lab=vss}
T {MNS0: W = 1, L = 0.15; pdb = 0 opens the stack:
the first gate of the clock path is stopped.} 1300 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 140 0 0 {name=MNS0
W=1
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
C {devices/lab_pin.sym} 1260 110 0 1 {name=l49 lab=sz}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l50 lab=pdb}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1260 140 0 1 {name=l52 lab=vss}
T {MNS3: W = 0.42, L = 0.15; feedback: while sb is high it
holds sx up and so raises the rising threshold.} 1820 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 140 0 0 {name=MNS3
W=0.42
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
C {devices/lab_pin.sym} 1780 110 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1740 140 0 0 {name=l54 lab=sb}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l55 lab=sx}
C {devices/lab_pin.sym} 1780 140 0 1 {name=l56 lab=vss}
T {Mode mux: ta = not (clkg and seb), tb = not (seq_track and seq_en and pdb), trk = not (ta and tb), trkb = not trk.
Minimum nfets; pfets 0.63 (NAND2) so the edges stay near symmetric.} 200 260 0 0 0.25 0.25 {}
T {MPNA1: W = 0.63, L = 0.25.} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MPNA1
W=0.63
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
C {devices/lab_pin.sym} 220 330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 360 0 0 {name=l58 lab=clkg}
C {devices/lab_pin.sym} 220 390 0 1 {name=l59 lab=ta}
C {devices/lab_pin.sym} 220 360 0 1 {name=l60 lab=vdd}
T {MPNA2: W = 0.63, L = 0.25.} 780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=MPNA2
W=0.63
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
C {devices/lab_pin.sym} 740 330 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 700 360 0 0 {name=l62 lab=seb}
C {devices/lab_pin.sym} 740 390 0 1 {name=l63 lab=ta}
C {devices/lab_pin.sym} 740 360 0 1 {name=l64 lab=vdd}
T {MNNA1: W = 0.42, L = 0.15.} 1300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 360 0 0 {name=MNNA1
W=0.42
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
C {devices/lab_pin.sym} 1260 330 0 1 {name=l65 lab=ta}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l66 lab=clkg}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l67 lab=nax}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l68 lab=vss}
T {MNNA2: W = 0.42, L = 0.15.} 1820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 360 0 0 {name=MNNA2
W=0.42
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
C {devices/lab_pin.sym} 1780 330 0 1 {name=l69 lab=nax}
C {devices/lab_pin.sym} 1740 360 0 0 {name=l70 lab=seb}
C {devices/lab_pin.sym} 1780 390 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1780 360 0 1 {name=l72 lab=vss}
T {MPNT1: W = 0.63, L = 0.25.} 2340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 360 0 0 {name=MPNT1
W=0.63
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
C {devices/lab_pin.sym} 2300 330 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2260 360 0 0 {name=l74 lab=ta}
C {devices/lab_pin.sym} 2300 390 0 1 {name=l75 lab=trk}
C {devices/lab_pin.sym} 2300 360 0 1 {name=l76 lab=vdd}
T {MPNT2: W = 0.63, L = 0.25.} 2860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 360 0 0 {name=MPNT2
W=0.63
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
C {devices/lab_pin.sym} 2820 330 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l78 lab=tb}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l79 lab=trk}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l80 lab=vdd}
T {MNNT1: W = 0.42, L = 0.15.} 3380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 360 0 0 {name=MNNT1
W=0.42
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
C {devices/lab_pin.sym} 3340 330 0 1 {name=l81 lab=trk}
C {devices/lab_pin.sym} 3300 360 0 0 {name=l82 lab=ta}
C {devices/lab_pin.sym} 3340 390 0 1 {name=l83 lab=ntx}
C {devices/lab_pin.sym} 3340 360 0 1 {name=l84 lab=vss}
T {MNNT2: W = 0.42, L = 0.15.} 3900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 360 0 0 {name=MNNT2
W=0.42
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
C {devices/lab_pin.sym} 3860 330 0 1 {name=l85 lab=ntx}
C {devices/lab_pin.sym} 3820 360 0 0 {name=l86 lab=tb}
C {devices/lab_pin.sym} 3860 390 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3860 360 0 1 {name=l88 lab=vss}
T {MPNB1: W = 0.42, L = 0.25; the test path is slow enough at minimum size.} 260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 580 0 0 {name=MPNB1
W=0.42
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
C {devices/lab_pin.sym} 220 550 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 180 580 0 0 {name=l90 lab=seq_track}
C {devices/lab_pin.sym} 220 610 0 1 {name=l91 lab=tb}
C {devices/lab_pin.sym} 220 580 0 1 {name=l92 lab=vdd}
T {MPNB2: W = 0.42, L = 0.25.} 780 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 580 0 0 {name=MPNB2
W=0.42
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
C {devices/lab_pin.sym} 740 550 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 700 580 0 0 {name=l94 lab=seq_en}
C {devices/lab_pin.sym} 740 610 0 1 {name=l95 lab=tb}
C {devices/lab_pin.sym} 740 580 0 1 {name=l96 lab=vdd}
T {MPNB3: W = 0.42, L = 0.25; pd also blocks the test path.} 1300 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 580 0 0 {name=MPNB3
W=0.42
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
C {devices/lab_pin.sym} 1260 550 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l98 lab=pdb}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l99 lab=tb}
C {devices/lab_pin.sym} 1260 580 0 1 {name=l100 lab=vdd}
T {MNNB1: W = 0.42, L = 0.15.} 1820 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 580 0 0 {name=MNNB1
W=0.42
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
C {devices/lab_pin.sym} 1780 550 0 1 {name=l101 lab=tb}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l102 lab=seq_track}
C {devices/lab_pin.sym} 1780 610 0 1 {name=l103 lab=nbx}
C {devices/lab_pin.sym} 1780 580 0 1 {name=l104 lab=vss}
T {MNNB2: W = 0.42, L = 0.15.} 2340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 580 0 0 {name=MNNB2
W=0.42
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
C {devices/lab_pin.sym} 2300 550 0 1 {name=l105 lab=nbx}
C {devices/lab_pin.sym} 2260 580 0 0 {name=l106 lab=seq_en}
C {devices/lab_pin.sym} 2300 610 0 1 {name=l107 lab=nby}
C {devices/lab_pin.sym} 2300 580 0 1 {name=l108 lab=vss}
T {MNNB3: W = 0.42, L = 0.15.} 2860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 580 0 0 {name=MNNB3
W=0.42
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
C {devices/lab_pin.sym} 2820 550 0 1 {name=l109 lab=nby}
C {devices/lab_pin.sym} 2780 580 0 0 {name=l110 lab=pdb}
C {devices/lab_pin.sym} 2820 610 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l112 lab=vss}
T {MPTK: W = 0.84, L = 0.25; trkb for the m side NOR.} 3380 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 580 0 0 {name=MPTK
W=0.84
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
C {devices/lab_pin.sym} 3340 550 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 3300 580 0 0 {name=l114 lab=trk}
C {devices/lab_pin.sym} 3340 610 0 1 {name=l115 lab=trkb}
C {devices/lab_pin.sym} 3340 580 0 1 {name=l116 lab=vdd}
T {MNTK: W = 0.42, L = 0.15.} 3900 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 580 0 0 {name=MNTK
W=0.42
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
C {devices/lab_pin.sym} 3860 550 0 1 {name=l117 lab=trkb}
C {devices/lab_pin.sym} 3820 580 0 0 {name=l118 lab=trk}
C {devices/lab_pin.sym} 3860 610 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3860 580 0 1 {name=l120 lab=vss}
T {Cross-coupled NOR pair: m0 = not (trkb or dd), d0 = not (trk or md). Series pfets 1.68 (4 x the nfets, L = 0.25) so the NOR's
rise is not much slower than its fall; outputs buffered twice (0.42/0.84 then 0.84/1.68) into m, d and the ls_clkdrv inputs.} 200 700 0 0 0.25 0.25 {}
T {MPRM1: W = 1.68, L = 0.25.} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPRM1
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
C {devices/lab_pin.sym} 220 770 0 1 {name=l121 lab=rmx}
C {devices/lab_pin.sym} 180 800 0 0 {name=l122 lab=trkb}
C {devices/lab_pin.sym} 220 830 0 1 {name=l123 lab=m0}
C {devices/lab_pin.sym} 220 800 0 1 {name=l124 lab=vdd}
T {MPRM2: W = 1.68, L = 0.25.} 780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MPRM2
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
C {devices/lab_pin.sym} 740 770 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 700 800 0 0 {name=l126 lab=dd}
C {devices/lab_pin.sym} 740 830 0 1 {name=l127 lab=rmx}
C {devices/lab_pin.sym} 740 800 0 1 {name=l128 lab=vdd}
T {MNRM1: W = 0.42, L = 0.15; trkb high (hold) drops m0 at once.} 1300 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MNRM1
W=0.42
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
C {devices/lab_pin.sym} 1260 770 0 1 {name=l129 lab=m0}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l130 lab=trkb}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l132 lab=vss}
T {MNRM2: W = 0.42, L = 0.15; m0 stays low while d is high.} 1820 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=MNRM2
W=0.42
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
C {devices/lab_pin.sym} 1780 770 0 1 {name=l133 lab=m0}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l134 lab=dd}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l136 lab=vss}
T {MPBM1: W = 0.84, L = 0.25; m0 to mb.} 2340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 800 0 0 {name=MPBM1
W=0.84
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
C {devices/lab_pin.sym} 2300 770 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2260 800 0 0 {name=l138 lab=m0}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l139 lab=mb}
C {devices/lab_pin.sym} 2300 800 0 1 {name=l140 lab=vdd}
T {MNBM1: W = 0.42, L = 0.15.} 2860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MNBM1
W=0.42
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
C {devices/lab_pin.sym} 2820 770 0 1 {name=l141 lab=mb}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l142 lab=m0}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l144 lab=vss}
T {MPBM2: W = 1.68, L = 0.25; drives m: the wire
to ls_clkdrv (20 fF) and its input stage.} 3380 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 800 0 0 {name=MPBM2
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
C {devices/lab_pin.sym} 3340 770 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 3300 800 0 0 {name=l146 lab=mb}
C {devices/lab_pin.sym} 3340 830 0 1 {name=l147 lab=m}
C {devices/lab_pin.sym} 3340 800 0 1 {name=l148 lab=vdd}
T {MNBM2: W = 0.84, L = 0.15.} 3900 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 800 0 0 {name=MNBM2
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
C {devices/lab_pin.sym} 3860 770 0 1 {name=l149 lab=m}
C {devices/lab_pin.sym} 3820 800 0 0 {name=l150 lab=mb}
C {devices/lab_pin.sym} 3860 830 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3860 800 0 1 {name=l152 lab=vss}
T {MPRD1: W = 1.68, L = 0.25.} 260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1020 0 0 {name=MPRD1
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
C {devices/lab_pin.sym} 220 990 0 1 {name=l153 lab=rdx}
C {devices/lab_pin.sym} 180 1020 0 0 {name=l154 lab=trk}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l155 lab=d0}
C {devices/lab_pin.sym} 220 1020 0 1 {name=l156 lab=vdd}
T {MPRD2: W = 1.68, L = 0.25.} 780 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1020 0 0 {name=MPRD2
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
C {devices/lab_pin.sym} 740 990 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 700 1020 0 0 {name=l158 lab=md}
C {devices/lab_pin.sym} 740 1050 0 1 {name=l159 lab=rdx}
C {devices/lab_pin.sym} 740 1020 0 1 {name=l160 lab=vdd}
T {MNRD1: W = 0.42, L = 0.15; trk high (track) drops d0 at once.} 1300 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1020 0 0 {name=MNRD1
W=0.42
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
C {devices/lab_pin.sym} 1260 990 0 1 {name=l161 lab=d0}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l162 lab=trk}
C {devices/lab_pin.sym} 1260 1050 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1260 1020 0 1 {name=l164 lab=vss}
T {MNRD2: W = 0.42, L = 0.15; d0 stays low while m is high.} 1820 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1020 0 0 {name=MNRD2
W=0.42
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
C {devices/lab_pin.sym} 1780 990 0 1 {name=l165 lab=d0}
C {devices/lab_pin.sym} 1740 1020 0 0 {name=l166 lab=md}
C {devices/lab_pin.sym} 1780 1050 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1780 1020 0 1 {name=l168 lab=vss}
T {MPBD1: W = 0.84, L = 0.25; d0 to db, as MPBM1.} 2340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1020 0 0 {name=MPBD1
W=0.84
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
C {devices/lab_pin.sym} 2300 990 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2260 1020 0 0 {name=l170 lab=d0}
C {devices/lab_pin.sym} 2300 1050 0 1 {name=l171 lab=db}
C {devices/lab_pin.sym} 2300 1020 0 1 {name=l172 lab=vdd}
T {MNBD1: W = 0.42, L = 0.15.} 2860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1020 0 0 {name=MNBD1
W=0.42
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
C {devices/lab_pin.sym} 2820 990 0 1 {name=l173 lab=db}
C {devices/lab_pin.sym} 2780 1020 0 0 {name=l174 lab=d0}
C {devices/lab_pin.sym} 2820 1050 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2820 1020 0 1 {name=l176 lab=vss}
T {MPBD2: W = 1.68, L = 0.25; drives d, as MPBM2 drives m.} 3380 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 1020 0 0 {name=MPBD2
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
C {devices/lab_pin.sym} 3340 990 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 3300 1020 0 0 {name=l178 lab=db}
C {devices/lab_pin.sym} 3340 1050 0 1 {name=l179 lab=d}
C {devices/lab_pin.sym} 3340 1020 0 1 {name=l180 lab=vdd}
T {MNBD2: W = 0.84, L = 0.15.} 3900 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1020 0 0 {name=MNBD2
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
C {devices/lab_pin.sym} 3860 990 0 1 {name=l181 lab=d}
C {devices/lab_pin.sym} 3820 1020 0 0 {name=l182 lab=db}
C {devices/lab_pin.sym} 3860 1050 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 3860 1020 0 1 {name=l184 lab=vss}
T {Non-overlap delay: m to md and d to dd through two inverters each, L = 0.5 (0.42/0.84 um): about 0.35 ns of the 0.7 ns
gap at tt; with the NOR and the output buffers the gap is 0.5 ns at ff_hot and 1.1 ns at ss_cold, inside 0.3 to 2 ns.} 200 1140 0 0 0.25 0.25 {}
T {MPQM1: W = 0.84, L = 0.5; slow on purpose.} 260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=MPQM1
W=0.84
L=0.5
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
C {devices/lab_pin.sym} 220 1210 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l186 lab=m}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l187 lab=mq}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l188 lab=vdd}
T {MNQM1: W = 0.42, L = 0.5.} 780 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1240 0 0 {name=MNQM1
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 740 1210 0 1 {name=l189 lab=mq}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l190 lab=m}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 740 1240 0 1 {name=l192 lab=vss}
T {MPQM2: W = 0.84, L = 0.5.} 1300 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1240 0 0 {name=MPQM2
W=0.84
L=0.5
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
C {devices/lab_pin.sym} 1260 1210 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1220 1240 0 0 {name=l194 lab=mq}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l195 lab=md}
C {devices/lab_pin.sym} 1260 1240 0 1 {name=l196 lab=vdd}
T {MNQM2: W = 0.42, L = 0.5.} 1820 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1240 0 0 {name=MNQM2
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1780 1210 0 1 {name=l197 lab=md}
C {devices/lab_pin.sym} 1740 1240 0 0 {name=l198 lab=mq}
C {devices/lab_pin.sym} 1780 1270 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1780 1240 0 1 {name=l200 lab=vss}
T {MPQD1: W = 0.84, L = 0.5; as MPQM1.} 2340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1240 0 0 {name=MPQD1
W=0.84
L=0.5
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
C {devices/lab_pin.sym} 2300 1210 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2260 1240 0 0 {name=l202 lab=d}
C {devices/lab_pin.sym} 2300 1270 0 1 {name=l203 lab=dq}
C {devices/lab_pin.sym} 2300 1240 0 1 {name=l204 lab=vdd}
T {MNQD1: W = 0.42, L = 0.5.} 2860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1240 0 0 {name=MNQD1
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2820 1210 0 1 {name=l205 lab=dq}
C {devices/lab_pin.sym} 2780 1240 0 0 {name=l206 lab=d}
C {devices/lab_pin.sym} 2820 1270 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2820 1240 0 1 {name=l208 lab=vss}
T {MPQD2: W = 0.84, L = 0.5.} 3380 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 1240 0 0 {name=MPQD2
W=0.84
L=0.5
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
C {devices/lab_pin.sym} 3340 1210 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 3300 1240 0 0 {name=l210 lab=dq}
C {devices/lab_pin.sym} 3340 1270 0 1 {name=l211 lab=dd}
C {devices/lab_pin.sym} 3340 1240 0 1 {name=l212 lab=vdd}
T {MNQD2: W = 0.42, L = 0.5.} 3900 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1240 0 0 {name=MNQD2
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 3860 1210 0 1 {name=l213 lab=dd}
C {devices/lab_pin.sym} 3820 1240 0 0 {name=l214 lab=dq}
C {devices/lab_pin.sym} 3860 1270 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3860 1240 0 1 {name=l216 lab=vss}
T {Estimated wire loads (lost once drawn): the clock input's route from the pin to the Schmitt
gate (Cw_clk), and the mode mux's output trk to the non-overlap latch (Cw_trk).} 0 1400 0 0 0.2 0.2 {}
C {devices/capa.sym} 60 1500 0 0 {name=Cw_clk value=10f m=1}
C {devices/lab_pin.sym} 60 1470 0 1 {name=l901 lab=clk}
C {devices/lab_pin.sym} 60 1530 0 1 {name=l902 lab=vss}
C {devices/capa.sym} 200 1500 0 0 {name=Cw_trk value=5f m=1}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l903 lab=trk}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l904 lab=vss}
