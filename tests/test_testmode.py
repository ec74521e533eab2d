"""Known-answer tests of the test-mode measurements."""

import filecmp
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

import make_testmode_cases as case  # noqa: E402
from letsample import measure, testmode  # noqa: E402
from letsample.waveform import read_table  # noqa: E402


def run(tmp_path, *args, text=None):
    """Run the testmode script on the case (or on `text`) in a run folder of its own."""
    if text is None:
        shutil.copy(os.path.join(CASES, "testmode.txt"), tmp_path / "testmode.txt")
    else:
        (tmp_path / "testmode.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=ROOT)
    proc = subprocess.run([sys.executable, "-m", "letsample.testmode", *args],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in proc.stdout.splitlines():
        name, value = line.split("=")
        figures.setdefault(name.strip(), []).append(float(value))
    return proc.returncode, figures, proc.stderr


def case_lines():
    with open(os.path.join(CASES, "testmode.txt")) as f:
        return f.read().splitlines(keepends=True)


def test_case_is_the_generators_output(tmp_path):
    case.main(str(tmp_path))
    assert filecmp.cmp(tmp_path / "testmode.txt", os.path.join(CASES, "testmode.txt"),
                       shallow=False)


# ---- known answers -----------------------------------------------------------------------

def test_known_answers(tmp_path):
    rc, figures, err = run(tmp_path)
    assert rc == 0, err
    assert sorted(figures) == sorted(case.KNOWN)
    for name, values in case.KNOWN.items():
        # 1e-4 of each value: a factor of 2, a swapped sign or a clock too many is far outside
        assert figures[name] == pytest.approx(values, rel=1e-4, abs=1e-6), name


def test_rate_error_sign_and_scale():
    base = {"hold": 0.0, "read": 1e-6, "out": 0.2, "tline": 0.2}
    first = dict(base)
    w = {"time": np.array([0.0, 10e-6]), "out": np.array([0.2, 0.2 - 10e-6 * 200.0])}
    second = {"hold": 0.0, "read": 4.2e-6, "out": 0.2 - 4.2e-6 * 200.0}
    # the line droops twice as fast as out: +100 %
    second["tline"] = 0.2 - 2 * 3.2e-6 * 200.0
    assert testmode.droop_reading(w, first, second, 32, 100e-9)["rate_err_pct"] == \
        pytest.approx(100.0)
    # the line rises where out droops: -200 %
    second["tline"] = 0.2 + 3.2e-6 * 200.0
    assert testmode.droop_reading(w, first, second, 32, 100e-9)["rate_err_pct"] == \
        pytest.approx(-200.0)
    # the span taken as 16 clocks where it is 32: +100 %
    second["tline"] = 0.2 - 3.2e-6 * 200.0
    assert testmode.droop_reading(w, first, second, 16, 100e-9)["rate_err_pct"] == \
        pytest.approx(100.0)
    # the readings in the wrong order give the opposite rate
    second["tline"] = 0.2 - 3.2e-6 * 200.0
    forward = testmode.droop_reading(w, first, second, 32, 100e-9)
    assert forward["rate_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert forward["line_rate_mv_us"] == pytest.approx(-0.2)


def test_short_hold_counts_hold_eight(tmp_path):
    rc, figures, err = run(tmp_path, "--hcnt", "3,40")
    assert rc == 0, err
    assert figures["hold_clock_err"] == [0, 0]
    rc, figures, err = run(tmp_path, "--hcnt", "9,41")
    assert rc == 0, err
    assert figures["hold_clock_err"] == [-1, -1]


def test_read_delay_moves_the_reading(tmp_path):
    rc, figures, err = run(tmp_path, "--read-delay", "100n")
    assert rc == 0, err
    expect = 1e3 * case.SLOPE * (case.READ[0] - 100e-9 - case.HOLD[0] - 40e-9)
    assert figures["hold_err_mv"][0] == pytest.approx(expect, rel=1e-4)


def test_idle_clocks_counts_edges_before_track():
    t = np.arange(0, 1000e-9, 0.1e-9)
    clk = np.where((t % 100e-9) < 50e-9, 1.8, 0.0)
    pd = np.where(t < 230e-9, 1.8, 0.0)
    w = {"time": t, "clk": clk, "pd": pd}
    assert testmode.idle_clocks(w, 1.8, 901e-9) == 6
    assert testmode.idle_clocks(w, 1.8, 801e-9) == 5


# ---- bad input -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=ROOT)
    proc = subprocess.run([sys.executable, "-m", "letsample.testmode"], capture_output=True,
                          text=True, env=env, cwd=ROOT)
    assert proc.returncode != 0
    assert proc.stdout == ""


def test_missing_column_fails(tmp_path):
    lines = case_lines()
    lines[1] = lines[1].replace("tline", "tlin")
    rc, figures, err = run(tmp_path, text="".join(lines))
    assert rc != 0 and not figures
    assert "tline" in err


def test_garbled_row_fails(tmp_path):
    lines = case_lines()
    lines[100] = lines[100].replace("e", "x", 1)
    rc, figures, _ = run(tmp_path, text="".join(lines))
    assert rc != 0 and not figures


def test_one_sequence_fails(tmp_path):
    lines = case_lines()
    end = next(i for i, line in enumerate(lines[2:], start=2) if float(line.split()[0]) > 4e-6)
    rc, figures, err = run(tmp_path, text="".join(lines[:end]))
    assert rc != 0 and not figures
    assert "seq_track" in err


def test_no_rate_from_readings_too_close():
    w = read_table(os.path.join(CASES, "testmode.txt"), testmode.COLUMNS)
    w["out"] = np.full_like(w["out"], 0.2)
    w["tline"] = np.where(w["time"] > 9e-6, 0.2 + 0.29e-3, 0.2)
    names = [name for name, _ in testmode.figures(w, 1.8, [8, 40], 200e-9, 100e-9)]
    assert "reading_gap_mv" in names
    assert "rate_err_pct" not in names
    w["tline"] = np.where(w["time"] > 9e-6, 0.2 + 0.31e-3, 0.2)
    with pytest.raises(measure.MeasureError):
        testmode.figures(w, 1.8, [8, 40], 200e-9, 100e-9)
