letsample pedestal_mc (ls_core)
.include benches/core_fixture.spice

* clock the chain
vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
* step the rail to 0.8 and 1.2 V after three warm-up periods
* The operating point leaves the floating hold node near 0 V, so the first tracks are not judged.
* Each step comes 5 ns into a track, to keep every hold clean.
vrail rail_s 0 PWL(0 0.4 405n 0.4 406n 0.8 505n 0.8 506n 1.2)

* save the sampling edge, att, hold and out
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
