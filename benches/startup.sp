letsample startup: ls_bias leaves its zero-current state, from pd release and from a 100 ns supply ramp
* Two copies of ls_bias with their load (ls_ota on pbias, a follower into the ADC's 2 pF, inp
* at 0.4 V through 50 Ohm), every node from 0 V (uic):
*  (a) vdd up from the start, pd high until 500 ns, then released (100 Ohm, 0.2 ns edge);
*  (b) pd low, the supply ramps 0 -> vdd in 100 ns from 10 ns.
* The reference current is read by a monitor: a copy of ls_bias's PMOS diode (kit pfet_01v8,
* W = 10 (4 x 2.5), L = 0.5, gate on pbias) into a 0-V ammeter held at 0.6 V.
* t_start_ns: from pd release (a), from the ramp's start (b), until the monitor current
* enters and stays within 5 % of its final value (mean over the last 200 ns): the last sample
* out of that band, less the start. A reference
* that does not start (final current under 1 uA) prints 1e6 ns.

vdd vdd 0 {vdd}
vpda pdai 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
rpda pdai pda 100
xbiasa pda pbiasa vdd 0 ls_bias
xotaa inpa fba fba outa pbiasa pda vdd 0 ls_ota
xcadca1 outa 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadca2 outa 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vina inai 0 0.4
rina inai inpa 50
* reference-current monitor (a)
xmona mda pbiasa vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vmona mda 0 0.6

vddr vddr 0 pwl(0 0 10n 0 110n {vdd})
vpdb pdbi 0 0
rpdb pdbi pdb 100
xbiasb pdb pbiasb vddr 0 ls_bias
xotab inpb fbb fbb outb pbiasb pdb vddr 0 ls_ota
xcadcb1 outb 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadcb2 outb 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vinb inbi 0 0.4
rinb inbi inpb 50
* reference-current monitor (b)
xmonb mdb pbiasb vddr vddr sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vmonb mdb 0 0.6

.control
save vmona#branch vmonb#branch pbiasa pbiasb outa outb
tran 0.2n 2.5u uic
let ia = vmona#branch
let ib = vmonb#branch
foreach cs 1 2
  if $cs = 1
    let ic = ia
    let t0 = 500.1e-9
  else
    let ic = ib
    let t0 = 10e-9
  end
  let ifin = 0
  meas tran ifin avg ic from=2.3u to=2.5u
  let ts = -1
  if ifin < 1e-6
    let ts = 1e6
  else
    let outband = abs(ic-ifin) gt 0.05*ifin
    let tlast = vecmax(time*outband)
    let ts = (tlast-t0)*1e9
  end
  if ts > 0
    let iua = ifin*1e6
    echo "case $cs (1: pd release, 2: 100 ns ramp): final reference current $&iua uA"
    echo "t_start_ns = $&ts"
  else
    echo "error: case $cs: the reference settled before its own start"
    quit 1
  end
end
.endc
.end
