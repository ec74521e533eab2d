* ls_core: letsample's analog chain, the level above the xschem leaf cells (hand-written).
*
* rail -> ls_atten (halves it) -> att -> ls_switch (main on phi_m, half-width dummy on phi_d)
*      -> hold (ls_holdcap, 2 pF MIM) -> ls_ota, unity gain at fb -> out (the ADC's 2 pF)
*                                             fb -> ls_testgate (test_sw) -> tline
* clk / seq_track / seq_en / pd -> ls_clkgen -> m, d -> ls_clkdrv -> phi_m, phi_d
* pd -> ls_bias -> pbias -> ls_ota; pd -> ls_atten (opens the divider's foot)
*
* Ports: the analog pins of ls_top (vdd vss rail clk pd out tline) and the three sequencer nets that
* act on the chain (seq_en seq_track test_sw). ls_top adds ls_seq, which alone uses test, hcnt[7:0]
* and drives tdone (netlist/ls_top.spice); normal-mode benches tie the three nets at their reset
* levels (all 0). The cells still schematic carry their own estimated wire loads (Cw_*); ls_switch,
* ls_holdcap and ls_clkdrv are drawn, and signoff simulates their extracted netlists.
.subckt ls_core vdd vss rail clk pd out tline seq_en seq_track test_sw
xatt   rail att pd vdd vss                   ls_atten
xsw    att hold phi_m phi_d vss              ls_switch
xch    hold vss                              ls_holdcap
xcg    clk seq_track seq_en pd m d vdd vss   ls_clkgen
xcd    m d phi_m phi_d vdd vss               ls_clkdrv
xbias  pd pbias vdd vss                      ls_bias
xota   hold fb fb out pbias pd vdd vss       ls_ota
xtg    fb tline test_sw vdd vss              ls_testgate
.ends ls_core
