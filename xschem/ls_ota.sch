v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_ota: two-stage Miller OTA, used as the unity-gain buffer (inn tied to out outside).
Stage 1: pfet_01v8_lvt pair M1/M2 (n-well on vdd), tail MT, nfet_01v8_lvt mirror M3/M4 degenerated
by RS3/RS4. M3/M4 have M5's length and current density, so Vgs(M3) = Vgs(M5); the mirror gate x
is lifted over the diode drain y by RL (bleed MX1), which cancels I3 RS3, so y = o1 = Vgs(M5).
The lvt mirror and second stage put both pair drains near 0.53 V, low enough for the pair to stay
saturated with 0.2 V in at ff, 1.62 V, 105 C; equal drains keep the systematic offset small.
Stage 2: NMOS common source M5 with PMOS source M6; Miller CC1 + CC2 (2.5 pF) with nulling RZ.
Bias: the PMOS sources copy the local diode MPL (pl), which MB1, MNB1 and MNB2 feed from pbias at
the unit's density. Each unit is 2.5/0.5 (Iref / 4, 3.4 uA at tt).
pd = 1: pl pulled to vdd (MPP), nb, x and o1 pulled to vss; every device that is off in
power-down has L >= 0.5.} -40 -1500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -1040 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -1010 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 -980 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 0 -950 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} 0 -920 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} 0 -890 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -860 0 0 {name=p7 lab=vss}
T {MT: 60 units, W = 150 (60 x 2.5), L = 0.5: tail 196 uA at tt.
A rising output slews at about Itail / Cc, and Cc is near 2.9 pF
with Cgd(M5) at cap high: 41.3 V/us at ss_cold, the least of the
corners (blk_ota; target 40). With 0.6 V in it keeps
92 mV over Vdsat at ss_cold, the least of the corners.} 120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MT
W=150
L=0.5
nf=60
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
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=pl}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=vdd}
T {MX1: bleed, 2 units (W = 5, nf = 2, L = 0.5), 6.8 uA
at tt: Ix RL lifts x over y by I3 RS3. A unit copy, so
that I3 / Ix, and with it the lift, is a fixed ratio.} 620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MX1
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l6 lab=pl}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l8 lab=vdd}
T {MX2: MX1's twin into o1, so that M4 carries the same
bleed current as M3. Its drain sits 0.15 V below MX1's:
the difference in channel-length modulation gives
about -0.08 mV of systematic offset at tt.} 1120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MX2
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
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l10 lab=pl}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l11 lab=o1}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l12 lab=vdd}
T {M6: 128 units, W = 320 (128 x 2.5), L = 0.5: 450 uA at tt.
It must exceed Itail * (1 + CL / Cc), with CL near 3 pF once the
MIM bottom plates are counted, or a rising output slews slower than
Itail / Cc, because M5 then nearly cuts off during the slew.
128 units put M5 at M3's current density (8 units a 30 um finger).} 1620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M6
W=320
L=0.5
nf=128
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
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l14 lab=pl}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l16 lab=vdd}
T {MPP: pd = 1 pulls pl to vdd (pbias goes to vdd in
ls_bias): every PMOS source is off. W = 1, L = 0.5 (low leakage).} 2120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MPP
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
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l19 lab=pl}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l20 lab=vdd}
T {MI1, MI2: pd inverter for MPP, W = 0.84 / 0.42, L = 1: off-state leakage
under 1 nA at ff_hot, where L = 0.15 would leak about 75 nA.} 2620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=MI1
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
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l23 lab=pdb}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l24 lab=vdd}
T {M1 (inn), M2 (inp): pfet_01v8_lvt, W = 225 (15 x 15), L = 2: 450 um2 each,
pair offset sigma 0.73 mV (10.9 mV um). n-well on vdd: body effect adds about
0.2 V to |Vth| at the low end of the range: with 0.2 V in the pair keeps
109 mV over Vdsat at ff, 1.62 V, 105 C, but only 16 mV at fs, 1.62 V, 105 C,
where the kit's lvt pfet is fastest. Input capacitance 0.6 to 0.7 pF.} 120 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1
W=225
L=2
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l26 lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l27 lab=y}
C {devices/lab_pin.sym} 220 0 0 1 {name=l28 lab=vdd}
T {M2 (inp): M1's twin, same size and orientation.} 780 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2
W=225
L=2
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l31 lab=o1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 lab=vdd}
T {RL: res_high_po W = 1.41, L = 100 (23.4 kOhm at tt): the lift Ix RL,
16 x RS3 (I3 / Ix = 32 / 2) and 10 % more for M3's body effect (its
source sits I3 RS3 = 0.14 V up). Like resistors and unit currents:
y - o1 stays within 5 mV over the five corners and ff at 1.62 V.} 1120 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RL
W=1.41
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l34 lab=y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l35 lab=vss}
T {CB: MIM 14 x 14 (0.4 pF) across RL: holds x to y above
the crossover; RL * CB = 9.4 ns. With 0.1 pF the gates of M3
and M4 lagged a slewing tail current and the mirror pole sat
near the crossover; 0.4 pF adds 3 deg at ff, 1.62 V.} 1520 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l36 lab=x}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l37 lab=y}
T {RZ: res_high_po W = 2.85, L = 6.5 (1.03 kOhm, about 8.6 / gm5): the Miller
zero sits in the left half plane and lifts the phase margin (PM 70.5 to
79.4 deg at tt, 60.5 deg at ff_hot). The last 8 % steps cz down with the
tail current as a slew starts: about +1 V/us rising, -1 deg at ff_hot.} 1920 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RZ
W=2.85
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l38 lab=o1}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l39 lab=cz}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l40 lab=vss}
T {CC1, CC2: MIM 24.85 x 24.85 each (1.25 pF), Cc = 2.5 pF:
unity-gain frequency 75 MHz at tt (test gate off). Bottom plate on out.
2 pF slews faster but leaves under 55 deg at ff, 1.62 V.} 2320 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CC1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l41 lab=cz}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l42 lab=out}
T {CC2: second half of Cc.} 2840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CC2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l43 lab=cz}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l44 lab=out}
T {M3 (diode side), M4: nfet_01v8_lvt, W = 120 (4 x 30), L = 0.75:
M5's finger at 32 units each (I1 + Ix), 90 um2 each; degenerated
to gm_eff / gm_p of 0.50 to 0.57, and the larger area keeps the mirror's
share of the offset near 0.3 mV. 0.19 V or more over Vdsat at every corner.} 120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M3
W=120
L=0.75
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l45 lab=y}
C {devices/lab_pin.sym} 180 400 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 220 430 0 1 {name=l47 lab=s3}
C {devices/lab_pin.sym} 220 400 0 1 {name=l48 lab=vss}
T {M4: M3's twin, output side of the mirror.} 780 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=M4
W=120
L=0.75
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 0 1 {name=l49 lab=o1}
C {devices/lab_pin.sym} 680 400 0 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 720 430 0 1 {name=l51 lab=s4}
C {devices/lab_pin.sym} 720 400 0 1 {name=l52 lab=vss}
T {RS3, RS4: res_high_po W = 5.73, L = 22.2 (1.33 kOhm at tt): source degeneration,
gm3 * RS3 = 2.7, so gm_eff = gm3 / 3.7 (a low mismatch gain); I3 RS3 stays 0.14 V,
so RL is unchanged. L = 22.5 left y 1 to 2 mV high at every corner.
127 um2 each, sigma(R) about 0.23 %.} 120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=RS3
W=5.73
L=22.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l75 lab=s3}
C {devices/lab_pin.sym} 200 830 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l77 lab=vss}
T {RS4: RS3's twin (M4 source).} 780 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=RS4
W=5.73
L=22.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l78 lab=s4}
C {devices/lab_pin.sym} 700 830 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 680 800 0 0 {name=l80 lab=vss}
T {M5: nfet_01v8_lvt, W = 480 (16 x 30), L = 0.75: Vgs - Vth about
0.04 V at tt and under 0.12 V at ff_hot, so it stays saturated at
out = 0.2 V; lvt lowers o1 and y by about 0.1 V for the pair's margin.} 1120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M5
W=480
L=0.75
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l54 lab=o1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l56 lab=vss}
T {MNP1, MNP2: pd = 1 pulls the mirror gate x and the
second-stage gate o1 to vss. W = 1, L = 0.5 (low leakage).} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MNP1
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
C {devices/lab_pin.sym} 1720 370 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l58 lab=pd}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l60 lab=vss}
T {MNP2: clamps o1 (M5 off).} 2280 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MNP2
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
C {devices/lab_pin.sym} 2220 370 0 1 {name=l61 lab=o1}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l62 lab=pd}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l64 lab=vss}
T {MI2: NMOS of the pd inverter.} 2780 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MI2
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
C {devices/lab_pin.sym} 2720 370 0 1 {name=l65 lab=pdb}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l66 lab=pd}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l68 lab=vss}
T {Estimated wire loads (lost once drawn): out runs to the ADC and the
test gate; o1 and y are short local nets.} 120 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1200 0 0 {name=Cw_out value=20f m=1}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 500 1200 0 0 {name=Cw_o1 value=5f m=1}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l71 lab=o1}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l72 lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=Cw_y value=5f m=1}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l73 lab=y}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l74 lab=vss}
T {MB1: W = 10 (4 x 2.5), L = 0.5: the only load on pbias,
so ls_bias does not see the buffer's kicks.} 3120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MB1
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
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l102 lab=pbias}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l103 lab=nb}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l104 lab=vdd}
T {MPL: local bias diode, 18 units at the unit's density,
so pl = pbias. Its 60 uA give pl about 2 kOhm: with CPL
the kick that out's step puts on pl through Cgd(M6, MT)
dies in about 10 ns. pbias alone, behind ls_bias's diode
and 3 pF of gates, would take 20 ns and move the floating
hold node after the edge. Fewer units would slow pl's
recovery in proportion.} 3620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -400 0 0 {name=MPL
W=45
L=0.5
nf=18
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
C {devices/lab_pin.sym} 3720 -430 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l106 lab=pl}
C {devices/lab_pin.sym} 3720 -370 0 1 {name=l107 lab=pl}
C {devices/lab_pin.sym} 3720 -400 0 1 {name=l108 lab=vdd}
T {MNB1: turnaround diode, 2 fingers of 4 / 2.
L = 2 keeps the 1 : 4.5 ratio within 1 %
over the 0.2 V between its drain and MNB2's.} 3120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MNB1
W=8
L=2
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
C {devices/lab_pin.sym} 3220 370 0 1 {name=l109 lab=nb}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l110 lab=nb}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l112 lab=vss}
T {MNB2: 9 fingers of 4 / 2, 4.5 x MNB1:
sinks 18 units from MPL.} 3620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 400 0 0 {name=MNB2
W=36
L=2
nf=9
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
C {devices/lab_pin.sym} 3720 370 0 1 {name=l113 lab=pl}
C {devices/lab_pin.sym} 3680 400 0 0 {name=l114 lab=nb}
C {devices/lab_pin.sym} 3720 430 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3720 400 0 1 {name=l116 lab=vss}
T {MNP3: pd = 1 pulls nb to vss
(MNB2 off). W = 1, L = 0.5.} 4120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=MNP3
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
C {devices/lab_pin.sym} 4220 370 0 1 {name=l117 lab=nb}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l118 lab=pd}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l120 lab=vss}
T {CPL: MIM 44.5 x 44.5 (4 pF), pl to vdd, bottom plate on vdd.
The bias chain's noise on pl reaches out through M6 and MT above
the loop's crossover: CPL filters it above about 20 MHz, leaving
the buffer 201 uV rms at tt. At wake MNB2's 60 uA must pull pl
1.1 V down from vdd: wake 392 ns at ss_cold (limit 500 ns).} 4120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -400 0 0 {name=CPL model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -430 0 1 {name=l121 lab=pl}
C {devices/lab_pin.sym} 4200 -370 0 1 {name=l122 lab=vdd}
