letsample droop: the held output over 1 us of hold, with the rail at the far end (ls_core)
* Three warm-up periods at rail 0.4 V, then a hold stretched to 1.25 us while the rail moves to
* 1.2 V 5 ns into it; three periods at 1.2 V, then a hold stretched to the end (1.07 us) while
* the rail moves to 0.4 V. The post script prints droop_mv for both stretched holds: out 1 us
* after the ADC instant less out at the ADC instant. The row runs it at 105 C.
.include benches/core_fixture.spice

* the clock: periods at 0, 100, 200, 300 ns; low from 350 to 1600 ns; periods at 1600, 1700,
* 1800 ns; low from 1850 ns to the end. 0.5 ns edges.
vclk clk_s 0 PWL(0 0 0.5n {vdd} 50n {vdd} 50.5n 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0
+ 200n 0 200.5n {vdd} 250n {vdd} 250.5n 0 300n 0 300.5n {vdd} 350n {vdd} 350.5n 0
+ 1600n 0 1600.5n {vdd} 1650n {vdd} 1650.5n 0 1700n 0 1700.5n {vdd} 1750n {vdd} 1750.5n 0
+ 1800n 0 1800.5n {vdd} 1850n {vdd} 1850.5n 0)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 356n 0.4 357n 1.2 1856n 1.2 1857n 0.4)

.save v(xdut.phi_m) v(out)
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 2920n
let phim = v(xdut.phi_m)
wrdata droop.txt phim out
.endc
.end
