# letsample: review table

One line for each finding of the design review of the plan (R1 to R11), with the bench or test that
covers it, its latest figure and the run that made it. "run 5" is `signoff run signoff/letsample.toml`
of 2026-12-25 on the schematic (xschem netlists, kit junction areas, estimated wire loads), all four
corners of the lock (tt, ss_cold, ss_hot, ff_hot), 30 mismatch samples where a row has them; its
figures are in build/signoff/letsample/report.json of that run. Every figure below is from the
schematic; none is from an extracted layout or from the model, which do not exist yet.

| # | finding | covered by | latest figure (run 5, schematic) |
|---|---|---|---|
| R1 | the half-width dummy over-cancelled at the low end | rows pedestal and function at every corner; block bench blk_switch (ls_atten, ls_switch, ls_holdcap, ls_ota and the real drivers) with the own stretch rows switch_residue, switch_residue_att_side_10pct, switch_residue_hold_side_10pct | pedestal -0.41 to +0.03 mV at tt, worst -1.27 mV at ff_hot (limit +-3); function worst -1.39 mV at ff_hot; residue -0.55 to +0.17 mV at tt, worst -1.44 mV at ff_hot; att side 10 % larger: worst -0.81 mV (ff_hot); hold side 10 % larger: -1.82 mV at ff_hot, over the +-1.5 mV bound (signoff/pending) |
| R2 | THD left out the input-dependent turn-off instant | row thd at every corner; blk_clk's slew_vns (own stretch row clkdrv_slew, ss_cold among the corners); blk_ron's dron_ohm (switch_dron) | thd -86.1 dB at tt, worst -70.8 dB at ff_hot (limit -60); main gate fall 24.3 V/ns at ss_cold, worst 22.4 V/ns at ss_hot (target 15); dRon 18.7 Ohm at ss_cold (target 20) |
| R3 | the buffer's pair was too small for the mismatch row | rows pedestal_mc_low, _mid, _high at every corner (30 samples); the buffer's offset sigma from the same run (own stretch row ota_offset_sigma) | 3 sigma of 30 samples: low -2.76 mV (ff_hot), mid -2.13 mV (ff_hot), high +2.05 mV (ss_cold) (limit +-5); the buffer's offset sigma 0.53 mV at every corner (target 0.8) |
| R4 | the mismatch figure inflated its own 3 sigma | the three rows pedestal_mc_low, _mid and _high, each judged alone (as R3) | 3 sigma of 30 samples: low -2.76 mV (ff_hot), mid -2.13 mV (ff_hot), high +2.05 mV (ss_cold) (limit +-5); the buffer's offset sigma 0.53 mV at every corner (target 0.8) |
| R5 | the buffer's input range failed low, fast and hot | rows pedestal and function at ff_hot; blk_ota's follower error at 0.2 and 0.6 V at every corner (own stretch row ota_follower_error) | follower error -0.051 to +0.037 mV over the corners (worst at ff_hot, 0.2 V in); pedestal at ff_hot -1.27 mV |
| R6 | stability shown at one operating point only | row stability: ota_loop prints the phase margin at out = 0.2 and 0.6 V, test gate off and on, every corner | phase margin 73.2 to 78.1 deg at tt, worst 66.3 deg at ff_hot (limit 55) |
| R7 | the droop budget had no margin and ignored cap low | row droop (both ways, 105 C, every corner); blk_leak's hold-node leakage at 105 C (own stretch row switch_leak) | droop -0.20 mV at tt, worst -0.22 mV at ff_hot, at 105 C (limit +-1); hold-node leakage at 105 C, with the buffer on hold, at most 0.18 nA (ff_hot; target 1.4) |
| R8 | start-up after a slow supply ramp | row startup (pd release; 100 ns ramp timed from its start); own binding row startup_slow (1 us and 10 us ramps) | startup 100 / 171 ns at tt, worst 227 ns at ss_cold (limit 500); startup_slow 1.00 on both ramps at every corner (own row, >= 0.95) |
| R9 | the sequencer could stick | seq_bench, with the sequencer: not built yet (signoff/pending: ls_seq) | not built yet |
| R10 | tdone rose before the test line could be read | the testmode bench and its own row, with ls_top: not built yet (signoff/pending: testmode) | not built yet |
| R11 | CI would not fit; a layout fault could not be caught | normal-mode benches on ls_core (no sequencer transistors); the 0.3 us mismatch deck; `.ci/run` prints its wall time. The layout fault comes with the drawn switch (signoff/pending: fault_layout) | run 5's `signoff run` took 4 min 7 s on 8 cores (all benches, 120 mismatch runs, the fault); .ci/run prints its whole wall time |

## A second review of the plan

Five cases, found by reading the plan and the specification, each checked here by the shortest
run that shows it, or, for a part not built yet, written into that part's rules and listed in
signoff/pending.

1. **A decoding glitch on seq_en or seq_track could reopen the switch during a test hold.**
   Not built yet (ls_seq). The rule for ls_seq: seq_en and seq_track are direct flop outputs with
   no logic after them; the testmode bench compares out with the level sampled, with the rail moved
   to the far end during the hold. Listed under ls_seq and testmode.
2. **Wake was measured at one clock phase.** Held for the plan and fixed: the wake bench releases
   pd at five phases across the clock period (the clock delayed by 0, 20, 40, 60, 80 ns) and the
   row judges the worst. Run 4: at tt the five phases give 192 to 272 ns, so one phase alone can
   read up to 80 ns short; worst 332 ns at ss_hot (limit 500). The wake budget now reads: up to
   190 ns for the wait and the first whole period, 310 ns for bias and buffer (the bias alone takes
   at most 227 ns, startup at ss_cold).
3. **A short low pulse on test could raise tdone again for the old sample.** Not built yet
   (ls_seq). The rule for ls_seq: both synchroniser flops clear asynchronously while the raw test pin
   is low, and tdone and test_sw are gated by the second flop; seq_bench adds short low pulses.
4. **The droop time the tester sees is not hcnt clocks.** Not built yet (ls_seq, testmode). The rule
   for the port table and testmode: tline is read at a stated delay after tdone for two hcnt values,
   and the droop rate is the difference of the two readings over the difference of the hold times.
5. **Power-down current left out the sequencer, and the clock's state was unstated.** Partly
   fixed: pd_current runs with the clock running, and ls_clkgen gates the clock with pd at its
   first gate, so nothing inside the clock path toggles in power-down (blk_clk's i_pd_na; run 5:
   pd_current 0.0032 uA at tt and 0.0088 uA at ff_hot, at 105 C, with the clock running (stretch
   limit 1 uA); blk_clk's clock path alone 6.9 nA at ff_hot). The sequencer's share (its clock
   gated by pd ahead of its clock tree) comes with ls_top; listed under pd_current_with_seq.
