Design review
=============

Every finding of every review of letsample, with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it with its latest figure. "Run 6" is ``.ci/run``
on a clean clone of the tree that holds this table (2026-12-25): ``signoff run`` of
signoff/letsample.toml at tt, ss_cold, ss_hot, ff_hot and fs_cold with 30 fixed-seed mismatch samples
where a row has them, and of signoff/ls_switch.toml, ls_holdcap.toml and ls_clkdrv.toml. In run 6
ls_switch, ls_holdcap and ls_clkdrv are simulated from their extracted layouts (capacitance only) and
every other block from its schematic; no figure here comes from the model, which is not built yet.
"Crossing run" is ``make crossings`` of the same tree, recorded in doc/crossings.md.

Severity: *major* means that a locked row or the IP's function fails; *minor* means that a figure,
a bench or a document is wrong while the rows still hold.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest figure
   * - R1
     - Pedestal +3 to +5 mV at 0.2 V in (tt), +6 to +8 mV at ff_hot: the dummy took half the
       channel charge while the hold side got 0.4 of it
     - major
     - C1 = C2 in ls_atten, with C1 + C2 matched to the hold side; C0 holds the rail pin at the edge
     - rows pedestal and function at every corner; blk_switch with the side capacitances 10 %
       apart (stretch rows)
     - run 6: pedestal -0.79 to -0.13 mV at tt, worst -1.85 mV at ff_hot (limit +-3); residue
       -1.63 mV at ff_hot, hold side 10 % larger -2.01 mV (bound +-1.5, listed in signoff/pending)
   * - R2
     - THD about -58 dB at the ss corners with a 0.3 ns gate fall: the input-dependent turn-off
       instant adds to the Ron lag
     - major
     - main gate falls at 15 V/ns or faster at ss_cold; dRon at most 20 Ohm
     - row thd at every corner; clkdrv_slew in signoff/ls_clkdrv.toml (extracted) and in blk_clk;
       switch_dron in blk_ron and signoff/ls_switch.toml
     - run 6: thd -79.9 dB at tt, worst -72.1 dB at ss_cold (limit -60); gate fall 22.3 V/ns at
       ss_hot, extracted; dRon 18.73 Ohm at ss_cold, extracted
   * - R3
     - pedestal_mc: the buffer's offset alone gave 3 sigma about 6 mV with a 60 um2 pair
     - major
     - pair of 450 um2 a device, mirror of at least 45 um2, gm_n / gm_p at most 0.5
     - rows pedestal_mc_low, _mid, _high at every corner; ota_offset_sigma (stretch)
     - run 6: 3 sigma worst -3.42 mV (low, ff_hot), +2.96 mV (mid, fs_cold), -3.22 mV (high,
       ff_hot) (limit +-5); buffer offset sigma 0.78 to 0.79 mV (target 0.8)
   * - R4
     - the signed worst of three levels split into two lobes and inflated 3 sigma
     - minor
     - one figure a level, each judged by its own row
     - the three pedestal_mc rows
     - as R3
   * - R5
     - follower error of millivolts with 0.2 V in at ff_hot: the pair left saturation
     - major
     - n-well of the pair on vdd; the drains lowered (see C3)
     - rows pedestal and function at ff_hot; ota_follower_error (stretch)
     - run 6: follower error -0.25 mV worst (ff_hot); pedestal -1.85 mV at ff_hot
   * - R6
     - phase margin under 55 deg at out 0.2 V, ff_hot, test gate off and on
     - major
     - second-stage Vov at most 0.12 V at ff_hot
     - row stability: four cases at every corner
     - run 6: 73.2 to 78.2 deg at tt, worst 65.8 deg at ff_hot (limit 55)
   * - R7
     - droop 1.14 mV at ff_hot with 2 nA on 1.76 pF
     - minor
     - hold-node leakage at most 1.4 nA at ff_hot; the switch is not lvt
     - row droop at 105 C, both ways; switch_leak (stretch)
     - run 6: droop -0.40 mV at tt, worst -0.46 mV at ff_hot (limit +-1); leakage 0.86 nA at most
   * - R8
     - a 1 us supply ramp: start-up timed from the ramp's end is negative
     - major
     - the row times a 100 ns ramp from its start; slow ramps in the project's own row
     - rows startup and startup_slow
     - run 6: startup 136.7 ns at tt, worst 158.7 ns at ss_cold (limit 500); startup_slow 1.00
   * - R9
     - the sequencer could stick in READ or wrap its count
     - major
     - return to IDLE on synchronised test = 0; max(hcnt, 8) latched on entering TRACK
     - seq_bench
     - not built yet (signoff/pending: ls_seq)
   * - R10
     - tdone rose before the 50 pF test line settled
     - major
     - SETTLE state of 16 clocks before tdone
     - testmode on ls_top
     - not built yet (signoff/pending: testmode)
   * - R11
     - CI could not fit every bench on ls_top; a broken centroid is invisible to ngspice
     - major
     - normal-mode benches on ls_core; the layout fault is a slip that LVS sees
     - ``.ci/run`` prints its wall time; the fault dummy_open in signoff/ls_switch.toml
     - run 6: 8 min 58 s on 8 cores; dummy_open caught by lvs (3 devices against 2, 6 nets
       against 5)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest figure
   * - 1
     - a decoding glitch on seq_en or seq_track reopens the switch during a test hold
     - major
     - seq_en and seq_track are direct flop outputs
     - testmode, with the rail moved during the hold
     - not built yet (signoff/pending: seq_direct_flops)
   * - 2
     - wake measured at one clock phase reads up to 80 ns short
     - minor
     - wake releases pd at five clock phases and judges the worst
     - row wake
     - run 6: 231.6 ns at tt, worst 292.2 ns at ss_cold (limit 500)
   * - 3
     - a short low pulse on test raises tdone again for the old sample
     - major
     - synchronisers clear while raw test is low; tdone and test_sw gated by the second flop
     - seq_bench with short low pulses
     - not built yet (signoff/pending: seq_short_test_pulse)
   * - 4
     - the droop that a tester reads is not hcnt clocks
     - major
     - tline read at a stated delay after tdone for two hold counts
     - testmode
     - not built yet (signoff/pending: seq_droop_reading)
   * - 5
     - power-down current left out the sequencer and the clock's state
     - minor
     - pd_current with the clock running; ls_clkgen gates the clock with pd at its first gate
     - stretch row pd_current; the sequencer's share with ls_top
     - run 6: 0.0034 uA at tt, 0.0093 uA at ff_hot, 105 C (vdd alone; signoff/pending:
       pd_current_with_seq)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest figure
   * - C1
     - after a full-scale step, the hold against a steady-state hold of the same level: +0.26 /
       -0.21 mV at ss_hot, +0.20 / -0.28 mV at ss_cold (limit 0.2); the bench compared out with
       out in the same hold
     - major
     - settle compares with the ADC sample of the last steady-state hold of the same level; ls_ota
       biases its PMOS sources from a local 60 uA diode, so that the output's kick on the bias dies
       within the track
     - row settle at every corner (letsample/measure.py, with known-answer tests)
     - run 6: -0.009 to +0.003 mV at tt, worst +0.022 mV at fs_cold (limit +-0.2)
   * - C2
     - thd -57.9 dB at fs_cold; follower error -1.21 mV at 0.2 V
     - major
     - nfet_01v8_lvt mirror and second stage at one length and current density; the lift is a
       ratio of like resistors
     - rows thd, pedestal and function at fs_cold
     - run 6 at fs_cold: thd -81.6 dB (limit -60), pedestal -0.26 to +0.09 mV (limit +-3),
       function -1.48 to +1.14 mV (limit +-5)
   * - C3
     - pair Vds - Vdsat -2 mV with 0.2 V in at ff, 1.62 V, 105 C; A0 45.8 dB, thd -63.7 dB
     - major
     - the pair's drains lowered by about 0.1 V (as C2)
     - own rows ota_pair_margin (every corner), ota_pair_margin_ff_1v62 and stability_ff_1v62;
       the crossing run
     - run 6: 106.8 mV and 65.0 deg at ff, 1.62 V, 105 C (rule 50 mV, limit 55 deg). The crossing
       fs_hot keeps only 13.4 mV (stretch row ota_pair_margin_fs_hot, thd there -62.6 dB);
       three attempts are in doc/design-notes.md and the case is in signoff/pending
   * - C4
     - 449 uA from the rail pin in power-down at ff_hot
     - minor
     - a power-down switch in ls_atten's ground leg; pd_current counts vdd and the rail pin
     - pd_current
     - not built yet (signoff/pending: atten_power_down)
   * - C5
     - a stability case with no unity-gain crossing printed nothing and went unjudged
     - minor
     - ota_loop ends the run with status 1 for such a case; block benches fail the same way on a
       failed measure
     - the deck's own logic; a copy swept only to 1 MHz
     - development run: the copy failed with "no unity-gain crossing found"
   * - C6
     - with the test gate on, a 10 mV step leaves 0.13 to 0.23 mV 40 ns later
     - minor
     - the datasheet says that ADC samples are not valid while the test gate is on
     - the datasheet
     - not written yet (signoff/pending: datasheet)
   * - C7
     - the buffer's offset depends on ngspice's compatibility mode
     - minor
     - every deck that the model fits from runs through $SIGNOFF_HEADER
     - model_agree
     - not built yet (signoff/pending: model)

Review of the mended plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest figure
   * - M1
     - testmode on ls_top with hcnt 255 takes 11 to 110 minutes
     - major
     - CI runs hcnt 8 and 40; 255 runs in seq_bench and a recorded make target
     - ``.ci/run`` wall time
     - not built yet (signoff/pending: testmode)
   * - M2
     - a model fault inside a fitted block moves both sides and cancels
     - major
     - the model fault is a slip at the ls_core level
     - the model fault under model_agree
     - not built yet (signoff/pending: fault_model)
   * - M3
     - at 27 C two hold counts differ by 0.05 mV, so a reading that ignores the count passes
     - major
     - the droop part of testmode at 105 C, the rate within 10 % of out's own slope
     - testmode
     - not built yet (signoff/pending: testmode)
   * - M4
     - a test begun with test high at pd release samples inside the wake window
     - major
     - ls_seq stays in IDLE for 6 clocks after pd falls
     - seq_bench and testmode
     - not built yet (signoff/pending: ls_seq)
