# letsample: design notes

One note for each design failure met, with its cause and its fix, from the bench and corner named
in the note. A figure marked "run 5" is from the `signoff run` of the first cut, on the schematic
with estimated wire loads. A figure marked "run 6" is from the `.ci/run` named in README.md, with
ls_switch, ls_holdcap and ls_clkdrv extracted from their layouts (capacitance only) and every other
block schematic. A figure marked "run 7" is from the `.ci/run` of commit 3a66578, with the model,
the sequencer and ls_top added. The sections on the drawn cells say which of their figures are
extracted. Every
other figure (the failures themselves, and fixes that later changes superseded) is from a
development run of that bench with `signoff sim`, made before the fix or between fixes and not kept.

## ls_atten and ls_switch

**Residue -2.75 mV at 0.2 V in (tt), -3.85 mV at ff_hot, with C1 = C2 = 1.0 pF.** (blk_switch)
Cause: at the main switch's turn-off edge, C1 (across R1) reaches ground only through the rail
source's 50 Ohm, so the att side looked smaller than the hold side and the hold side took more
than half of the channel charge, which the half-width dummy does not cancel.
Fix: C1 = C2 raised to 1.66 pF passed with 50 Ohm but gave +3.5 mV from a stiff rail; instead
C0 = 4.4 pF of MIM now holds the rail pin still at the edge, whatever the source impedance, and
C1 = C2 = 1.14 pF. Residue then -0.14 / -0.10 / -0.05 mV at 0.2 / 0.4 / 0.6 V in (tt, with a
0.1 pF stand-in for the buffer and 15 V/ns edges; the last note below moves C1 = C2 again once the
real buffer loads hold). C0 is not in the architecture's first-cut table; it is part of ls_atten.

**dRon 28 Ohm at ss_cold with a main switch of 8 x 10 um.** (blk_ron)
Cause: little gate overdrive at 0.6 V in with a 1.62 V supply at -20 C.
Fix: 12 x 10 um (dummy 6 x 10 um): 18.7 Ohm at ss_cold (run 5), under the 20 Ohm that THD
allows.

**Resistor ratio sigma 0.19 % with four short segments in series, at 115 um2 a resistor.**
(hand calculation from the kit's mismatch terms)
Cause: the kit's contact-head mismatch (6.3 %/sqrt(W) a head), which the W*L >= 100 um2 rule
of thumb does not cover.
Fix: fewer, longer segments (5.73 x 24.6 um) in two parallel strings of two: 0.069 %.

**Attenuator time constant 5.3 to 5.6 ns at the ss corners with C1 = C2 = 1.66 pF.** (blk_switch)
Cause: too much capacitance on att.
Fix: the rail-pin capacitor C0 let C1 = C2 shrink to 1.14 pF: 4.88 ns at ss_hot. The last note
below raised C1 = C2 again, and the time constant with it (5.26 ns at ss_hot, run 5).

## ls_switch (layout)

The figures in this section are from the extracted layout (`signoff extract signoff/ls_switch.toml
ls_switch`, Magic's capacitance-only extraction) unless a note names another run.

**att and vss came out shorted in the first extraction.** (signoff extract)
Cause: the script opened the cell with `load ls_switch`, which read the ls_switch.mag that an
earlier run had saved in build/layout, so the new drawing was painted over the old one, whose
substrate ring crossed the moved att bar.
Fix: the script renames Magic's empty start-up cell to ls_switch and never reads an old one.

**att to hold coupling 28.3 fF.** (signoff extract)
Cause: 19.8 fF is the fingers' own metal, 1.65 fF a finger (Magic's extraction of one generator
finger), because the att and hold strips face each other across every gate for their full 10 um.
The rest came from 2 um wide metal 2 att and hold buses that crossed the other net's strips.
Fix, first step: att strips run out on metal 1 to a bar beyond each row, and only a 1 um hold bus
crosses att strips: 22.6 fF. A 0.4 V step on att with the switch open still moved hold by
3.77 mV (a development deck at tt, not kept: the extracted switch, hold on 2 pF of kit MIM, no
buffer); the schematic, which has no such coupling, moved it by 0.001 mV.
Fix, second step: the generator draws metal 1 over only the outer half of each att strip and the
inner half of each hold strip (viadrn and viasrc at 50 % coverage, anchored at opposite ends), so
that att and hold metal no longer face each other: 0.81 fF a finger, and 11.9 fF in all once the att
straps moved 0.35 um further from the hold straps. The same deck then gave 2.03 mV (at 12.1 fF).
The cost is about 5 Ohm in series through local interconnect and diffusion, which the
capacitance-only extraction does not show: 4.7 Ohm at 0.2 V and 5.0 Ohm at 0.6 V in at ss_cold in a
distributed model of one finger (20 segments, 64 Ohm/um along each strip; a development run, not
kept), so dRon grows by about 0.3 Ohm. Note that the chain will still see about 0.45 % of any move
of att during hold (11.9 fF against 2 pF and the buffer's 0.6 to 0.7 pF): the function bench, whose
rail changes 5 ns into each hold, was run again with the extracted switch: -1.84 to +0.78 mV at tt
and -2.62 mV at ff_hot (run 6, limit +-5 mV), against -0.56 to +0.19 mV on the schematic in run 5;
the full-scale jumps carry most of it.

**Magic found 288 metal 1 overlaps of via 1 under 0.03 um, then 16 local interconnect overlaps
of poly contact under 0.08 um.** (make layout, Magic's full rules)
Cause: a via 1 needs 0.26 um of metal 1, wider than the generator's 0.23 um strips, and the
contacts that tie the end poly to the ring had local interconnect on one side only.
Fix: metal 1 is widened to 0.26 um around each via, and the local interconnect covers each poly
contact with 0.08 um to spare at both ends.

**hold coupled more to phi_m (2.505 fF) than to phi_d (2.267 fF), and Magic put 121.8 um2 of
junction on hold against 69.6 um2 drawn.** (signoff extract; blk_switch at ff_hot)
Cause: the two mirrored rows of nine separate diffusion islands gave every dummy finger two hold
strips of its own, and Magic merges the source and drain of a shorted dummy, so ext2spice wrote the
whole node's area once more on one dummy. The hold bus of metal 2 crossed twice as many main as
dummy gates, and nothing checked the centroid.
Fix: the switch is redrawn as one row of 18 fingers on shared diffusion, M D M M D M M D M twice,
with strips att | M | hold | D | hold | M | att ..., from one generator device (nf 18) whose strips
get no metal from the generator. The row is symmetric about its centre, so the main's and the
dummy's centroids coincide (0.000 um in both axes, `python3 -m letsample.layout_check`), and
tests/test_switch_layout.py checks them from Magic's own extraction of the built GDS. Every hold
strip is shared by a main and a dummy finger, so hold's drawn junction falls from 69.6 um2 and
493.9 um to 39.6 um2 and 247.9 um (12 strips of 0.33 x 10 um), and att's from 34.8 to 22.7 um2.
The schematic carries these areas, each shared strip split evenly between its two fingers.
Metal 1 covers the upper half of each att strip and the lower half of each hold strip, as before:
att to hold coupling is 9.34 fF, nearly all of it the fingers' own: att leaves upwards to a bar
above the row and hold through a metal 2 trunk across the row's lower half, and the trunk crosses
only the att strips' local interconnect. sw_ron, `signoff run signoff/ls_switch.toml`: dRon 18.73 Ohm at ss_cold, 5.31 Ohm at tt,
2.81 Ohm at ff_hot.

**In the first drawing on shared diffusion, hold coupled to phi_m with 2.04 fF and to phi_d with
1.43 fF.** (signoff extract)
Cause: Magic's fringe capacitance reaches 8 um (sidehalo in the kit's extraction rules), and
beyond its own two neighbours every hold strip sees twice as many main as dummy gates. Both gate
lines of metal 2 ran below and above the row with phi_m's nearer to it. In a variant with the trunk
left unconnected, Magic's extraction gave each hold strip alone about 155 aF to phi_m and 115 aF
to phi_d.
Fix: phi_d's lines moved nearer the row than phi_m's and phi_m's strap went to metal 3: 1.76 and
1.80 fF. The later drawing (next note) keeps the balance with phi_d's line over the lower pad
row, next to hold's metal, and the trunk 1.8 um above the diffusion's lower edge: 1.916 fF to
phi_m and 1.911 fF to phi_d (0.3 %). Moving the trunk by 0.2 um moves the balance by about 1 %;
the stubs from the pads to the lines do not move it.

**With phi_m's stubs beside the att exits, the residue at ff_hot was -1.27 mV at 0.2 V in, and
-1.69 mV with the hold side 10 % larger.** (blk_switch, development run `signoff sim
signoff/letsample.toml blk_switch --corner tt,ff_hot,ss_hot`, extracted switch)
Cause: att coupled to phi_m with 3.35 fF (1.83 fF in the two-row drawing), mostly from phi_m's
stubs running beside the att exits above the row. phi_m kicks att while the switch is still
closing, and that charge is shared with hold. The same run on the extracted netlist with only that
capacitor set to 2.66 fF read -1.197 and -1.616 mV: about 0.11 mV a fF.
Fix: phi_m's line runs over the upper pad row, so its pads need no stubs, and phi_d's over the
lower one: 2.33 fF, residue -1.171 mV and -1.591 mV with the hold side 10 % larger (same run).

**switch_residue_hold_side_10pct read -1.591 mV at ff_hot on the redrawn switch.** (blk_switch,
the run above; bound +-1.5 mV)
Cause: the hold side still takes more than half of the channel charge at 0.2 V in. The redraw
removed capacitance from both sides, and tau at ss_hot fell from 4.97 ns (run 7) to 4.85 ns.
Fix: C1 = C2 units of ls_atten from 12.27 to 12.40 um (315 fF, C1 = C2 = 1.58 pF), which spends
part of that time constant. The same bench, run again after the change, reads on the extracted
switch:

| corner | residue_mv (0.2, 0.4, 0.6 V in) | residue_cplus_mv | residue_cminus_mv | tau_ns | i_rail_ua |
|---|---|---|---|---|---|
| tt | -0.269, -0.092, +0.034 | +0.105 to +0.126 | -0.593 to -0.033 | 3.64 to 3.70 | 444.6 |
| ff_hot | -1.001, -0.588, -0.268 | -0.377 to -0.031 | -1.432 to -0.440 | 2.46 to 2.72 | 496.5 |
| ss_hot | -0.127, -0.006, +0.045 | +0.038 to +0.087 | -0.308 to +0.050 | 4.85 to 4.91 | 375.7 |

At ss_cold and fs_cold (a second run of the bench) the residue is -0.01 to +0.07 mV, -0.21 mV at
worst with the hold side 10 % larger, and tau at most 4.78 ns. At the ff_cold and sf_hot crossings
(outside CI, a development configuration that adds those corners) the hold side 10 % larger reads
-1.31 and -1.47 mV, against -1.60 and -1.73 mV in doc/crossings.md before the redraw.

The chain on the same tree, `signoff sim signoff/letsample.toml pedestal function blk_leak
--corner tt,ff_hot` (extracted switch, hold capacitor and clock driver): pedestal -0.33 to
+0.07 mV at tt and -1.17 to -0.36 mV at ff_hot; function -0.82 to +1.10 mV at tt and -1.25 to
+0.44 mV at ff_hot; blk_leak 0.38 to 0.39 nA at ff_hot and 105 C.

**Magic's merge of each shorted dummy still adds junction to hold.** (signoff extract; the
benches named below at ff_hot)
Cause: Magic merges a dummy finger's source and drain (both on hold) into one terminal, and
ext2spice then writes the whole hold node's junction (39.6 um2, 247.9 um) on the first dummy, on
top of every finger's own share: 69.3 um2 and 433.9 um extracted against 39.6 um2 and 247.9 um
drawn. Its share was measured by running the extracted netlist against the same netlist with the
dummies' areas as drawn (given to signoff as the cell's extracted netlist in a development
configuration): hold's capacitance in hold is 243 to 268 fF against 209 to 229 fF (hold at 0.6 to
0.2 V, a small AC deck of the switch alone), +34 to +39 fF; blk_switch reads -1.001 against
-0.901 mV at 0.2 V in, -1.432 against -1.354 mV with the hold side 10 % larger and -0.377 against
-0.267 mV with the att side 10 % larger; blk_leak 0.39 against 0.14 nA at 105 C.
Fix: none in the design. The chain is simulated on the extracted switch as it stands, so its
figures carry this share, and signoff/pending lists it (pex_shorted_dummy).

