blk_ron: on-resistance of the main switch over the input range
* Three copies of ls_switch with the main switch on (phi_m = vdd through 20 Ohm) and the dummy off
* (phi_d = 0 through 20 Ohm). att is fed at 0.2, 0.4 and 0.6 V through 50 Ohm; hold carries its real
* load (ls_holdcap and the buffer, ls_ota) and a 50 uA sink, so the switch passes a small
* current (about 1 mV across it). Ron = (att - hold) / 50 uA, 20 ns into a transient.
* Prints ron_ohm at each level and dron_ohm = max - min over the three (dRon over 0.2 to 0.6 V).

vdd vdd 0 {vdd}

vin1 in1 0 0.2
vin2 in2 0 0.4
vin3 in3 0 0.6
rin1 in1 att_1 50
rin2 in2 att_2 50
rin3 in3 att_3 50

* gate drives: phi_m at vdd, phi_d at 0, each through 20 Ohm
rpm phim_s vdd 20
rpd phid_s 0 20

xsw_1 att_1 hold_1 phim_s phid_s 0 ls_switch
xsw_2 att_2 hold_2 phim_s phid_s 0 ls_switch
xsw_3 att_3 hold_3 phim_s phid_s 0 ls_switch
xch_1 hold_1 0 ls_holdcap
xch_2 hold_2 0 ls_holdcap
xch_3 hold_3 0 ls_holdcap
* the hold node's real load: the buffer (ls_ota in unity gain, out on the ADC's 2 pF of kit MIM),
* biased by one ls_bias with pd low through 100 Ohm
xbias pd pbias vdd 0 ls_bias
rpdn pd 0 100
xota_1 hold_1 fb_1 fb_1 out_1 pbias pd vdd 0 ls_ota
xota_2 hold_2 fb_2 fb_2 out_2 pbias pd vdd 0 ls_ota
xota_3 hold_3 fb_3 fb_3 out_3 pbias pd vdd 0 ls_ota
xcadc_11 out_1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_12 out_1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_21 out_2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_22 out_2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_31 out_3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_32 out_3 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
* the test current
is1 hold_1 0 50u
is2 hold_2 0 50u
is3 hold_3 0 50u

.options reltol=1e-6 abstol=1e-15
.save v(att_1) v(hold_1) v(att_2) v(hold_2) v(att_3) v(hold_3)

.control
tran 0.1n 20n
let bad = 1e30
let rmax = -1e30
let rmin = 1e30
let nok = 0
foreach k 1 2 3
  let va = bad
  let vh = bad
  meas tran va find v(att_$k) at=19n
  meas tran vh find v(hold_$k) at=19n
  if va < 1e20 & vh < 1e20
    let ron = (va - vh) / 50e-6
    echo "ron_ohm = $&ron"
    let nok = nok + 1
    if ron > rmax
      let rmax = ron
    end
    if ron < rmin
      let rmin = ron
    end
  else
    echo "error: a measurement failed (va < 1e20 & vh < 1e20)"
    quit 1
  end
end
if nok = 3
  let dron = rmax - rmin
  echo "dron_ohm = $&dron"
end
.endc
.end
