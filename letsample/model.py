"""Model bench: ls_model fitted from the block decks and held against the chain's pedestal

It runs under signoff at the corner signoff gives it and works in $SIGNOFF_DIR. The chain's pedestal
is only compared with, never fitted to.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from letsample import measure, modelfit
from letsample.waveform import WaveformError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK_DECKS = ["model_noise", "model_leak", "model_buffer", "model_switch"]
CHAIN_DECK = "benches/pedestal.sp"
MODEL_SOURCES = ["model/ls_model_tb.sv", "model/ls_model.sv"]
RAIL_SOURCE_OHM = 50.0       # the fixture's rail source impedance (benches/core_fixture.spice)
PED_FROM = 300e-9            # the pedestal sweep's holds from here on are judged, as its post does
PED_HOLDS = 18

# the SNDR record: 497 cycles in 1,024 samples at 10 MS/s (4.85 MHz), 800 mVpp on a 0.8 V rail
SNDR_SAMPLES = 1024
SNDR_CYCLES = 497
SNDR_WARMUP = 16
RAIL_MID, RAIL_AMP = 0.8, 0.4
SINE_STEP_NS = 0.25          # the sine's update step; the model draws straight lines between
ADC_LOW, ADC_HIGH, ADC_BITS = 0.2, 0.6, 10


class BenchError(Exception):
    """A run of the model bench that failed."""


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this under signoff")
    return value


def run(command, cwd, log_name):
    """Run a tool, its output to a log in the run folder; a non-zero exit is a failure."""
    with open(os.path.join(cwd, log_name), "w", encoding="utf-8") as fh:
        proc = subprocess.run(command, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {proc.returncode} (see {log_name})")


def write_deck(text, folder, name):
    text = text.replace("$SIGNOFF_HEADER", env("SIGNOFF_HEADER"))
    text = text.replace("$SIGNOFF_NETLIST", env("SIGNOFF_NETLIST"))
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(text)
    return path


def run_deck(folder, name, text):
    """Write a deck into the run folder and run it; return its log's `name = number` lines."""
    write_deck(text, folder, name + ".sp")
    started = time.monotonic()
    run(["ngspice", "-b", name + ".sp"], folder, name + ".log")
    log(f"{name}: {time.monotonic() - started:.1f} s")
    figures = {}
    with open(os.path.join(folder, name + ".log"), encoding="utf-8", errors="replace") as fh:
        for line in fh:
            if line.startswith("error:"):
                raise BenchError(f"{name}: {line.strip()}")
            found = re.match(r"^([a-z_0-9]+) = (\S+)\s*$", line)
            if found:
                try:
                    figures.setdefault(found.group(1), []).append(float(found.group(2)))
                except ValueError as err:
                    raise BenchError(f"{name}: {line.strip()} is not a number") from err
    return figures


def expect(figures, name, count, deck):
    values = figures.get(name, [])
    if len(values) != count:
        raise BenchError(f"{deck}: {len(values)} values of {name}, {count} expected")
    return values


def block_fits(folder, vdd, temp):
    """Run the four block decks and fit the model's parameters."""
    decks = {}
    for name in BLOCK_DECKS:
        with open(os.path.join(ROOT, "benches", name + ".sp"), encoding="utf-8") as fh:
            decks[name] = run_deck(folder, name, fh.read())
    params = {}

    # on-resistance
    noise = decks["model_noise"]
    levels = expect(noise, "vsw_v", 5, "model_noise")
    (params["ron0_ohm"], params["ron1_ohm_v"], params["ron2_ohm_v2"]), _ = modelfit.poly_fit(
        levels, expect(noise, "ron_ohm", 5, "model_noise"), 2)

    # leakage, buffer, hold capacitance and noise
    leak = decks["model_leak"]
    params.update(modelfit.fit_leak(expect(leak, "att_v", 2, "model_leak"),
                                    expect(leak, "hold_v", 2, "model_leak"),
                                    expect(leak, "leak_pa", 2, "model_leak")))
    buffer = decks["model_buffer"]
    table = read_table(os.path.join(folder, "model_buffer.txt"), ["pdv", "inpv", "fbv", "outv"])
    params.update(modelfit.fit_buffer(expect(buffer, "vin_v", 5, "model_buffer"),
                                      expect(buffer, "ferr_mv", 5, "model_buffer"),
                                      expect(buffer, "rtg_ohm", 5, "model_buffer"), table, vdd))
    params["c_hold_pf"] = expect(noise, "chold_pf", 1, "model_noise")[0]

    # switch, with the rest in hand
    table = read_table(os.path.join(folder, "model_switch.txt"),
                       ["clk", "phim", "phid", "rail", "att", "hold", "out", "irail"])
    switch = modelfit.fit_switch(table, vdd, params)
    residual = switch.pop("ped_fit_residual_mv")
    params.update(switch)
    params.update(modelfit.fit_noise(expect(noise, "ktc_uv", 1, "model_noise")[0],
                                     expect(noise, "buf_uv", 1, "model_noise")[0],
                                     expect(noise, "att_nv", 1, "model_noise")[0],
                                     params["c_hold_pf"], params["r_in_ohm"], temp))
    return params, residual