## ls_clkgen, ls_clkdrv and ls_testgate

**The clock path drew 6.6 uA in power-down at ff_hot.** (blk_clk)
Cause: an off pfet_01v8 of L = 0.15 leaks about 100 nA/um at ff and 105 C.
Fix: every pfet in both cells has L >= 0.25 (under 0.01 nA/um): 9.9 nA, while the main gate's
fall at ss_cold stayed at 29.7 V/ns into the first-cut 8 x 10 um switch. Into the final 12 x 10 um
switch: 6.9 nA at ff_hot and 24.3 V/ns at ss_cold (run 5).

**ls_testgate leaked 187 nA at ff_hot (b at vdd, a at 0.2 V).** (blk_testgate)
Cause: the same pfet leakage, in the pass pfet MTP of L = 0.15.
Fix: MTP L = 0.25: 0.12 nA, Ron unchanged (461 Ohm at 0.6 V, ff_hot; 1.29 kOhm at ss_cold;
run 5).

**The dummy's gate rose at half the main gate's fall rate (14 against 26 V/ns, ss_cold).**
(blk_clk)
Cause: the dummy chain's last pfet, scaled to half the load, is in triode near the top of the
turn-off window.
Fix: the dummy's last pfet as wide as the main's (54 um), third stage 6/18 um: about 80 % of the
main's rate at ss_cold into the first-cut switch; 18.0 against 24.3 V/ns (74 %) into the final
12 x 10 um switch (blk_clk's slew_d_vns, run 5). Its channel charge comes from hold whatever its
edge, so the dummy was not widened further.

**blk_clk read the wrong phi_d edge at ss_cold.** (blk_clk)
Cause: the operating point failed, the NOR latch started with phi_d low, and counting from t = 0
found one extra rise. Fix: every measurement starts after 250 ns.

**edges_ok read 0 on a clean waveform; the slew read 7 % low.** (blk_clk)
Cause: a level already high at the window's edge counted as a crossing; a 20 ps time step was too
coarse for a 25 ps edge. Fix: count transitions with both samples inside the window; 5 ps steps
(within 0.5 % of 2 ps).

## ls_ota and ls_bias

**Follower error -107 mV at 0.2 V in (tt) with a plain diode mirror.** (blk_ota)
Cause: the mirror's Vgs (0.94 V) put the pfet pair's drains so high that the pair left saturation
with 0.2 V at its gates. Fix: a lifted mirror (RL with a small bleed current) so that both pair
drains sit at the second stage's Vgs.

**With the lift from RL alone, the offset drifted 0.6 to 1.8 mV at the hot corners.** (blk_ota)
Cause: a PTAT lift against the mirror's overdrive. Fix: source resistors in the mirror (res_high_po,
the same kind as RL), so that the lift is I R of like resistors: the spread is now within 0.05 mV.

