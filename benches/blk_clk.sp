blk_clk: ls_clkgen and ls_clkdrv driving the sampling switch (ls_switch)
* Three runs of one deck:
*  1. clk at 10 MHz, 50 %, 0.5 ns edges: slew_vns (main gate fall, 1.3 to 0.6 V), slew_d_vns
*     (dummy gate rise through the same window), t_nov_ns, t_nov2_ns, p_clk_uw
*  2. the same clock with 20 ns edges: edges_ok (one phi_m and one phi_d fall and rise a period)
*  3. pd raised while the clock runs: i_pd_na (supply current between clock edges, 720 to 805 ns)
* The corner sets supply and temperature.

.param tedge=0.5n pdon=0
.csparam vh={vdd/2}
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* bench clock through 50 Ohm; 50 % between the 50 % points whatever the edge time
vclk clks 0 pulse(0 {vdd} 10n {tedge} {tedge} {50n-tedge} 100n)
rclk clks clk 50
* the sequencer's nets at their reset levels (seq_en 0, seq_track 0), through 100 Ohm
vsen sens 0 0
rsen sens seq_en 100
vstr strs 0 0
rstr strs seq_track 100
* pd through 100 Ohm with a 0.2 ns edge at 250 ns; low unless pdon = 1
vpd pds 0 pwl(0 0 250n 0 250.2n {pdon*vdd})
rpd pds pd 100

xgen clk seq_track seq_en pd m d vdd 0 ls_clkgen
xdrv m d phi_m phi_d vdd 0 ls_clkdrv

* the drivers' real load: ls_switch itself (main 12 x 10 um fingers on phi_m, dummy 6 x 10 um on
* phi_d), with att and hold at 0.4 V
xsw att hold phi_m phi_d 0 ls_switch
* att and hold held at 0.4 V: a source through resistance, each with 2 pF of kit MIM
* (two 22 x 22 um units, about 1 pF each), standing for the attenuator and the hold capacitor
vin ins 0 0.4
ratt ins att 1k
rhold ins hold 10k
xcatt1 att 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcatt2 att 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xchold1 hold 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xchold2 hold 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

.control
save phi_m phi_d vdd#branch
set fail = 0

* ---- run 1: 0.5 ns clock edges
tran 5p 420n 0 5p
let t13 = -1
let t06 = -1
let u06 = -1
let u13 = -1
let tmf = -1
let tdr = -1
let tdf = -1
let tmr = -1
let ia = 1
* the hold that starts near 260 ns and the track that starts near 310 ns (start-up skipped)
meas tran t13 when v(phi_m)=1.3 fall=1 td=250n
meas tran t06 when v(phi_m)=0.6 fall=1 td=250n
meas tran u06 when v(phi_d)=0.6 rise=1 td=250n
meas tran u13 when v(phi_d)=1.3 rise=1 td=250n
meas tran tmf when v(phi_m)=$&vh fall=1 td=250n
meas tran tdr when v(phi_d)=$&vh rise=1 td=250n
meas tran tdf when v(phi_d)=$&vh fall=1 td=300n
meas tran tmr when v(phi_m)=$&vh rise=1 td=300n
* two whole periods after start-up
meas tran ia avg vdd#branch from=200n to=400n
if t13 > 0 & t06 > t13
  let slew = 0.7 / (t06 - t13) * 1e-9
  echo "slew_vns = $&slew"
else
  echo "error: phi_m fall slew not measured"
  quit 1
  set fail = 1
end
* the dummy's gate rises through the same window: its edge is matched to the main's fall
if u06 > 0 & u13 > u06
  let slewd = 0.7 / (u13 - u06) * 1e-9
  echo "slew_d_vns = $&slewd"
else
  echo "error: phi_d rise slew not measured"
  quit 1
  set fail = 1
end
if tmf > 0 & tdr > tmf
  let nov = (tdr - tmf) * 1e9
  echo "t_nov_ns = $&nov"
else
  echo "error: phi_d does not rise after phi_m falls"
  quit 1
  set fail = 1
end
if tdf > 0 & tmr > tdf
  let nov2 = (tmr - tdf) * 1e9
  echo "t_nov2_ns = $&nov2"
else
  echo "error: phi_m does not rise after phi_d falls"
  quit 1
  set fail = 1
end
if ia < 0
  let p = -ia * vsup * 1e6
  echo "p_clk_uw = $&p"
else
  echo "error: supply current not measured"
  quit 1
  set fail = 1
end

* ---- run 2: 20 ns clock edges; count crossings of vdd/2 from 90 to 590 ns (five periods)
alterparam tedge=20n
reset
tran 20p 600n 0 50p
let tt = time
let sel = (tt ge 90n) and (tt le 590n)
let am = v(phi_m) gt vh
let ad = v(phi_d) gt vh
let n = length(tt)
let inw = sel[1,n-1] * sel[0,n-2]
let dm = (am[1,n-1] - am[0,n-2]) * inw
let dd = (ad[1,n-1] - ad[0,n-2]) * inw
let nmr = floor(mean(dm gt 0.5) * length(dm) + 0.5)
let nmf = floor(mean(dm lt -0.5) * length(dm) + 0.5)
let ndr = floor(mean(dd gt 0.5) * length(dd) + 0.5)
let ndf = floor(mean(dd lt -0.5) * length(dd) + 0.5)
echo "phi_m rises $&nmr and falls $&nmf times, phi_d rises $&ndr and falls $&ndf times in five periods"
if nmr = 5 & nmf = 5 & ndr = 5 & ndf = 5
  echo "edges_ok = 1"
else
  echo "edges_ok = 0"
end

* ---- run 3: pd rises at 250 ns while the clock runs
alterparam tedge=0.5n
alterparam pdon=1
reset
tran 50p 900n 0 0.2n
* read the leakage between edges, once with clk high and once low: an average across the edges
* takes the edge spikes at the 0.2 ns step and reads about 2 nA wrong
let ipdh = 1
let ipdl = 1
meas tran ipdh avg vdd#branch from=720n to=755n
meas tran ipdl avg vdd#branch from=770n to=805n
if ipdh < 1 & ipdl < 1
  let ipdna = -0.5 * (ipdh + ipdl) * 1e9
  echo "i_pd_na = $&ipdna"
else
  echo "error: power-down current not measured"
  quit 1
  set fail = 1
end
if $fail = 1
  quit 1
end
.endc
.end
