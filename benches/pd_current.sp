letsample pd_current: current in power-down from vdd and the rail pin together (ls_top)
* pd high from the start, the clock running at 10 MHz (pd gates it inside ls_clkgen and ahead of
* the sequencer's clock tree), the rail at 1.2 V, test low. i_ua: the mean of the currents drawn
* from vdd and from the rail pin over the last 1 us of 3 us. The row runs it at 105 C.
.param hcnt_first=8 hcnt_second=8 t_hcnt=1
.include benches/top_fixture.spice

vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 {vdd}
vtest test_s 0 0
vrail rail_s 0 1.2

.save i(vdd) i(vrail)
.control
* KLU: ls_seq's cells make the matrix large enough for it to pay
option klu
tran 1n 3u
let i_both = i(vdd) + i(vrail)
meas tran i_avg avg i_both from=2u to=3u
meas tran i_vdd_avg avg i(vdd) from=2u to=3u
if length(i_avg) = 0
  echo "pd_current: the mean current could not be measured"
  quit 1
end
let i_ua = -i_avg * 1e6
let i_vdd_ua = -i_vdd_avg * 1e6
let i_rail_ua = i_ua - i_vdd_ua
echo "i_ua = $&i_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_rail_ua = $&i_rail_ua"
.endc
.end
