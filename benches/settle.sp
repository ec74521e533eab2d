letsample settle: the held output 40 ns into hold after a full-scale step at the start of track
* Three warm-up periods at rail 0.4 V; the rail steps to 1.2 V with the clock's rise at 300 ns
* (1 ns edge, as phi_m rises), and that hold is stretched to 110 ns; two normal periods; the rail
* steps back to 0.4 V with the rise at 660 ns, and that hold is stretched to 110 ns too. The post
* script prints err_mv for both: out at the ADC instant less out 100 ns into the hold.
.include benches/core_fixture.spice

vclk clk_s 0 PWL(0 0 0.5n {vdd} 50n {vdd} 50.5n 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0
+ 200n 0 200.5n {vdd} 250n {vdd} 250.5n 0 300n 0 300.5n {vdd} 350n {vdd} 350.5n 0
+ 460n 0 460.5n {vdd} 510n {vdd} 510.5n 0 560n 0 560.5n {vdd} 610n {vdd} 610.5n 0
+ 660n 0 660.5n {vdd} 710n {vdd} 710.5n 0 820n 0 820.5n {vdd} 870n {vdd} 870.5n 0)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 301n 0.4 302n 1.2 661n 1.2 662n 0.4)

.save v(xdut.phi_m) v(out)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 880n
let phim = v(xdut.phi_m)
wrdata settle.txt phim out
.endc
.end
