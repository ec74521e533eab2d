v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_holdcap: the 2 pF hold capacitor CH, 8 equal cap_mim_m3_1 units in parallel.
Top plate (c0) on hold; bottom plate (c1, which carries the substrate parasitic) on vss.
Kit model: C = Ca (W + dW)(L + dW): Ca = 2.00 fF/um2 and dW = 0.15 um at nominal cap
(1.78 fF/um2 and 0.055 um at cap low, 2.23 fF/um2 and 0.245 um at cap high); it has no
perimeter term. One 11.03 x 11.03 um unit is 250 fF: 2.00 pF in all (1.75 pF at cap low,
2.27 pF at cap high). kT/C at 27 C: 45 uV rms. Square units of one size, each its own
instance (no m=). The layout rings them with 16 dummy units, both plates on vss,
which LVS drops.
Typed out by gen_leaf_cells.py beside it: edit the sizes there.} 0 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=hold}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -100 0 0 {name=CU1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -130 0 1 {name=lCU1t lab=hold}
C {devices/lab_pin.sym} 240 -70 0 1 {name=lCU1b lab=vss}
T {CU1: 11.03 x 11.03 um,
250 fF, 1/8 of CH} 200 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -100 0 0 {name=CU2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -130 0 1 {name=lCU2t lab=hold}
C {devices/lab_pin.sym} 380 -70 0 1 {name=lCU2b lab=vss}
T {CU2: 11.03 x 11.03 um,
250 fF, 1/8 of CH} 340 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -100 0 0 {name=CU3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=lCU3t lab=hold}
C {devices/lab_pin.sym} 520 -70 0 1 {name=lCU3b lab=vss}
T {CU3: 11.03 x 11.03 um,
250 fF, 1/8 of CH} 480 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -100 0 0 {name=CU4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -130 0 1 {name=lCU4t lab=hold}
C {devices/lab_pin.sym} 660 -70 0 1 {name=lCU4b lab=vss}
T {CU4: 11.03 x 11.03 um,
250 fF, 1/8 of CH} 620 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CU5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=lCU5t lab=hold}
C {devices/lab_pin.sym} 800 -70 0 1 {name=lCU5b lab=vss}
T {CU5: 11.03 x 11.03 um,
250 fF, 1/8 of CH} 760 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -100 0 0 {name=CU6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -130 0 1 {name=lCU6t lab=hold}
C {devices/lab_pin.sym} 940 -70 0 1 {name=lCU6b lab=vss}
T {CU6: 11.03 x 11.03 um,
250 fF, 1/8 of CH} 900 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -100 0 0 {name=CU7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -130 0 1 {name=lCU7t lab=hold}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=lCU7b lab=vss}
T {CU7: 11.03 x 11.03 um,
250 fF, 1/8 of CH} 1040 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -100 0 0 {name=CU8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=lCU8t lab=hold}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=lCU8b lab=vss}
T {CU8: 11.03 x 11.03 um,
250 fF, 1/8 of CH} 1180 -50 0 0 0.15 0.15 {}
