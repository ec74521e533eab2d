model_noise: noise, hold capacitance and on-resistance, for the model's estimates (.noise, .op)
* ngspice has no periodic noise analysis, so the sampled noise is estimated from .noise:
*   track: the chain in track (clk held high, so ls_clkdrv holds the switch on), rail at 0.8 V through
*          50 Ohm; the noise on hold, integrated from 10 kHz to 100 GHz, is what the switch freezes
*          at each opening (ktc_uv)
*   buffer: a second ls_ota in unity gain on its loads, inp held by a noiseless source; its output
*          noise over the same band (buf_uv), added to each sample as the ADC reads it
*   hold capacitance: a third copy of ls_switch, ls_holdcap and ls_ota in hold (clk held low, att
*          held at 0.4 V), the hold node fed 1 A of AC at 1 MHz: chold_pf from its impedance
*   on-resistance: a fourth ls_switch on the track copy's gate drives, att held at 0.2 to 0.6 V and
*          hold 10 mV below it (ron_ohm at each level, operating points)
*   atten: ls_atten alone, rail held by a noiseless source: the noise density on att from 10 to
*          100 kHz (att_nv), which must be that of its resistors (the check that the kit's poly resistors
*          make noise here)
* The lower end, 10 kHz, is the bin width of a 1,024-sample record at 10 MS/s. KLU gives wrong
* .noise results, so the sparse solver is selected.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options sparse

vdd vdd 0 {vdd}
rpd pd 0 100
xbias pd pbias vdd 0 ls_bias

* track
vrail rail_s 0 dc 0.8 ac 1
rrail rail_s rail 50
vclk clk_s 0 dc {vdd}
rclk clk_s clk 50
rseq z 0 100
xcg clk z z pd m d vdd 0 ls_clkgen
xcd m d phi_m phi_d vdd 0 ls_clkdrv
xatt rail att pd vdd 0 ls_atten
xsw att hold phi_m phi_d 0 ls_switch
xch hold 0 ls_holdcap
xota hold fb fb out pbias pd vdd 0 ls_ota
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* buffer
vin in_b 0 dc 0.4 ac 1
xotab in_b fbb fbb outb pbias pd vdd 0 ls_ota
xcadcb1 outb 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadcb2 outb 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
rtgen tgen 0 100
xtg fbb tline tgen vdd 0 ls_testgate
ctester tline 0 50p

* hold capacitance, the hold node biased through a noiseless 1 GOhm
vclkh clkh_s 0 dc 0
rclkh clkh_s clkh 50
xcgh clkh z z pd mh dh vdd 0 ls_clkgen
xcdh mh dh phim_h phid_h vdd 0 ls_clkdrv
vatth att_h 0 dc 0.4
xswh att_h hold_h phim_h phid_h 0 ls_switch
xchh hold_h 0 ls_holdcap
xotah hold_h fbh fbh outh pbias pd vdd 0 ls_ota
xcadch1 outh 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadch2 outh 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
vholdh hb_s 0 dc 0.4
rholdh hb_s hold_h 1g noisy=0
iholdh 0 hold_h dc 0 ac 1

* on-resistance, between two stiff levels
vattr att_r 0 dc 0.4
vholdr holdr_s 0 dc 0.39
vmeterr holdr_s hold_r 0
xswr att_r hold_r phi_m phi_d 0 ls_switch

* attenuator alone
vraila raila 0 dc 0.8 ac 1
xatta raila atta pd vdd 0 ls_atten

.control
foreach level 0.2 0.3 0.4 0.5 0.6
  alter vattr dc = $level
  let lowh = $level - 0.01
  alter vholdr dc = $&lowh
  op
  let iron = -i(vmeterr)
  if abs(iron) < 1e-6
    echo "error: no current through the switch at $level V"
    quit 1
  end
  let ron = (v(att_r) - v(hold_r)) / iron
  echo "vsw_v = $level"
  echo "ron_ohm = $&ron"
end
alter vattr dc = 0.4
alter vholdr dc = 0.39
ac lin 1 1meg 1meg
let chold = 1e12 / (2 * pi * 1e6 * abs(v(hold_h)))
echo "chold_pf = $&chold"
noise v(hold) vrail dec 20 10k 100g
let ktc = onoise_total * 1e6
echo "ktc_uv = $&ktc"
noise v(outb) vin dec 20 10k 100g
let nbuf = onoise_total * 1e6
echo "buf_uv = $&nbuf"
noise v(atta) vraila lin 2 10k 100k
let natt = onoise_total / sqrt(90e3) * 1e9
echo "att_nv = $&natt"
.endc
.end
