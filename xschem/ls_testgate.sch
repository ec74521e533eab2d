v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_testgate: CMOS transmission gate from the buffer output (a) to the test line (b).
en = 1 closes it. Ron <= 2 kOhm isolates the tester's 50 pF from the buffer;
off leakage <= 1 nA at ff_hot; its off capacitance is part of the buffer's load.} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 -280 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 -250 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=vss}
T {Enable inverter: small devices, it only drives the two gates below (about 10 fF).
MIP: W = 0.84, L = 0.5: off in test mode (en = 1), where an L = 0.15 pfet would leak
tens of nA at ff_hot; its speed does not matter. MIN: W = 0.42, L = 0.15.} 100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MIP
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
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MIN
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
C {devices/lab_pin.sym} 220 -10 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 180 20 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 20 0 1 {name=l8 lab=vss}
T {MTN: W = 3 um, L = 0.15. With a = 0.6 V the gate's Ron is 1.3 kOhm at ss_cold and
ss_hot (blk_testgate), under 2 kOhm; 3 um keeps its off capacitance near 3 fF and
its off leakage (Vgs <= -0.2 V) far under 1 nA at ff_hot.} 420 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MTN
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
C {devices/lab_pin.sym} 520 -90 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l12 lab=vss}
T {MTP: W = 3 um, L = 0.25, the NMOS's partner so that the gate also passes a line
parked near vdd without a stuck node; over 0.2 to 0.6 V it adds little conduction.
L = 0.25, not 0.15: off with b at vdd, a pfet_01v8 of L = 0.15 leaks about 60 nA/um
at ff_hot (190 nA here); at L = 0.25 the gate's off leakage is 0.12 nA and Ron is unchanged.} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=MTP
W=3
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
C {devices/lab_pin.sym} 520 90 0 1 {name=l13 lab=a}
C {devices/lab_pin.sym} 480 120 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 520 150 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 520 120 0 1 {name=l16 lab=vdd}
T {Estimated wire load of the test-line side inside the cell (lost once drawn).} 700 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 -20 0 0 {name=Cw_b value=5f m=1}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l17 lab=b}
C {devices/lab_pin.sym} 760 10 0 1 {name=l18 lab=vss}
