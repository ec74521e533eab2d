letsample pedestal: held output less the switch input, at nine rail levels (ls_core)
* The rail at 0.4, 0.5 ... 1.2 V, each held two periods, after three warm-up periods at 0.4 V. It
* changes 5 ns into a track, so that every hold is clean: a rail that moves during a hold adds
* feedthrough, which the feedthrough bench measures on its own. The post script prints ped_mv for
* each of the 18 holds from 300 ns: out at the ADC instant less att 1 ns before hold begins (phi_m
* falling through vdd/2).
.include benches/core_fixture.spice

vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 505n 0.4 506n 0.5 705n 0.5 706n 0.6 905n 0.6 906n 0.7 1105n 0.7 1106n 0.8
+ 1305n 0.8 1306n 0.9 1505n 0.9 1506n 1.0 1705n 1.0 1706n 1.1 1905n 1.1 1906n 1.2)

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
