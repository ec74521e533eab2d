blk_leak: off leakage of the hold node with the switch open, input at the far end of the range
* Two copies of the chain rail -> ls_atten -> ls_switch -> ls_holdcap, with the buffer (ls_ota) on
* hold, from their own rail sources:
*   lo: samples a 0.4 V rail (hold 0.2 V), then the rail goes to 1.2 V (att 0.6 V) 5 ns into hold;
*   hi: samples a 1.2 V rail (hold 0.6 V), then the rail goes to 0.4 V (att 0.2 V).
* The main switch then sees Vgs = -0.2 V, its worst case in the range. phi_m falls at 49 ns and stays
* low, phi_d rises 0.5 ns later and stays high, for 1.1 us in all. The hold caps are reached through a
* 0 V source, whose current is all that leaks from (or into) the hold node: switch channel, junctions,
* GIDL and the buffer's input. i_off_na: its magnitude, averaged over 1 us from 40 ns into hold (the ADC instant);
* droop_mv: hold at the end of that 1 us less hold at its start (signed).
* Meant for ff_hot at 105 C; it runs at every corner.

vdd vdd 0 {vdd}
* the buffers' bias, one ls_bias for both copies; pd held low through 100 Ohm
xbias pd pbias vdd 0 ls_bias
rpd pd 0 100

* the rails through 50 Ohm with 1 ns edges
vrlo raillo 0 pwl(0 0.4 54n 0.4 55n 1.2)
vrhi railhi 0 pwl(0 1.2 54n 1.2 55n 0.4)
rrlo raillo rr_lo 50
rrhi railhi rr_hi 50

* the clock drivers' stand-ins: two PWL sources through 20 Ohm, 0.12 ns edges
vphim phimsrc 0 pwl(0 0 1n 0 1.12n {vdd} 49n {vdd} 49.12n 0)
vphid phidsrc 0 pwl(0 {vdd} 0.12n 0 49.5n 0 49.62n {vdd})
rpm_lo phimsrc phim_lo 20
rpd_lo phidsrc phid_lo 20
rpm_hi phimsrc phim_hi 20
rpd_hi phidsrc phid_hi 20

xatt_lo rr_lo att_lo pd vdd 0 ls_atten
xsw_lo att_lo hold_lo phim_lo phid_lo 0 ls_switch
vih_lo hold_lo holdc_lo 0
xch_lo holdc_lo 0 ls_holdcap
* the hold node's real load: the buffer (ls_ota in unity gain, out on the ADC's 2 pF of kit MIM),
* on the switch side of the ammeter, so that its input's leakage is counted too
xota_lo hold_lo fb_lo fb_lo out_lo pbias pd vdd 0 ls_ota
xcadc_lo1 out_lo 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_lo2 out_lo 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

xatt_hi rr_hi att_hi pd vdd 0 ls_atten
xsw_hi att_hi hold_hi phim_hi phid_hi 0 ls_switch
vih_hi hold_hi holdc_hi 0
xch_hi holdc_hi 0 ls_holdcap
xota_hi hold_hi fb_hi fb_hi out_hi pbias pd vdd 0 ls_ota
xcadc_hi1 out_hi 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc_hi2 out_hi 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* abstol 1e-14 A is 1e-5 of the nanoamperes read; 1e-15 stalled the step at phi_d's edge at ss,
* 1.98 V, 105 C
.options reltol=1e-5 abstol=1e-14 chgtol=1e-16
.save v(hold_lo) v(hold_hi) v(att_lo) v(att_hi) i(vih_lo) i(vih_hi)

.control
tran 0.1n 1100n
let bad = 1e30
let il = bad
let v0 = bad
let v1 = bad
meas tran il avg i(vih_lo) from=89n to=1089n
meas tran v0 find v(hold_lo) at=89n
meas tran v1 find v(hold_lo) at=1089n
if il < 1e20 & v0 < 1e20 & v1 < 1e20
  let ina = abs(il) * 1e9
  let dmv = (v1 - v0) * 1000
  echo "i_off_na = $&ina"
  echo "droop_mv = $&dmv"
else
  echo "error: a measurement failed (il < 1e20 & v0 < 1e20 & v1 < 1e20)"
  quit 1
end
let il = bad
let v0 = bad
let v1 = bad
meas tran il avg i(vih_hi) from=89n to=1089n
meas tran v0 find v(hold_hi) at=89n
meas tran v1 find v(hold_hi) at=1089n
if il < 1e20 & v0 < 1e20 & v1 < 1e20
  let ina = abs(il) * 1e9
  let dmv = (v1 - v0) * 1000
  echo "i_off_na = $&ina"
  echo "droop_mv = $&dmv"
else
  echo "error: a measurement failed (il < 1e20 & v0 < 1e20 & v1 < 1e20)"
  quit 1
end
.endc
.end
