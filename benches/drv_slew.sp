drv_slew: ls_clkdrv alone, main gate fall rate into the switch's gates

vdd vdd 0 {vdd}

* m and d through 50 Ohm with 0.5 ns edges: m falls at 10 ns (hold), d rises 1 ns later,
* then d falls at 30 ns and m rises 1 ns after it (track)
vm ms 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 31n 0 31.5n {vdd})
rm ms m 50
vd ds 0 pwl(0 0 11n 0 11.5n {vdd} 30n {vdd} 30.5n 0)
rd ds d 50

xdrv m d phi_m phi_d vdd 0 ls_clkdrv

* the switch's gates: 12 main fingers on phi_m and 6 dummy fingers on phi_d, 10/0.15 um each
xmm1 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm2 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm3 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm4 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm5 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm6 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm7 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm8 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm9 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm10 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm11 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm12 att phi_m hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd1 hold phi_d hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd2 hold phi_d hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd3 hold phi_d hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd4 hold phi_d hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd5 hold phi_d hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd6 hold phi_d hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* att and hold at 0.4 V, each through resistance onto 2 pF of kit MIM (two 22 x 22 um units)
vin ins 0 0.4
ratt ins att 1k
rhold ins hold 10k
xcatt1 att 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcatt2 att 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xchold1 hold 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xchold2 hold 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

.control
save phi_m phi_d
set fail = 0

* run with 5 ps steps, so that a 25 ps edge is read within a percent
tran 5p 40n 0 5p

* read the hold edge: phi_m falls and phi_d rises through 1.3 and 0.6 V
let t13 = -1
let t06 = -1
let u06 = -1
let u13 = -1
meas tran t13 when v(phi_m)=1.3 fall=1 td=10n
meas tran t06 when v(phi_m)=0.6 fall=1 td=10n
meas tran u06 when v(phi_d)=0.6 rise=1 td=10n
meas tran u13 when v(phi_d)=1.3 rise=1 td=10n

* print the rates
if t13 > 10n & t06 > t13
  let slew = 0.7 / (t06 - t13) * 1e-9
  echo "slew_vns = $&slew"
else
  echo "error: phi_m fall not measured"
  set fail = 1
end
if u06 > 10n & u13 > u06
  let slewd = 0.7 / (u13 - u06) * 1e-9
  echo "slew_d_vns = $&slewd"
else
  echo "error: phi_d rise not measured"
  set fail = 1
end
if $fail = 1
  quit 1
end
.endc
.end
