letsample pd_current: supply current in power-down (ls_core), from a transient
* pd high from the start, the clock running at 10 MHz (power-down gates it inside), the rail at
* 1.2 V. i_ua: the mean current from vdd over the last 1 us of 3 us. The row runs it at 105 C.
* ls_core only: the sequencer, which pd resets, is not in this bench yet.
.include benches/core_fixture.spice

vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 {vdd}
vrail rail_s 0 1.2

.save i(vdd)
.control
tran 0.5n 3u
meas tran i_avg avg i(vdd) from=2u to=3u
let i_ua = -i_avg * 1e6
echo "i_ua = $&i_ua"
.endc
.end