**Phase margin 50 deg with a 160 um2 mirror and 3 pF of Miller capacitance.** (ota_loop)
Cause: the mirror pole and the second stage's gate load. Fix: 45 um2 mirror devices, M5 L = 0.75,
Rz 0.95 kOhm: at least 66.3 deg at every corner, gate off and on (run 5).

**Start-up took 300 ns.** (startup)
Cause: L = 1 pfet copies put 4 pF on pbias. Fix: 2.5/0.5 um units: 171 ns at tt (run 5).

**The start-up stayed on and the reference ran 36 % high.** (startup)
Cause: a single 0.42/8 um pull-down outsank the sense pfet (0.42/20 um leaves the model's bins at ss).
Fix: three 0.42/8 um in series and a two-unit sense device.

**Each cell's pd inverter leaked 75 nA in power-down at ff_hot.** (dev power-down run)
Cause: its pfet of L = 0.15. Fix: L = 1: under 1.2 nA.

**A 0.5 pF bypass across the 65 kOhm lift resistor stretched wake to 340 ns.** (dev wake run)
Cause: a 32 ns time constant on the mirror gate. Fix: 0.1 pF: about 200 ns for bias and buffer.

**Held output off by +0.18 / -0.15 mV at tt and +0.26 / -0.21 mV at ss_hot after a full-scale
step.** (settle, judged against the steady-state hold, development runs of `signoff sim
signoff/letsample.toml settle`)
Cause: the output's 0.4 V step kicked pbias by 3.9 mV through the Cgd of M6 and MT. On about
3 pF of gates behind ls_bias's diode, pbias recovered with a 22 ns time constant and was still
0.5 mV off when the hold began, so the tail current, the mirror gate x and the tail node kept
moving and pulled the floating hold node through the pair's gate capacitance (+0.12 mV between
2 and 40 ns into hold).
Fix: ls_ota biases its PMOS sources from a local 18-unit diode MPL (60 uA), fed from pbias by MB1
and the NMOS turnaround MNB1/MNB2. pl recovers in a few ns, and pbias sees only MB1. settle then
read -0.009 / +0.0005 mV at tt and within 0.024 mV at ss_hot, ss_cold and fs_cold.

**The pair left saturation with 0.2 V in at ff, 1.62 V, 105 C (-2 mV), and the follower error
reached -1.21 mV at fs_cold.** (development operating-point runs of ls_ota; thd at fs_cold
-57.9 dB before the fix)
Cause: both pair drains sat at Vgs(M5), about 0.64 V, and the n-well lift of the pair's threshold
shrinks with the supply. At fs_cold the lift also stopped tracking (y - o1 = +21 mV), because M3
(L = 0.5) and M5 (L = 0.75) ran at different lengths and current densities.
Fix: M3, M4 and M5 are nfet_01v8_lvt, which lowers the drains by about 0.1 V, and M3/M4 take M5's
length and current density (4 fingers of 22.5/0.75 at 24 units, M6 120 units), so that
Vgs(M3) = Vgs(M5). The lift then has to cancel only I3 RS3, and RL is a ratio of like
resistors (12 x RS3 and 10 % for M3's body effect) fed by a 2-unit bleed. The pair keeps 107 mV
at ff, 1.62 V, 105 C and 173 mV at fs_cold, y - o1 stays within 5 mV, and thd at fs_cold is
-81.6 dB (run 6). The price is matching: the buffer's offset sigma rose from 0.53 mV (run 5) to
0.78 to 0.79 mV (run 6, target 0.8 mV), and pedestal_mc_low's 3 sigma from -2.76 to -3.42 mV at
ff_hot (limit +-5 mV).

**ota_loop printed nothing for a case with no unity-gain crossing, so that case went unjudged.**
Cause: the deck echoed a remark and went on. Fix: such a case ends the run with status 1, which
signoff counts as a failed run; the block benches that guarded each measure the same way now end
the same way. A copy of the deck with its sweep stopped at 1 MHz failed as expected (development
run).

**The pair kept only 13 to 16 mV with 0.2 V in at the fs_hot crossing (fs, 1.62 V, 105 C).**
(blk_ota in the crossing run, doc/crossings.md; thd there -62.6 dB, limit -60 dB)
Cause: the kit's fs corner moves the lvt pfet's threshold by +0.155 V (its ff corner by only
+0.09 V), so at 105 C the pair's |Vth| with body effect is 0.38 V against 0.67 V at tt, while its
drains stay at Vgs(M5), 0.53 V. The margin follows |Vth| and the drain level, not the pair's size.
Three attempts, each measured with `signoff sim` at the corner named (schematic ls_ota):
1. A 150/3 um pair (same area, lower gm): 27 mV at fs_hot, but thd there fell to -56.7 dB and
   settle at ss_hot rose to 0.124 mV, because the slower buffer tracks the sine with more lag.
2. That pair with M5 and M3/M4 twice as wide (Vgs(M5) 41 mV lower): 67 mV at fs_hot, but the phase
   margin fell to 56 deg at ff_hot and 54.7 deg at ff, 1.62 V, 105 C.
3. Attempt 2 with Cc = 3 pF and RZ retuned: 70 deg at ff_hot, but settle missed by 0.70 mV at ss_hot
   and thd fell to -59.1 dB at fs_hot.
None is better overall than the design as it stands, which meets every locked row at every corner.
The case stays as the stretch rows ota_pair_margin_fs_hot (13.4 mV) and thd_fs_hot (-62.6 dB), and
is listed in signoff/pending. A first stage whose drains sit lower (a folded cascode) would be the
next step.

**blk_leak stopped with "timestep too small" at ss, 1.98 V, 105 C.** (crossing run)
Cause: abstol 1e-15 A and chgtol 1e-18 left no step at phi_d's edge once the extracted switch's
junctions loaded hold. Fix: abstol 1e-14 A and chgtol 1e-16, still 1e-5 of the nanoamperes read:
0.86 nA there, against 0.85 nA with gmin raised instead (two development runs). The case is kept as
the stretch row switch_leak_ss_1v98.

## ls_core and its benches

**function's error read about +2.9 mV too high at every level.** (function, tt, with the buffer
shorted out in a development run)
Cause: the rail pin was read at the instant hold begins, when phi_m's falling edge has already
kicked it by about 6 mV through the main switch's overlap and C1, across the bench source's
50 Ohm.
Fix: the rail is read 1 ns before hold begins, as the pedestal's att is (letsample/measure.py,
with a known-answer test).

