# letsample datasheet

letsample is the sampling front end of an on-die supply-noise monitor, built on SKY130 1.8 V
devices. It halves the monitored core rail (0.4 to 1.2 V) with a compensated resistive attenuator,
samples it at 10 MS/s with an NMOS switch whose channel charge a half-width NMOS dummy cancels, holds
it on 2 pF of MIM and drives the held voltage into the 2 pF input of a 10-bit ADC through a
two-stage Miller buffer and a 1.15 kOhm isolation resistor (RISO) outside its loop. It sleeps in power-down between capture windows. A test sequencer lets a
production tester sample a level, hold it for a programmed number of clocks and read the held
voltage on an analog test line, so that the hold droop can be read directly.

```
            ls_atten            ls_switch               ls_holdcap      ls_ota (unity gain)     RISO
 rail --+--R1--+-- att ------ main (phi_m) ------+-- hold --+--------(+)\                   1.15 k
        +--C1--+                                 |         = 2 pF       >--+-- fb --+--/\/\-- out --> ADC, 2 pF
        C0     R2 || C2        dummy, half width,|         vss    +--(-)/   |       |
        vss    pd switch       S = D = hold (phi_d)               +---------+       |
                                                                                    +-- ls_testgate -- tline
 clk ------+                                                                            (test_sw)
 test -----+-- ls_seq: seq_en, seq_track, test_sw, tdone
 hcnt[7:0]-+        |
 pd ----------------+-- ls_clkgen -- ls_clkdrv -- phi_m, phi_d    ls_bias -- pbias -- ls_ota
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | the only supply; the rail is a signal, not a supply |
| rail | analog input | 0.4 to 1.2 V | the monitored core rail |
| clk | input | 10 MHz, 50 % duty | sampling clock: high tracks, the falling edge starts the hold |
| pd | input | 1 = power-down | overrides everything, holds the switch open and resets the sequencer |
| test | input | 1 = test sequence | starts a test sequence, and ends it when brought low |
| hcnt[7:0] | input | 8 to 255 | hold count of a test sequence, in clocks; a count below 8 acts as 8 |
| out | analog output | 0.2 to 0.6 V | held voltage, for a 2 pF ADC input, through RISO (1.15 kOhm at tt) |
| tline | analog output | 0.2 to 0.6 V | buffer output through the test gate, for a tester; high impedance when off |
| tdone | output | CMOS | test done: tline may be read a stated delay after it rises |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -20 | 27 | 105 | C |
| Rail input | 0.4 | | 1.2 | V |
| Clock frequency | | 10 | 10 | MHz |
| Load on out (the ADC input) | | 2 | | pF |
| Load on tline (the tester) | | 50 | | pF |
| Source impedance of the rail | | 50 | | Ohm |

## Electrical characteristics

Every figure comes from run 9, the `.ci/run` of commit d9c4a47 named in README.md, over the five
corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C), ss_hot (ss, 1.62 V,
105 C), ff_hot (ff, 1.98 V, 105 C) and fs_cold (fs, 1.62 V, -20 C). Min and max are taken over all
five corners and every point of the bench, and typ is the tt value or its range over the bench's
points. "Core extracted" means ls_core on transistors with ls_switch, ls_holdcap and ls_clkdrv
extracted from their layouts (capacitance only) and the other blocks schematic, and "ls_top" adds
the sequencer as the kit's standard cells. The rail drives the IP through 50 Ohm and out drives
2 pF.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Pedestal (held output less the switch input) | 0.2 to 0.6 V at the switch, no trim | -0.79 | -0.18 to -0.07 | +0.003 | +-3 | mV | core extracted |
| Pedestal, 3 sigma of 30 mismatch samples | switch input 0.2 / 0.4 / 0.6 V | -3.20 | | +2.44 | +-5 | mV | core extracted |
| Held sample less half the rail | staircase over 0.4 to 1.2 V, full-scale jumps | -1.13 | -0.83 to +1.25 | +1.30 | +-5 | mV | core extracted |
| Droop over 1 us | 105 C, input at the far end | -0.22 | -0.20 to -0.19 | -0.17 | +-1 | mV | core extracted |
| THD | 800 mVpp rail at 4.84 MHz, 64 samples | -78.8 | -78.8 | -72.5 | <= -60 | dB | core extracted |
| Settling error 40 ns into hold | after a full-scale step at the start of track | -0.013 | -0.007 to -0.006 | +0.015 | +-0.2 | mV | core extracted |
| The ADC's kick at the ADC instant | the ADC's 2 pF, 0.4 V away, connected as hold begins | -0.087 | -0.002 to +0.004 | +0.158 | +-0.2 (own row) | mV | core extracted |
| Feedthrough in hold | rail steps 0.8 V 5 ns into a hold; out at the ADC instant over att | -50.9 | -49.9 to -49.8 | -48.8 | <= -52 (stretch, missed) | dB | core extracted |
| First valid sample after pd falls | worst of five clock phases, bias start included | 251 | 312 | 372 | <= 400 (own row; 500 locked) | ns | core extracted |
| Bias start-up | from pd release; from the start of a 100 ns supply ramp | 51 | 65 / 137 | 159 | <= 500 | ns | schematic (ls_bias) |
| Buffer phase margin | the ADC's 2 pF; out 0.2 and 0.6 V, test gate off and on | 69.8 | 73.3 to 75.5 | 77.2 | >= 55 | deg | schematic (ls_ota) |
| Buffer phase margin | 0.1 pF / 4 pF on out | 72.2 / 70.2 | 75.1 to 77.6 / 72.9 to 75.1 | 79.8 / 76.8 | >= 55 | deg | schematic (ls_ota) |
| Buffer gain margin | 0.1 pF / 2 pF / 4 pF on out | 12.1 / 13.4 / 13.5 | 14.3 to 19.0 / 15.6 to 19.9 / 15.8 to 20.0 | 21.5 / 22.6 / 22.7 | >= 10 | dB | schematic (ls_ota) |
| Buffer closed-loop peaking | every load | 0 | 0 to 0.34 | 0.39 | <= 1 | dB | schematic (ls_ota) |
| Buffer output noise at out | 10 kHz to 100 GHz, the ADC's 2 pF directly on out, estimate from .noise | 70.5 | 83.0 to 85.4 | 106.0 | <= 110 | uV rms | schematic (ls_ota, ls_bias) |
| Buffer follower error | out less inp, 0.2 and 0.6 V | -0.33 | -0.17 | -0.11 | +-0.8 (stretch) | mV | schematic (ls_ota) |
| out in power-down | 2 us after pd rises from a settled 0.6 V | 0.00003 | 0.0001 | 0.0005 | <= 10 | mV | schematic (ls_ota) |
| Supply power | 10 MS/s, staircase, sequencer idle | | 1.65 | | <= 2.4 (tt) | mW | ls_top |
| Power-down current, vdd and rail together | 105 C, clock running, rail 1.2 V | 0.064 | 0.089 | 0.204 | <= 1 (stretch) | uA | ls_top |
| Rail input current | rail at 1.2 V, powered | 376 | 445 | 496 | <= 500 (target) | uA | core extracted (blk_switch) |
| Hold-node leakage | 105 C, switch off, att and hold at opposite ends | 0.38 | 0.39 to 0.40 | 0.41 | <= 1.4 (target) | nA | core extracted (blk_leak) |
| Test line on-resistance | 0.2 and 0.6 V | 340 | 346 to 589 | 1324 | <= 2000 (target) | Ohm | schematic (ls_testgate) |
| Droop rate read on tline, against out's own slope | tt, 105 C, hcnt 8 and 40 | | +0.0025 | | +-10 | % | ls_top |
| tline less out at the reading | 200 ns after tdone, line parked at 0 V and vdd | | 0.00003 (27 C), 0.004 (105 C) | | +-0.1 | mV | ls_top |
| Model's pedestal less the transistors' | tt, 0.2 to 0.6 V | | 0.010 | | <= 0.5 | mV | model and core extracted |
| SNDR | 800 mVpp at 4.85 MHz, 1,024 samples, noise estimated from .noise | 61.3 | 63.3 | 64.7 | >= 60 (stretch) | dB | model |

The SNDR is the front end's alone, with kT/C on the hold node (38 to 63 uV rms over the corners,
47 uV at tt) and the buffer's output noise at out (71 to 104 uV rms, 84 uV at tt) as estimates
from .noise, because ngspice has no periodic noise analysis. It is lowest at ff_hot, where both
noises are highest. The model fits these at each corner from its own block decks. The feedthrough
misses its -52 dB stretch row, set by the switch fingers' own att to hold coupling (9.34 fF
extracted against about 2.86 pF on hold).

## Timing of one period

The clock sets the sampling. While clk is high the switch tracks the attenuated rail, and the falling
edge of clk starts the hold: the main switch's gate (phi_m) falls through vdd/2 about 1.3 ns after
clk's falling edge, and this instant is called "hold begins". The dummy's gate rises 0.4 to 0.8 ns
later (blk_clk in run 9). Your ADC must sample out 40 ns after hold begins (the ADC instant), which
leaves it about 10 ns before the switch closes for the next track at a 10 MHz, 50 % clock. Connect
the ADC's sampling capacitor to out no later than hold begins. Its charge kick settles through RISO
and the buffer's loop within 0.2 mV by the ADC instant (the adc_kick row, which connects a 2 pF
precharged 0.4 V away at the moment hold begins).

| Event | Time | Note |
|---|---|---|
| clk rises | 0 | track starts, the switch closes about 1.8 ns later |
| clk falls | 50 ns | the sampling edge |
| hold begins (phi_m at vdd/2) | about 51.3 ns | the sample is taken |
| ADC instant | hold begins + 40 ns | out is within 0.2 mV of its final value |
| next clk rise | 100 ns | out starts to track again |

A clock with 20 ns edges still gives one clean sample a period (blk_clk), because ls_clkgen has a
Schmitt input.

## Power-down

While pd is high the switch stays open, the bias, buffer and attenuator are off, the sequencer is
reset and its clock is gated, and out is pulled to vss (under 10 mV at every corner), so your ADC
reads a defined zero rather than a leakage-set level. The rail pin then draws only
leakage. After pd falls, the first valid held sample comes within 500 ns (the wake row, judged at
the worst of five clock phases), so you should discard the samples of the first 500 ns.

In run 9 the first valid sample came 251 to 372 ns after pd fell (ss_cold the slowest), out sat
under 0.001 mV in power-down, and the supply and rail pins drew 0.064 to 0.204 uA together in
power-down at 105 C.

## Test mode

The test mode lets a production tester read the hold droop without an ADC. You drive the rail to a
known level, set hcnt[7:0] to the hold count in clocks, and raise test. The sequencer then samples
the level once, holds it for the programmed count, closes the test gate onto tline and raises tdone.
The test gate connects the buffer's output, never the hold node, to the tester.

| State | Length | Outputs | What happens |
|---|---|---|---|
| IDLE | at least 6 clocks after pd falls | all low | normal sampling from clk |
| TRACK | 1 clock | seq_en, seq_track | the switch tracks the rail; max(hcnt, 8) is latched |
| HOLD | max(hcnt, 8) clocks | seq_en | the switch is open and out holds the sample |
| SETTLE | 16 clocks | seq_en, test_sw | tline settles to the buffer's output through the test gate |
| READ | until test falls | seq_en, test_sw, tdone | you read tline |

The sequencer synchronises test with two flip-flops, so TRACK begins on the third clock edge after
test rises (later if pd fell less than 6 clocks before). Keep hcnt steady from before test rises
until tdone, because it is latched on the edge that starts TRACK. Bring test low to end a sequence.
The test gate opens and tdone falls at once, even with the clock stopped, and the sequencer returns
to IDLE on the next clock. A low pulse on test shorter than a clock also ends the sequence, so tdone
never rises again for the old sample.

To read the droop rate, run two sequences with two hold counts, for example hcnt = 8 and hcnt = 40,
and read tline 200 ns after tdone rises each time. The droop rate is the difference of the two
readings over the difference of the hold times, (40 - 8) x 100 ns. Park the line at the same level
before both sequences, because the gate's closing moves the hold node by an amount that depends on
the park. Before the reading the line has had 1.8 us to settle from the park, which is twice what
50 pF behind the test gate needs. Read the droop at 105 C, where the two readings differ by 0.61 mV
(run 9, tt, ls_top). At 27 C they differ by only a few microvolts.

In run 9, with 0.2 V held and the line parked at 0 V before the first sequence and at vdd before
the second, the droop rate from tline was within 0.0025 % of out's own slope. The sequence started exactly 6 clocks after pd fell with test
already high, the hold lasted exactly 8 and 40 clocks, and tline was within 0.004 mV of out at the
reading from either park. A run with hcnt 255 is recorded in doc/testmode-255.md. It ran on commit
d05d454, before the attenuator's resistor segments were trimmed from 22.27 to 22.08 um, and was
not run again after that trim or after RISO was added.

Note that samples that your ADC takes while test_sw is high are not valid. With the test gate on,
the buffer drives the tester's 50 pF as well as the ADC's 2 pF, and a 10 mV step still has 0.13 to
0.23 mV to go 40 ns later (a finding of the review of the first cut, doc/design_review.rst). During a whole test sequence (seq_en high) out holds the test sample
instead of following clk, so you should ignore the ADC's output from test rising until test has
been low for one clock.

## Real-number model

model/ls_model.sv is a SystemVerilog model of the analog chain with real-valued ports (rail, out and
tline in volts). Use it in your system simulation and in long records. Its parameters are fitted
from block simulations at the corner that you choose (`make model`), and its pedestal curve is held
against the transistors' at the typical corner. The user guide is doc/model.md, and the records too
long for CI are in doc/model-records.md.

In run 9 the model's pedestal was within 0.010 mV of the transistors' over the input range at tt,
and its SNDR with the .noise estimates was 63.3 dB at tt and 61.3 to 64.7 dB over the five corners.

## Curves

The curves are drawn by `make plots RUN='run 9 ...'` (letsample/plots.py) from the waveforms that
run 9 left, on the same netlists as the table above.

| | |
|---|---|
| ![pedestal against input](figures/pedestal_vs_input.png) | ![THD spectrum](figures/thd_spectrum.png) |
| Pedestal against the switch input at the five corners | Spectrum of 64 held samples at tt |
| ![settling](figures/settling.png) | ![wake](figures/wake.png) |
| Settling after a full-scale step at the start of track | Held samples after pd falls, five clock phases |
| ![loop gain](figures/loop_gain.png) | |
| The buffer's loop gain at fb at tt: the ADC's 2 pF with out at 0.2 and 0.6 V and the test gate off and on, and 0.1 pF and 4 pF on out | |

## Layout

The switch core, the hold capacitor and the clock drivers are drawn by Magic Tcl scripts in
layout/ (`make layout`), and their pictures are rendered from the built GDS by `make figures`.

| ls_switch | ls_holdcap | ls_clkdrv |
|---|---|---|
| ![ls_switch](figures/ls_switch_layout.png) | ![ls_holdcap](figures/ls_holdcap_layout.png) | ![ls_clkdrv](figures/ls_clkdrv_layout.png) |
| one row of 18 fingers of 10/0.15 um on shared diffusion, main and dummy in common centroid, 227 um2 | 8 MIM units and a ring of 16 dummies, 4923 um2 | two matched driver chains, 414 um2 |
