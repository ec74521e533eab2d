# letsample

letsample is the sampling front end of an on-die supply-noise monitor on SKY130 1.8 V devices: it
halves the core rail (0.4 to 1.2 V) with a compensated attenuator, samples it at 10 MS/s with an NMOS
switch whose channel charge a half-width NMOS dummy on the opposite phase cancels, holds it on 2 pF of
MIM and buffers it into a 10-bit ADC's 2 pF input. It sleeps in power-down between capture windows,
and a test sequencer (not built yet) lets a tester read the hold droop on a test line.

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
xschem/gen_leaf_cells.py, committed beside them); the chain above them is netlist/ls_core.spice.

## Results

Every figure is from the schematic (xschem netlists with the kit's junction areas and estimated wire
loads; no layout is drawn yet, and the model does not exist yet). "run 5" is `signoff run
signoff/letsample.toml` of 2026-12-25 on this tree: benches at tt, ss_cold (ss, 1.62 V, -20 C), ss_hot
(ss, 1.62 V, 105 C) and ff_hot (ff, 1.98 V, 105 C), 30 fixed-seed mismatch samples where a row has
them. Its verdict is SIGNOFF OPEN: every transistor row below is met at every corner; what is open is
listed in signoff/pending.

| row | limit | tt (run 5, schematic) | worst corner (run 5, schematic) |
|---|---|---|---|
| function_tt: held sample less half the rail, staircase | +-5 mV | -0.56 to +0.19 mV | (tt only) |
| function: the same at every corner | +-5 mV | -0.56 to +0.19 mV | -1.39 mV at ff_hot |
| pedestal: over 0.2 to 0.6 V in, no trim | +-3 mV | -0.41 to +0.03 mV | -1.27 mV at ff_hot |
| pedestal_mc_low: 3 sigma, 30 samples, 0.2 V in | +-5 mV | -1.72 to +1.50 mV | -2.76 mV at ff_hot |
| pedestal_mc_mid: 3 sigma, 30 samples, 0.4 V in | +-5 mV | -1.50 to +1.75 mV | -2.13 mV at ff_hot |
| pedestal_mc_high: 3 sigma, 30 samples, 0.6 V in | +-5 mV | -1.32 to +1.96 mV | +2.05 mV at ss_cold |
| droop: over 1 us at 105 C, both ways | +-1 mV | -0.20 mV | -0.22 mV at ff_hot |
| thd: 800 mVpp at 31/64 of the clock, 64 samples | <= -60 dB | -86.1 dB | -70.8 dB at ff_hot |
| settle: 40 ns into hold after a full-scale step | +-0.2 mV | -0.014 to +0.013 mV | +0.037 mV at ss_hot |
| wake: first valid sample after pd release (worst of 5 clock phases) | <= 500 ns | 272 ns | 332 ns at ss_hot |
| power: at tt, 10 MS/s (ls_core; the sequencer is not built yet) | <= 2.4 mW | 1.03 mW | (tt only) |
| stability: buffer phase margin, out 0.2 / 0.6 V, test gate off / on | >= 55 deg | 73.2 to 78.1 deg | 66.3 deg at ff_hot |
| startup: bias from pd release; from a 100 ns ramp's start | <= 500 ns | 100 / 171 ns | 227 ns at ss_cold |
| model_agree: the model's pedestal against the transistors | <= 0.5 mV | not built yet | |
| seq_bench, seq_reset, seq_slack, seq_route: the sequencer | (locked) | not built yet | |
| sndr_model (stretch): SNDR from the model, kT/C from .noise | >= 60 dB | not built yet | |
| pd_current (stretch): power-down current at 105 C, clock running | <= 1 uA | 0.0032 uA | 0.0088 uA at ff_hot |
| startup_slow (the project's own): bias starts on 1 us and 10 us ramps | >= 0.95 | 1.00 | 1.00 |

The project's own stretch rows (block benches for the design review's findings) and their figures
are in doc/design_review.rst; the design's failures so far, with cause and fix, in doc/design-notes.md.

## Commands

`signoff` (installed on this machine as /usr/local/bin/signoff; `signoff help`) is the project's
sign-off and a tool that the project needs; it builds nothing. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the list in
signoff/pending. The project also needs xschem, ngspice 45, the sky130A kit under PDK_ROOT, Python 3
with numpy and pytest, and GNU make.

The main job, every bench at the typical corner and the table of results:

    make sim

The tests (pytest on the measurement code, then `signoff run` on each configuration in signoff/,
then the open items of signoff/pending):

    make test
