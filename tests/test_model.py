"""Known-answer tests of the model bench's measurements and fits (letsample/measure.py,
letsample/modelfit.py, letsample/model.py) and of the model itself (model/ls_model.sv)."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from letsample import measure, model, modelfit  # noqa: E402

N, M = 1024, 497
K = np.arange(N)
SINE = 0.4 + 0.2 * np.sin(2 * np.pi * M * K / N)


# ---- SNDR and the ideal ADC ----------------------------------------------------------------

def test_sndr_known_answer_and_factor_two():
    spur = 1e-4 * np.cos(2 * np.pi * 3 * K / N)
    assert measure.sndr_db(SINE + spur, M) == pytest.approx(20 * math.log10(0.2 / 1e-4), abs=1e-6)
    # twice the spur costs 6.02 dB; twice the signal gains it
    assert measure.sndr_db(SINE + 2 * spur, M) == pytest.approx(20 * math.log10(0.2 / 2e-4), abs=1e-6)
    assert measure.sndr_db(0.4 + 2 * (SINE - 0.4) + spur, M) == pytest.approx(
        20 * math.log10(0.4 / 1e-4), abs=1e-6)


def test_sndr_counts_every_bin_once():
    # a tone at Nyquist has its whole amplitude squared as power, not half of it
    nyquist = 1e-4 * (-1.0) ** K
    assert measure.sndr_db(SINE + nyquist, M) == pytest.approx(10 * math.log10(0.02 / 1e-8), abs=1e-6)
    # DC is not noise; a harmonic and a spur add
    both = 1e-4 * np.cos(2 * np.pi * 2 * M * K / N) + 1e-4 * np.cos(2 * np.pi * 5 * K / N)
    assert measure.sndr_db(SINE + 0.1 + both, M) == pytest.approx(
        10 * math.log10(0.02 / 1e-8), abs=1e-6)


def test_sndr_refuses_bad_records():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(SINE, 496)                    # not coherent
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(SINE[:8], 3)                  # too short
    bad = SINE.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(bad, M)                       # garbled
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(0.4 + 1e-3 * np.cos(2 * np.pi * 7 * K / N), M)   # no tone at M
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.full(N, 0.4), M)           # nothing at all


def test_quantiser_codes_and_sndr():
    lsb = 0.4 / 1024
    assert measure.quantise([0.2, 0.2 + lsb, 0.6 - 1e-9], 0.2, 0.6, 10) == pytest.approx(
        [0.2 + lsb / 2, 0.2 + 1.5 * lsb, 0.6 - lsb / 2])
    # clipped at both ends, and the right way round
    assert measure.quantise([0.1, 0.7], 0.2, 0.6, 10) == pytest.approx([0.2 + lsb / 2, 0.6 - lsb / 2])
    # a full-scale sine through an ideal 10-bit ADC: 6.02 N + 1.76 dB within 0.3 dB
    coded = measure.quantise(SINE, 0.2, 0.6, 10)
    assert measure.sndr_db(coded, M) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    # 9 bits lose about 6 dB
    assert measure.sndr_db(measure.quantise(SINE, 0.2, 0.6, 9), M) == pytest.approx(
        6.02 * 9 + 1.76, abs=0.3)
    with pytest.raises(measure.MeasureError):
        measure.quantise(SINE, 0.6, 0.2, 10)
    with pytest.raises(measure.MeasureError):
        measure.quantise([0.3, float("inf")], 0.2, 0.6, 10)


# ---- fits ------------------------------------------------------------------------------------

def test_exp_fit_known_answer():
    t = np.linspace(1e-9, 10e-9, 12)
    tau, amplitude = modelfit.exp_fit(t, -0.05 * np.exp(-t / 4e-9))
    assert tau == pytest.approx(4e-9, rel=1e-9)
    assert amplitude == pytest.approx(-0.05, rel=1e-9)
    with pytest.raises(modelfit.FitError):
        modelfit.exp_fit(t, np.exp(t / 4e-9))          # grows
    with pytest.raises(modelfit.FitError):
        modelfit.exp_fit(t, np.cos(t / 1e-9))          # changes sign
    with pytest.raises(modelfit.FitError):
        modelfit.exp_fit(t[:2], np.exp(-t[:2] / 4e-9))


def test_poly_fit_known_answer():
    x = [0.2, 0.3, 0.4, 0.5, 0.6]
    y = [-0.36 + 1.3 * (v - 0.4) - 1.1 * (v - 0.4) ** 2 for v in x]
    coeffs, residual = modelfit.poly_fit(x, y, 2)
    assert coeffs == pytest.approx([-0.36, 1.3, -1.1])
    assert residual < 1e-12
    with pytest.raises(modelfit.FitError):
        modelfit.poly_fit(x[:2], y[:2], 2)


def test_leak_fit_both_orders():
    # i = -6 pA + 8 pA/V (att - hold)
    att, hold = [0.59, 0.2], [0.2, 0.59]
    leak = [-6 + 8 * 0.39, -6 - 8 * 0.39]
    one = modelfit.fit_leak(att, hold, leak)
    other = modelfit.fit_leak(att[::-1], hold[::-1], leak[::-1])
    for fit in (one, other):
        assert fit["leak0_pa"] == pytest.approx(-6.0)
        assert fit["leak1_pa_v"] == pytest.approx(8.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_leak([0.4, 0.41], [0.4, 0.4], [-6, -6])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_leak([0.6], [0.2], [-3])


def test_noise_fit_needs_noisy_resistors():
    r_in = 2932.0
    density = 1e9 * math.sqrt(4 * modelfit.BOLTZMANN * 300.15 * r_in / 4)
    fit = modelfit.fit_noise(45.8, 243.0, density, 2.99, r_in, 27.0)
    assert fit == {"sigma_ktc_uv": 45.8, "sigma_buf_uv": 243.0, "c_hold_pf": 2.99}
    for wrong in (0.5 * density, 2 * density, 0.0):
        with pytest.raises(modelfit.FitError):
            modelfit.fit_noise(45.8, 243.0, wrong, 2.99, r_in, 27.0)


def buffer_run(tau_ns, rise, fall, wake_ns, tau_out_ns=2.5):
    """A slew-limited first-order fb behind the target of inp (FERR's offset and gain) and out one
    pole behind fb, on the buffer deck's stimulus, 0.01 ns steps, each step exact for an input that
    moves in a straight line."""
    h = 0.01
    t = np.arange(0, 1400e-9, h * 1e-9)
    inp = np.interp(t, [0, 100e-9, 140e-9, 160e-9, 161e-9, 200e-9, 201e-9, 300e-9, 301e-9, 1400e-9],
                    [0.34, 0.34, 0.46, 0.46, 0.6, 0.6, 0.2, 0.2, 0.6, 0.6])
    target = 1.00001 * (inp - 0.4) + 0.4 - 0.12e-3
    pdv = np.where((t > 400.1e-9) & (t < 900.1e-9), 1.8, 0.0)
    fb = np.empty_like(t)
    out = np.empty_like(t)
    v = u = target[0]
    decay, decay_out = math.exp(-h / tau_ns), math.exp(-h / tau_out_ns)
    for i in range(len(t)):
        if pdv[i] > 0.9 or 900.1e-9 < t[i] < 900.1e-9 + wake_ns * 1e-9:
            v_next = 0.0
        else:
            x0, x1 = target[i - 1] if i else target[0], target[i]
            s = (x1 - x0) / h
            v_next = x1 - s * tau_ns + (v - x0 + s * tau_ns) * decay
            v_next = v + float(np.clip(v_next - v, -fall * h, rise * h))
        s = (v_next - v) / h
        u = v_next - s * tau_out_ns + (u - v + s * tau_out_ns) * decay_out
        if v_next == 0.0 and v == 0.0:
            u = 0.0
        v = v_next
        fb[i], out[i] = v, u
    return {"time": t, "inpv": inp, "fbv": fb, "outv": out, "pdv": pdv}


LEVELS = [0.2, 0.3, 0.4, 0.5, 0.6]
FERR = [-0.12 + 0.01 * (v - 0.4) for v in LEVELS]
RTG = [420 + 600 * (v - 0.4) for v in LEVELS]


def model_slope(step, sr, tau):
    """The model's mean slope at fb from 20 to 80 % of a step, in V/ns."""
    return 0.6 * step / (modelfit.step_time_ns(step, 0.2 * step, sr, tau)
                         - modelfit.step_time_ns(step, 0.8 * step, sr, tau))


def test_step_time_known_answer():
    # a step that slews down to the knee (sr tau), then settles
    assert modelfit.step_time_ns(0.4, 0.2e-3, 0.05, 3.0) == pytest.approx(
        (0.4 - 0.15) / 0.05 + 3.0 * math.log(0.15 / 0.2e-3))
    # below the knee it is a plain exponential, above it a plain slew
    assert modelfit.step_time_ns(0.1, 0.05, 0.05, 3.0) == pytest.approx(3.0 * math.log(2.0))
    assert modelfit.step_time_ns(0.4, 0.2, 0.05, 3.0) == pytest.approx(4.0)


def test_buffer_fit_known_answer():
    w = buffer_run(3.0, 0.05, 0.08, 80.0)
    p = modelfit.fit_buffer(LEVELS, FERR, RTG, w, 1.8)
    assert p["buf_off_mv"] == pytest.approx(-0.12)
    assert p["buf_gain"] == pytest.approx(1.00001)
    assert p["rtg1_ohm_v"] == pytest.approx(600.0)
    assert p["buf_tau_ns"] == pytest.approx(3.0, rel=1e-3)
    assert p["tau_out_ns"] == pytest.approx(2.5, rel=1e-3)
    # the slew rates are the mean slopes from 20 to 80 %, which the lag's tail slows
    assert p["buf_sr_rise_v_ns"] == pytest.approx(model_slope(0.4, 0.05, 3.0), rel=1e-3)
    assert p["buf_sr_fall_v_ns"] == pytest.approx(model_slope(0.4, 0.08, 3.0), rel=1e-3)
    assert p["buf_sr_rise_v_ns"] < 0.05
    # the model's own rise to the band, at the fitted slew rate, is taken off the wake
    own = [modelfit.step_time_ns(0.6 - 0.12e-3, 0.2e-3, sr, 3.0)
           for sr in (0.05, p["buf_sr_rise_v_ns"])]
    assert p["t_wake_ns"] == pytest.approx(80.0 + own[0] - own[1], abs=0.2)
    # slews that reach below 20 % of the step read as themselves; rise and fall swapped show
    # as swapped
    q = modelfit.fit_buffer(LEVELS, FERR, RTG, buffer_run(3.0, 0.025, 0.02, 80.0), 1.8)
    assert q["buf_sr_rise_v_ns"] == pytest.approx(0.025, rel=1e-3)
    assert q["buf_sr_fall_v_ns"] == pytest.approx(0.02, rel=1e-3)


def test_buffer_fit_two_poles_known_answer():
    # RISO's pole slower than the loop, and the two poles equal: each lag is read apart
    for tau, tau_out in ((3.3, 4.0), (3.0, 3.0)):
        p = modelfit.fit_buffer(LEVELS, FERR, RTG, buffer_run(tau, 0.05, 0.08, 80.0, tau_out), 1.8)
        assert p["buf_tau_ns"] == pytest.approx(tau, rel=1e-3)
        assert p["tau_out_ns"] == pytest.approx(tau_out, rel=1e-3)
        assert p["buf_sr_rise_v_ns"] == pytest.approx(model_slope(0.4, 0.05, tau), rel=1e-3)
        own = [modelfit.step_time_ns(0.6 - 0.12e-3, 0.2e-3, sr, tau)
               for sr in (0.05, p["buf_sr_rise_v_ns"])]
        assert p["t_wake_ns"] == pytest.approx(80.0 + own[0] - own[1], abs=0.2)


def test_buffer_fit_refuses_a_dead_buffer():
    w = buffer_run(3.0, 0.05, 0.08, 80.0)
    w["fbv"] = np.full_like(w["fbv"], 0.4)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer(LEVELS, [0] * 5, [400] * 5, w, 1.8)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer([0.2, 0.3, 0.4], [0] * 3, [400] * 3, w, 1.8)


def test_buffer_fit_refuses_a_missing_or_garbled_fb():
    w = buffer_run(3.0, 0.05, 0.08, 80.0)
    del w["fbv"]
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer(LEVELS, FERR, RTG, w, 1.8)
    # out printed in fb's place: no pole between them
    w = buffer_run(3.0, 0.05, 0.08, 80.0)
    w["fbv"] = w["outv"].copy()
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer(LEVELS, FERR, RTG, w, 1.8)
    w = buffer_run(3.0, 0.05, 0.08, 80.0)
    w["fbv"][13000:14000] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer(LEVELS, FERR, RTG, w, 1.8)
    # a step that stops short
    w = buffer_run(3.0, 0.05, 0.08, 80.0)
    w["fbv"][(w["time"] > 300e-9) & (w["time"] < 399e-9)] = 0.25
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer(LEVELS, FERR, RTG, w, 1.8)


def test_switch_fit_refuses_a_run_without_holds():
    t = np.linspace(0, 1.5e-6, 1000)
    w = {name: np.full_like(t, 0.4) for name in ("clk", "phim", "phid", "rail", "att", "hold",
                                                 "out", "irail")}
    w["time"] = t
    with pytest.raises((modelfit.FitError, measure.MeasureError)):
        modelfit.fit_switch(w, 1.8, {})


def ramp_run(drift_ps_v=-20.0, lead_ps_v=-30.0, toff=(90.0, 50.0, 200.0), kick_ps=600.0,
             down=True):
    """A switch run of six ramp holds through 0.25, 0.4 and 0.55 V, up then down. The clock falls
    at 50.25 ns into each period and the model's instant is 1.5 ns later; phi_m crosses drift_ps_v
    a volt from it, the dummy 0.3 ns after phi_m. att leads the model's own att (k_att = 0.5,
    kc_track = 0.25, tau_track = 2 ns) by lead_ps_v a volt. hold lags att by Ron CH in track,
    is held toff (ps, ps/V, ps/V2) after the instant, and the kick adds kick_ps of slope 5 ns into
    the hold."""
    dt = 0.02e-9
    t = np.arange(0.0, 600e-9, dt)
    vdd = 1.8
    w = {name: np.zeros_like(t) for name in ("clk", "phim", "phid", "rail", "att", "hold")}
    ron = {"ron0_ohm": 10.0, "ron1_ohm_v": 20.0, "ron2_ohm_v2": 100.0}
    for j, (level, sign) in enumerate([(0.25, 1), (0.25, -1), (0.4, 1), (0.4, -1), (0.55, 1),
                                       (0.55, -1)]):
        if not down:
            sign = 1
        span = (t >= j * 100e-9) & (t < (j + 1) * 100e-9)
        tt = t[span]
        fall = j * 100e-9 + 50.25e-9
        instant = fall + 1.5e-9
        x = level - 0.4
        begins = instant + 1e-12 * drift_ps_v * x
        rail_slope = sign * 6e6
        rail = level / 0.5 + rail_slope * (tt - instant)
        att = 0.5 * rail - 0.5e-9 * rail_slope + 1e-12 * lead_ps_v * x * 0.5 * rail_slope
        att_slope = 0.5 * rail_slope
        lag = 1e-12 * 3.0 * (ron["ron0_ohm"] + ron["ron1_ohm_v"] * x + ron["ron2_ohm_v2"] * x * x)
        t_open = instant + 1e-12 * (toff[0] + toff[1] * x + toff[2] * x * x)
        held = np.interp(t_open, tt, att) - lag * att_slope
        hold = np.where(tt < t_open, att - lag * att_slope, held)
        hold = hold + np.where(tt > begins + 5e-9, 1e-12 * kick_ps * att_slope, 0.0)
        w["clk"][span] = vdd * np.clip((fall - tt) / 0.5e-9 + 0.5, 0, 1) * (tt > j * 100e-9 + 1e-9)
        w["phim"][span] = vdd * np.clip((begins - tt) / 0.2e-9 + 0.5, 0, 1)
        w["phid"][span] = vdd * np.clip((tt - begins - 0.3e-9) / 0.2e-9 + 0.5, 0, 1)
        w["rail"][span] = rail
        w["att"][span] = att
        w["hold"][span] = hold
    w["time"] = t
    params = dict(ron, k_att=0.5, kc_track=0.25, tau_track_ns=2.0, t_hold_ns=1.5, ft_ratio=0.0,
                  leak0_pa=0.0, leak1_pa_v=0.0, c_hold_pf=3.0, buf_tau_ns=4.0)
    return w, params


def test_turn_off_fit_known_answer():
    # The clock edge's drift is read from the model's instant, and att's lead adds to toff1. toff0
    # comes from att, and the kick from the late less the early delay.
    w, params = ramp_run()
    p = modelfit.fit_turn_off(w, [(0, 1), (2, 3), (4, 5)], params, 1.8)
    assert p["kick"] == pytest.approx(0.15, abs=1e-4)
    assert p["toff0_ps"] == pytest.approx(90.0, abs=0.1)
    assert p["toff1_ps_v"] == pytest.approx(20.0, abs=0.5)
    assert p["toff2_ps_v2"] == pytest.approx(200.0, abs=5.0)
    # without the lead and the drift the delay is the switch's own
    w, params = ramp_run(drift_ps_v=0.0, lead_ps_v=0.0)
    p = modelfit.fit_turn_off(w, [(0, 1), (2, 3), (4, 5)], params, 1.8)
    assert p["toff1_ps_v"] == pytest.approx(50.0, abs=0.5)


def test_turn_off_fit_refuses_ramps_one_way():
    w, params = ramp_run(down=False)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_turn_off(w, [(0, 1), (2, 3), (4, 5)], params, 1.8)
    w, params = ramp_run()
    with pytest.raises(modelfit.FitError):
        modelfit.fit_turn_off(w, [(0, 1), (2, 3), (4, 6)], params, 1.8)


# ---- the bench's reading of the chain's sweep --------------------------------------------

def test_sweep_stimulus_reads_the_pedestal_deck():
    points, timing, stop_ns = model.sweep_stimulus(2950.0)
    share = 2950.0 / 3000.0
    assert points[0] == pytest.approx((0.0, 0.4 * share))
    assert points[-1] == pytest.approx((1906.0, 1.2 * share))
    assert timing == pytest.approx({"rise_ns": 0.25, "high_ns": 50.0, "period_ns": 100.0})
    assert stop_ns == pytest.approx(2100.0)


def test_sweep_stimulus_refuses_a_garbled_deck():
    with pytest.raises(model.BenchError):
        model.sweep_stimulus(2950.0, "title\nvrail a 0 PWL(0 0.4 1n)\nvclk c 0 PULSE(0 1 0 1n 1n 49n 100n)\n.tran 1n 1u\n")
    with pytest.raises(model.BenchError):
        model.sweep_stimulus(2950.0, "title\n* nothing here\n")


# ---- the model itself ------------------------------------------------------------------------

def run_model(tmp_path, params, stim, extra=()):
    """Build and run ls_model's testbench; return its samples (t_hold, att, out, hold)."""
    (tmp_path / "params.txt").write_text("".join(f"{k} {v}\n" for k, v in params.items()))
    (tmp_path / "stim.txt").write_text("".join(f"{t} {v}\n" for t, v in stim))
    sources = [os.path.join(ROOT, s) for s in model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *sources], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp", "+model_params=params.txt", "+stim=stim.txt",
                    "+samples=samples.txt", "+stop_ns=1000", *extra], cwd=tmp_path, check=True,
                   capture_output=True)
    return np.loadtxt(tmp_path / "samples.txt", skiprows=1)


