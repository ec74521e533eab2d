blk_switch: attenuator, sampling switch with dummy and hold capacitor: residue, side mismatch, tau, rail current
* Three copies of the chain rail -> ls_atten -> ls_switch -> ls_holdcap -> ls_ota (the buffer, whose
* input is the hold node's real load) run side by side from the same sources, each through its own
* source impedance:
*   a: as designed;
*   p: one more 0.2 pF kit MIM on att (the att side about 10 % larger than the hold side);
*   m: one more 0.2 pF kit MIM on hold (the hold side about 10 % larger than the att side).
* 10 MS/s: period k starts at Tk = k * 100 ns with the clock's rise; each copy's own ls_clkgen and
* ls_clkdrv make phi_m and phi_d, so the edges are the real ones at each corner. The rail changes at
* track start with a 1 ns edge: 0.8 V (settling), 0.4, 0.8, 1.2 V. residue: hold 20 ns after phi_m
* falls through vdd/2, less att 1 ns before it, in periods 1, 2, 3 (switch input 0.2, 0.4, 0.6 V). tau: hold's settling after the rail steps at the starts of periods 1 and 3
* (time from 10 % to 1 % of the step, over ln 10). i_rail: mean current from the rail at 1.2 V.
* att_err: att at the end of track less half the rail at the cell's pin (divider ratio and settling).

vdd vdd 0 {vdd}
* the buffers' bias, one ls_bias for the three copies; pd held low through 100 Ohm
xbias pd pbias vdd 0 ls_bias
rpd pd 0 100

* the rail through 50 Ohm with 1 ns edges
vrail railsrc 0 pwl(0 0.8 101n 0.8 102n 0.4 201n 0.4 202n 0.8 301n 0.8 302n 1.2)
vira railsrc rail_a 0
rra rail_a railr_a 50
rrp railsrc railr_p 50
rrm railsrc railr_m 50

* the switch's real drivers: the bench clock (10 MHz, high = track, 0.5 ns edges) through 50 Ohm into
* ls_clkgen and ls_clkdrv, one pair for each copy, the sequencer's nets and pd at 0 through 100 Ohm
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rz z 0 100
rclk_a clks clk_a 50
xcg_a clk_a z z z m_a d_a vdd 0 ls_clkgen
xcd_a m_a d_a phim_a phid_a vdd 0 ls_clkdrv
rclk_p clks clk_p 50
xcg_p clk_p z z z m_p d_p vdd 0 ls_clkgen
xcd_p m_p d_p phim_p phid_p vdd 0 ls_clkdrv
rclk_m clks clk_m 50
xcg_m clk_m z z z m_m d_m vdd 0 ls_clkgen
xcd_m m_m d_m phim_m phid_m vdd 0 ls_clkdrv

* chain a: as designed
xatt_a railr_a att_a pd vdd 0 ls_atten
xsw_a att_a hold_a phim_a phid_a 0 ls_switch
xch_a hold_a 0 ls_holdcap
* the hold node's real load: the buffer (ls_ota in unity gain, out on the ADC's 2 pF of kit MIM)
xota_a hold_a fb_a fb_a out_a pbias pd vdd 0 ls_ota
xcadc_a1 out_a 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_a2 out_a 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* chain p: 0.2 pF more on att
xatt_p railr_p att_p pd vdd 0 ls_atten
xsw_p att_p hold_p phim_p phid_p 0 ls_switch
xch_p hold_p 0 ls_holdcap
xota_p hold_p fb_p fb_p out_p pbias pd vdd 0 ls_ota
xcadc_p1 out_p 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_p2 out_p 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcx_p att_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

* chain m: 0.2 pF more on hold
xatt_m railr_m att_m pd vdd 0 ls_atten
xsw_m att_m hold_m phim_m phid_m 0 ls_switch
xch_m hold_m 0 ls_holdcap
xota_m hold_m fb_m fb_m out_m pbias pd vdd 0 ls_ota
xcadc_m1 out_m 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_m2 out_m 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcx_m hold_m 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

