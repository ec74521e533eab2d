v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_atten: compensated divider, rail -> att = rail / 2.
R1 (rail-att) and R2 (att-vss) are res_high_po of one geometry and orientation, 4 equal
segments each (W = 5.73 um, L = 22.08 um, about 1325 Ohm a segment), 2 in series in each
of 2 parallel strings: 1.33 kOhm a resistor at nominal. The segments are placed
alternately R1, R2 (RA1 RB1 RA2 RB2 ...). W L = 506 um2 a resistor. The ratio sigma is
0.074 %: the body (2.06 % um / sqrt(W L) a segment) alone gives 0.062 %, and each segment's
contact head (about 59 Ohm, 6.3 % um^0.5 / sqrt(W)) adds to it; hence few, long
segments in parallel strings (four short ones in series would give 0.19 %).
Rail current at 1.2 V: 453 uA at nominal, 497 uA at ff_hot (res low), under 0.5 mA.
C1 across R1 and C2 across R2, 5 cap_mim_m3_1 units each, C1 = C2 = 1.58 pF, so the
divider is flat (R1 C1 = R2 C2): a rail step during hold moves att by half of it, and
att never goes below 0. The main switch's channel charge divides evenly at turn-off when
the two sides look alike over its edge (about 0.1 ns): C1 + C2 + att parasitics match
CH + the buffer's input (0.6 to 0.7 pF, its pair's gate to n-well) + hold parasitics,
about 2.8 pF a side. Four units a side (1.14 pF) would leave the hold side larger with
the buffer on it (pedestal about -3 mV at 0.2 V in at ff_hot); five units match it, and
they are 8 % larger than the match so that the residue stays inside 1.5 mV at ff_hot.
C0, 16 units (4.4 pF) from rail to vss, holds the rail pin still over that edge. Without
it C1 reaches ground only through the rail's source impedance, so behind 50 Ohm it counts
only in part (residue near -2.8 mV at 0.2 V in), while a C1 = C2 sized for 50 Ohm would
overshoot from a stiff rail (+3.5 mV). C0 and 50 Ohm make a 0.25 ns pole.
Track-start settling with CH: tau = (R1 || R2)(C1 + C2 + CH) = 3.6 ns at nominal by hand,
without the buffer's input; blk_switch measures up to 4.91 ns at ss_hot (res and cap
high), against the 5 ns target. R and C1 = C2 are set together: a smaller R would raise
the rail current past 0.5 mA at ff_hot, and a larger C1 = C2 tau past 5 ns.
All MIM top plates face att (C1, C2) or the rail (C0); C1's bottom plate (with its
substrate parasitic) sits on the rail, which is driven, and C2's and C0's on vss:
att sees no bottom-plate parasitic.
Resistor bodies (B) on vss.
Power-down: R2's strings end on foot, which MPD closes to vss while pd is low, so that
the rail draws only leakage in power-down and att rises to the rail. MPD's gate is pd
inverted by MPI and MNI, from vdd. MPD's on-resistance is part of R2: it lifts att by
rail x Ron / (4 R) (R = R1 = R2), 0.34 mV per Ohm at 1.2 V and nominal R.
Typed out by gen_leaf_cells.py beside it: edit the sizes there.} 0 -860 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=rail}
C {devices/opin.sym} 0 -390 0 0 {name=p2 lab=att}
C {devices/ipin.sym} 0 -360 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} 0 -330 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RA1
W=5.73
L=22.08
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -130 0 1 {name=lRA1p lab=rail}
C {devices/lab_pin.sym} 200 -70 0 1 {name=lRA1m lab=r1s1n1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lRA1b lab=vss}
T {RA1: R1, string 1,
segment 1; 5.73 x 22.08 um} 160 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 -100 0 0 {name=RB1
W=5.73
L=22.08
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -130 0 1 {name=lRB1p lab=att}
C {devices/lab_pin.sym} 360 -70 0 1 {name=lRB1m lab=r2s1n1}
C {devices/lab_pin.sym} 340 -100 0 0 {name=lRB1b lab=vss}
T {RB1: R2, string 1,
segment 1; 5.73 x 22.08 um} 320 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 -100 0 0 {name=RA2
W=5.73
L=22.08
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -130 0 1 {name=lRA2p lab=r1s1n1}
C {devices/lab_pin.sym} 520 -70 0 1 {name=lRA2m lab=att}
C {devices/lab_pin.sym} 500 -100 0 0 {name=lRA2b lab=vss}
T {RA2: R1, string 1,
segment 2; 5.73 x 22.08 um} 480 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 680 -100 0 0 {name=RB2
W=5.73
L=22.08
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -130 0 1 {name=lRB2p lab=r2s1n1}
C {devices/lab_pin.sym} 680 -70 0 1 {name=lRB2m lab=foot}
C {devices/lab_pin.sym} 660 -100 0 0 {name=lRB2b lab=vss}
T {RB2: R2, string 1,
segment 2; 5.73 x 22.08 um} 640 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 -100 0 0 {name=RA3
W=5.73
L=22.08
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -130 0 1 {name=lRA3p lab=rail}
C {devices/lab_pin.sym} 840 -70 0 1 {name=lRA3m lab=r1s2n1}
C {devices/lab_pin.sym} 820 -100 0 0 {name=lRA3b lab=vss}
T {RA3: R1, string 2,
segment 1; 5.73 x 22.08 um} 800 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=RB3
W=5.73
L=22.08
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=lRB3p lab=att}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=lRB3m lab=r2s2n1}
C {devices/lab_pin.sym} 980 -100 0 0 {name=lRB3b lab=vss}
T {RB3: R2, string 2,
segment 1; 5.73 x 22.08 um} 960 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1160 -100 0 0 {name=RA4
W=5.73
L=22.08
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=lRA4p lab=r1s2n1}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=lRA4m lab=att}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=lRA4b lab=vss}
T {RA4: R1, string 2,
segment 2; 5.73 x 22.08 um} 1120 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -100 0 0 {name=RB4
W=5.73
L=22.08
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=lRB4p lab=r2s2n1}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=lRB4m lab=foot}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=lRB4b lab=vss}
T {RB4: R2, string 2,
segment 2; 5.73 x 22.08 um} 1280 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CA1 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=lCA1t lab=att}
C {devices/lab_pin.sym} 200 230 0 1 {name=lCA1b lab=rail}
T {CA1: C1 unit, 12.40 x 12.40 um,
315 fF, bottom on rail} 160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=CB1 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 1 {name=lCB1t lab=att}
C {devices/lab_pin.sym} 360 230 0 1 {name=lCB1b lab=vss}
T {CB1: C2 unit, 12.40 x 12.40 um,
315 fF, bottom on vss} 320 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CA2 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=lCA2t lab=att}
C {devices/lab_pin.sym} 520 230 0 1 {name=lCA2b lab=rail}
T {CA2: C1 unit, 12.40 x 12.40 um,
315 fF, bottom on rail} 480 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 200 0 0 {name=CB2 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 1 {name=lCB2t lab=att}
C {devices/lab_pin.sym} 680 230 0 1 {name=lCB2b lab=vss}
T {CB2: C2 unit, 12.40 x 12.40 um,
315 fF, bottom on vss} 640 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=CA3 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=lCA3t lab=att}
C {devices/lab_pin.sym} 840 230 0 1 {name=lCA3b lab=rail}
T {CA3: C1 unit, 12.40 x 12.40 um,
315 fF, bottom on rail} 800 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CB3 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=lCB3t lab=att}
C {devices/lab_pin.sym} 1000 230 0 1 {name=lCB3b lab=vss}
T {CB3: C2 unit, 12.40 x 12.40 um,
315 fF, bottom on vss} 960 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 200 0 0 {name=CA4 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 1 {name=lCA4t lab=att}
C {devices/lab_pin.sym} 1160 230 0 1 {name=lCA4b lab=rail}
T {CA4: C1 unit, 12.40 x 12.40 um,
315 fF, bottom on rail} 1120 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 200 0 0 {name=CB4 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=lCB4t lab=att}
C {devices/lab_pin.sym} 1320 230 0 1 {name=lCB4b lab=vss}
T {CB4: C2 unit, 12.40 x 12.40 um,
315 fF, bottom on vss} 1280 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 200 0 0 {name=CA5 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 170 0 1 {name=lCA5t lab=att}
C {devices/lab_pin.sym} 1480 230 0 1 {name=lCA5b lab=rail}
T {CA5: C1 unit, 12.40 x 12.40 um,
315 fF, bottom on rail} 1440 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 200 0 0 {name=CB5 model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 170 0 1 {name=lCB5t lab=att}
C {devices/lab_pin.sym} 1640 230 0 1 {name=lCB5b lab=vss}
T {CB5: C2 unit, 12.40 x 12.40 um,
315 fF, bottom on vss} 1600 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=CR1 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 450 0 1 {name=lCR1t lab=rail}
C {devices/lab_pin.sym} 200 510 0 1 {name=lCR1b lab=vss}
T {CR1: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 160 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 480 0 0 {name=CR2 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 450 0 1 {name=lCR2t lab=rail}
C {devices/lab_pin.sym} 360 510 0 1 {name=lCR2b lab=vss}
T {CR2: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 320 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 480 0 0 {name=CR3 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=lCR3t lab=rail}
C {devices/lab_pin.sym} 520 510 0 1 {name=lCR3b lab=vss}
T {CR3: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 480 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 480 0 0 {name=CR4 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 450 0 1 {name=lCR4t lab=rail}
C {devices/lab_pin.sym} 680 510 0 1 {name=lCR4b lab=vss}
T {CR4: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 480 0 0 {name=CR5 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 450 0 1 {name=lCR5t lab=rail}
C {devices/lab_pin.sym} 840 510 0 1 {name=lCR5b lab=vss}
T {CR5: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 800 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=CR6 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 1 {name=lCR6t lab=rail}
C {devices/lab_pin.sym} 1000 510 0 1 {name=lCR6b lab=vss}
T {CR6: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 960 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 480 0 0 {name=CR7 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 450 0 1 {name=lCR7t lab=rail}
C {devices/lab_pin.sym} 1160 510 0 1 {name=lCR7b lab=vss}
T {CR7: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 1120 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 480 0 0 {name=CR8 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=lCR8t lab=rail}
C {devices/lab_pin.sym} 1320 510 0 1 {name=lCR8b lab=vss}
T {CR8: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 1280 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 480 0 0 {name=CR9 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 1 {name=lCR9t lab=rail}
C {devices/lab_pin.sym} 1480 510 0 1 {name=lCR9b lab=vss}
T {CR9: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 1440 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 480 0 0 {name=CR10 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 450 0 1 {name=lCR10t lab=rail}
C {devices/lab_pin.sym} 1640 510 0 1 {name=lCR10b lab=vss}
T {CR10: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 1600 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=CR11 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 450 0 1 {name=lCR11t lab=rail}
C {devices/lab_pin.sym} 1800 510 0 1 {name=lCR11b lab=vss}
T {CR11: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 1760 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 480 0 0 {name=CR12 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 450 0 1 {name=lCR12t lab=rail}
C {devices/lab_pin.sym} 1960 510 0 1 {name=lCR12b lab=vss}
T {CR12: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 1920 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 480 0 0 {name=CR13 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 450 0 1 {name=lCR13t lab=rail}
C {devices/lab_pin.sym} 2120 510 0 1 {name=lCR13b lab=vss}
T {CR13: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 2080 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 480 0 0 {name=CR14 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 450 0 1 {name=lCR14t lab=rail}
C {devices/lab_pin.sym} 2280 510 0 1 {name=lCR14b lab=vss}
T {CR14: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 2240 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 480 0 0 {name=CR15 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 450 0 1 {name=lCR15t lab=rail}
C {devices/lab_pin.sym} 2440 510 0 1 {name=lCR15b lab=vss}
T {CR15: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 2400 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 480 0 0 {name=CR16 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 450 0 1 {name=lCR16t lab=rail}
C {devices/lab_pin.sym} 2600 510 0 1 {name=lCR16b lab=vss}
T {CR16: C0 unit, 11.60 x 11.60 um,
276 fF, bottom on vss} 2560 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=MPD
W=400
L=0.15
nf=40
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
C {devices/lab_pin.sym} 220 730 0 1 {name=lMPDd lab=foot}
C {devices/lab_pin.sym} 180 760 0 0 {name=lMPDg lab=enable}
C {devices/lab_pin.sym} 220 790 0 1 {name=lMPDs lab=vss}
C {devices/lab_pin.sym} 220 760 0 1 {name=lMPDb lab=vss}
T {MPD: R2's foot switch, 40 fingers of 10 um,
L = 0.15. Sized by its Ron at ss_hot (1.62 V,
105 C), its worst: about 3.1 Ohm, which lifts att
by 0.6 mV at 1.2 V (1 mV allowed).
Off, about 7 pA/um at ff_hot.} 140 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MPI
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
C {devices/lab_pin.sym} 520 730 0 1 {name=lMPId lab=enable}
C {devices/lab_pin.sym} 480 700 0 0 {name=lMPIg lab=pd}
C {devices/lab_pin.sym} 520 670 0 1 {name=lMPIs lab=vdd}
C {devices/lab_pin.sym} 520 700 0 1 {name=lMPIb lab=vdd}
T {MPI: pd inverter, L = 0.25
(0.15 um leaks at ff_hot)} 440 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 840 0 0 {name=MNI
W=1
L=0.25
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
C {devices/lab_pin.sym} 520 810 0 1 {name=lMNId lab=enable}
C {devices/lab_pin.sym} 480 840 0 0 {name=lMNIg lab=pd}
C {devices/lab_pin.sym} 520 870 0 1 {name=lMNIs lab=vss}
C {devices/lab_pin.sym} 520 840 0 1 {name=lMNIb lab=vss}
T {MNI: pd inverter} 440 890 0 0 0.15 0.15 {}
