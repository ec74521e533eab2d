letsample pedestal_mc: the pedestal at three rail levels, for a fixed-seed mismatch run (ls_core)
* About 0.6 us: the transient starts from the operating point, with the bias running there (the
* deck checks the supply current of that point first and writes no waveform if it is not biased),
* and three warm-up periods at rail 0.4 V, because the operating point leaves the floating hold
* node near 0 V and the buffer climbs from there in the first track. Then one period each at rail
* 0.4, 0.8 and 1.2 V (switch input 0.2, 0.4, 0.6 V); the rail changes 5 ns into a track, so that
* every hold is clean, as in the pedestal bench. The post script prints, for the three holds from
* 300 ns, ped_low_mv, ped_mid_mv and ped_high_mv (out at the ADC instant less att 1 ns before
* hold begins) and ota_offset_mv (out less hold at the middle ADC instant: the buffer's offset).
.include benches/core_fixture.spice

vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vrail rail_s 0 PWL(0 0.4 405n 0.4 406n 0.8 505n 0.8 506n 1.2)

.save v(xdut.phi_m) v(xdut.att) v(xdut.hold) v(out) i(vdd)
.control
set wr_singlescale
set wr_vecnames
op
* biased: the buffer and bias draw hundreds of uA; the zero-current state draws almost nothing
let i_op = -i(vdd)
if i_op > 100u
  tran 0.1n 600n
  let phim = v(xdut.phi_m)
  let att = v(xdut.att)
  let hold = v(xdut.hold)
  wrdata pedestal_mc.txt phim att hold out
else
  echo "pedestal_mc: the operating point draws $&i_op A: the bias did not start; no waveform"
end
.endc
.end
