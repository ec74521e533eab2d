* letsample bench fixture (hand-written): ls_core at its pins, as every normal-mode bench uses it.
* Each bench adds three sources: vclk (clk_s), vpd (pd_s) and vrail (rail_s).
* - the clock through 50 Ohm, pd through 100 Ohm, the rail through 50 Ohm (real source impedances;
*   each bench's sources give the edges: clk 0.5 ns, pd 0.2 ns, rail 1 ns)
* - the sequencer's nets at their reset levels (seq_en = seq_track = test_sw = 0) through 100 Ohm
* - out loaded by the ADC's 2 pF of kit MIM, the test line by the tester's 50 pF (off-chip)
.include netlist/ls_core.spice

vdd vdd 0 {vdd}
vss vss 0 0
rclk clk_s clk 50
rpd pd_s pd 100
rrail rail_s rail 50
rseq_en seq_en 0 100
rseq_tr seq_track 0 100
rtest_sw test_sw 0 100

xdut vdd vss rail clk pd out tline seq_en seq_track test_sw ls_core
* the ADC's input: two 22.2 x 22.2 um cap_mim_m3_1 units, 2.005 pF at tt
xcadc1 out vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc2 out vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
* the tester's 50 pF on the test line
ctester tline vss 50p
