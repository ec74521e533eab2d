Design review
=============

Every finding of every review of letsample, with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it with its latest figure. "Run 6" is ``.ci/run``
on a clean clone of the tree that holds this table (2026-12-25): ``signoff run`` of
signoff/letsample.toml at tt, ss_cold, ss_hot, ff_hot and fs_cold with 30 fixed-seed mismatch samples
where a row has them, and of signoff/ls_switch.toml, ls_holdcap.toml and ls_clkdrv.toml. In run 6
ls_switch, ls_holdcap and ls_clkdrv are simulated from their extracted layouts (capacitance only) and
every other block from its schematic; no figure here comes from the model, which is not built yet.
"Run 7" is ``.ci/run`` on a clean clone of commit 3a66578 (2026-12-25), the same runs with the
model, the sequencer and ls_top added: ls_core's rows as in run 6, power, pd_current and the
test-mode rows on ls_top with ls_seq as the kit's standard cells, the model's rows from the
real-number model, and the sequencer's rows from Icarus and the OpenROAD flow. Every configuration
ends SIGNOFF PASS in run 7. "Run 8" is ``.ci/run`` on a clean clone of commit b3f2db3
(2026-12-25), the same runs on the re-compensated buffer and the redrawn switch, with the buffer's
own rows added (gain margin, load range, peaking, noise, pair margin at fs_hot, wake at 400 ns, out
in power-down) and the feedthrough bench. In run 8 ls_switch, ls_holdcap and ls_clkdrv are
extracted and every other block is schematic; the drawn cells' configurations end SIGNOFF PASS and
signoff/letsample.toml ends SIGNOFF OPEN, because the binding own row ota_noise is missed and listed
in signoff/pending. "Run 9" is ``.ci/run`` on a clean clone of commit d9c4a47 (2026-12-26), the same
runs with RISO in the buffer, the ADC's kick bench and the model's SNDR at every corner added; every
configuration ends SIGNOFF PASS in run 9. "Crossing run" is ``make crossings``, recorded in
doc/crossings.md.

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
     - run 7: pedestal -0.57 to -0.05 mV at tt, worst -1.48 mV at ff_hot (limit +-3); residue
       -1.31 mV at ff_hot (bound +-1.5); hold side 10 % larger -1.69 mV extracted, listed in
       signoff/pending (-1.30 mV on the schematic switch, development run)
   * - R2
     - THD about -58 dB at the ss corners with a 0.3 ns gate fall: the input-dependent turn-off
       instant adds to the Ron lag
     - major
     - main gate falls at 15 V/ns or faster at ss_cold; dRon at most 20 Ohm
     - row thd at every corner; clkdrv_slew in signoff/ls_clkdrv.toml (extracted) and in blk_clk;
       switch_dron in blk_ron and signoff/ls_switch.toml
     - run 7: thd -83.7 dB at tt, worst -71.6 dB at ss_cold (limit -60); gate fall 22.3 V/ns at
       ss_hot, extracted; dRon 18.73 Ohm at ss_cold, extracted
   * - R3
     - pedestal_mc: the buffer's offset alone gave 3 sigma about 6 mV with a 60 um2 pair
     - major
     - pair of 450 um2 a device, mirror of at least 45 um2, gm_n / gm_p at most 0.5
     - rows pedestal_mc_low, _mid, _high at every corner; ota_offset_sigma (stretch)
     - run 7: 3 sigma worst -3.29 mV (low, ff_hot), +3.27 mV (mid, fs_cold), -3.30 mV (high,
       ff_hot) (limit +-5); buffer offset sigma 0.85 to 0.87 mV (stretch bound 0.8, listed in
       signoff/pending)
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
     - run 7: follower error -0.21 mV worst (ff_hot); pedestal -1.48 mV at ff_hot
   * - R6
     - phase margin under 55 deg at out 0.2 V, ff_hot, test gate off and on
     - major
     - second-stage Vov at most 0.12 V at ff_hot
     - row stability: four cases at every corner
     - run 7: 70.9 to 79.6 deg at tt, worst 60.8 deg at ff_hot (limit 55)
   * - R7
     - droop 1.14 mV at ff_hot with 2 nA on 1.76 pF
     - minor
     - hold-node leakage at most 1.4 nA at ff_hot; the switch is not lvt
     - row droop at 105 C, both ways; switch_leak (stretch)
     - run 7: droop -0.41 mV at tt, worst -0.46 mV at ff_hot (limit +-1); leakage 0.86 nA at most
   * - R8
     - a 1 us supply ramp: start-up timed from the ramp's end is negative
     - major
     - the row times a 100 ns ramp from its start; slow ramps in the project's own row
     - rows startup and startup_slow
     - run 7: startup 136.7 ns at tt, worst 158.7 ns at ss_cold (limit 500); startup_slow 1.00
   * - R9
     - the sequencer could stick in READ or wrap its count
     - major
     - return to IDLE on synchronised test = 0; max(hcnt, 8) latched on entering TRACK; test_sw
       and tdone cleared through the second synchroniser flop, so a stopped clock cannot hold them
     - seq_bench: every state code forced at power-up without pd, the clock stopped in READ, hcnt
       0 to 9, 254 and 255, hcnt changed during HOLD; the fault seq_hold_one_short
     - run 7: 0 failures in 1,066 checks; the fault is caught by seq_bench
   * - R10
     - tdone rose before the 50 pF test line settled
     - major
     - SETTLE state of 16 clocks before tdone; the tester reads 200 ns after tdone
     - testmode on ls_top, the line parked at 0 V and at vdd (rows testmode_line, _line_hot)
     - run 7: tline less out 0.00003 mV at 27 C and 0.0084 mV at 105 C (bound +-0.1)
   * - R11
     - CI could not fit every bench on ls_top; a broken centroid is invisible to ngspice
     - major
     - normal-mode benches on ls_core; the layout fault is a slip that LVS sees
     - ``.ci/run`` prints its wall time; the fault dummy_open in signoff/ls_switch.toml
     - run 7: 21 min 49 s on 8 cores, with a crossing run and a long record sharing the machine
       (21 min 48 s alone, commit 85ed126); dummy_open caught by lvs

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
     - seq_en, seq_track and test_sw are direct flop outputs
     - flow/run_flow.sh checks the routed netlist (each is a dfrtp through one buffer); testmode
       with the rail moved to the far end during the hold (row testmode_hold, 27 C)
     - run 7: out moved -0.012 and -0.006 mV through the two test holds (bound +-0.2)
   * - 2
     - wake measured at one clock phase reads up to 80 ns short
     - minor
     - wake releases pd at five clock phases and judges the worst
     - row wake
     - run 7: 311.6 ns at tt, worst 392.2 ns at ss_cold (limit 500)
   * - 3
     - a short low pulse on test raises tdone again for the old sample
     - major
     - synchronisers clear while raw test is low; tdone and test_sw gated by the second flop
     - seq_bench with short low pulses between clock edges, in HOLD and in READ
     - run 7: 0 failures
   * - 4
     - the droop that a tester reads is not hcnt clocks
     - major
     - tline read 200 ns after tdone for hcnt 8 and 40; the rate is their difference over 32
       clocks
     - testmode at 105 C (rows testmode_reading_gap, testmode_rate)
     - run 7: readings 1.29 mV apart; the rate within 0.31 % of out's own slope (bound 10 %)
   * - 5
     - power-down current left out the sequencer and the clock's state
     - minor
     - pd_current with the clock running; ls_clkgen gates the clock with pd at its first gate
     - stretch row pd_current on ls_top, vdd and the rail pin together; ls_seq gates its clock
       with pd at the kit's clock-gate cell, ahead of its tree
     - run 7: 0.089 uA at tt, 0.205 uA at ff_hot, 105 C (bound 1 uA)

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
     - run 7: -0.012 to -0.002 mV at tt, worst +0.022 mV at ss_hot (limit +-0.2)
   * - C2
     - thd -57.9 dB at fs_cold; follower error -1.21 mV at 0.2 V
     - major
     - nfet_01v8_lvt mirror and second stage at one length and current density; the lift is a
       ratio of like resistors
     - rows thd, pedestal and function at fs_cold
     - run 7 at fs_cold: thd -81.3 dB (limit -60), pedestal -0.14 to +0.12 mV (limit +-3),
       function -1.04 to +1.40 mV (limit +-5)
   * - C3
     - pair Vds - Vdsat -2 mV with 0.2 V in at ff, 1.62 V, 105 C; A0 45.8 dB, thd -63.7 dB
     - major
     - the pair's drains lowered by about 0.1 V (as C2)
     - own rows ota_pair_margin (every corner), ota_pair_margin_ff_1v62 and stability_ff_1v62;
       the crossing run
     - run 7: 109.1 mV and 63.1 deg at ff, 1.62 V, 105 C (rule 50 mV, limit 55 deg). The crossing
       fs_hot keeps only 16.1 mV (stretch row ota_pair_margin_fs_hot, thd there -65.5 dB);
       three attempts are in doc/design-notes.md and the case is in signoff/pending
   * - C4
     - 449 uA from the rail pin in power-down at ff_hot
     - minor
     - MPD, a 400 um nfet in ls_atten's ground leg, off in power-down; pd_current counts vdd and
       the rail pin
     - pd_current on ls_top; function at every corner (its on-resistance is part of R2)
     - run 7: 0.089 uA at tt, 0.205 uA at ff_hot (rail pin 1.6 to 3.2 nA, development runs);
       function worst -1.81 mV at ff_hot (the switch costs at most +0.58 mV, development runs)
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
     - doc/datasheet.md, section Test mode
     - written (no figure)
   * - C7
     - the buffer's offset depends on ngspice's compatibility mode
     - minor
     - every deck that the model fits from includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and
       ngspice gets signoff's start-up file
     - model_agree
     - run 7: 0.008 mV at tt (limit 0.5)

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
     - CI runs hcnt 8 and 40; 255 runs in seq_bench and in ``make testmode-255``; the ls_top
       benches use KLU and a 1 ns step limit (2 min 41 s a microsecond, from 7 min 46 s)
     - ``.ci/run`` wall time; doc/testmode-255.md
     - run 7: 21 min 49 s (testmode about 15 min a temperature); hcnt 255 on ls_top met its rows
       in 53 minutes on one thread (commit d05d454)
   * - M2
     - a model fault inside a fitted block moves both sides and cancels
     - major
     - the model fault is a slip at the ls_core level: the hold capacitor instance repeated in
       netlist/ls_core.spice, which the block fits do not see
     - the fault hold_cap_doubled under model_agree
     - development run: ped_err_mv 1.163 mV with the fault; run 7: caught
   * - M3
     - at 27 C two hold counts differ by 0.05 mV, so a reading that ignores the count passes
     - major
     - the droop part of testmode at 105 C, the rate within 10 % of out's own slope
     - testmode_reading_gap and testmode_rate at 105 C
     - run 7: 1.29 mV apart (27 C: 0.005 mV); rate error -0.31 %
   * - M4
     - a test begun with test high at pd release samples inside the wake window
     - major
     - ls_seq stays in IDLE for 6 clocks after pd falls
     - seq_bench (test high when pd falls); testmode_wake on ls_top
     - run 7: 0 failures; 6 clocks in IDLE on ls_top