**Pedestal -3.2 mV at 0.2 V in at ff_hot once the real buffer loaded the hold node.** (pedestal,
ff_hot, first chain run)
Cause: the buffer's input (0.6 to 0.7 pF, its pair's gate to n-well) adds to the hold side, which
the attenuator's first C1 = C2 = 1.14 pF had been matched against with a 0.1 pF stand-in, so the hold
side took more than half of the channel charge.
Fix: C1 = C2 = 1.42 pF (five units a side): pedestal -1.27 to -0.39 mV at ff_hot, -0.41 to
+0.03 mV at tt (run 5). blk_switch now loads hold with ls_ota itself and drives the switch with
ls_clkgen and ls_clkdrv, so that its residue is the chain's. The larger C1 and C2 lengthen the
attenuator's time constant to 5.26 ns at ss_hot, over its 5 ns target (signoff/pending); settle
still meets its row with 0.037 mV (run 5).

**Half of the pedestal bench's holds read about 0.2 mV high at tt.** (pedestal, review B3)
Cause: the rail changed 5 ns into every second hold, so those holds carried the att-to-hold
feedthrough of the open switch (0.40 % of att's move, -48 dB) on top of the pedestal.
Fix: the rail changes 5 ns into a track, and every hold is clean: -0.566 to -0.209 mV at tt
(development run of `signoff sim signoff/letsample.toml pedestal --corner tt`, before the switch
was redrawn). The feedthrough bench measures the moving hold on its own: -47.97 dB up and
-47.98 dB down at tt in the same development run, against the stretch row's -52 dB.

**pedestal_mc_low read 5.36 mV at fs_cold (limit +-5 mV), from one sample of 30.** (clean-clone
`.ci/run` of commit a19c6c7)
Cause: the bench took its first hold 52 ns after the operating point, and that point leaves the
floating hold node near 0 V, with out at 3 mV and o1 near the top. In the first track o1 has to come
down through Cc before out can rise, and in sample 30 at fs_cold out was still 60 mV short when the
switch opened; its climb then moved hold by 5 mV through the pair's gate capacitance. Every other
sample read within +-2.3 mV. The same bench also stepped the rail 3 ns into the first two holds,
the hold-mode feedthrough that review B3 found in the pedestal bench, about +0.7 mV on the low and
middle levels at ff_hot.
Fix: the bench runs three warm-up periods at rail 0.4 V, takes its three holds from 300 ns and
steps the rail 5 ns into a track, as the pedestal bench does. fs_cold then read -2.48 to
+2.43 mV (3 sigma, signoff sim). After pd the buffer starts from out and o1 at 0 V instead (B4's
pull-downs), which the wake rows judge.

## ls_holdcap

The figures in this section are from the extracted layout of layout/ls_holdcap.tcl: the wiring
capacitance from `signoff extract signoff/ls_holdcap.toml ls_holdcap`, and CH from the ch_cap bench
of signoff/ls_holdcap.toml, at the corner named. "Final" is the final `signoff run
signoff/ls_holdcap.toml`.

![ls_holdcap layout](figures/ls_holdcap_layout.png)

The drawn cell (`make layout`, layout/ls_holdcap.tcl): the 8 units of CH in the middle 4 x 2, a ring
of 16 dummy units, the hold trunk in the channel between the two active rows.

**CH read 2.38 pF at ss_cold with the generator's full top-plate contact.** (ch_cap, ss_cold;
bound 2.3 pF)
Cause: Magic counts met4 over met3 as wiring capacitance even inside a MIM unit, where the MIM's
own top plate lies between the two metals. With the full contact, met4 covers each unit's whole
plate, and hold carried 114 fF of wiring capacitance, about 12 fF a unit.
Fix: each unit's top-plate contact is a 0.32 um strip (the generator's ccov 3), and the stub to
the hold trunk continues that strip. One unit alone then carries 2.1 fF instead of 12.5 fF (an
extraction of the generated unit by itself), and hold's wiring is 24.7 fF (final).

**The hold trunk over the met3 sheet left CH 2 fF over its bound at cap high.** (extraction of a
variant; sum by hand)
Cause: a 0.5 um met4 trunk over the vss sheet of bottom plates: 33.7 fF of wiring, so 2.268 +
0.034 = 2.302 pF at ss_cold.
Fix: the sheet is open along the channel between the active rows, and the trunk runs there over
a met1 shield on vss: 24.7 fF.

Note that the 8 units alone give 1.7498 pF at cap low (ch_cap, ff_hot, schematic), just under the
1.75 pF bound, so hold's wiring is what meets it: 1.7745 pF at ff_hot, 2.0246 pF at tt and
2.2926 pF at ss_cold (final). Any change to the hold wiring must keep its extracted capacitance
between about 0.3 fF and 32 fF.

## ls_clkdrv

The two driver chains are drawn by layout/ls_clkdrv.tcl. The dummy chain is the main chain mirrored
about the shared vss rail, so phi_m and phi_d leave the east edge 1.8 um apart on routes of equal
length. The cell is 15.82 x 26.2 um (414 um2). You sign it off alone with `signoff run
signoff/ls_clkdrv.toml`, where DRC (the kit's KLayout deck and Magic's full rules) and LVS are clean
and drv_slew drives m and d through 50 Ohm with 0.5 ns edges into the gates of 12 main and 6 dummy
kit nfets of 10/0.15 um. The row's bound is 15 V/ns for the main gate's fall.

| corner | main gate fall, schematic | main gate fall, extracted | dummy gate rise, schematic | dummy gate rise, extracted |
|---|---|---|---|---|
| tt | 37.9 V/ns | 34.1 V/ns | 33.8 V/ns | 30.9 V/ns |
| ss_cold | 27.2 V/ns | 23.8 V/ns | 21.5 V/ns | 19.2 V/ns |
| ss_hot | 25.0 V/ns | 22.3 V/ns | 21.3 V/ns | 19.2 V/ns |
| fs_cold | 31.0 V/ns | 27.5 V/ns | 26.2 V/ns | 23.9 V/ns |

The schematic figures are from `signoff sim signoff/ls_clkdrv.toml drv_slew --schematic`, the
extracted ones from `signoff run signoff/ls_clkdrv.toml` (capacitance only). The extraction puts
18.3 fF on phi_m, 15.9 fF on phi_d and 17.5 fF on mc, the last main stage's gate, which together
cost 10 to 12 % of the fall rate.

**Magic's full DRC found 32 via1 faults and the KLayout deck two on the first drawing.**
(`signoff run signoff/ls_clkdrv.toml --only drc,lvs`)
Cause: a via1 is 0.26 um wide, wider than the 0.23 um metal1 that the kit's generator puts on each
source and drain column, so the column did not surround it, and the metal2 straps ended flush with
their end vias.
Fix: metal1 is widened to 0.32 um under every via1, and every strap runs 0.03 um past its end vias.

**A second run of the script wrote no GDS ("Failure to read entire subtree").** (`make layout`)
Cause: `load ls_clkdrv` read the .mag left by the run before, whose device cells had not been
saved, and the script drew over it.
Fix: the script starts from `cellname create` and saves every cell by name with `writeall force`.

**`signoff validate` refused the configuration with tt, ss_cold and ss_hot.**
Cause: an analog configuration needs two extremes of different process, and both slow corners
are ss.
Fix: fs_cold is added, where slow pfets raise the last nfet's gate (27.5 V/ns, extracted).

## ls_atten: power-down, time constant and residue

The figures in this section are from development runs of `signoff sim signoff/letsample.toml
BENCH --corner C`, with ls_switch, ls_holdcap and ls_clkdrv extracted, unless a note says
otherwise. "Run 7" figures are from the run named in README.md.

