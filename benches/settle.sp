letsample settle: the held output after a full-scale rail step at the start of track
* The clock runs at 10 MHz throughout. The rail sits at 0.4 V for three periods, steps to 1.2 V
* 1 ns after the clock's rise at 300 ns (as phi_m rises), holds there for eight periods, and steps
* back to 0.4 V with the rise at 1100 ns for eight more. The post script compares the hold after
* each step with the last hold of its level (the steady state), both at the ADC instant.
.include benches/core_fixture.spice

* run the clock and step the rail
vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 301n 0.4 302n 1.2 1101n 1.2 1102n 0.4)

.save v(xdut.phi_m) v(rail) v(out)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1.9u
let phim = v(xdut.phi_m)
wrdata settle.txt phim rail out
.endc
.end
