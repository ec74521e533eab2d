letsample pedestal (ls_core)
.include benches/core_fixture.spice

* clock the chain
vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
* step the rail through nine levels after three warm-up periods
* Each step comes 5 ns into a track, because a rail that moves during a hold adds feedthrough.
vrail rail_s 0 PWL(0 0.4 505n 0.4 506n 0.5 705n 0.5 706n 0.6 905n 0.6 906n 0.7 1105n 0.7 1106n 0.8
+ 1305n 0.8 1306n 0.9 1505n 0.9 1506n 1.0 1705n 1.0 1706n 1.1 1905n 1.1 1906n 1.2)

* save the sampling edge, att and out
.save v(xdut.phi_m) v(xdut.att) v(out)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2100n
let phim = v(xdut.phi_m)
let att = v(xdut.att)
wrdata pedestal.txt phim att out
.endc
.end
