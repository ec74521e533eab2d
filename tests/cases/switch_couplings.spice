* a short case written for the layout_check tests in the form of a flat Magic netlist, with made-up values
.subckt ls_switch att hold phi_m phi_d vss
X0 att phi_m hold vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 hold phi_d hold vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
Cw0 att hold 9.5e-15
Cw1 hold phi_d 1.6e-15
Cw2 phi_m hold 1.5e-15
Cw3 att phi_m 3.2e-15
Cw4 hold phi_m 0.3f
Cw5 phi_d phi_m 4.0e-15
Cw6 hold vss 6.4e-16
.ends ls_switch
