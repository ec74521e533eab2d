letsample feedthrough: change of the held output while the rail moves during a hold (ls_core)
* The rail sits at 0.4 V and steps 0.8 V up 5 ns into the hold of period 4, stays at 1.2 V, and
* steps back down 5 ns into the hold of period 8. The post script compares out at the ADC instant
* of each such hold with that of the clean hold before it, which sampled the same level, and
* prints ft_db: that change over the change of att between the sampling edge and the ADC instant.
.include benches/core_fixture.spice

* run the clock and move the rail in two holds
vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 455n 0.4 456n 1.2 855n 1.2 856n 0.4)

.save v(xdut.phi_m) v(xdut.att) v(out)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 900n
let phim = v(xdut.phi_m)
let att = v(xdut.att)
wrdata feedthrough.txt phim att out
.endc
.end
