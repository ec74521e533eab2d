letsample blk_ota: ls_ota as a unity-gain follower, follower error, open-loop gain, slew rate, power
* ls_ota with its real load (the ADC's 2 pF as kit MIM on out, ls_testgate off on fb into the
* tester's 50 pF), biased by ls_bias. inp is driven through 50 Ohm with 1 ns edges: 0.2 V until 1 us,
* 0.6 V until 2 us, then 0.2 V again; each level is held 1 us, the error is read over its
* last 0.2 us. The loop fb -> inn runs through vbrk (0 V): in .ac it injects in series, and
* at 1 Hz, where inn draws no current, -v(fb)/v(inn) is the open-loop gain.
* Figures: ferr_mv (0.2 V, then 0.6 V), a0_db (out at 0.2 V, then 0.6 V),
* sr_vus (rising, then falling: fb's mean slope from 20 to 80 % of the 0.4 V step; sr_out_vus the same
* at out, after RISO), p_ota_mw (ls_ota alone),
* pair_margin_mv (Vds - Vdsat of M1, then M2, with 0.2 V in).

.option reltol=1e-5
vdd vdd 0 {vdd}
* ammeter: the buffer's own supply current
vmeas vdd vdd_ota 0
vpd pdi 0 0
rpd pdi pd 100
xbias pd pbias vdd 0 ls_bias
xdut inp inn fb out pbias pd vdd_ota 0 ls_ota
vbrk inn fb dc 0 ac 1
* ADC input: 2 pF of kit MIM (two 1 pF units stand for it)
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
* test gate off (en through 100 Ohm), the tester's 50 pF on the test line
ven eni 0 0
ren eni en 100
xtg fb tline en vdd 0 ls_testgate
ctester tline 0 50p
vin ini 0 dc 0.2 pwl(0 0.2 1u 0.2 1.001u 0.6 2u 0.6 2.001u 0.2 3u 0.2)
rin ini inp 50

.control
save out fb inp inn vmeas#branch vdd
let a0_lo = -1e30
let a0_hi = -1e30
op
ac dec 5 1 10
let a0_lo = db(-v(fb)[0]/v(inn)[0])
* read the pair's margin at 0.2 V in
let pm1 = 1000*(abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let pm2 = 1000*(abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "pair_margin_mv = $&pm1"
echo "pair_margin_mv = $&pm2"
alter vin dc = 0.6
op
ac dec 5 1 10
let a0_hi = db(-v(fb)[0]/v(inn)[0])
alter vin dc = 0.2
tran 0.2n 3u
let ferr = (v(out)-v(inp))*1000
let ferr_lo = -1e30
let ferr_hi = -1e30
let t20r = 1e30
let t80r = 1e30
let t20f = 1e30
let t80f = 1e30
let o20r = 1e30
let o80r = 1e30
let o20f = 1e30
let o80f = 1e30
let iota = -1e30
meas tran ferr_lo avg ferr from=0.8u to=1u
meas tran ferr_hi avg ferr from=1.8u to=2u
* time the middle of each step: the steepest slope would read the input edge's feedthrough
meas tran t20r when v(fb)=0.28 rise=1 td=1u
meas tran t80r when v(fb)=0.52 rise=1 td=1u
meas tran t20f when v(fb)=0.52 fall=1 td=2u
meas tran t80f when v(fb)=0.28 fall=1 td=2u
meas tran o20r when v(out)=0.28 rise=1 td=1u
meas tran o80r when v(out)=0.52 rise=1 td=1u
meas tran o20f when v(out)=0.52 fall=1 td=2u
meas tran o80f when v(out)=0.28 fall=1 td=2u
meas tran iota avg i(vmeas) from=0.5u to=2u
meas tran vddv avg v(vdd) from=0.5u to=2u
if ferr_lo > -1e29
  echo "ferr_mv = $&ferr_lo"
else
  echo "error: a measurement failed (ferr_lo > -1e29)"
  quit 1
end
if ferr_hi > -1e29
  echo "ferr_mv = $&ferr_hi"
else
  echo "error: a measurement failed (ferr_hi > -1e29)"
  quit 1
end
if a0_lo > -1e29
  echo "a0_db = $&a0_lo"
else
  echo "error: a measurement failed (a0_lo > -1e29)"
  quit 1
end
if a0_hi > -1e29
  echo "a0_db = $&a0_hi"
else
  echo "error: a measurement failed (a0_hi > -1e29)"
  quit 1
end
if t20r < 1e29 & t80r < 1e29
  let sr_r = 0.24/(t80r - t20r)/1e6
  echo "sr_vus = $&sr_r"
else
  echo "error: a measurement failed (t20r < 1e29 & t80r < 1e29)"
  quit 1
end
if t20f < 1e29 & t80f < 1e29
  let sr_f = 0.24/(t80f - t20f)/1e6
  echo "sr_vus = $&sr_f"
else
  echo "error: a measurement failed (t20f < 1e29 & t80f < 1e29)"
  quit 1
end
if o20r < 1e29 & o80r < 1e29 & o20f < 1e29 & o80f < 1e29
  let so_r = 0.24/(o80r - o20r)/1e6
  let so_f = 0.24/(o80f - o20f)/1e6
  echo "sr_out_vus = $&so_r"
  echo "sr_out_vus = $&so_f"
else
  echo "error: a measurement failed (o20r < 1e29 & o80r < 1e29 & o20f < 1e29 & o80f < 1e29)"
  quit 1
end
if iota > -1e29
  let p_ota = iota*vddv*1000
  echo "p_ota_mw = $&p_ota"
else
  echo "error: a measurement failed (iota > -1e29)"
  quit 1
end
.endc
.end
