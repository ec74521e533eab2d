letsample pedestal: held output less the switch input, at nine rail levels (ls_core)
* The rail at 0.4, 0.5 ... 1.2 V, each held two periods, changing 5 ns into a hold, after three
* warm-up periods at 0.4 V. The post script prints ped_mv for each of the 18 holds from 300 ns:
* out at the ADC instant less att 1 ns before hold begins (phi_m falling through vdd/2).
.include benches/core_fixture.spice

vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 455n 0.4 456n 0.5 655n 0.5 656n 0.6 855n 0.6 856n 0.7
+ 1055n 0.7 1056n 0.8 1255n 0.8 1256n 0.9 1455n 0.9 1456n 1.0 1655n 1.0 1656n 1.1
+ 1855n 1.1 1856n 1.2)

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
