letsample startup_slow: ls_bias still starts on slow supply ramps (1 us and 10 us)
* Three copies of ls_bias with their load (ls_ota on pbias, a follower into the ADC's 2 pF,
* inp at 0.4 V through 50 Ohm), every node from 0 V (uic), pd low (0 V through 100 Ohm):
*  (r) reference: vdd up from the start, so its bias settles early;
*  (a) the supply ramps 0 -> vdd in 1 us from 0.5 us (ends at 1.5 us);
*  (b) the supply ramps 0 -> vdd in 10 us from 0.5 us (ends at 10.5 us).
* Each reference current is read by a monitor, a copy of ls_bias's PMOS diode (kit pfet_01v8,
* W = 10 (4 x 2.5), L = 0.5, gate on pbias) into a 0-V ammeter held at 0.6 V.
* i_ratio: the current 2 us after the ramp ends (mean over 100 ns) over the reference copy's
* over the same window: about 1 when the bias has started, about 0 when it is stuck.
* Figures: i_ratio twice (1 us ramp, then 10 us ramp).

vdd vdd 0 {vdd}
vpd pdi 0 0
rpd pdi pd 100

xbiasr pd pbiasr vdd 0 ls_bias
xotar inpr fbr fbr outr pbiasr pd vdd 0 ls_ota
xcadcr1 outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadcr2 outr 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vinr inri 0 0.4
rinr inri inpr 50
xmonr mdr pbiasr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vmonr mdr 0 0.6

vdda vdda 0 pwl(0 0 0.5u 0 1.5u {vdd})
xbiasa pd pbiasa vdda 0 ls_bias
xotaa inpa fba fba outa pbiasa pd vdda 0 ls_ota
xcadca1 outa 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadca2 outa 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vina inai 0 0.4
rina inai inpa 50
xmona mda pbiasa vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vmona mda 0 0.6

vddb vddb 0 pwl(0 0 0.5u 0 10.5u {vdd})
xbiasb pd pbiasb vddb 0 ls_bias
xotab inpb fbb fbb outb pbiasb pd vddb 0 ls_ota
xcadcb1 outb 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadcb2 outb 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vinb inbi 0 0.4
rinb inbi inpb 50
xmonb mdb pbiasb vddb vddb sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vmonb mdb 0 0.6

.control
save vmonr#branch vmona#branch vmonb#branch
tran 1n 12.5u uic
let ir = vmonr#branch
let ia = vmona#branch
let ib = vmonb#branch
let ira = 0
let iaa = 0
let irb = 0
let ibb = 0
meas tran ira avg ir from=3.4u to=3.5u
meas tran iaa avg ia from=3.4u to=3.5u
meas tran irb avg ir from=12.4u to=12.5u
meas tran ibb avg ib from=12.4u to=12.5u
if ira > 1e-6
  let ratio_a = iaa/ira
  echo "1 us ramp: reference copy $&ira A"
  echo "i_ratio = $&ratio_a"
end
if irb > 1e-6
  let ratio_b = ibb/irb
  echo "10 us ramp: reference copy $&irb A"
  echo "i_ratio = $&ratio_b"
end
.endc
.end
