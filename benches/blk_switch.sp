blk_switch: attenuator, sampling switch with dummy and hold capacitor: residue, side mismatch, tau, rail current
* Three copies of the chain rail -> ls_atten -> ls_switch -> ls_holdcap run side by side from the same
* sources, each through its own source impedance:
*   a: as designed;
*   p: one more 0.2 pF kit MIM on att (the att side about 10 % larger than the hold side);
*   m: one more 0.2 pF kit MIM on hold (the hold side about 10 % larger than the att side).
* 10 MS/s: period k starts at Tk = k * 100 ns; phi_d falls at Tk, phi_m rises at Tk + 1 ns (track
* about 48 ns), phi_m falls at Tk + 49 ns in 0.12 ns (15 V/ns at 1.8 V), phi_d rises 0.5 ns later with
* the same edge. The rail changes at track start with a 1 ns edge: 0.8 V (settling), 0.4, 0.8, 1.2 V.
* residue: hold 20 ns after phi_d rose, less att 1 ns before phi_m fell, in periods 1, 2, 3 (switch
* input 0.2, 0.4, 0.6 V). tau: hold's settling after the rail steps at the starts of periods 1 and 3
* (time from 10 % to 1 % of the step, over ln 10). i_rail: mean current from the rail at 1.2 V.
* att_err: att at the end of track less half the rail at the cell's pin (divider ratio and settling).

vdd vdd 0 {vdd}

* the rail through 50 Ohm with 1 ns edges
vrail railsrc 0 pwl(0 0.8 101n 0.8 102n 0.4 201n 0.4 202n 0.8 301n 0.8 302n 1.2)
vira railsrc rail_a 0
rra rail_a railr_a 50
rrp railsrc railr_p 50
rrm railsrc railr_m 50

* the clock drivers' stand-ins: two PWL sources through 20 Ohm, 0.12 ns edges
vphim phimsrc 0 pwl(0 0
+ 1n 0 1.12n {vdd} 49n {vdd} 49.12n 0
+ 101n 0 101.12n {vdd} 149n {vdd} 149.12n 0
+ 201n 0 201.12n {vdd} 249n {vdd} 249.12n 0
+ 301n 0 301.12n {vdd} 349n {vdd} 349.12n 0)
vphid phidsrc 0 pwl(0 {vdd} 0.12n 0
+ 49.5n 0 49.62n {vdd} 100n {vdd} 100.12n 0
+ 149.5n 0 149.62n {vdd} 200n {vdd} 200.12n 0
+ 249.5n 0 249.62n {vdd} 300n {vdd} 300.12n 0
+ 349.5n 0 349.62n {vdd} 400n {vdd})
rpm_a phimsrc phim_a 20
rpd_a phidsrc phid_a 20
rpm_p phimsrc phim_p 20
rpd_p phidsrc phid_p 20
rpm_m phimsrc phim_m 20
rpd_m phidsrc phid_m 20

* chain a: as designed
xatt_a railr_a att_a 0 ls_atten
xsw_a att_a hold_a phim_a phid_a 0 ls_switch
xch_a hold_a 0 ls_holdcap
* stand-in for the buffer's input (its pair's gate as seen in unity gain): a 0.1 pF kit MIM
xcin_a hold_a 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1

* chain p: 0.2 pF more on att
xatt_p railr_p att_p 0 ls_atten
xsw_p att_p hold_p phim_p phid_p 0 ls_switch
xch_p hold_p 0 ls_holdcap
xcin_p hold_p 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcx_p att_p 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

* chain m: 0.2 pF more on hold
xatt_m railr_m att_m 0 ls_atten
xsw_m att_m hold_m phim_m phid_m 0 ls_switch
xch_m hold_m 0 ls_holdcap
xcin_m hold_m 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcx_m hold_m 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

.options reltol=1e-5 abstol=1e-15 chgtol=1e-18
.save v(railr_a) v(att_a) v(hold_a) v(att_p) v(hold_p) v(att_m) v(hold_m) i(vira)

.control
set wr_singlescale
tran 10p 400n
let bad = 1e30
* residue, per level: hold at Tk + 69.5 ns less att at Tk + 48 ns
foreach k 1 2 3
  let ta = $k * 100e-9 + 48e-9
  let th = $k * 100e-9 + 69.5e-9
  let va = bad
  let vh = bad
  meas tran va find v(att_a) at=$&ta
  meas tran vh find v(hold_a) at=$&th
  if va < 1e20 & vh < 1e20
    let r = (vh - va) * 1000
    echo "residue_mv = $&r"
  end
  let vr = bad
  meas tran vr find v(railr_a) at=$&ta
  if va < 1e20 & vr < 1e20
    let e = (va - vr / 2) * 1000
    echo "att_err_mv = $&e"
  end
  let va = bad
  let vh = bad
  meas tran va find v(att_p) at=$&ta
  meas tran vh find v(hold_p) at=$&th
  if va < 1e20 & vh < 1e20
    let r = (vh - va) * 1000
    echo "residue_cplus_mv = $&r"
  end
  let va = bad
  let vh = bad
  meas tran va find v(att_m) at=$&ta
  meas tran vh find v(hold_m) at=$&th
  if va < 1e20 & vh < 1e20
    let r = (vh - va) * 1000
    echo "residue_cminus_mv = $&r"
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
end
if t10 < 1e20 & t01 < 1e20
  let tau = (t01 - t10) / ln(10) * 1e9
  echo "tau_ns = $&tau"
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
end
if t10 < 1e20 & t01 < 1e20
  let tau = (t01 - t10) / ln(10) * 1e9
  echo "tau_ns = $&tau"
end
* rail current at 1.2 V, while the switch is open (attenuator alone)
let ir = bad
meas tran ir avg i(vira) from=360n to=398n
if ir < 1e20
  let iua = ir * 1e6
  echo "i_rail_ua = $&iua"
end
.endc
.end