def write_params(params, folder, corner):
    path = os.path.join(folder, "model_params.txt")
    with open(path, "w", encoding="ascii") as fh:
        fh.write(f"# ls_model parameters, generated by letsample.model from the block decks at {corner}\n")
        fh.write("# sigma_ktc_uv and sigma_buf_uv are estimates from .noise\n")
        for name in sorted(params):
            fh.write(f"{name} {params[name]:.9g}\n")
        fh.write("tline_park_v 0\nnoise 0\n")
    return path


def chain_pedestal(folder, vdd):
    """The chain's own pedestal sweep on transistors: per hold (start, pedestal in mV)."""
    with open(os.path.join(ROOT, CHAIN_DECK), encoding="utf-8") as fh:
        lines = fh.read().splitlines(keepends=True)
    text = lines[0] + ".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n" + "".join(lines[1:])
    run_deck(folder, "model_pedestal", text)
    w = read_table(os.path.join(folder, "pedestal.txt"), ["phim", "att", "out"])
    starts = [s for s in measure.hold_starts(w["time"], w["phim"], vdd) if s >= PED_FROM]
    starts = [s for s in starts if s + measure.ADC_DELAY <= w["time"][-1]]
    if len(starts) != PED_HOLDS:
        raise BenchError(f"{len(starts)} holds in the chain's pedestal sweep, {PED_HOLDS} expected")
    return starts, measure.pedestals_mv(w["time"], w["att"], w["out"], starts)


def sweep_stimulus(r_in_ohm, text=None):
    """The rail PWL, clock and length of benches/pedestal.sp, the rail as the pin sees it."""
    if text is None:
        with open(os.path.join(ROOT, CHAIN_DECK), encoding="utf-8") as fh:
            text = fh.read()
    joined = re.sub(r"\n\+", " ", text)
    rail = re.search(r"^vrail\s+\S+\s+\S+\s+PWL\(([^)]*)\)", joined, re.M | re.I)
    clock = re.search(r"^vclk\s+\S+\s+\S+\s+PULSE\(([^)]*)\)", joined, re.M | re.I)
    stop = re.search(r"^tran\s+\S+\s+(\S+)", joined, re.M | re.I)
    if not (rail and clock and stop):
        raise BenchError(f"{CHAIN_DECK}: no rail PWL, clock PULSE or tran line found")
    values = [_si(v) for v in rail.group(1).split()]
    if len(values) % 2 or len(values) < 2:
        raise BenchError(f"{CHAIN_DECK}: the rail PWL has an odd number of values")
    share = r_in_ohm / (r_in_ohm + RAIL_SOURCE_OHM)
    points = [(1e9 * values[i], values[i + 1] * share) for i in range(0, len(values), 2)]
    pulse = clock.group(1).split()
    if len(pulse) != 7:
        raise BenchError(f"{CHAIN_DECK}: the clock PULSE has {len(pulse)} values, 7 expected")
    delay, rise, fall, width, period = (_si(v) for v in pulse[2:])
    timing = {"rise_ns": 1e9 * (delay + rise / 2), "high_ns": 1e9 * (width + (rise + fall) / 2),
              "period_ns": 1e9 * period}
    return points, timing, 1e9 * _si(stop.group(1))


def _si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError as err:
        raise BenchError(f"{text!r} is not a number") from err


def build_model(folder):
    sources = [os.path.join(ROOT, s) for s in MODEL_SOURCES]
    run(["iverilog", "-g2012", "-o", "ls_model_tb.vvp", *sources], folder, "iverilog.log")


def run_model(folder, params_path, samples_name, args):
    run(["vvp", "-n", "ls_model_tb.vvp", f"+model_params={params_path}",
         f"+samples={samples_name}", *args], folder, samples_name.replace(".txt", ".log"))
    path = os.path.join(folder, samples_name)
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"{samples_name}: {err}") from err
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{samples_name}: not a table of four finite columns")
    return data