IDEAL = {"ped0_mv": 1.0, "ped1_mv_v": 0.0, "ped2_mv_v2": 0.0, "kick": 0.0, "ft_ratio": 0.0,
         "leak0_pa": 0.0, "leak1_pa_v": 0.0, "buf_gain": 1.0, "buf_off_mv": 0.0, "noise": 0,
         "toff0_ps": 0.0, "toff1_ps_v": 0.0}


def test_model_pedestal_known_answer(tmp_path):
    # residue +1 mV, a perfect buffer: every held sample is att + 1 mV; then -1 mV with a
    # 0.1 mV offset: -0.9 mV
    stim = [(0, 0.4), (300, 0.4), (301, 1.2)]
    data = run_model(tmp_path, IDEAL, stim)
    assert 1e3 * (data[1:, 2] - data[1:, 1]) == pytest.approx(np.full(len(data) - 1, 1.0), abs=0.002)
    data = run_model(tmp_path, dict(IDEAL, ped0_mv=-1.0, buf_off_mv=0.1), stim)
    assert 1e3 * (data[1:, 2] - data[1:, 1]) == pytest.approx(np.full(len(data) - 1, -0.9), abs=0.002)
    # the residue's slope: 2 mV/V reads +0.4 mV at 0.6 V and -0.4 mV at 0.2 V
    data = run_model(tmp_path, dict(IDEAL, ped0_mv=0.0, ped1_mv_v=2.0), stim)
    assert 1e3 * (data[1, 2] - data[1, 1]) == pytest.approx(-0.4, abs=0.002)
    assert 1e3 * (data[-1, 2] - data[-1, 1]) == pytest.approx(0.4, abs=0.002)


