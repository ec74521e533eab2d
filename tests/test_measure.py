"""Known-answer tests of letsample's measurement code (letsample/), on the generated waveforms of
tests/cases/ (made by tests/cases/make_cases.py) and on small hand-made signals."""

import filecmp
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
sys.path.insert(0, CASES)

import make_cases  # noqa: E402
from letsample import measure, post  # noqa: E402
from letsample.waveform import WaveformError, read_table  # noqa: E402


def run_post(tmp_path, bench, files, *args, vdd="1.8"):
    """Run the post script on copies of `files` in a run folder of its own."""
    for src, dst in files:
        shutil.copy(os.path.join(CASES, src), tmp_path / dst)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd, PYTHONPATH=ROOT)
    proc = subprocess.run([sys.executable, "-m", "letsample.post", bench, *args],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in proc.stdout.splitlines():
        name, value = line.split("=")
        figures.setdefault(name.strip(), []).append(float(value))
    return proc.returncode, figures, proc.stderr


def test_cases_are_the_generators_output(tmp_path):
    make_cases.main(str(tmp_path))
    for name in ("thd.txt", "pedestal.txt", "wake_0.txt", "wake_1.txt"):
        assert filecmp.cmp(tmp_path / name, os.path.join(CASES, name), shallow=False), name


# ---- THD ---------------------------------------------------------------------------------

def test_thd_known_answer(tmp_path):
    rc, figures, err = run_post(tmp_path, "thd", [("thd.txt", "thd.txt")])
    assert rc == 0, err
    # within 0.05 dB: a factor of 2 in a harmonic's power moves it by at least 0.9 dB here
    assert figures["thd_db"][0] == pytest.approx(make_cases.KNOWN["thd_db"], abs=0.05)


def test_thd_catches_factor_two_and_spur():
    n, m = 64, 31
    k = np.arange(n)
    fund = np.cos(2 * np.pi * m * k / n)
    hd3 = 0.001 * np.cos(2 * np.pi * 3 * m * k / n)
    base = measure.thd_db(fund + hd3, m)
    assert base == pytest.approx(-60.0, abs=0.01)
    assert measure.thd_db(fund + 2 * hd3, m) == pytest.approx(-60.0 + 20 * math.log10(2), abs=0.01)
    spur = 0.01 * np.cos(2 * np.pi * 10 * k / n)          # bin 10 is no harmonic's fold
    assert measure.thd_db(fund + hd3 + spur, m) == pytest.approx(-60.0, abs=0.01)


def test_thd_fold_and_harmonic_order():
    # harmonic 2 of 31/64 folds to bin 2, harmonic 3 to bin 29, harmonic 9 to bin 23
    assert [measure.fold_bin(h * 31, 64) for h in range(2, 10)] == [2, 29, 4, 27, 6, 25, 8, 23]
    n, m = 64, 31
    k = np.arange(n)
    fund = np.cos(2 * np.pi * m * k / n)
    # a tone at bin 2 is harmonic 2, counted; a tone at bin 3 is no harmonic, not counted
    at2 = measure.thd_db(fund + 0.01 * np.cos(2 * np.pi * 2 * k / n), m)
    at3 = measure.thd_db(fund + 0.01 * np.cos(2 * np.pi * 3 * k / n) + 1e-6 * np.cos(2 * np.pi * 2 * k / n), m)
    assert at2 == pytest.approx(-40.0, abs=0.01)
    assert at3 == pytest.approx(-120.0, abs=0.1)
    # harmonic 2 only, against harmonic 3 only, at different levels: a swap shows
    h2 = measure.thd_db(fund + 0.003 * np.cos(2 * np.pi * 2 * m * k / n), m)
    h3 = measure.thd_db(fund + 0.001 * np.cos(2 * np.pi * 3 * m * k / n), m)
    assert h2 == pytest.approx(20 * math.log10(0.003), abs=0.01)
    assert h3 == pytest.approx(-60.0, abs=0.01)


def test_thd_refuses_incoherent_or_non_sine():
    k = np.arange(64)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(np.cos(2 * np.pi * 32 * k / 64), 32)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(np.cos(2 * np.pi * 5 * k / 64), 31)   # the tone is not at bin 31


# ---- pedestal --------------------------------------------------------------------------

def test_pedestal_known_answer(tmp_path):
    rc, figures, err = run_post(tmp_path, "pedestal", [("pedestal.txt", "pedestal.txt")],
                                "--expect", "3")
    assert rc == 0, err
    assert figures["ped_mv"] == pytest.approx(make_cases.KNOWN["ped_mv"], abs=1e-3)


def test_pedestal_edge_and_sign():
    w = read_table(os.path.join(CASES, "pedestal.txt"), ["phim", "att", "out"])
    falls = measure.hold_starts(w["time"], w["phim"], 1.8)
    rises = measure.hold_ends(w["time"], w["phim"], 1.8)
    right = measure.pedestals_mv(w["time"], w["att"], w["out"], falls)
    assert right == pytest.approx(make_cases.PEDESTALS_MV, abs=1e-3)
    # the other edge, or the other sign, gives other figures, which the known answer refuses
    wrong_edge = measure.pedestals_mv(w["time"], w["att"], w["out"], [r for r in rises if r > 1e-9][:2])
    assert all(abs(a - b) > 1.0 for a, b in zip(wrong_edge, right))
    flipped = [-p for p in right]
    assert flipped != pytest.approx(make_cases.PEDESTALS_MV, abs=1e-3)


# ---- settle ----------------------------------------------------------------------------

def settle_wave(levels, errors_mv):
    """phi_m, rail and out over len(levels) periods: the rail takes levels[k] in period k, and
    out holds half of it, plus errors_mv[k] (mV) in the hold of period k."""
    t = np.linspace(0.0, len(levels) * make_cases.PERIOD, len(levels) * 2000 + 1)
    phim = np.array([make_cases._phim(x) for x in t])
    k = np.minimum((t // make_cases.PERIOD).astype(int), len(levels) - 1)
    rail = np.array(levels)[k]
    out = 0.5 * rail + 1e-3 * np.array(errors_mv)[k]
    return t, phim, rail, out


def settle_case(first, second, e_up, e_down, steady=8):
    levels = [first] * 3 + [second] * steady + [first] * steady
    errors = [0.0] * len(levels)
    errors[3], errors[3 + steady] = e_up, e_down
    return settle_wave(levels, errors)


def test_settle_known_answer_in_both_directions():
    for first, second in ((0.4, 1.2), (1.2, 0.4)):
        t, phim, rail, out = settle_case(first, second, 0.15, -0.12)
        starts = [s for s in measure.hold_starts(t, phim, 1.8) if s + measure.ADC_DELAY < t[-1]]
        got = measure.settle_errors_mv(t, rail, out, starts)
        # each step against its own steady state, in order and with its sign
        assert got == pytest.approx([0.15, -0.12], abs=1e-6)


def test_settle_needs_a_steady_state():
    t, phim, rail, out = settle_case(0.4, 1.2, 0.15, -0.12, steady=4)
    starts = [s for s in measure.hold_starts(t, phim, 1.8) if s + measure.ADC_DELAY < t[-1]]
    with pytest.raises(measure.MeasureError):
        measure.settle_errors_mv(t, rail, out, starts)


def test_settle_without_rail_fails(tmp_path):
    t, phim, rail, out = settle_case(0.4, 1.2, 0.15, -0.12)
    rows = "\n".join(f"{a:.9e} {b:.6e} {c:.6e}" for a, b, c in zip(t, phim, out))
    (tmp_path / "settle.txt").write_text("time phim out\n" + rows + "\n")
    rc, figures, err = run_post(tmp_path, "settle", [], "--expect", "2")
    assert rc != 0 and not figures


# ---- feedthrough ------------------------------------------------------------------------

def feedthrough_wave(first, second, ratio, periods=10, moves=(4, 8), at=5e-9, tau=2e-9):
    """phi_m, att and out over `periods` periods. att starts at `first`; in the holds of the
    periods in `moves` it moves between `first` and `second`, `at` after hold begins, settling with
    `tau`. out holds the sampled att plus `ratio` times its move since the sampling edge."""
    t = np.linspace(0.0, periods * make_cases.PERIOD, periods * 2000 + 1)
    phim = np.array([make_cases._phim(x) for x in t])
    hold_at = make_cases.TRACK + make_cases.EDGE / 2
    att = np.full_like(t, first)
    level, target = first, second
    for k in moves:
        t_move = k * make_cases.PERIOD + hold_at + at
        later = t >= t_move
        att[later] = target + (level - target) * np.exp(-(t[later] - t_move) / tau)
        level, target = target, level
    k = np.minimum((t // make_cases.PERIOD).astype(int), periods - 1)
    edges = np.interp(np.arange(periods) * make_cases.PERIOD + hold_at, t, att)
    sampled = edges[k]
    out = sampled + ratio * (att - sampled)
    return t, phim, att, out


def feedthrough_starts(t, phim):
    return [s for s in measure.hold_starts(t, phim, 1.8) if s + measure.ADC_DELAY < t[-1]]


@pytest.mark.parametrize("first,second", [(0.2, 0.6), (0.6, 0.2)])
def test_feedthrough_known_answer_both_ways(first, second):
    t, phim, att, out = feedthrough_wave(first, second, 0.004)
    got = measure.feedthrough_db(t, att, out, feedthrough_starts(t, phim))
    # 0.4 % of the move is -47.96 dB in both holds; a factor of 2 would move it by 6 dB
    assert got == pytest.approx([20 * math.log10(0.004)] * 2, abs=0.01)


def test_feedthrough_catches_factor_two_and_sign():
    t, phim, att, out = feedthrough_wave(0.2, 0.6, 0.008)
    twice = measure.feedthrough_db(t, att, out, feedthrough_starts(t, phim))
    assert twice == pytest.approx([20 * math.log10(0.008)] * 2, abs=0.01)
    t, phim, att, out = feedthrough_wave(0.2, 0.6, -0.004)
    opposite = measure.feedthrough_db(t, att, out, feedthrough_starts(t, phim))
    assert opposite == pytest.approx([20 * math.log10(0.004)] * 2, abs=0.01)


def test_feedthrough_reads_the_adc_instant():
    # att still moving at the ADC instant (tau 20 ns) gives a smaller move and the same ratio
    t, phim, att, out = feedthrough_wave(0.2, 0.6, 0.004, tau=20e-9)
    got = measure.feedthrough_db(t, att, out, feedthrough_starts(t, phim))
    assert got == pytest.approx([20 * math.log10(0.004)] * 2, abs=0.01)


def test_feedthrough_needs_a_clean_hold_before():
    t, phim, att, out = feedthrough_wave(0.2, 0.6, 0.004, moves=(4, 5))
    with pytest.raises(measure.MeasureError):
        measure.feedthrough_db(t, att, out, feedthrough_starts(t, phim))


def test_feedthrough_without_a_move_fails():
    t, phim, att, out = feedthrough_wave(0.2, 0.6, 0.004, moves=())
    with pytest.raises(measure.MeasureError):
        measure.feedthrough_db(t, att, out, feedthrough_starts(t, phim))


def test_feedthrough_post_counts_its_holds(tmp_path):
    t, phim, att, out = feedthrough_wave(0.2, 0.6, 0.004)
    rows = "\n".join(f"{a:.9e} {b:.6e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, phim, att, out))
    (tmp_path / "feedthrough.txt").write_text("time phim att out\n" + rows + "\n")
    rc, figures, err = run_post(tmp_path, "feedthrough", [], "--from", "300n", "--expect", "2")
    assert rc == 0, err
    assert figures["ft_db"] == pytest.approx([20 * math.log10(0.004)] * 2, abs=0.01)
    rc, figures, err = run_post(tmp_path, "feedthrough", [], "--from", "300n", "--expect", "3")
    assert rc != 0 and not figures
    (tmp_path / "feedthrough.txt").write_text("time phim out\n" + rows.split("\n")[0] + "\n")
    rc, figures, err = run_post(tmp_path, "feedthrough", [], "--from", "300n", "--expect", "2")
    assert rc != 0 and not figures


# ---- picking a worst -------------------------------------------------------------------

@pytest.mark.parametrize("values,key,expect", [
    ([1.0, -3.0, 2.0], abs, -3.0),
    ([400.0, 488.1, 450.0], lambda t: t, 488.1),
    ([-0.5, 0.7], abs, 0.7),
])
def test_worst_in_both_orders(values, key, expect):
    assert measure.worst(values, key) == expect
    assert measure.worst(list(reversed(values)), key) == expect


@pytest.mark.parametrize("order", [("wake_0.txt", "wake_1.txt"), ("wake_1.txt", "wake_0.txt")])
def test_wake_worst_phase_in_both_orders(tmp_path, order):
    rc, figures, err = run_post(tmp_path, "wake", [(order[0], "wake_0.txt"), (order[1], "wake_1.txt")],
                                "--expect", "2", "--release", "2u")
    assert rc == 0, err
    assert figures["t_valid_ns"] == pytest.approx([make_cases.KNOWN["t_valid_ns"]], abs=0.01)
    assert sorted(figures["t_valid_phase_ns"]) == pytest.approx(
        sorted(make_cases.WAKE_VALID_NS.values()), abs=0.01)


def test_first_valid_needs_a_settled_end():
    with pytest.raises(measure.MeasureError):
        measure.first_valid_ns([1.0, 2.0], [0.6, 0.61], 0.5, 0.6)


# ---- broken waveforms fail loudly ------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    rc, figures, err = run_post(tmp_path, "thd", [])
    assert rc != 0 and not figures and "no such waveform" in err


def test_truncated_waveform_fails(tmp_path):
    text = open(os.path.join(CASES, "thd.txt")).read()
    cut = text[: len(text) // 2]
    cut = cut[: cut.rfind(" ")]            # the last row loses its last field
    (tmp_path / "thd.txt").write_text(cut)
    rc, figures, err = run_post(tmp_path, "thd", [])
    assert rc != 0 and not figures and "fields" in err


def test_short_record_fails(tmp_path):
    lines = open(os.path.join(CASES, "thd.txt")).read().splitlines()
    (tmp_path / "thd.txt").write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    rc, figures, err = run_post(tmp_path, "thd", [])
    assert rc != 0 and not figures and "needed" in err


def test_garbled_waveform_fails(tmp_path):
    lines = open(os.path.join(CASES, "pedestal.txt")).read().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "pedestal.txt").write_text("\n".join(lines) + "\n")
    rc, figures, err = run_post(tmp_path, "pedestal", [], "--expect", "3")
    assert rc != 0 and not figures and "not a number" in err


@pytest.mark.parametrize("text,why", [
    ("", "empty"),
    ("volts out\n1 2\n", "header"),
    ("time out\n0 nan\n1 2\n", "finite"),
    ("time out\n1 0\n0 1\n", "backwards"),
    ("time out\n0 0\n1 1\n", "no column"),
])
def test_bad_tables(tmp_path, text, why):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=why):
        read_table(str(path), ["phim"])


def test_post_needs_signoff_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["thd"]) == 1


# ---- function error ----------------------------------------------------------------------

def test_function_error_reads_the_rail_before_the_edge():
    # rail 0.8 V, kicked down by 6 mV from 0.5 ns before the hold begins (t = 50 ns) until 60 ns;
    # out holds 0.4 V + 1 mV from 50 ns: the error is +1 mV, not +4 mV
    t = np.array([0, 49.5, 49.6, 49.9, 50.1, 60, 100, 150]) * 1e-9
    rail = np.array([0.8, 0.8, 0.794, 0.794, 0.794, 0.8, 0.8, 0.8])
    phim = np.array([1.8, 1.8, 1.8, 1.0, 0.8, 0.0, 0.0, 0.0])
    out = np.array([0.4, 0.4, 0.4, 0.401, 0.401, 0.401, 0.401, 0.401])
    starts = measure.hold_starts(t, phim, 1.8)
    assert starts == pytest.approx([50e-9])
    assert measure.function_errors_mv(t, rail, out, starts) == pytest.approx([1.0], abs=1e-6)
    # the sign: out above half the rail is a positive error
    low = out - 0.002
    assert measure.function_errors_mv(t, rail, low, starts) == pytest.approx([-1.0], abs=1e-6)
