letsample function: a full-range rail staircase through the whole chain (ls_core)
* 16 rail levels over 0.4 to 1.2 V, then both full-scale jumps (1.2 -> 0.4 -> 1.2), each level
* changing 5 ns into a hold, after three warm-up periods at 0.4 V. The post script prints err_mv
* for each of the 18 holds from 300 ns: out at the ADC instant (40 ns after phi_m falls through
* vdd/2) less half the rail pin's voltage at that sampling edge, read 1 ns before hold begins
* (the edge itself kicks the rail pin through the bench source's 50 Ohm; see letsample/measure.py).
.include benches/core_fixture.spice

* bench clock: 10 MHz, 50 %, high = track, 0.5 ns edges
vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 355n 0.4 356n 0.45333 455n 0.45333 456n 0.50667 555n 0.50667
+ 556n 0.56 655n 0.56 656n 0.61333 755n 0.61333 756n 0.66667 855n 0.66667 856n 0.72
+ 955n 0.72 956n 0.77333 1055n 0.77333 1056n 0.82667 1155n 0.82667 1156n 0.88 1255n 0.88
+ 1256n 0.93333 1355n 0.93333 1356n 0.98667 1455n 0.98667 1456n 1.04 1555n 1.04 1556n 1.0933
+ 1655n 1.0933 1656n 1.1467 1755n 1.1467 1756n 1.2 1855n 1.2 1856n 0.4 1955n 0.4 1956n 1.2)

.save v(xdut.phi_m) v(rail) v(out)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2100n
let phim = v(xdut.phi_m)
wrdata function.txt phim rail out
.endc
.end