def test_model_refuses_bad_parameters(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, dict(IDEAL, not_a_parameter=1.0), [(0, 0.8)])
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, dict(IDEAL, tau_track_ns=-1.0), [(0, 0.8)])
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, dict(IDEAL, k_att=""), [(0, 0.8)])


TEST_MODE_BENCH = """
`timescale 1ns/1ps
module test_mode;
    real rail = 0.8;
    logic clk = 1'b0, pd = 1'b0, seq_en = 1'b0, seq_track = 1'b0, test_sw = 1'b0;
    real out, tline, held;
    ls_model dut (.rail(rail), .clk(clk), .pd(pd), .seq_en(seq_en), .seq_track(seq_track),
                  .test_sw(test_sw), .out(out), .tline(tline));
    always #50 clk = ~clk;
    initial begin
        #1000 seq_en = 1'b1; seq_track = 1'b1;
        #100 seq_track = 1'b0;
        #10 rail = 1.2;
        #100 held = out;
        $display("held %.6f", held);
        test_sw = 1'b1;
        #1600 $display("tline_on %.6f out %.6f", tline, out);
        test_sw = 1'b0; seq_en = 1'b0;
        // read out at the ADC instant of the clock's holds, after fb and out have both settled
        #530 $display("tline_off %.6f out %.6f", tline, out);
        pd = 1'b1;
        #300 $display("pd_out %.6f", out);
        pd = 1'b0;
        #1000 $display("woken_out %.6f", out);
        $finish;
    end
endmodule
"""


