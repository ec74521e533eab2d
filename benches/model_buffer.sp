model_buffer: ls_ota with ls_bias and its loads, for the model's buffer and test gate
* ls_ota in unity gain on the ADC's 2 pF of kit MIM, with ls_testgate off into the tester's 50 pF,
* biased by ls_bias. inp is driven through 50 Ohm.
*   operating points at inp = 0.2, 0.3, 0.4, 0.5, 0.6 V: ferr_mv (out less inp), and the on-resistance
*   of a second ls_testgate (en high, a at the same level, b 10 mV below) as rtg_ohm
*   transient: inp ramps at 3 mV/ns from 0.34 to 0.46 V between 100 and 140 ns (ramp lags at fb
*   and out); steps to 0.6 V at 160 ns, 0.2 V at 200 ns and 0.6 V at 300 ns, 1 ns edges (slew,
*   read at fb as blk_ota reads it); pd high from 400 to 900 ns, then released (wake)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vpd pd_s 0 dc 0 pwl(0 0 400n 0 400.2n {vdd} 900n {vdd} 900.2n 0)
rpd pd_s pd 100
xbias pd pbias vdd 0 ls_bias

* buffer and its loads
vin in_s 0 dc 0.4 pwl(0 0.34 100n 0.34 140n 0.46 160n 0.46 161n 0.6 200n 0.6 201n 0.2 300n 0.2 301n 0.6)
rin in_s inp 50
xota inp fb fb out pbias pd vdd 0 ls_ota
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
rtgen tgen 0 100
xtg fb tline tgen vdd 0 ls_testgate
ctester tline 0 50p

* test gate on, between two stiff levels
vtga tga 0 dc 0.4
vtgb tgb_s 0 dc 0.39
vtgm tgb_s tgb 0
xtgr tga tgb vdd vdd 0 ls_testgate

.control
set wr_singlescale
set wr_vecnames
foreach level 0.2 0.3 0.4 0.5 0.6
  alter vin dc = $level
  alter vtga dc = $level
  let lowb = $level - 0.01
  alter vtgb dc = $&lowb
  op
  let ferr = (v(out) - v(inp)) * 1000
  let itg = -i(vtgm)
  if abs(itg) < 1e-9
    echo "error: no current through the test gate at $level V"
    quit 1
  end
  let rtg = 0.01 / itg
  echo "vin_v = $level"
  echo "ferr_mv = $&ferr"
  echo "rtg_ohm = $&rtg"
end
alter vin dc = 0.4
tran 0.1n 1400n
let pdv = v(pd)
let inpv = v(inp)
let fbv = v(fb)
let outv = v(out)
wrdata model_buffer.txt pdv inpv fbv outv
.endc
.end
