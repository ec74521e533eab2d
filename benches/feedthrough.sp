letsample feedthrough (ls_core)
.include benches/core_fixture.spice

* run the clock and move the rail 0.8 V, 5 ns into the holds of periods 4 and 8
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