def run_model_bench(tmp_path, name, bench, params):
    """Compile a small testbench with the model, run it on a parameter file, return its output."""
    (tmp_path / f"{name}.sv").write_text(bench)
    (tmp_path / "params.txt").write_text("".join(f"{k} {v}\n" for k, v in params.items()))
    subprocess.run(["iverilog", "-g2012", "-o", f"{name}.vvp", f"{name}.sv",
                    os.path.join(ROOT, "model", "ls_model.sv")], cwd=tmp_path, check=True)
    proc = subprocess.run(["vvp", "-n", f"{name}.vvp", "+model_params=params.txt"], cwd=tmp_path,
                          check=True, capture_output=True, text=True)
    return proc.stdout


def test_model_test_mode(tmp_path):
    stdout = run_model_bench(tmp_path, "test_mode", TEST_MODE_BENCH, IDEAL)
    lines = {line.split()[0]: [float(x) for x in line.split()[1::2]]
             for line in stdout.splitlines() if line and line.split()[0] in
             ("held", "tline_on", "tline_off", "pd_out", "woken_out")}
    # the sample taken when seq_track fell holds while the rail moves to 1.2 V (0.4 V + 1 mV)
    assert lines["held"][0] == pytest.approx(0.401, abs=2e-5)
    # tline reaches out through the test gate, then stays when the gate opens while out moves on
    assert lines["tline_on"][0] == pytest.approx(lines["tline_on"][1], abs=1e-4)
    assert lines["tline_off"][0] == pytest.approx(0.401, abs=1e-4)
    assert lines["tline_off"][1] == pytest.approx(0.601, abs=1e-4)
    # power-down turns the buffer off; it wakes and tracks again after release
    assert lines["pd_out"][0] == 0.0
    assert lines["woken_out"][0] == pytest.approx(0.601, abs=1e-4)