.options reltol=1e-5 abstol=1e-15 chgtol=1e-18
.csparam vdd_half={vdd/2}
.save v(railr_a) v(att_a) v(hold_a) v(att_p) v(hold_p) v(att_m) v(hold_m) v(phim_a) v(phim_p) v(phim_m) i(vira)

.control
set wr_singlescale
tran 10p 400n
let bad = 1e30
* residue, per level: hold 20 ns after phi_m falls through vdd/2, less att 1 ns before it; the
* falls of periods 1, 2, 3 are the 2nd, 3rd and 4th
let vhalf = $&vdd_half
let ci = 0
foreach c a p m
  let ci = ci + 1
  foreach k 2 3 4
    let tf = bad
    meas tran tf when v(phim_$c)=$&vhalf fall=$k
    let va = bad
    let vh = bad
    if tf < 1e20
      let ta = tf - 1e-9
      let th = tf + 20e-9
      meas tran va find v(att_$c) at=$&ta
      meas tran vh find v(hold_$c) at=$&th
    else
      echo "error: a measurement failed (tf < 1e20)"
      quit 1
    end
    if va < 1e20 & vh < 1e20
      let r = (vh - va) * 1000
      if ci = 1
        echo "residue_mv = $&r"
      end
      if ci = 2
        echo "residue_cplus_mv = $&r"
      end
      if ci = 3
        echo "residue_cminus_mv = $&r"
      end
    else
      echo "error: a measurement failed (va < 1e20 & vh < 1e20)"
      quit 1
    end
    if ci = 1 & va < 1e20
      let vr = bad
      meas tran vr find v(railr_a) at=$&ta
      if vr < 1e20
        let e = (va - vr / 2) * 1000
        echo "att_err_mv = $&e"
      else
        echo "error: a measurement failed (vr < 1e20)"
        quit 1
      end
    end
  end
end
* tau from the step down at 101 ns (0.8 -> 0.4 V) and the step up at 301 ns (0.8 -> 1.2 V)
let v0 = bad
let v1 = bad
meas tran v0 find v(hold_a) at=100n
meas tran v1 find v(att_a) at=148n
let t10 = bad
let t01 = bad
if v0 < 1e20 & v1 < 1e20
  let l10 = v1 + 0.1 * (v0 - v1)
  let l01 = v1 + 0.01 * (v0 - v1)
  meas tran t10 when v(hold_a)=$&l10 fall=1 td=101n
  meas tran t01 when v(hold_a)=$&l01 fall=1 td=101n
else
  echo "error: a measurement failed (v0 < 1e20 & v1 < 1e20)"
  quit 1
end
if t10 < 1e20 & t01 < 1e20
  let tau = (t01 - t10) / ln(10) * 1e9
  echo "tau_ns = $&tau"
else
  echo "error: a measurement failed (t10 < 1e20 & t01 < 1e20)"
  quit 1
end
let v0 = bad
let v1 = bad
meas tran v0 find v(hold_a) at=300n
meas tran v1 find v(att_a) at=348n
let t10 = bad
let t01 = bad
if v0 < 1e20 & v1 < 1e20
  let l10 = v1 + 0.1 * (v0 - v1)
  let l01 = v1 + 0.01 * (v0 - v1)
  meas tran t10 when v(hold_a)=$&l10 rise=1 td=301n
  meas tran t01 when v(hold_a)=$&l01 rise=1 td=301n
else
  echo "error: a measurement failed (v0 < 1e20 & v1 < 1e20)"
  quit 1
end
if t10 < 1e20 & t01 < 1e20
  let tau = (t01 - t10) / ln(10) * 1e9
  echo "tau_ns = $&tau"
else
  echo "error: a measurement failed (t10 < 1e20 & t01 < 1e20)"
  quit 1
end
* rail current at 1.2 V, while the switch is open (attenuator alone)
let ir = bad
meas tran ir avg i(vira) from=360n to=398n
if ir < 1e20
  let iua = ir * 1e6
  echo "i_rail_ua = $&iua"
else
  echo "error: a measurement failed (ir < 1e20)"
  quit 1
end
.endc
.end
