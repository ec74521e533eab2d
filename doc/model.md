# ls_model: the real-number model of ls_core

ls_model (model/ls_model.sv) is a SystemVerilog model of the analog chain ls_core with real-valued
ports. It follows the chain's equations block by block, and the model bench fits its parameters
from block simulations of the same netlists that signoff simulates, at the corner you run it at.
Use it where a transistor run is too long: the sequencer's self-checking bench, long linearity
ramps and long spectra.

## Ports

| port | direction | type | meaning |
|---|---|---|---|
| rail | in | real, V | the monitored rail at the pin (0.4 to 1.2 V) |
| clk | in | logic | bench clock, high = track; hold begins after its falling edge |
| pd | in | logic | 1 = power-down: the switch stays open and the buffer is off |
| seq_en | in | logic | 1 = test mode: the switch follows seq_track instead of clk |
| seq_track | in | logic | the sequencer's track pulse |
| test_sw | in | logic | 1 = the test gate connects fb, the buffer's output inside RISO, to tline |
| out | out | real, V | the buffer's output after RISO (the ADC input) |
| tline | out | real, V | the test line, loaded by the tester's 50 pF |

The timescale is 1 ns / 1 ps. Compile it with `iverilog -g2012`. Its parameters are read at time 0
from the file named by `+model_params=FILE` (one `name value` pair a line, `#` for comments, an
unknown name or a line that can't be read stops the run). Without the plusarg, the model uses older
values written in it, not the tt fit. Pass +model_params with the fit that `make model` writes. `+model_noise=0` turns the noise off, and
`+model_noise=1` turns it on (the default).

## Equations

The model keeps five states (att, hold, fb, out and tline) and brings them up to date at every input
event and every 0.5 ns (tick_ns). It takes the rail as straight lines between the values it is
given: each new value is reached over the time since the one before (at most 1 ns), so a rail that
a testbench steps every 0.1 to 0.25 ns reads as the smooth signal it stands for, delayed by one step.

- Track. att settles towards k_att times the rail with tau_track_ns, and kc_track of any change of
  the rail reaches it at once through the attenuator's capacitors. hold lags att by Ron CH times
  the slope of att, with Ron = ron0 + ron1 x + ron2 x^2 and x the input less 0.4 V.
- Track start. The switch closes t_on_ns after the control rises, and att and hold share charge
  (share_att is the att side's part) before they settle together.
- Sampling. phi_m falls t_hold_ns after the control falls ("hold begins"). The switch opens
  toff0 + toff1 x + toff2 x^2 after that, so the sampling instant moves with the input. On opening, hold gains the
  residue ped0 + ped1 x + ped2 x^2 (the pedestal as a function of the input), kick times the buffer's
  lag at fb at that instant (the buffer's input pair sees the loop's error at fb and returns charge
  to hold as it settles), and, with noise on, a draw of sigma_ktc_uv.
- Hold. att settles alone with tau_att_ns (kc_hold of a rail change at once), hold follows att's
  changes by ft_ratio through the open switch, and hold droops by leak0 + leak1 (att - hold) on
  c_hold_pf.
- Buffer. fb follows buf_gain (hold - 0.4) + 0.4 + buf_off_mv as a first-order lag of buf_tau_ns,
  limited to buf_sr_rise and buf_sr_fall, and out follows fb through one pole of tau_out_ns (RISO
  with out's load). With noise on, a draw of sigma_buf_uv is added to each hold's target as the
  switch opens, which is what the ADC sees at its instant. The buffer's kick is taken from fb's lag
  without that noise.
- Power-down. pd opens the switch and turns the buffer off (out reads 0 V, which is not a valid
  sample). After pd falls the switch follows its control again, and the buffer starts t_wake_ns later
  and fb slews from 0 V, with out following it. Note that the model treats an unknown pd as power-down.
- Test line. While test_sw is high and the buffer is awake, tline settles towards fb through the
  test gate's on-resistance (rtg0 + rtg1 x + rtg2 x^2) into c_tester_pf. Otherwise it stays where it
  was, starting from tline_park_v.

The noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient. sigma_ktc_uv is the noise on hold in track, integrated from
10 kHz to 100 GHz, which the switch freezes at each opening. sigma_buf_uv is the buffer's own output
noise over the same band. The draws come from $dist_normal with a fixed seed (seed, 1 by default).

## Model bench

The bench `model` is a command bench in signoff/letsample.toml. Run it with `make model`, which
calls:

    signoff sim signoff/letsample.toml model --corner tt --out build/signoff/model

It runs four block decks through signoff's header and netlist, fits the parameters, runs the chain's
own pedestal sweep (benches/pedestal.sp on ls_core, transistors), runs the model in Icarus over the
same sweep and prints the largest gap as ped_err_mv. The chain's pedestal is never an input of the
fit. Any failed simulation, fit or measurement stops the bench with exit code 1.

| deck | blocks, loaded as in the chain | parameters |
|---|---|---|
| benches/model_noise.sp | the chain in track, the buffer, the switch in hold, ls_atten alone | sigma_ktc_uv, sigma_buf_uv, c_hold_pf, ron0 to ron2; it checks that the poly resistors make their thermal noise |
| benches/model_leak.sp | ls_atten, ls_switch, ls_holdcap and the buffer, with the clock path | leak0, leak1 |
| benches/model_buffer.sp | ls_ota with ls_bias, the ADC's 2 pF on out and the test gate off into 50 pF | buf_off_mv, buf_gain, buf_tau_ns, tau_out_ns, buf_sr_rise, buf_sr_fall, t_wake_ns, rtg0 to rtg2 |
| benches/model_switch.sp | ls_atten, ls_switch, ls_holdcap, ls_clkgen, ls_clkdrv and the buffer on hold | k_att, r_in_ohm, t_on_ns, t_hold_ns, residue, ft_ratio, toff0 to toff2, kick, tau_track_ns, share_att, tau_att_ns, kc_hold, kc_track |

The buffer's lag, slew rates and wake are read at fb, and tau_out_ns is out's lag behind fb on the
same ramp. The slew rates are fb's mean slope from 20 to 80 % of a 0.4 V step, as blk_ota reads
them. The residue is fitted from the steady holds of model_switch, never from its first period,
where the buffer is still starting, and the bench stops if the fit misses a steady hold by more than
0.05 mV.

The turn-off instant and the kick come from rail ramps at 3 mV/ns through 0.25, 0.4 and 0.55 V,
one up and one down at each level. Each held value is read from the model's own instant, the
clock's fall plus t_hold. The held value just after the dummy's edge gives the switch's own delay,
and the held value at the ADC instant gives that delay with the buffer's kick added. The kick is
their mean difference. toff0 is the delay at the ADC instant against att. Its change with the input
(toff1, toff2) is taken against the rail at the pin, because the clock edge and the attenuator both
add to it and the model has neither.

The bench prints every parameter (fit_NAME), each hold's pedestal from the chain and the model
(ped_chain_mv, ped_model_mv, ped_gap_mv), and these figures:

| figure | meaning | row |
|---|---|---|
| ped_err_mv | largest gap between the model's pedestal and the chain's over the 18 holds of the sweep | model_agree, at most 0.5 mV at tt |
| sndr_db | SNDR of the front end alone, from the model with its .noise estimates, 1,024 samples, 497 cycles (4.85 MHz), 800 mVpp rail | sndr_model (tt) and sndr_model_corners (every corner), at least 60 dB (stretch) |
| sndr_adc10_db | the same record through an ideal 10-bit quantiser over 0.2 to 0.6 V | none |
| thd_model_db | harmonics 2 to 9 of the same record without noise | none |
| snr_ktc_calc_db | the SNR that the kT/C estimate alone allows, computed, not simulated | none |

The bench takes about 110 s at tt on one core, of which the chain's pedestal sweep is about 30 s (run 9).

## Results at tt

These figures come from the model bench in run 9, the `.ci/run` named in README.md: the model
against the chain on transistors, with ls_switch, ls_holdcap and ls_clkdrv extracted from their
layouts (capacitance only) and the other blocks schematic. The pedestal is the held output at the
ADC instant less att 1 ns before hold begins, at the first hold of each rail level of the sweep.

| switch input | chain (transistors) | model | gap |
|---|---|---|---|
| 0.20 V | -0.184 mV | -0.181 mV | +0.003 mV |
| 0.25 V | -0.160 mV | -0.159 mV | +0.001 mV |
| 0.30 V | -0.137 mV | -0.139 mV | -0.002 mV |
| 0.35 V | -0.117 mV | -0.121 mV | -0.004 mV |
| 0.40 V | -0.103 mV | -0.106 mV | -0.003 mV |
| 0.45 V | -0.092 mV | -0.093 mV | -0.002 mV |
| 0.50 V | -0.083 mV | -0.083 mV | -0.000 mV |
| 0.55 V | -0.073 mV | -0.075 mV | -0.002 mV |
| 0.60 V | -0.068 mV | -0.070 mV | -0.002 mV |

| figure | value |
|---|---|
| ped_err_mv, over all 18 holds | 0.010 mV |
| sndr_db, front end, noise estimated from .noise | 63.3 dB |
| sndr_adc10_db, with an ideal 10-bit quantiser | 59.6 dB |
| thd_model_db, without noise | -77.9 dB |

sndr_db meets the specification's stretch figure of 60 dB, at tt and at the other four corners
(61.3 dB at ff_hot the lowest, sndr_model_corners in run 9). The buffer's output noise estimate,
84 uV rms from 10 kHz to 100 GHz with the ADC's 2 pF on out behind RISO, still outweighs the 47 uV
of kT/C on hold. The SNDR is for an ADC that samples out with no band limit of its own.

| parameter | at tt | parameter | at tt |
|---|---|---|---|
| k_att | 0.50042 | buf_off_mv | -0.170 mV |
| r_in_ohm | 2649 Ohm | buf_gain | 0.99998 |
| tau_track_ns | 2.68 ns | buf_tau_ns, tau_out_ns | 3.97, 2.37 ns |
| tau_att_ns | 2.18 ns | buf_sr_rise, buf_sr_fall | 0.035, 0.064 V/ns |
| kc_hold, kc_track | 0.465, 0.248 | t_wake_ns | 130.3 ns |
| share_att | 0.533 | rtg0, rtg1, rtg2 | 421 Ohm, 594 Ohm/V, 1165 Ohm/V2 |
| c_hold_pf | 2.90 pF | leak0, leak1 | -8.74 pA, 11.2 pA/V |
| ron0, ron1, ron2 | 8.79 Ohm, 12.9 Ohm/V, 26.0 Ohm/V2 | sigma_ktc_uv | 47.2 uV |
| t_on_ns, t_hold_ns | 1.82, 1.33 ns | sigma_buf_uv | 84.0 uV |
| toff0, toff1, toff2 | 100.7 ps, 77.1 ps/V, 129 ps/V2 | ft_ratio | 0.00321 |
| ped0, ped1, ped2 | 0.066 mV, 0.292 mV/V, -0.514 mV/V2 | kick | 0.158 |

## Long records

`make model-records` runs the model bench at the five locked corners and then, with the parameters
fitted at tt, a rail ramp over the whole range (4,096 samples) and spectra of 8,192 samples. Its
results, failures too, are written to doc/model-records.md.

## Planted fault

tests/faults/hold_cap_doubled.patch repeats the hold capacitor's instance line in ls_core, a slip at
the level above the fitted blocks. The block decks each place one ls_holdcap and do not see it. In
run 9's faults check ped_err_mv read 1.513 mV with the patch, so model_agree fails. A slip inside a
fitted block would move the model with the chain.
