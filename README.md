# letsample

letsample is the sampling front end of an on-die supply-noise monitor on SKY130 1.8 V devices: it
halves the core rail (0.4 to 1.2 V) with a compensated attenuator, samples it at 10 MS/s with an NMOS
switch whose channel charge a half-width NMOS dummy on the opposite phase cancels, holds it on 2 pF of
MIM and buffers it into a 10-bit ADC's 2 pF input. It sleeps in power-down between capture windows,
and a test sequencer (not built yet) will let a tester read the hold droop on a test line.

## Block diagram

```
          ls_atten                ls_switch                ls_holdcap        ls_ota (unity gain)
 rail --+--R1--+-- att --------- main, 12 x 10 um (phi_m) --+-- hold --+-------(+)\
        +--C1--+                                            |          CH 2 pF     >--+-- out --> ADC 2 pF
        C0     R2 || C2          dummy, 6 x 10 um, S = D = hold (phi_d)          +-(-)/   |
        vss    vss                                                              +--------+
                                                                                         |
 clk -----> ls_clkgen (Schmitt input, mode mux, non-overlap) --> ls_clkdrv --> phi_m, phi_d
 pd  --+--> (pd forces hold and gates the clock at its first gate)               ls_testgate (test_sw)
       +--> ls_bias (beta multiplier, start-up) --> pbias --> ls_ota                   |
 seq_en, seq_track, test_sw: from ls_seq (not built yet), at their reset levels         +--> tline
```

Leaf cells are xschem schematics in xschem/ (ls_switch, ls_holdcap and ls_atten are typed out by
xschem/gen_leaf_cells.py, committed beside them); the chain above them is netlist/ls_core.spice. The
switch core, the hold capacitor and the clock drivers are drawn by Magic Tcl scripts in layout/
(`make layout`), with the main and dummy fingers of ls_switch in common centroid:

| ls_switch (18 x 10/0.15 um fingers, 497 um2) | ls_holdcap (8 MIM units and a dummy ring, 4923 um2) | ls_clkdrv (two chains, 414 um2) |
|---|---|---|
| ![ls_switch](doc/figures/ls_switch_layout.png) | ![ls_holdcap](doc/figures/ls_holdcap_layout.png) | ![ls_clkdrv](doc/figures/ls_clkdrv_layout.png) |

## Results

"Run 6" is `.ci/run` on a clean clone of this tree, 2026-12-25: `signoff run` of
signoff/letsample.toml at the five corners of the lock (tt; ss_cold: ss, 1.62 V, -20 C; ss_hot: ss,
1.62 V, 105 C; ff_hot: ff, 1.98 V, 105 C; fs_cold: fs, 1.62 V, -20 C) with 30 fixed-seed mismatch
samples where a row has them, and of the three drawn cells' own configurations. In every figure below
ls_switch, ls_holdcap and ls_clkdrv are extracted from their layouts (capacitance only) and the other
blocks are schematic (xschem netlists with the kit's junction areas and estimated wire loads). No
figure comes from the model, which is not built yet. Run 6 ends SIGNOFF OPEN for letsample, because
the model's and the sequencer's rows are not built yet (signoff/pending), and SIGNOFF PASS for each
drawn cell.

| row | limit | tt (run 6) | worst corner (run 6) |
|---|---|---|---|
| function_tt: held sample less half the rail, staircase | +-5 mV | -1.84 to +0.78 mV | (tt only) |
| function: the same at every corner | +-5 mV | -1.84 to +0.78 mV | -2.62 mV at ff_hot |
| pedestal: over 0.2 to 0.6 V in, no trim | +-3 mV | -0.79 to -0.13 mV | -1.85 mV at ff_hot |
| pedestal_mc_low: 3 sigma, 30 samples, 0.2 V in | +-5 mV | -2.33 to +2.38 mV | -3.42 mV at ff_hot |
| pedestal_mc_mid: 3 sigma, 30 samples, 0.4 V in | +-5 mV | -2.05 to +2.66 mV | +2.96 mV at fs_cold |
| pedestal_mc_high: 3 sigma, 30 samples, 0.6 V in | +-5 mV | -2.62 to +2.11 mV | -3.22 mV at ff_hot |
| droop: over 1 us at 105 C, both ways | +-1 mV | -0.41 mV | -0.46 mV at ff_hot |
| thd: 800 mVpp at 31/64 of the clock, 64 samples | <= -60 dB | -79.9 dB | -72.1 dB at ss_cold |
| settle: 40 ns into hold after a full-scale step, against the steady state | +-0.2 mV | -0.009 to +0.003 mV | +0.022 mV at fs_cold |
| wake: first valid sample after pd release (worst of 5 clock phases) | <= 500 ns | 232 ns | 292 ns at ss_cold |
| power: at tt, 10 MS/s (ls_core; the sequencer is not built yet) | <= 2.4 mW | 1.24 mW | (tt only) |
| stability: buffer phase margin, out 0.2 / 0.6 V, test gate off / on | >= 55 deg | 73.2 to 78.2 deg | 65.8 deg at ff_hot |
| startup: bias from pd release; from a 100 ns ramp's start | <= 500 ns | 64 / 137 ns | 159 ns at ss_cold |
| model_agree: the model's pedestal against the transistors | <= 0.5 mV | not built yet | |
| seq_bench, seq_reset, seq_slack, seq_route: the sequencer | (locked) | not built yet | |
| sndr_model (stretch): SNDR from the model, kT/C from .noise | >= 60 dB | not built yet | |
| pd_current (stretch): current from vdd in power-down at 105 C, clock running | <= 1 uA | 0.0034 uA | 0.0093 uA at ff_hot |
| startup_slow (own): bias starts on 1 us and 10 us ramps | >= 0.95 | 1.00 | 1.00 |
| ota_pair_margin (own): buffer pair Vds - Vdsat with 0.2 V in | >= 50 mV | 296 mV | 154 mV at ff_hot; 107 mV at ff, 1.62 V |

The drawn cells' own rows (run 6, extracted): ls_switch dRon 18.73 Ohm at ss_cold (bound 20 Ohm),
ls_holdcap 1.77 to 2.29 pF (bounds 1.75 and 2.3 pF), ls_clkdrv main gate fall 22.3 V/ns at ss_hot
(bound 15 V/ns). Each passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and the
planted layout fault (a dummy finger off the hold net) is caught by LVS.

The project's other own rows, the design reviews' findings and their tests are in
doc/design_review.rst; the block benches at the corner crossings outside the lock, failures too, in
doc/crossings.md (`make crossings`); the design's failures, with cause and fix, in
doc/design-notes.md. Note that the kit's fs corner is a slow nfet with a fast pfet, so the lock's
fs_cold is that skew, cold; the crossings cover the other skew. What is not met or not built yet is
listed in signoff/pending, which `make test` prints.

## Commands

You need `signoff`, the project's sign-off (`signoff help`). It is a tool that the project needs and
builds nothing. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
all that failed is on the list in signoff/pending. You also need xschem, ngspice 45, Magic with the
sky130A kit under PDK_ROOT, KLayout (for `make figures`), Python 3 with numpy and pytest, and GNU
make.

The main job runs every bench at the typical corner and prints the table of results:

    make sim

The tests run pytest on the measurement code, then `signoff run` on each configuration in signoff/,
then print the open items of signoff/pending:

    make test