Review of the built IP
----------------------

Three readers, side by side, on the IP of run 7: the analog chain's netlists and waveforms, the
three drawn cells and their extraction, and the model with the sequencer. B1 to B6 and L1 to L4 are
mended here. L5 and V1 to V5 are not built yet; signoff/pending lists each of them.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest figure
   * - B1
     - ota_loop at ff_hot, out 0.6 V, test gate off: gain margin 5.1 dB (4.0 dB with 0.1 pF on
       out), phase margin 50 deg with 4 pF, closed-loop peaking 2.5 dB at 187 MHz; the
       stability row read only the phase margin
     - major
     - a folded first stage with its inner poles raised; Cc = 4.1 pF from o1 with RZ = 343 Ohm
       (about 2 / gm5); ota_loop prints gm_db beside pm_deg and runs 0.1, 2 and 4 pF on out
     - ota_gain_margin, ota_gain_margin_light, ota_gain_margin_heavy,
       ota_phase_margin_light, ota_phase_margin_heavy and ota_peaking (binding own rows,
       every corner)
     - run 8: gain margin 11.4 dB at ff_hot with 2 pF, 12.1 dB with 0.1 pF, 11.2 dB with 4 pF
       (limit 10); phase margin 72.2 deg with 0.1 pF and 62.7 deg with 4 pF at ff_hot (limit
       55); peaking 0.40 dB at fs_cold (limit 1)
   * - B2
     - .noise of the buffer in its loop, 10 kHz to 100 GHz: 189 to 279 uV rms at out, 57 to
       64 % of it between 120 and 250 MHz; sndr_model 57.0 dB
     - major
     - B1 first, then degenerated top sources and bias lines; benches/ota_noise.sp with the
       ADC's 2 pF directly on out (N1); RISO of 1.15 kOhm from fb to out, outside the loop
     - ota_noise (binding own row, every corner; estimates from .noise); sndr_model (stretch,
       tt)
     - run 9: 83.0 to 85.4 uV at tt, 106.0 uV at ff_hot (limit 110); sndr_model 63.3 dB at tt
       (stretch bound 60)
   * - B3
     - pedestal at tt: holds whose rail moves 3.4 ns into hold read about 0.2 mV higher than
       clean holds (0.40 % of att's move, -48 dB)
     - minor
     - the pedestal bench moves the rail only during track; benches/feedthrough.sp steps the
       rail 0.8 V 5 ns into a hold and reads ft_db at the ADC instant
     - pedestal (every corner); feedthrough (stretch row at -52 dB, every corner)
     - run 8: pedestal -0.45 to -0.15 mV at tt, -1.36 mV at ff_hot (limit +-3); feedthrough
       -49.9 to -49.8 dB at tt, -48.9 dB at ff_hot (stretch -52 dB; missed, listed in
       signoff/pending)
   * - B4
     - pd high: out at 0.75 mV (ff_hot) to 0.325 V (ss_cold), hold 3 to 37 mV, the pair's tail
       0.085 to 0.40 V, each set by leakage
     - minor
     - pd pulls out to vss (MNP8) and the tail, f1, f2, y, o1, nb and vcn to vss, and pl, pr,
       p6 and gb to vdd
     - ota_out_pd (benches/ota_pd.sp: out 2 us after pd rises from a settled 0.6 V, binding
       own row, every corner)
     - run 8: out 0.0005 mV at ff_hot at most (limit 10)
   * - B5
     - wake at ss_cold: the sample at 292 ns missed the band by 0.037 mV, so 392 ns; one more
       missed sample gives 492 ns
     - minor
     - faster bias lines in ls_ota (MB1 doubled, 40 uA into MPR, 13.4 uA into vcn, M6's filter
       at 10.4 kOhm and 0.2 pF, CPL at 1 pF); pd now starts the buffer from out at 0 V
     - wake_400 (binding own row, every corner), wake, startup
     - run 8: wake 312 ns at tt, 372 ns at ss_cold (limit 400); bias start from pd release 51 to
       88 ns over the corners
   * - B6
     - blk_ota at fs, 1.62 V, 105 C, out 0.2 V: the pair kept 16 mV over Vdsat (rule 50 mV), A0
       48.5 dB
     - major
     - folded cascode: the pair's drains sit at I3 RS3 + Vgs(MCN) - Vgs(MC), about 0.33 V at tt,
       instead of at Vgs(M5)
     - ota_pair_margin_fs_hot (binding own row), ota_pair_margin, ota_pair_margin_ff_1v62
     - run 8: 153 mV at fs, 1.62 V, 105 C (limit 50); 208 mV at ff, 1.62 V, 105 C; 229 mV or more
       at the five corners
   * - L1
     - extracted ls_switch: hold to phi_m 2.505 fF, to phi_d 2.267 fF; residue at ff_hot
       -1.166 mV at 0.2 V, -1.584 mV with the hold side 10 % larger
     - major
     - one row of 18 fingers on shared diffusion (att, M, hold, D, hold, M, att), main and dummy
       in common centroid, hold exposed equally to both gates
     - tests/test_switch_layout.py: the two couplings within 5 %, from the flat extraction that
       ``signoff extract signoff/ls_switch.toml`` writes
     - run 8 (pytest): hold to phi_m 1.916 fF, to phi_d 1.911 fF, 0.30 % apart (bound 5 %)
   * - L2
     - switch_residue_hold_side_10pct listed as a tool fault; with the dummies' areas as drawn it
       still read -1.584 mV against +-1.5 mV
     - major
     - L1, and C1 = C2 units of 12.40 um in ls_atten; the 'tool:' reason is gone from
       signoff/pending
     - switch_residue_hold_side_10pct (stretch row, every corner, extracted switch)
     - run 8: -1.479 mV at ff_hot (bound +-1.5), extracted switch
   * - L3
     - pex_shorted_dummy claimed three times its share: 121.8 um2 on hold against 69.6 um2 drawn
     - minor
     - shared diffusion halves the hold strips; the 'tool:' row states the share that remains,
       measured against the same netlist with the dummies' areas as drawn
     - pex_shorted_dummy in signoff/pending; the development runs in doc/design-notes.md
     - development runs at ff_hot: +34 to +39 fF on hold, residue -0.10 mV at 0.2 V, leakage
       +0.25 nA at 105 C (listed as a 'tool:' row)
   * - L4
     - the fingers redrawn M M M M M M D D D passed DRC and LVS
     - major
     - a pytest runs Magic's own extraction of build/layout/ls_switch.gds and compares the
       centroids of main and dummy from the device positions and port labels
     - tests/test_switch_layout.py; the planted patch tests/faults/ls_switch_out_of_centroid.patch,
       applied to a copy
     - run 8 (pytest): 12 main and 6 dummy fingers, centroids 0.0000 um apart; the planted patch
       reads 2.16 um apart and is caught

Review of the plan mended after the built IP
--------------------------------------------

One reader, with one function run and one .noise deck, on the plan mended for the findings above.
N2 (the CI budget with six drawn cells) comes with the drawing of ls_ota, ls_atten and ls_bias and
is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest figure
   * - N1
     - the buffer of run 7 at tt with the ADC's 2 pF behind R: 201 uV at R = 0; 91 uV at the
       capacitor with R = 1 kOhm, which would pass with B1 and B2 unmended
     - major
     - the noise bench puts the ADC's 2 pF directly on out, the widest band
     - ota_noise (benches/ota_noise.sp)
     - run 9: the same row as B2: 83.0 to 85.4 uV at tt, 106.0 uV at ff_hot
   * - N3
     - build/extracted/ls_switch.spice lists X0 to X17 in Magic's order, with no coordinates
     - minor
     - the centroid test runs Magic's own extraction of the built GDS and reads positions and
       port labels there; the couplings come from the flat netlist
     - tests/test_switch_layout.py
     - run 8 (pytest): positions and labels read for all 18 fingers
   * - N4
     - each main finger's att strip faces a hold strip across its gate: 0.81 fF a 10 um finger,
       9.7 fF for 120 um against about 2.7 pF on hold, -49 dB before routing
     - minor
     - the feedthrough row is a stretch row at -52 dB; a T-network switch is a later step
     - feedthrough (stretch, every corner)
     - run 8: -49.9 to -49.8 dB at tt, -48.9 dB at ff_hot (stretch -52 dB; missed, listed in
       signoff/pending); extracted att to hold coupling 9.34 fF
   * - N5
     - the wake budget still summed to 500 ns: the worst clock phase waits 190 ns, so a 400 ns row
       leaves 210 ns for the bias and the buffer
     - minor
     - the Budgets table gives the bias 100 ns from pd release and the buffer 110 ns; wake_400
       judges the sum
     - wake_400 (binding own row), startup
     - run 8: bias start from pd release 51 to 88 ns (budget 100); wake 372 ns at ss_cold (limit
       400)

Review of run 8's documents and records
---------------------------------------

A reading of the datasheet, the model's guide and the model records of run 8, with transistor
estimates of the SNDR at ff_hot and fs_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest figure
   * - D1
     - tline parked differently for the two sequences misreads the droop rate, as the datasheet
       allowed; it also misstated the reading gap and the model's built-in values
     - minor
     - one park for both sequences; run 8's gap; built-in values called older
     - documents only
     - run 8: gap 0.61 mV
   * - S1
     - model SNDR 58.66 dB at ff_hot (buffer noise) and 59.44 dB at fs_cold (distortion fit);
       only tt was judged
     - minor
     - RISO 1.15 kOhm outside the loop; residue and turn-off fits mended
     - sndr_model_corners (stretch), ota_noise, adc_kick
     - run 9: 61.3 to 64.7 dB
