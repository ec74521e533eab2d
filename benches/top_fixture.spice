* letsample bench fixture for ls_top (hand-written): ls_top at its pins, as the benches on it use it.
* Each bench adds four sources, vclk (clk_s), vpd (pd_s), vrail (rail_s) and vtest (test_s), and
* sets the hold count by three parameters: the fixture's hcnt sources step from hcnt_first to
* hcnt_second at t_hcnt, with 0.2 ns edges.
* - the clock and the rail through 50 Ohm, pd, test and hcnt through 100 Ohm
* - out loaded by the ADC's 2 pF of kit MIM, the test line by the tester's 50 pF and tdone by its
*   5 pF (both off-chip)
.include netlist/ls_core.spice
.include netlist/ls_seq.spice
.include netlist/ls_top.spice

vdd vdd 0 {vdd}
vss vss 0 0
rclk clk_s clk 50
rpd pd_s pd 100
rrail rail_s rail 50
rtest test_s test 100

* hold count bits
.param hb0a={hcnt_first - 2*floor(hcnt_first/2)}
.param hb1a={floor(hcnt_first/2) - 2*floor(hcnt_first/4)}
.param hb2a={floor(hcnt_first/4) - 2*floor(hcnt_first/8)}
.param hb3a={floor(hcnt_first/8) - 2*floor(hcnt_first/16)}
.param hb4a={floor(hcnt_first/16) - 2*floor(hcnt_first/32)}
.param hb5a={floor(hcnt_first/32) - 2*floor(hcnt_first/64)}
.param hb6a={floor(hcnt_first/64) - 2*floor(hcnt_first/128)}
.param hb7a={floor(hcnt_first/128) - 2*floor(hcnt_first/256)}
.param hb0b={hcnt_second - 2*floor(hcnt_second/2)}
.param hb1b={floor(hcnt_second/2) - 2*floor(hcnt_second/4)}
.param hb2b={floor(hcnt_second/4) - 2*floor(hcnt_second/8)}
.param hb3b={floor(hcnt_second/8) - 2*floor(hcnt_second/16)}
.param hb4b={floor(hcnt_second/16) - 2*floor(hcnt_second/32)}
.param hb5b={floor(hcnt_second/32) - 2*floor(hcnt_second/64)}
.param hb6b={floor(hcnt_second/64) - 2*floor(hcnt_second/128)}
.param hb7b={floor(hcnt_second/128) - 2*floor(hcnt_second/256)}
vh0 hcnt0_s 0 PWL(0 {hb0a*vdd} {t_hcnt} {hb0a*vdd} {t_hcnt+0.2n} {hb0b*vdd})
vh1 hcnt1_s 0 PWL(0 {hb1a*vdd} {t_hcnt} {hb1a*vdd} {t_hcnt+0.2n} {hb1b*vdd})
vh2 hcnt2_s 0 PWL(0 {hb2a*vdd} {t_hcnt} {hb2a*vdd} {t_hcnt+0.2n} {hb2b*vdd})
vh3 hcnt3_s 0 PWL(0 {hb3a*vdd} {t_hcnt} {hb3a*vdd} {t_hcnt+0.2n} {hb3b*vdd})
vh4 hcnt4_s 0 PWL(0 {hb4a*vdd} {t_hcnt} {hb4a*vdd} {t_hcnt+0.2n} {hb4b*vdd})
vh5 hcnt5_s 0 PWL(0 {hb5a*vdd} {t_hcnt} {hb5a*vdd} {t_hcnt+0.2n} {hb5b*vdd})
vh6 hcnt6_s 0 PWL(0 {hb6a*vdd} {t_hcnt} {hb6a*vdd} {t_hcnt+0.2n} {hb6b*vdd})
vh7 hcnt7_s 0 PWL(0 {hb7a*vdd} {t_hcnt} {hb7a*vdd} {t_hcnt+0.2n} {hb7b*vdd})
rh0 hcnt0_s hcnt0 100
rh1 hcnt1_s hcnt1 100
rh2 hcnt2_s hcnt2 100
rh3 hcnt3_s hcnt3 100
rh4 hcnt4_s hcnt4 100
rh5 hcnt5_s hcnt5 100
rh6 hcnt6_s hcnt6 100
rh7 hcnt7_s hcnt7 100

xdut vdd vss rail clk pd test hcnt0 hcnt1 hcnt2 hcnt3 hcnt4 hcnt5 hcnt6 hcnt7 out tline tdone ls_top
* the ADC's input: two 22.2 x 22.2 um cap_mim_m3_1 units, 2.005 pF at tt
xcadc1 out vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcadc2 out vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
* the tester's 50 pF on the test line and 5 pF on tdone
ctester tline vss 50p
ctdone tdone vss 5p