**The rail pin drew 449 uA in power-down at ff_hot, 105 C.** (review C4; pd_current counted vdd
alone)
Cause: R2 went straight to vss, so the divider stayed on whatever pd did.
Fix: R2's two strings end on a node foot, which MPD (nfet_01v8, 40 x 10/0.15 um) closes to vss
while pd is low. Its gate is pd inverted inside the cell, by devices of L = 0.25 because a 0.15 um
pfet leaks about 100 nA/um at ff_hot. The on-resistance (2.2 Ohm at tt, 3.1 Ohm at ss_hot) is part
of R2 and lifts att by up to 0.58 mV at 1.2 V (function at ff_hot, the worst corner), within the
1 mV that the attenuator's budget allows. The rail now draws 1.6 to 3.2 nA in power-down at 105 C,
and pd_current counts vdd and the rail pin together on ls_top.

**The attenuator's time constant was 5.35 ns at ss_hot, and the residue -1.63 mV at 0.2 V in at
ff_hot.** (blk_switch; targets 5 ns and +-1.5 mV)
Cause: R1 = R2 = 1.47 kOhm with C1 = C2 = 1.42 pF. The hold side, with the buffer's input and the
extracted switch's junctions, is slightly larger than the att side, so the hold side takes more
than half of the channel charge. More att capacitance recentres the residue but lengthens tau, and
a smaller R shortens tau but raises the rail current (449 uA at ff_hot, target 0.5 mA). Every
+0.1 mV of residue at ff_hot costs about 32 fF on att, or 0.55 % of tau.
Three attempts, each with blk_switch at ss_hot (tau) and ff_hot (residue and rail current):
1. Segments of 22.53 um (R 8 % lower): tau 4.87 ns, rail 487 uA, residue unchanged (-1.64 mV).
2. Attempt 1 with C1 = C2 3.5 % larger (units of 12.11 um): tau 4.97 ns, residue -1.36 mV, with
   the hold side 10 % larger -1.76 mV.
3. Segments of 22.27 um (R 9 % lower) and C1 = C2 6.2 % larger (units of 12.27 um): tau 4.98 ns,
   rail 493 uA, residue -1.16 mV, with the hold side 10 % larger -1.57 mV. This is kept, with the
   segments later shortened to 22.08 um: with the buffer's slew-rate change on hold, tau read
   5.008 ns at ss_hot (a trial CI run), and 22.08 um gives 4.97 ns and 496 uA, residue -1.31 mV and
   with the hold side 10 % larger -1.69 mV at ff_hot. At the ff_cold crossing (ff, 1.98 V, -20 C)
   the rail then draws 529 uA (crossing run), over the 0.5 mA target. The resistor's spread from
   ss_hot to ff_cold is wider than the two targets allow together, so that case is listed in
   signoff/pending.
With the hold side 10 % larger the residue still misses by 0.07 mV on the extracted switch. On the
schematic switch, with the drawn junction areas, the same case reads -1.30 mV (blk_switch
--schematic at ff_hot, on the final tree), and the residue -0.90 mV. The difference is the junction that Magic's
extraction adds to the dummy fingers (about 85 fF on hold; signoff/pending, pex_shorted_dummy).

## ls_ota: slew rate

**The buffer slewed at 32.4 V/us rising at fs_cold and ss_cold, against the 40 V/us target.**
(blk_ota sr_vus, development runs at the five corners)
Cause: the slew rate is the tail current over Cc (2.5 pF), and the second stage must carry the
tail current times (1 + CL/Cc) while out slews, with CL about 3 pF.
Two attempts:
1. The tail alone, 44 to 60 units (M3/M4 widened to keep M5's current density, RS3/RS4 shortened
   to keep I3 RS3): 38.1 V/us at ss_cold. M6 (120 units) then ran short of current, so M5 nearly cut
   off during the slew, and the mirror gate x lagged the tail through RL with only 0.1 pF of CB.
2. The tail of 60 units (196 uA at tt), M6 of 128 units (450 uA), CB 0.4 pF, RZ 1.03 kOhm, and RS3/RS4
   of L = 22.2 so that y stays within 4.5 mV of o1: at least 41.3 V/us at every corner. This is kept.
   The phase margin at ff_hot falls from 65.8 to 60.5 deg and the buffer draws 1.29 mW at tt (budget
   1.3 mW). The offset sigma fell from 0.78 to 0.76 mV because the mirror is larger, and the pair
   margin at the fs_hot crossing rose from 13.4 to 16.1 mV.
A Cc of 2.0 pF raised the slew rate but left 52.9 deg at ff, 1.62 V, whatever RZ (L 4.5 to 12 um).
RS3/RS4 scaled by the current ratio left y high, because res_high_po's contact heads do not scale
with L.

## ls_ota: output noise

