v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_bias: constant-gm (beta-multiplier) reference. MN1 and MN2 (K = 4) work near weak
inversion, so Iref = n Vt ln(K) / R1: 13.4 uA at tt, 10.0 uA at ss_cold, 19.3 uA at ff_hot
(PTAT over R1), and the gm of an NMOS at that density is set by R1 alone. pbias is the gate of
the PMOS diode MP1; its 2.5/0.5 finger (Iref / 4) is the unit that ls_ota copies.
Start-up: MS2 (a copy of pbias) holds su high while current flows; at zero current the weak
stack MS3A-C pulls su low and MS1 pushes current into ng; once the loop runs, su rises within
0.05 V of vdd and MS1 is off (under 1 pA). pd = 1: pbias and su to vdd, ng to vss, the MS3
stack off: no current path (under 1 nA at ff_hot); pd = 0 restarts from the zero-current state.
Devices that are off in power-down have L >= 0.5 (leakage).} -40 -1300 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -980 0 0 {name=p1 lab=pd}
C {devices/opin.sym} 0 -950 0 0 {name=p2 lab=pbias}
C {devices/iopin.sym} 0 -920 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -890 0 0 {name=p4 lab=vss}
T {MP1 (diode, pbias), MP2: W = 10 (4 x 2.5), L = 0.5: short L keeps the gate
load on pbias (ls_ota's sources are copies) small, so the loop settles in
tens of ns. Vsg about 1.2 V at ss_cold leaves 0.4 V for MN2 and R1 at 1.62 V.} 120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP1
W=10
L=0.5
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=vdd}
T {MP2: MP1's twin, feeds MN1.} 780 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MP2
W=10
L=0.5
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l7 lab=ng}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l8 lab=vdd}
T {MS2: start-up sense, 2 units (W = 5, L = 0.5): sources
about 7 uA into su when the reference runs, over twice
what the MS3 stack can sink at any corner.} 1120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MS2
W=5
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l11 lab=su}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l12 lab=vdd}
T {MS1: start-up injector, W = 1, L = 0.5: with su low it pushes
about 0.1 mA into ng, so MN2 pulls pbias (about 4 pF of gates)
down within tens of ns; off once su is high.} 1620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MS1
W=1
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
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l14 lab=su}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l15 lab=ng}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l16 lab=vdd}
T {MPD1, MPD2: pd = 1 pulls pbias and su to vdd
(all PMOS off, MS1 off). W = 1, L = 0.5 (low leakage).} 2120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MPD1
W=1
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
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l20 lab=vdd}
T {MPD2: clamps su high.} 2780 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=MPD2
W=1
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
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l22 lab=pdb}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l23 lab=su}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l24 lab=vdd}
T {MI1, MI2: pd inverter, W = 0.84 / 0.42, L = 1: off-state leakage
under 1 nA at ff_hot, where L = 0.15 would leak about 75 nA.} 3120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MI1
W=0.84
L=1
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
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l27 lab=pdb}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l28 lab=vdd}
T {MN1 (diode): W = 40 (4 x 10), L = 1; MN2: W = 160 (16 x 10), L = 1, K = 4.
W/L of 40 puts them near weak inversion at 14 uA: Vgs about 0.6 V, and
Iref follows n Vt ln(K) / R1 (10 to 20 uA over the corners).} 120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l29 lab=ng}
C {devices/lab_pin.sym} 180 400 0 0 {name=l30 lab=ng}
C {devices/lab_pin.sym} 220 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l32 lab=vss}
T {MN2: 4 x MN1, source on R1.} 780 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MN2
W=160
L=1
nf=16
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
C {devices/lab_pin.sym} 720 370 0 1 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 680 400 0 0 {name=l34 lab=ng}
C {devices/lab_pin.sym} 720 430 0 1 {name=l35 lab=nr}
C {devices/lab_pin.sym} 720 400 0 1 {name=l36 lab=vss}
T {R1: res_high_po W = 1.41, L = 15.5 (about 3.8 kOhm): sets Iref,
I * R1 = n Vt ln 4, about 50 mV. res_high_po is noisy in .noise.} 620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=R1
W=1.41
L=15.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l37 lab=nr}
C {devices/lab_pin.sym} 700 830 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 680 800 0 0 {name=l39 lab=vss}
T {MS3A-C: weak pull-down of su, three W = 0.42, L = 8 in series
(1.2 to 2.5 uA at the corners, on only while pd = 0): at zero
current it lowers su in a few ns and starts the loop.} 1120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MS3A
W=0.42
L=8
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l40 lab=su}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l41 lab=pdb}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l42 lab=s1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l43 lab=vss}
T {MS3B: middle of the weak stack.} 1780 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MS3B
W=0.42
L=8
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
C {devices/lab_pin.sym} 1720 370 0 1 {name=l44 lab=s1}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l45 lab=pdb}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l46 lab=s2}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l47 lab=vss}
T {MS3C: bottom of the weak stack.} 1280 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MS3C
W=0.42
L=8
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
C {devices/lab_pin.sym} 1220 770 0 1 {name=l48 lab=s2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l49 lab=pdb}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l51 lab=vss}
T {MND1: pd = 1 pulls ng to vss (MN1, MN2 off). W = 1, L = 0.5.} 2120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MND1
W=1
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
C {devices/lab_pin.sym} 2220 370 0 1 {name=l52 lab=ng}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l53 lab=pd}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l55 lab=vss}
T {MI2: NMOS of the pd inverter.} 3280 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MI2
W=0.42
L=1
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
C {devices/lab_pin.sym} 3220 370 0 1 {name=l56 lab=pdb}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l57 lab=pd}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l59 lab=vss}
T {Estimated wire load: pbias runs to ls_ota.} 120 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 800 0 0 {name=Cw_pbias value=20f m=1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l60 lab=pbias}
C {devices/lab_pin.sym} 200 830 0 1 {name=l61 lab=vss}
