letsample testmode: two test sequences on ls_top, the droop read from the test line
* test is already high when pd falls at 230 ns. Sequence a holds hcnt_a clocks with the test line
* parked at 0 V before it; test then falls for two clocks, hcnt steps to hcnt_b, and sequence b
* holds hcnt_b clocks with the line parked at vdd before it. Each samples the rail at 0.4 V, and the
* rail moves to 1.2 V 5 ns into the hold. Clock edges rise at whole multiples of 100 ns, so
* sequence a tracks on edge 9 and holds from edge 10, and sequence b holds from edge
* 42 + hcnt_a - 8. tdone rises 16 clocks after each hold ends; the run ends read_delay plus half a
* clock after the second. The post script measures the run (letsample/testmode.py).
.param hcnt_a=8 hcnt_b=40 tclk=100n read_delay=200n
.param hcnt_first={hcnt_a} hcnt_second={hcnt_b}
.param hold_a={10*tclk} test_low={hold_a + (hcnt_a + 18.5)*tclk} t_hcnt={test_low + 0.5*tclk}
.param test_high={test_low + 2*tclk} hold_b={test_high + 3.5*tclk}
.csparam t_stop={hold_b + (hcnt_b + 18.5)*tclk}
.include benches/top_fixture.spice

vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 PWL(0 {vdd} 230n {vdd} 230.2n 0)
vtest test_s 0 PWL(0 {vdd} {test_low} {vdd} {test_low + 0.2n} 0 {test_high} 0 {test_high + 0.2n} {vdd})
vrail rail_s 0 PWL(0 0.4 {hold_a + 5n} 0.4 {hold_a + 6n} 1.2 {test_low + 80n} 1.2
+ {test_low + 81n} 0.4 {hold_b + 5n} 0.4 {hold_b + 6n} 1.2)

* the tester parks its line: at 0 V until half a clock before sequence a's gate closes, then at
* vdd from half a clock after test falls to half a clock before sequence b's gate closes
vpark park_s 0 PWL(0 0 {test_low} 0 {test_low + 1n} {vdd})
vpark_on park_on 0 PWL(0 1 {hold_a + (hcnt_a - 0.5)*tclk} 1 {hold_a + (hcnt_a - 0.5)*tclk + 1n} 0
+ {test_low + 0.5*tclk} 0 {test_low + 0.5*tclk + 1n} 1 {hold_b + (hcnt_b - 0.5)*tclk} 1
+ {hold_b + (hcnt_b - 0.5)*tclk + 1n} 0)
rpark park_s park 100
spark park tline park_on 0 tester_park
.model tester_park sw vt=0.5 vh=0.1 ron=1 roff=1e13

.save v(clk) v(pd) v(xdut.xcore.phi_m) v(xdut.seq_track) v(xdut.test_sw) v(tdone) v(rail) v(out)
+ v(tline)
.control
set wr_singlescale
set wr_vecnames
* KLU: ls_seq's cells make the matrix large enough for it to pay
option klu
tran 0.1n $&t_stop 0 1n
let phim = v(xdut.xcore.phi_m)
let track = v(xdut.seq_track)
let gate = v(xdut.test_sw)
wrdata testmode.txt clk pd phim track gate tdone rail out tline
.endc
.end