**The model's SNDR was 54.6 dB at tt against the stretch row's 60 dB.** (model; the buffer's output
noise from .noise of ls_ota in unity gain on the ADC's 2 pF, 10 kHz to 100 GHz, was 271 uV rms at
tt and 367 uV at ff_hot, against 46 uV of kT/C on hold)
Cause: about 80 % of the noise power lies between 120 and 250 MHz. The loop crosses over near
75 MHz, but RZ's zero cancels the output pole, so the loop reaches -180 deg near 200 MHz with only
about 7 dB of gain margin, and every source inside it is boosted about twice there. The bias chain
that sets pl (MB1, MNB1, MNB2, MPL and ls_bias's MN2) gave about 190 uV of the 271 uV.
Three attempts, each with its figures from `signoff sim` at the five corners (schematic ls_ota):
1. CPL, 4 pF of MIM from pl to vdd, filters the bias line above about 20 MHz and divides the kick
   that out's step puts on pl: 201 uV at tt, 270 uV at ff_hot, SNDR 57.0 dB. Every row still holds
   (phase margin 60.8 deg at ff_hot, settle within 0.026 mV), but wake at ss_cold rises from 272 to
   392 ns, because MNB2 must pull pl down 1.1 V through the extra 4 pF at pd release. This is kept.
2. Attempt 1 with RZ 0.71 kOhm, which damps the peak above the crossover: 169 uV, but the rising
   slew rate fell to 38.7 V/us at ss_cold. Over RZ's L of 4.5 to 6 um the slew rate rose from 38.7
   to 41.0 V/us while the noise rose from 169 to 192 uV.
3. Attempt 2 with the bias current moved from the local diode into the tail and M6 (MPL 9 units,
   MB1 2, MT 66, M6 131, M5 15 fingers, RS3/RS4 L = 20.3, CPL 2 pF): 173.5 uV, SNDR 58.2 dB, 41.1 V/us,
   60.4 deg, but wake 452 ns at ss_cold and settle 0.043 mV at ss_hot, so it was not kept. With
   CPL at 4 pF settle reached 0.076 mV, because halving MPL doubles pl's recovery after the kick.
An isolation resistor inside the loop lowered the noise (150 Ohm: 162 uV) only at the cost of the
phase margin (54.8 deg). The next step is a resistor outside the loop, with the feedback taken
before it, which needs another port on ls_ota; estimated 80 to 90 uV on the ADC's capacitor with
1 kOhm. The stretch row stays unmet, in signoff/pending.

## ls_ota: re-compensation

The buffer is now a folded-cascode Miller OTA. The pfet_01v8_lvt pair (225/2 um, as before) drives
the fold nodes f1 and f2, which the NMOS cascodes MC1/MC2 hold near 0.35 V. A wide-swing NMOS
mirror (M3/M4 with RS3/RS4, gate on y above MC1) sits below them, and two small resistor-degenerated
PMOS sources (MPA/MPB with RTA/RTB) sit above. M5 (nfet_01v8, 240/0.5) and M6 (degenerated by R6)
form the second stage, with Cc = 4.1 pF and RZ = 343 Ohm from o1 to out. pd pulls out, the tail and
every inner node to a rail. Each figure below is on the schematic, from `signoff sim
signoff/letsample.toml BENCH --corner C -j 3 --out build/signoff/ota-dev` unless it says that it
comes from a development deck (a .noise, .ac or transient deck of ls_bias and ls_ota alone, run
outside signoff at the corner named and not kept).

**The pair sat at Vgs(M5), so it had no headroom at fs, 1.62 V, 105 C (review B6).**
Fix: the fold. The pair's drains now sit at f = I3 RS3 + Vgs(MCN) - Vgs(MC), set by the bias vcn.
A first vcn made of I RCN alone drifted with the bias current and the resistor corner (f from
0.35 V at tt to 0.58 V at ff_hot), which left the pair 13 mV at fs_hot and MC2 in triode at ff_hot
(development .op deck). MCN, a diode at about 18 times MC's current density, gives the needed margin from
a Vgs difference instead, and RCN follows RS3. blk_ota now reads 146 mV at fs, 1.62 V, 105 C,
219 mV at ff, 1.62 V, 105 C and at least 234 mV at the five corners, with A0 of 87 dB or more.

**Indirect compensation (Cc from out to f2) was unstable.** (development .ac deck, tt and ff_hot)
The inner loop out, Cc, f2, MC2, o1, M5 has two integrators above gm(MC2) / Cc, about 40 MHz, and
rang near 200 MHz: gain margin -1 to 6 dB, and .noise read 300 to 1,100 uV. An extra capacitor on
o1, a resistor in series with Cc and more cascode current did not damp it. Miller compensation to
o1 with a small RZ is kept.

**Gain margin and peaking (review B1).** With Cc = 4.1 pF the loop crosses at 19 to 47 MHz and
RZ (343 Ohm, about 2 / gm5) puts its zero above the crossover. ota_loop at the five corners: phase
margin 64.5 deg or more, gain margin 11.2 dB or more with the ADC's 2 pF, 12.5 dB with 0.1 pF and
10.6 dB with 4 pF (all at ff_hot), phase margin 68.8 deg with 0.1 pF and 60.3 deg with 4 pF, and
closed-loop peaking 0.44 dB at most (test gate on).

**A falling output slewed at 3 V/us, and settle read 123 mV at tt.** (settle, tt)
Cause: with the Miller capacitor on o1, a falling output needs o1 lifted by Cc dV/dt, and only the
top source MPB (13 uA) can lift it; the cascode MC2 can only sink. blk_ota's sr_vus, the steepest
slope of the step, did not show it. Fix: MDET and MBST. When the input falls, M2 takes the whole
tail and lifts f2; MDET then pulls gb down and MBST lifts o1. With the loop settled, f2 sits at
0.27 to 0.42 V, MDET is off and MBST leaks under 1 nA (development .op deck at seven corners).
A development transient of a 0.4 V step then settled to 1 mV in 34 to 54 ns falling and 21 to 34 ns
rising at the five corners and the two crossings, and settle read 0.014 mV at tt.

**Wake: the buffer needed 524 ns at ss_cold to come within 0.1 mV.** (development transient of
ls_bias and ls_ota from pd release, out held at 0.6 V)
Cause: pr (13.4 uA into 1.5 pF of M6's gate and its 0.8 pF filter) settled in 520 ns and vcn
(6.7 uA) in 400 ns; the bias line pl with a 1.8 pF filter took 200 ns. Fix: MB1 doubled, MNB1-3 at
L = 1, 40 uA into MPR, 13.4 uA into vcn, the M6 filter cut to 10.4 kOhm and 0.2 pF, and CPL to
1 pF. The same deck then read 186 ns at ss_cold, 142 ns at tt and 114 ns at ff_hot. The price is
noise (below) and 0.07 mW.

**Output noise stays above 110 uV at the hot corners (review B2).** (ota_noise; the ADC's 2 pF
directly on out, 10 kHz to 100 GHz, estimates from .noise)
The floor is set by the output stage. Above the crossover M5 is tied to out through Cc and RZ, so
out sees about kT / CL (gamma5 + gm5 RZ): about 60 uV from M5 and 48 uV from RZ at tt, 73 and 57 uV
at ff_hot. The first stage adds about kT / Cc times its excess factor. Three attempts:
1. Cc = 2.5 pF, RZ about 0.6 kOhm, plain PMOS sources: 167 uV at tt (development .noise deck); the
   top sources gave as much as the pair, and RZ as much as M5.
2. Cc = 4.1 pF, tail 221 uA, MPA/MPB and M6 degenerated, 1.8 pF on pl, 0.8 pF in M6's filter:
   105.8 uV at tt, 111.7 uV at ss_hot, 127.5 uV at ff_hot, 89 to 91 uV at the cold corners
   (development .noise deck), but wake at ss_cold needed 524 ns (above).
3. RZ = 0: M5 alone still gave 58 uV at tt, and the gain margin fell to 7 to 9 dB. M5 as
   nfet_01v8_lvt saved 3 uV but put MC2 in triode at ff_hot.
Attempt 2 with the wake fix read 110.5 to 113.3 uV at tt, 93.1 to 94.7 uV at ss_cold, 115.9 to
119.5 uV at ss_hot, 134.7 to 141.1 uV at ff_hot and 94.9 to 96.9 uV at fs_cold, against 189 to
279 uV before. The thd fix below (attempt 4, the top sources raised to 103 uA) added about 11 uV at
tt: 121.5 to 124.1 uV at tt, 101.6 to 102.9 uV at ss_cold, 126.0 to 129.5 uV at ss_hot, 148.5 to
155.1 uV at ff_hot and 103.4 to 105.1 uV at fs_cold (signoff sim, one corner each), and the top
sources at L = 1 (below) about 3 uV more. Inside the loop, meeting 110 uV at ff_hot would need
more capacitance on out, or a larger Cc with the tail current to slew it, and the buffer is past its
1.3 mW. The row is met with a resistor outside the loop (ls_ota: isolation resistor, below).

**The slew-rate target is missed at ss_cold.** blk_ota reads 30.7 V/us rising at ss_cold (target
40 V/us; 45.3 V/us at tt), on the buffer as built. The tail of 221 uA at tt falls to 149 uA at
ss_cold with the bias, on 4.1 pF. Settle holds (0.010 mV at ss_cold), and so does thd once the top
sources were raised (below), so the tail was not raised into the power budget.

**thd read -30.6 dB at tt on the re-compensated buffer (limit -60 dB).** (thd, tt; development
decks of the thd bench with hold, att and the buffer's inner nodes saved)
Cause: the top sources MPA/MPB carried 13 uA each. MC2 carries MPA + I1 - I2, so a pair imbalance
of 13 uA, about 11 mV at the pair's 1.18 mS, cut it off. A falling out needs o1 lifted by
Cc dV/dt, 25 uA for the thd sine's 6.1 mV/ns on att, and only MPB could give it. In the middle of
track the buffer slewed, MDET fired and out fell 230 mV below hold, and att and hold followed
through the pair's gate capacitance. The settle bench's step starts from a settled buffer and did
not show it; ota_loop is small-signal.
Fix: MPA/MPB at 8/3 of MPR (103 uA each at tt, about It / 2), so that MC2 stays on over +-It / 2 of
imbalance. RTA/RTB scale with them; MC1/MC2, M3/M4 and RS3/RS4 scale so that f1, f2 and y keep
their levels. Attempts (development decks of the thd bench at tt, thd of out at the ADC instants):
1. MPA/MPB 4 x (51 uA): -44.7 dB; the sine's steepest slope still nearly cut MC2 off.
2. The same with Cc halved: -52.1 dB, and the phase margin fell to 42 deg (ota_loop's deck).
3. MPA/MPB 8 x alone: M4 fell into triode and out sat 100 mV under hold.
As built (signoff sim, one corner each): thd -77.8 dB at tt, -73.5 dB at ss_cold and -72.6 dB at
ff_hot; ota_loop at tt: phase margin 71.5 deg or more, gain margin 13.2 dB or more, peaking
0.34 dB. The price: 0.32 mW and noise (ota_noise 121.5 to 124.1 uV at tt, 110.5 to 113.3 uV
before), as the top sources' degeneration fell from 22.9 to 2.9 kOhm.

**The follower error read -0.86 mV at ss_hot (stretch bound 0.8 mV) once the top sources carried
103 uA.** (ota_follower_error in a clean-clone `.ci/run` of commit a320d4c)
Cause: MPA's drain sits at y (0.89 V at tt) and MPB's at o1 (0.78 V); at L = 0.5 that difference in
Vds, on 8 times the current, gave a systematic offset of -0.52 mV at tt and -0.86 mV at ss_hot.
Fix: MPA/MPB at L = 1 (W = 180, 36 x 5 um), which raises their output resistance: -0.17 mV at tt and
-0.29 mV at ss_hot (blk_ota, signoff sim). The same change costs about 3 uV of noise at tt (ota_noise
124.3 to 127.0 uV) and keeps thd at -79.2 dB at tt and -72.7 dB at ss_cold, and the loop's gain
margin at 11.3 dB or more at ff_hot (development decks of the thd and ota_loop benches). The buffer
draws 1.55 mW at tt (blk_ota's p_ota_mw) against its 1.3 mW budget, which signoff/pending lists.

**Power-down (review B4).** ota_pd reads out under 0.6 uV and the tail under 0.6 uV at every
corner, 2 us after pd rises from a settled 0.6 V.

## ls_ota: isolation resistor

**The model's SNDR read 58.66 dB at ff_hot against the stretch figure of 60 dB.** (model, ff_hot,
development run on commit c13f732; the stretch row sndr_model_corners)
Cause: the buffer's output noise, 158.7 uV at ff_hot in the model's fit (153.8 to 160.7 uV in
ota_noise, run 8). With 59 uV of kT/C and the THD, 60 dB leaves about 130 uV for the buffer there.
Fix: RISO, a res_high_po from a new port fb to out. The second stage, the Miller capacitors and the
test gate stay on fb, where the loop closes, and the ADC's 2 pF sits on out behind RISO, which
filters the buffer's noise above about 70 MHz. With 1.2 kOhm ota_noise read 82.2 to 84.6 uV at tt
and 101.5 to 104.8 uV at ff_hot, and the model's SNDR 61.40 dB at ff_hot (development runs on commit
da3a08c). RISO is now 1.15 kOhm (the next two notes).

**RISO of 1.5 kOhm left 0.27 mV of the ADC's kick at the ADC instant at ss_hot.** (adc_kick,
development runs with RISO of 1.0, 1.2 and 1.5 kOhm)
Cause: the kick's charge (about 0.8 pC) lands on fb, moves inn, and reaches the floating hold node
through the input pair (-6.7 mV 1 ns after the connection at fs_cold with 1.2 kOhm). What is left
40 ns later is the loop's recovery, with about 5 ns of time constant that RISO C stretches. A
first-order RC estimate (about 27 uV) misses it.

| RISO | kick at ss_hot | noise at ff_hot | noise at tt |
|---|---|---|---|
| 1.0 kOhm | 0.087 mV | 109.7 uV | 88.1 uV |
| 1.2 kOhm | 0.155 mV | 104.8 uV | 84.6 uV |
| 1.5 kOhm | 0.268 mV | 98.9 uV | 80.3 uV |

Fix: RISO of 1.2 kOhm, which kept the kick within 0.177 mV (fs_cold) and the noise within
104.8 uV (ff_hot) at the lock's corners. The plan's 2 kOhm and its 90 uV aim at ff_hot are out of
reach under the kick row.

**With RISO of 1.2 kOhm the kick read 0.2035 mV at the fs_hot crossing (fs, 1.62 V, 105 C).**
(crossing run of 2026-12-26 on commit 5a2be46)
Cause: RISO at res high and the kit's slow nfet, hot, where the loop recovers slowest. The same run
read the noise at 108.4 uV at ff, 1.62 V, 105 C, so RISO has little room either way.
Fix: RISO of 1.15 kOhm (L 9.02 um): 0.1812 mV at the fs_hot crossing and 0.1351 mV at ss_hot, with
109.6 uV at ff, 1.62 V, 105 C, 108.2 uV at ss, 1.62 V, 105 C with low passives and 106.0 uV at
ff_hot (development runs). Both crossing cases are rows now (adc_kick_fs_hot and
ota_noise_ff_1v62). A wider margin on both would need a faster loop or less coupling from fb into
hold.

**The first adc_kick deck read 9 uV because the ADC never connected.** (adc_kick, tt)
Cause: the kit nfets of the ADC's switch were given their pins as d s g b.
Fix: d g s b, and the deck now stops unless the ADC holds the far end before the hold, follows out
after the connection and connects no earlier than hold begins.

**blk_ota's slew rate read 23.4 V/us at ss_cold with RISO, against 30.7 V/us in run 8.**
(blk_ota, ss_cold, development run on commit da3a08c)
Cause: the reading was the steepest slope of out, which took the input edge's feedthrough in the
first nanosecond of the step. Run 8's 30.7 V/us at ss_cold is that spike, and the slewing itself
ran at about 25 V/us. RISO filters the spike at out.
Fix: sr_vus is fb's mean slope from 20 to 80 % of the 0.4 V step, and sr_out_vus the same at out.
In that reading the buffer without RISO slewed at 24.4 V/us at ss_cold and with it at 23.3 V/us
(fb) and 21.9 V/us (out).

## ls_clkgen: power-down reading

**blk_clk read -1.41 nA from vdd in power-down at tt, a current into the supply.**
Cause: the reading averaged vdd's current over ten clock periods at a 0.2 ns step, which samples
the edge spikes too coarsely. The clock pin then seemed to supply 2.2 nA. With a 10 ps step the
same average reads +0.71 nA, and the clock pin 0.10 nA.
Fix: blk_clk reads the current between edges, with clk high (720 to 755 ns) and low (770 to
805 ns), and averages the two: +0.62 nA at tt.

## ls_seq and its flow

**The flow added 51 hold buffers (256 cells).** (make flow)
Cause: a single 0.5 ns clock uncertainty applied to hold checks too.
Fix: 0.5 ns for setup and 0.05 ns for hold: 16 repair buffers, 205 cells with taps.

**The flow's final report stopped with STA-0562.**
Cause: report_worst_slack in this OpenROAD has no -corner option.
Fix: a final-report hook written by flow/run_flow.sh takes each corner's setup and hold slack from
find_timing_paths -corner into 6_corner_slack.rpt.

**The outputs stayed unknown through pd in the first reset test.** (seq_reset)
Cause: pd given its value in its declaration makes no event at time 0, so the asynchronous resets
never ran in Icarus.
Fix: the testbenches start pd unknown and drive it to 1. The hardware is not affected. A testbench
that starts pd at 1 with no edge sees ls_seq stay in IDLE for the same reason.

**The testbench could not force the state register.** (seq_bench)
Cause: Icarus refuses to force an enum from an integer.
Fix: each code, the three illegal ones included, is written with $deposit.

## The real-number model

**The parameter file loaded wrong values without stopping.** (model)
Cause: in Icarus a case on a string variable against string literals compares with a width
mismatch and takes the wrong branch.
Fix: an if/else chain with ==, and an unknown name stops the run.

**The model's buffer never woke after pd.**
Cause: the fitted wake delay (78.922266 ns) is rounded by the 1 ps timescale, so the check
elapsed >= t_wake failed.
Fix: the comparison has a 2 ps tolerance.

**The model's pedestal was 0.08 mV low at 0.2 V.**
Cause: the buffer's kick on hold was taken from its lag after the residue had been added.
Fix: the lag is taken before the residue, and without the buffer's noise.

**The held value depended on the rail's slope, like a 0.44 ns sampling delay.**
Cause: mostly the buffer's input pair returning charge to hold as the buffer settles (12 % of its
lag), plus 0.4 % feedthrough from att to hold through the open switch.
Fix: both are fitted from rail ramps in the switch deck and modelled (kick, ft_ratio).

**The model's THD depended on the testbench's rail step (-70 dB at 0.2 ns, -64 dB at 0.1 ns, at
ss_cold).**
Cause: the attenuator's instant share of each rail step made a sawtooth, sampled at a point that
moved with the input.
Fix: the model takes the rail as straight lines between its values. THD is then -72.2 to -72.6 dB
at ss_cold for any step, against -72.1 dB on transistors.

**The model overstated the distortion.**
Cause: the turn-off instant's change with the input was fitted just after the dummy's edge
(-157 ps/V at ss_cold), while at the ADC instant it is -52 ps/V.
Fix: the slope is fitted at the ADC instant, and the kick is the mean difference of the two.

**The model's track fit stopped: "an exponential's points change sign".** (model, tt, on the
re-compensated buffer)
Cause: on the 0.39 V falling track step of model_switch's period 7, out undershoots by 99 mV (MBST
lifts o1 until f2 falls back), and att and hold pass their final value with it by 5.5 mV about
12 ns into track; the fit took every point from 2 to 15 ns as one exponential. Fix: the fit takes
the approach only, up to the first point on the far side. The exponential's value at the close,
which the fit took as the level that att and hold share, then fell past hold (share_att -0.02 at
tt in the clean-clone `.ci/run` of commit 11ba3cb), because the settling is not one exponential: att and
hold meet within 0.5 ns at about the middle of their two levels and then settle more slowly. Fix:
the shared level is read 0.5 ns after the close: share_att 0.535 at tt. model_agree read 0.015 mV
and sndr_model 60.5 dB at tt with either fit (signoff sim development runs). The track dynamics fitted from a real track
step come with review V1 and V2 (signoff/pending). The model records of the same netlists
(doc/model-records.md) show that they are needed: at ss_cold and fs_cold the model's pedestal is
0.16 and 0.22 mV off the transistors', and its THD reads -66 and -63 dB against the transistors'
-73.0 and -75.2 dB (run 8). Reading the shared level 0.5 ns after the close left both gaps as they
were (0.159 and 0.220 mV). Their cause is in the next two notes.

