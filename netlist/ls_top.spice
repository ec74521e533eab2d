* ls_top: letsample with its test sequencer (hand-written)
*
* ls_seq is the routed sequencer as the kit's standard cells, generated into netlist/ls_seq.spice.
* A deck includes netlist/ls_core.spice, netlist/ls_seq.spice and this file. signoff supplies the
* cells' transistor netlists (sky130_fd_sc_hd) by name, as it does the kit's devices.
.subckt ls_top vdd vss rail clk pd test hcnt0 hcnt1 hcnt2 hcnt3 hcnt4 hcnt5 hcnt6 hcnt7 out tline tdone
xcore  vdd vss rail clk pd out tline seq_en seq_track test_sw                   ls_core
xseq   clk pd test hcnt0 hcnt1 hcnt2 hcnt3 hcnt4 hcnt5 hcnt6 hcnt7
+      seq_en seq_track test_sw tdone vdd vss                                   ls_seq
.ends ls_top
