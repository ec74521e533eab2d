letsample thd: an 800 mVpp rail sine at 31/64 of the clock, 64 held samples after 1 us (ls_core)
* rail = 0.8 V + 0.4 V sin(2 pi f t), f = 31/64 x 10 MHz = 4.84375 MHz, through 50 Ohm. The post
* script takes out at the ADC instants of the first 64 holds that begin after 1 us and prints
* thd_db from harmonics 2 to 9, folded into the first Nyquist zone.
.include benches/core_fixture.spice

vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vrail rail_s 0 SIN(0.8 0.4 4.84375meg 0 0 0)

.save v(xdut.phi_m) v(out)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 7450n
let phim = v(xdut.phi_m)
wrdata thd.txt phim out
.endc
.end
