letsample wake: the first valid held sample after power-down is released (ls_core)
* pd high for 2 us with the clock running and the rail at 1.2 V; pd falls at 2 us (0.2 ns edge).
* The release's phase within the clock period matters (samples come every 100 ns), so the run is
* repeated with the clock delayed by 0, 20, 40, 60 and 80 ns. The post script prints, for each,
* t_valid_phase_ns: from the release to the first ADC instant after which every sample lies within
* 0.2 mV of the last one (at about 3 us), and t_valid_ns, the worst of the five.
.include benches/core_fixture.spice

.param tph=0
vclk clk_s 0 PULSE(0 {vdd} {tph} 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 PWL(0 {vdd} 2000n {vdd} 2000.2n 0)
vrail rail_s 0 1.2

.save v(xdut.phi_m) v(rail) v(out)
.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4
  let ph = $k * 20e-9
  alterparam tph = $&ph
  reset
  tran 0.2n 3100n
  let phim = v(xdut.phi_m)
  set fn = wake_{$k}.txt
  wrdata $fn phim rail out
end
.endc
.end
