model_switch: ls_atten, ls_switch and ls_holdcap with their clock path and the buffer on hold
* Fits the model's track, residue and turn-off instant. The chain without the test gate: the rail
* through 50 Ohm into ls_atten, ls_switch driven by ls_clkgen and ls_clkdrv from the bench clock
* (50 Ohm, 0.5 ns edges), ls_holdcap, and ls_ota in unity gain on hold (the hold node's real load)
* with ls_bias and the ADC's 2 pF. Period k starts at k x 100 ns with the clock's rise; hold begins
* about 51.3 ns into it.
*   periods 0, 1     warm-up, switch input 0.4 V
*   periods 2 to 6   steady at 0.2, 0.3, 0.4, 0.5 and 0.6 V (residue)
*   periods 7, 8     0.2 V, then 0.6 V, each changed in the hold before (track settling)
*   periods 9 to 14  att ramps at 3 mV/ns through 0.25, 0.4 and 0.55 V, up then down, from 30 ns
*                    before hold begins to 5 ns after (turn-off instant)
* Levels change 6 ns into a hold, with 1 ns edges.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}

* bias and power-down
xbias pd pbias vdd 0 ls_bias
rpd pd 0 100

* rail, through 50 Ohm
vrail rail_s 0 pwl(0 0.8 157n 0.8 158n 0.4 257n 0.4 258n 0.6 357n 0.6 358n 0.8
+ 457n 0.8 458n 1.0 557n 1.0 558n 1.2 657n 1.2 658n 0.4 757n 0.4 758n 1.2
+ 857n 1.2 858n 0.32 921.3n 0.32 956.3n 0.53
+ 957n 0.53 958n 0.68 1021.3n 0.68 1056.3n 0.47
+ 1057n 0.47 1058n 0.62 1121.3n 0.62 1156.3n 0.83
+ 1157n 0.83 1158n 0.98 1221.3n 0.98 1256.3n 0.77
+ 1257n 0.77 1258n 0.92 1321.3n 0.92 1356.3n 1.13
+ 1357n 1.13 1358n 1.28 1421.3n 1.28 1456.3n 1.07)
rrail rail_s rail 50

* clock path, the sequencer's nets at their reset levels
vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50
rseq z 0 100
xcg clk z z pd m d vdd 0 ls_clkgen
xcd m d phi_m phi_d vdd 0 ls_clkdrv

* sampler and its load
xatt rail att pd vdd 0 ls_atten
xsw att hold phi_m phi_d 0 ls_switch
xch hold 0 ls_holdcap
xota hold fb fb out pbias pd vdd 0 ls_ota
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

.save v(clk) v(phi_m) v(phi_d) v(rail) v(att) v(hold) v(out) i(vrail)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1500n
let clk = v(clk)
let phim = v(phi_m)
let phid = v(phi_d)
let rail = v(rail)
let att = v(att)
let hold = v(hold)
let irail = -i(vrail)
wrdata model_switch.txt clk phim phid rail att hold out irail
.endc
.end
