"""Matching of the drawn switch"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FAULT = os.path.join(ROOT, "tests", "faults", "ls_switch_out_of_centroid.patch")
sys.path.insert(0, ROOT)

from letsample import layout_check  # noqa: E402
from letsample.layout_check import LayoutCheckError  # noqa: E402

UNIT = 0.005
MAIN = (1100 / 3 * UNIT, 200 * UNIT)
DUMMY = (350 * UNIT, 150 * UNIT)
HOLD_PHI_M = 1.8e-15
HOLD_PHI_D = 1.6e-15


@pytest.fixture
def say(request):
    plugins = request.config.pluginmanager
    reporter = plugins.getplugin("terminalreporter")
    capture = plugins.getplugin("capturemanager")

    # Write past pytest's capture, so that progress shows as the tests run
    def write(text):
        with capture.global_and_fixture_disabled():
            reporter.write_line(f"  {request.node.name}: {text}")
    return write


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def point(xy):
    return f"({xy[0]:.4f}, {xy[1]:.4f})"


def run(args, say, cwd=ROOT):
    say(" ".join(args))
    proc = subprocess.run(args, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, f"{' '.join(args)} failed:\n{proc.stdout[-3000:]}{proc.stderr[-3000:]}"


def transpose(text):
    # swap x and y in every device line, so that the worst axis changes
    out = []
    for line in text.splitlines():
        tokens = line.split(" ")
        if tokens[0] == "device":
            tokens[3], tokens[4], tokens[5], tokens[6] = tokens[4], tokens[3], tokens[6], tokens[5]
        out.append(" ".join(tokens))
    return "\n".join(out)


# ---- the reader on short cases ------------------------------------------------------------

def test_ext_known_answer(say):
    fingers, ports = layout_check.read_ext(case("switch_fingers.ext"), UNIT)
    say(f"{len(fingers)} devices, ports {sorted(ports)}")
    assert sorted(ports) == ["att", "hold", "phi_d", "phi_m", "vss"]
    assert ports["phi_m"] == pytest.approx((-1.1, 4.3), abs=1e-9)
    c = layout_check.centroids(fingers)
    say(f"main {point(c['main'])}, dummy {point(c['dummy'])} um, offset {c['offset_um']:.4f} um")
    assert (c["n_main"], c["n_dummy"]) == (3, 2)
    assert c["main"] == pytest.approx(MAIN, abs=1e-9)
    assert c["dummy"] == pytest.approx(DUMMY, abs=1e-9)
    assert c["offset_um"] == pytest.approx(MAIN[1] - DUMMY[1], abs=1e-9)


def test_ext_worst_axis_and_swapped_gates(say):
    fingers, _ = layout_check.read_ext(transpose(case("switch_fingers.ext")), UNIT)
    c = layout_check.centroids(fingers)
    say(f"transposed: offset {c['offset_um']:.4f} um along x")
    assert c["main"] == pytest.approx(MAIN[::-1], abs=1e-9)
    assert c["offset_um"] == pytest.approx(MAIN[1] - DUMMY[1], abs=1e-9)

    swapped = case("switch_fingers.ext").replace('"phi_m"', '"swap"').replace('"phi_d"', '"phi_m"')
    fingers, _ = layout_check.read_ext(swapped.replace('"swap"', '"phi_d"'), UNIT)
    c = layout_check.centroids(fingers)
    say(f"gates swapped: main {point(c['main'])} um")
    assert c["main"] == pytest.approx(DUMMY, abs=1e-9)
    assert c["dummy"] == pytest.approx(MAIN, abs=1e-9)


@pytest.mark.parametrize("change", [
    lambda t: "",
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("device")),
    lambda t: t.replace(' "att" 2000 124000,4124', ""),
    lambda t: t.replace("device msubckt sky130_fd_pr__nfet_01v8 300 0", "device msubckt sky130_fd_pr__nfet_01v8 3x0 0"),
    lambda t: t.replace("l=30 w=2000 \"vss\" \"phi_d\" 60 0 \"hold\" 0 0 \"hold\" 4000", "w=2000 \"vss\" \"phi_d\" 60 0 \"hold\" 0 0 \"hold\" 4000"),
    lambda t: t.replace('"phi_d"', '"phi_x"'),
    lambda t: t.replace("500 300 501 301 l=30 w=2000", "500 300 501 301 l=30 w=1000"),
    lambda t: t.replace('port "att" 1 29 2520', 'port "att" 1 29 "2520'),
], ids=["empty", "no devices", "short device", "bad coordinate", "no l", "no dummy gate",
        "unequal fingers", "unclosed quote"])
def test_ext_garbled_fails(change, say):
    text = change(case("switch_fingers.ext"))
    with pytest.raises(LayoutCheckError) as err:
        fingers, _ = layout_check.read_ext(text, UNIT)
        layout_check.centroids(fingers)
    say(f"refused: {err.value}")


def test_couplings_known_answer(say):
    b = layout_check.balance(layout_check.read_couplings(case("switch_couplings.spice")))
    say(f"hold-phi_m {b['phi_m']:.3e} F, hold-phi_d {b['phi_d']:.3e} F, mismatch {b['mismatch']:.4f}")
    assert b["phi_m"] == pytest.approx(HOLD_PHI_M, rel=1e-9)
    assert b["phi_d"] == pytest.approx(HOLD_PHI_D, rel=1e-9)
    assert b["mismatch"] == pytest.approx(HOLD_PHI_M / HOLD_PHI_D - 1, rel=1e-9)

    swapped = case("switch_couplings.spice").replace("phi_m", "swap").replace("phi_d", "phi_m")
    b = layout_check.balance(layout_check.read_couplings(swapped.replace("swap", "phi_d")))
    say(f"nets swapped: mismatch {b['mismatch']:.4f}")
    assert b["phi_m"] == pytest.approx(HOLD_PHI_D, rel=1e-9)
    assert b["mismatch"] == pytest.approx(HOLD_PHI_M / HOLD_PHI_D - 1, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda t: "",
    lambda t: t.replace("Cw1 hold phi_d 1.6e-15\n", ""),
    lambda t: t.replace("1.6e-15", "1.6x-15"),
    lambda t: t.replace("0.3f", "0.3meg"),
    lambda t: t.replace("Cw6 hold vss 6.4e-16", "Cw6 hold vss"),
    lambda t: t.replace("1.6e-15", "-1.6e-15"),
    lambda t: t.replace("1.6e-15", "nan"),
], ids=["empty", "no hold-phi_d", "bad number", "bad unit", "no value", "negative", "nan"])
def test_couplings_garbled_fails(change, say):
    with pytest.raises(LayoutCheckError) as err:
        layout_check.balance(layout_check.read_couplings(change(case("switch_couplings.spice"))))
    say(f"refused: {err.value}")


def test_missing_inputs_fail(tmp_path, say):
    with pytest.raises(LayoutCheckError) as err:
        layout_check.netlist_balance(str(tmp_path / "none.spice"))
    say(f"refused: {err.value}")
    with pytest.raises(LayoutCheckError) as err:
        layout_check.layout_centroids(str(tmp_path / "none.gds"))
    say(f"refused: {err.value}")


def test_magic_missing_fails(monkeypatch, say):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(LayoutCheckError) as err:
        layout_check.layout_centroids(os.path.join(ROOT, "build", "layout", "ls_switch.gds"))
    say(f"refused: {err.value}")


# ---- the built switch ---------------------------------------------------------------------

def test_built_switch(say):
    run(["make", "-s", "netlist", "layout"], say)
    run(["signoff", "extract", "signoff/ls_switch.toml", "ls_switch"], say)
    c = layout_check.layout_centroids(os.path.join(ROOT, "build", "layout", "ls_switch.gds"))
    say(f"{c['n_main']} main and {c['n_dummy']} dummy fingers, centroids {point(c['main'])} and "
        f"{point(c['dummy'])} um, offset {c['offset_um']:.4f} um")
    assert (c["n_main"], c["n_dummy"]) == (12, 6)
    assert c["offset_um"] <= layout_check.CENTROID_TOL_UM
    b = layout_check.netlist_balance(os.path.join(ROOT, "build", "extracted", "ls_switch.spice"))
    say(f"hold-phi_m {b['phi_m'] * 1e15:.3f} fF, hold-phi_d {b['phi_d'] * 1e15:.3f} fF, "
        f"mismatch {b['mismatch'] * 100:.2f} %")
    assert b["mismatch"] <= layout_check.COUPLING_TOL


def test_out_of_centroid_fault_is_caught(tmp_path, say):
    (tmp_path / "layout").mkdir()
    script = tmp_path / "layout" / "ls_switch.tcl"
    shutil.copy(os.path.join(ROOT, "layout", "ls_switch.tcl"), script)
    run(["patch", "-p1", "--batch", "--forward", "-i", FAULT], say, cwd=tmp_path)
    with open(os.path.join(ROOT, "layout", "ls_switch.tcl")) as f:
        assert script.read_text() != f.read(), "the patch changed nothing"

    build = tmp_path / "build"
    build.mkdir()
    run(["magic", "-dnull", "-noconsole", "-rcfile", layout_check.MAGICRC, str(script)], say, cwd=build)
    c = layout_check.layout_centroids(str(build / "ls_switch.gds"))
    say(f"planted: centroids {point(c['main'])} and {point(c['dummy'])} um, "
        f"offset {c['offset_um']:.4f} um")
    assert (c["n_main"], c["n_dummy"]) == (12, 6)
    assert c["offset_um"] > layout_check.CENTROID_TOL_UM
