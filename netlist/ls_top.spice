* ls_top: letsample with its test sequencer (hand-written)
*
* ls_core is the analog chain; ls_seq is the sequencer's gate netlist as the kit's standard cells,
* generated into netlist/ls_seq.spice. A deck includes netlist/ls_core.spice, netlist/ls_seq.spice
* and this file, and the kit's cell library reaches it through the configuration's [spice] include.
.subckt ls_top vdd vss rail clk pd test hcnt0 hcnt1 hcnt2 hcnt3 hcnt4 hcnt5 hcnt6 hcnt7 out tline tdone
xcore  vdd vss rail clk pd out tline seq_en seq_track test_sw                   ls_core
xseq   clk pd test hcnt0 hcnt1 hcnt2 hcnt3 hcnt4 hcnt5 hcnt6 hcnt7
+      seq_en seq_track test_sw tdone vdd vss                                   ls_seq
.ends ls_top