TWO_POLE_BENCH = """
`timescale 1ns/1ps
module two_pole;
    real rail = 0.8;
    logic clk = 1'b0, pd = 1'b0, seq_en = 1'b1, seq_track = 1'b1, test_sw = 1'b0;
    real out, tline;
    ls_model dut (.rail(rail), .clk(clk), .pd(pd), .seq_en(seq_en), .seq_track(seq_track),
                  .test_sw(test_sw), .out(out), .tline(tline));
    initial begin
        #1000 seq_track = 1'b0;
        #1.25;
        repeat (12) begin
            $display("out %.3f %.9f", $realtime - 1001.25, out);
            #1;
        end
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("tau_fb, tau_out", [(3.3, 2.4), (3.0, 3.0)])
def test_model_two_poles_known_answer(tmp_path, tau_fb, tau_out):
    # the residue's 1 mV step on hold reaches out through fb's lag and then RISO's pole; out is
    # read a quarter of a nanosecond after each tick
    params = dict(IDEAL, k_att=0.5, t_hold_ns=1.0, buf_tau_ns=tau_fb, tau_out_ns=tau_out)
    stdout = run_model_bench(tmp_path, "two_pole", TWO_POLE_BENCH, params)
    rows = [line.split()[1:] for line in stdout.splitlines() if line.startswith("out ")]
    assert len(rows) == 12
    for since, out in rows:
        t = float(since)
        if tau_fb == tau_out:
            left = (1 + t / tau_out) * math.exp(-t / tau_out)
        else:
            left = (tau_fb * math.exp(-t / tau_fb) - tau_out * math.exp(-t / tau_out)) / (tau_fb - tau_out)
        assert float(out) == pytest.approx(0.4 + 1e-3 * (1 - left), abs=2e-9)