**The model's THD read -62.98 dB at fs_cold and -66.08 dB at ss_cold, against the transistors'
-75.16 and -73.00 dB.** (model and thd, development runs on commit c13f732)
Cause: the residue fit read the hold of model_switch's first period, where at the cold corners the
buffer is still slewing up from 0 V (out 0.19 V 40 ns into that hold at fs_cold). That hold sat
0.8 mV off and bent the residue's curvature (ped2 +6.0 mV/V2 at fs_cold against -0.44 at tt), and
the fit missed its own points by 0.66 mV.
Fix: the residue is fitted from periods 1 to 8, and the bench stops if the fit misses a steady hold
by more than 0.05 mV (0.0062 mV at most over the five corners). This alone took the model's THD to
-69.5 dB at fs_cold and -77.1 dB at ss_cold, and its pedestal gap at fs_cold from 0.22 to
0.0095 mV.

**The model's turn-off instant moved with the input at 98 ps/V at fs_cold, against about 29 ps/V
on the transistors.** (model, fs_cold; a development deck of ls_core on the thd bench's stimulus)
Cause: the delays were read against att from the instant phi_m crossed vdd/2, which itself moves
by -17 ps/V with the input, while the model opens the switch a fixed t_hold after the clock falls
and makes att linearly from the rail. att also lags the rail by a further -22 ps/V, and the rail
pin by -9 ps/V. With a linear turn-off instant, the Ron CH curvature also left H3 4 to 6 dB high at
the cold corners.
Fix: the slope is read against the rail at the pin from the model's own instant, and fitted as a
quadratic (toff1, toff2). The model's THD on the thd bench's stimulus then read -78.54, -75.54,
-73.22, -78.06 and -76.49 dB at tt, ss_cold, ss_hot, ff_hot and fs_cold, against the transistors'
-78.43, -73.00, -73.11, -73.29 and -75.16 dB. ff_hot stays 4.8 dB optimistic, and about 16 ps/V of
the slope's difference between the fit's ramps and a sine is not explained.

**The first two-pole slew fit failed at tt.** (model, tt, development run)
Cause: it solved for the slew rate at which the model's step crosses 20 to 80 % in the chain's
time, but fb's falling step takes 3.73 ns there, while a first-order lag of 3.97 ns alone needs
5.50 ns. The fall is not first order (about 5 ns of slow start, then 0.09 V/ns, then 115 mV of
undershoot).
Fix: the slew rate is fb's plain mean slope from 20 to 80 % of the step, the figure that blk_ota
prints.

**The model's test-mode pytest read out 0.22 mV short of a 1 mV residue.** (tests/test_model.py)
Cause: it read out 8.7 ns into the hold, where the two poles have not settled.
Fix: it reads out 40 ns into the hold, where the ADC reads it.

## ls_top

**ls_top took 7 min 46 s a microsecond.** (a 1 us development deck at tt, synthesised netlist)
Cause: about 1,600 BSIM4 devices of the standard cells evaluated at every iteration, with the step
capped at 0.1 ns.
Fix: KLU and a 1 ns step limit in the ls_top benches only: 2 min 41 s a microsecond, with out the
same to 0.01 mV.

**The routed netlist failed to convert to SPICE.** (make seq-spice)
Cause: 6_final.v leaves unconnected outputs off the instance (clkload0's Y), so the instance alone
can't tell an output from a missing input.
Fix: netlist/gen_ls_seq.py takes pin directions from the kit's Liberty.

**testmode's hold error read 0.06 to 0.08 mV before out had settled.**
Cause: the rail moved 30 ns into the hold, and out at the ADC instant still moved with it.
Fix: the rail moves 5 ns into the hold, as in the function bench: 0.01 mV.
