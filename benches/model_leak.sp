model_leak: the hold node's leakage with the switch open, for the model's droop
* Two copies of rail -> ls_atten -> ls_switch -> ls_holdcap with the buffer on hold, each with its
* own ls_clkgen and ls_clkdrv from one bench clock, which rises at 0, falls at 50 ns and stays low.
* Each rail moves 6 ns into the hold:
*   lo: hold 0.2 V, att then 0.6 V
*   hi: hold 0.6 V, att then 0.2 V
* The hold capacitors are reached through a 0 V source, whose current is all that leaks into the hold
* node (switch channel, junctions, GIDL and the buffer's input), averaged from 100 to 350 ns.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options abstol=1e-14

vdd vdd 0 {vdd}
xbias pd pbias vdd 0 ls_bias
rpd pd 0 100
vclk clk_s 0 pwl(0 0 0.5n {vdd} 50n {vdd} 50.5n 0)
rz z 0 100

vrlo rlo_s 0 pwl(0 0.4 56n 0.4 57n 1.2)
vrhi rhi_s 0 pwl(0 1.2 56n 1.2 57n 0.4)

.subckt leakcopy rail_s hold att clk_s pbias pd vdd
rrail rail_s rail 50
rclk clk_s clk 50
rz z 0 100
xcg clk z z pd m d vdd 0 ls_clkgen
xcd m d phi_m phi_d vdd 0 ls_clkdrv
xatt rail att pd vdd 0 ls_atten
xsw att hold phi_m phi_d 0 ls_switch
xota hold fb fb out pbias pd vdd 0 ls_ota
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
.ends leakcopy

xlo rlo_s hold_lo att_lo clk_s pbias pd vdd leakcopy
vmeter_lo hold_lo holdc_lo 0
xch_lo holdc_lo 0 ls_holdcap
xhi rhi_s hold_hi att_hi clk_s pbias pd vdd leakcopy
vmeter_hi hold_hi holdc_hi 0
xch_hi holdc_hi 0 ls_holdcap

.save v(hold_lo) v(hold_hi) v(att_lo) v(att_hi) i(vmeter_lo) i(vmeter_hi)
.control
tran 0.1n 350n
let bad = 1e30
foreach c lo hi
  let il = bad
  let va = bad
  let vh = bad
  meas tran il avg i(vmeter_{$c}) from=100n to=350n
  meas tran va avg v(att_{$c}) from=100n to=350n
  meas tran vh avg v(hold_$c) from=100n to=350n
  if il < 1e20 & va < 1e20 & vh < 1e20
    let ipa = il * 1e12
    echo "att_v = $&va"
    echo "hold_v = $&vh"
    echo "leak_pa = $&ipa"
  else
    echo "error: a measurement failed (il < 1e20 & va < 1e20 & vh < 1e20)"
    quit 1
  end
end
.endc
.end
