sw_ron: main switch on-resistance over the input range

* supply
vdd vdd 0 {vdd}

* inputs at 0.2, 0.4 and 0.6 V through 50 Ohm
vin1 in1 0 0.2
vin2 in2 0 0.4
vin3 in3 0 0.6
rin1 in1 att_1 50
rin2 in2 att_2 50
rin3 in3 att_3 50

* gates through 20 Ohm: phi_m rises to vdd at 1 ns with a 0.12 ns edge, phi_d stays low
vphim phim_src 0 pwl(0 0 1n 0 1.12n {vdd})
vphid phid_src 0 0
rphim phim_src phim 20
rphid phid_src phid 20

* three switches
xsw_1 att_1 hold_1 phim phid 0 ls_switch
xsw_2 att_2 hold_2 phim phid 0 ls_switch
xsw_3 att_3 hold_3 phim phid 0 ls_switch

* hold loads: eight 11.03 um units of kit MIM each (2.0 pF at tt, the hold capacitor's units)
xch_1_1 hold_1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_1_2 hold_1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_1_3 hold_1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_1_4 hold_1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_1_5 hold_1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_1_6 hold_1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_1_7 hold_1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_1_8 hold_1 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_2_1 hold_2 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_2_2 hold_2 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_2_3 hold_2 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_2_4 hold_2 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_2_5 hold_2 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_2_6 hold_2 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_2_7 hold_2 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_2_8 hold_2 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_3_1 hold_3 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_3_2 hold_3 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_3_3 hold_3 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_3_4 hold_3 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_3_5 hold_3 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_3_6 hold_3 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_3_7 hold_3 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
xch_3_8 hold_3 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* test current: 50 uA drawn from each hold node through the closed switch, ramped in over 1 ns
* from 2 ns, so that the operating point (switch open) leaves hold at its input
is1 hold_1 0 pwl(0 0 2n 0 3n 50u)
is2 hold_2 0 pwl(0 0 2n 0 3n 50u)
is3 hold_3 0 pwl(0 0 2n 0 3n 50u)

* the drop across the switch is near 1 mV: tight tolerances
.options reltol=1e-6 abstol=1e-15
.save v(att_1) v(hold_1) v(att_2) v(hold_2) v(att_3) v(hold_3)

.control
tran 0.05n 20n

* read Ron = (att - hold) / 50 uA at 19 ns for each input
let none = 1e30
let rmax = -1e30
let rmin = 1e30
foreach k 1 2 3
  let va = none
  let vh = none
  meas tran va find v(att_$k) at=19n
  meas tran vh find v(hold_$k) at=19n
  if va < 1e20 & vh < 1e20
    let ron = (va - vh) / 50e-6
    echo "ron_ohm = $&ron"
    if ron > rmax
      let rmax = ron
    end
    if ron < rmin
      let rmin = ron
    end
  else
    echo "error: att or hold of switch $k not measured"
    quit 1
  end
end

* spread over the range
let dron = rmax - rmin
echo "dron_ohm = $&dron"
.endc
.end