def model_pedestal(folder, params_path, r_in_ohm):
    points, timing, stop_ns = sweep_stimulus(r_in_ohm)
    with open(os.path.join(folder, "model_sweep.txt"), "w", encoding="ascii") as fh:
        fh.write("# the rail at the pin of benches/pedestal.sp, ns and V\n")
        for t_ns, v in points:
            fh.write(f"{t_ns:.4f} {v:.9f}\n")
    data = run_model(folder, params_path, "model_pedestal.txt",
                     ["+model_noise=0", "+stim=model_sweep.txt", f"+stop_ns={stop_ns}",
                      *(f"+{k}={v}" for k, v in timing.items())])
    keep = data[:, 0] * 1e-9 >= PED_FROM
    keep &= data[:, 0] + 1e9 * measure.ADC_DELAY <= stop_ns
    data = data[keep]
    return data[:, 0] * 1e-9, 1e3 * (data[:, 2] - data[:, 1])


def model_sine(folder, params_path, noise, samples=SNDR_SAMPLES, cycles=SNDR_CYCLES, name=None):
    """ADC samples of the model on a coherent rail sine, with or without its noise estimates."""
    f_mhz = 10.0 * cycles / samples
    stop_ns = 100.0 * (SNDR_WARMUP + samples + 1)
    name = name or f"model_sine_noise{noise}.txt"
    data = run_model(folder, params_path, name,
                     [f"+model_noise={noise}", f"+sine_offset={RAIL_MID}", f"+sine_amp={RAIL_AMP}",
                      f"+sine_mhz={f_mhz:.9f}", f"+stop_ns={stop_ns}", f"+step_ns={SINE_STEP_NS}"])
    record = data[SNDR_WARMUP:SNDR_WARMUP + samples, 2]
    if len(record) != samples:
        raise BenchError(f"{len(record)} samples in the sine record, {samples} expected")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letsample.model")
    parser.parse_args(argv)
    started = time.monotonic()
    try:
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the PATH")
        folder = env("SIGNOFF_DIR")
        vdd = float(env("SIGNOFF_VDD"))
        temp = float(env("SIGNOFF_TEMP"))
        corner = env("SIGNOFF_CORNER")

        # fit the model from the block decks
        params, residual = block_fits(folder, vdd, temp)
        params_path = write_params(params, folder, corner)
        log(f"{len(params)} parameters fitted; residue fit within {residual:.4f} mV")

        # the chain's pedestal on transistors, and the model's over the same sweep
        starts, ped_chain = chain_pedestal(folder, vdd)
        build_model(folder)
        model_starts, ped_model = model_pedestal(folder, params_path, params["r_in_ohm"])
        if len(model_starts) != len(starts):
            raise BenchError(f"the model held {len(model_starts)} samples, the chain {len(starts)}")
        late = max(abs(a - b) for a, b in zip(starts, model_starts))
        if late > 1e-9:
            raise BenchError(f"the model's holds begin up to {late * 1e9:.2f} ns from the chain's")
        gaps = [m - c for m, c in zip(ped_model, ped_chain)]

        # SNDR from the model with its noise estimates, THD without them
        samples = model_sine(folder, params_path, 1)
        sndr = measure.sndr_db(samples, SNDR_CYCLES)
        sndr_adc = measure.sndr_db(measure.quantise(samples, ADC_LOW, ADC_HIGH, ADC_BITS),
                                   SNDR_CYCLES)
        thd = measure.thd_db(model_sine(folder, params_path, 0), SNDR_CYCLES)
    except (BenchError, modelfit.FitError, measure.MeasureError, WaveformError, OSError) as err:
        print(f"letsample.model: {err}", file=sys.stderr)
        return 1

    # figures
    for name in sorted(params):
        print(f"fit_{name} = {params[name]:.6g}")
    print(f"fit_residue_residual_mv = {residual:.6g}")
    for chain, model, gap in zip(ped_chain, ped_model, gaps):
        print(f"ped_chain_mv = {chain:.6g}")
        print(f"ped_model_mv = {model:.6g}")
        print(f"ped_gap_mv = {gap:.6g}")
    print(f"ped_err_mv = {max(abs(g) for g in gaps):.6g}")
    # the front end alone (kT/C and buffer noise are the .noise estimates); then with an ideal
    # 10-bit ADC over 0.2 to 0.6 V; the model's THD without noise; the SNR that kT/C alone allows
    print("note: sndr_db is the model's front end alone, its kT/C and buffer noise estimated "
          "from .noise; sndr_adc10_db adds an ideal 10-bit quantiser", file=sys.stderr)
    print(f"sndr_db = {sndr:.6g}")
    print(f"sndr_adc10_db = {sndr_adc:.6g}")
    print(f"thd_model_db = {thd:.6g}")
    signal_rms = RAIL_AMP * params["k_att"] / math.sqrt(2)
    print(f"snr_ktc_calc_db = {20 * math.log10(signal_rms / (1e-6 * params['sigma_ktc_uv'])):.6g}")
    log(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
