"""Datasheet curves from a signoff run"""

import argparse
import csv
import os
import sys

import numpy as np

from letsample import measure
from letsample.waveform import WaveformError, read_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "fs_cold"]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98, "fs_cold": 1.62}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 110})
    return plt


def _save(plt, fig, out, name, run):
    fig.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    path = os.path.join(out, name)
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def pedestal_curves(spec, out, run):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(4.6, 3.0))
    for corner in CORNERS:
        w = read_table(os.path.join(spec, "pedestal", corner, "pedestal.txt"), ["phim", "att", "out"])
        starts = [s for s in measure.hold_starts(w["time"], w["phim"], VDD[corner]) if s >= 300e-9]
        starts = [s for s in starts if s + measure.ADC_DELAY <= w["time"][-1]]
        if len(starts) != 18:
            raise WaveformError(f"pedestal at {corner}: {len(starts)} holds, 18 expected")
        levels = [measure.value_at(w["time"], w["att"], s - measure.PED_LEAD) for s in starts]
        peds = measure.pedestals_mv(w["time"], w["att"], w["out"], starts)
        levels, peds = np.array(levels), np.array(peds)
        line, = ax.plot(levels, peds, "o", ms=2.5, label=corner)
        ax.plot(levels[1::2], 0.5 * (peds[0::2] + peds[1::2]), "-", lw=0.7, color=line.get_color())

    # mark the limit
    for bound in (-3, 3):
        ax.axhline(bound, color="0.5", lw=0.6, ls="--")
    ax.set_xlabel("switch input (V)")
    ax.set_ylabel("pedestal (mV)")
    ax.set_ylim(-3.5, 3.5)
    ax.legend(ncol=3, fontsize=6)
    ax.grid(lw=0.3)
    _save(plt, fig, out, "pedestal_vs_input.png", run)


def thd_spectrum(spec, out, run, corner="tt", samples=64, cycles=31):
    plt = _pyplot()
    w = read_table(os.path.join(spec, "thd", corner, "thd.txt"), ["phim", "out"])
    starts = [s for s in measure.hold_starts(w["time"], w["phim"], VDD[corner]) if s >= 1e-6]
    if len(starts) < samples:
        raise WaveformError(f"thd at {corner}: {len(starts)} holds, {samples} needed")
    held = np.array(measure.adc_samples(w["time"], w["out"], starts[:samples]))
    spectrum = np.abs(np.fft.rfft(held - held.mean())) / samples * 2
    level = 20 * np.log10(np.maximum(spectrum / spectrum[cycles], 1e-9))
    freq_mhz = np.arange(len(spectrum)) * 10.0 / samples
    fig, ax = plt.subplots(figsize=(4.6, 3.0))
    ax.vlines(freq_mhz[1:], -160, level[1:], lw=1.2)
    ax.set_xlabel("frequency (MHz), 10 MS/s")
    ax.set_ylabel("dBc")
    ax.set_ylim(-140, 5)
    ax.set_title(f"held samples at {corner}: 800 mVpp rail at 31/64 of the clock, "
                 f"THD {measure.thd_db(list(held), cycles):.1f} dB", fontsize=7)
    ax.grid(lw=0.3)
    _save(plt, fig, out, "thd_spectrum.png", run)


def settling(spec, out, run):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(4.6, 3.0))
    for corner in CORNERS:
        w = read_table(os.path.join(spec, "settle", corner, "settle.txt"), ["phim", "rail", "out"])
        t = w["time"]
        starts = measure.hold_starts(t, w["phim"], VDD[corner])
        levels = [measure.value_at(t, w["rail"], s - measure.PED_LEAD) for s in starts]
        steps = [i for i in range(1, len(starts)) if abs(levels[i] - levels[i - 1]) > 0.1]
        for n, i in enumerate(steps):
            j = i
            while j + 1 < len(starts) and abs(levels[j + 1] - levels[i]) <= 0.01:
                j += 1
            final = measure.value_at(t, w["out"], starts[j] + measure.ADC_DELAY)
            span = (t >= starts[i]) & (t <= starts[i] + 46e-9)
            ax.plot((t[span] - starts[i]) * 1e9, (w["out"][span] - final) * 1e3, lw=0.8,
                    label=corner if n == 0 else None)

    # mark the ADC instant and the limit
    ax.axvline(measure.ADC_DELAY * 1e9, color="0.3", lw=0.6)
    for bound in (-0.2, 0.2):
        ax.axhline(bound, color="0.5", lw=0.6, ls="--")
    ax.set_ylim(-1, 1)
    ax.set_xlabel("time after hold begins (ns)")
    ax.set_ylabel("out less steady-state hold (mV)")
    ax.legend(fontsize=6, ncol=3)
    ax.grid(lw=0.3)
    _save(plt, fig, out, "settling.png", run)


def wake(spec, out, run, corner="tt", release=2e-6):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(4.6, 3.0))
    for k in range(5):
        w = read_table(os.path.join(spec, "wake", corner, f"wake_{k}.txt"), ["phim", "rail", "out"])
        starts = [s for s in measure.hold_starts(w["time"], w["phim"], VDD[corner]) if s > release]
        starts = [s for s in starts if s + measure.ADC_DELAY <= w["time"][-1]]
        values = np.array(measure.adc_samples(w["time"], w["out"], starts))
        instants = np.array(starts) + measure.ADC_DELAY
        ax.plot((instants - release) * 1e9, (values - values[-1]) * 1e3, "o-", ms=2, lw=0.7,
                label=f"clock phase {20 * k} ns")

    # mark the limit and the tolerance
    ax.axvline(500, color="0.5", lw=0.6, ls="--")
    for bound in (-0.2, 0.2):
        ax.axhline(bound, color="0.5", lw=0.6, ls=":")
    ax.set_ylim(-2, 2)
    ax.set_xlim(0, 1000)
    ax.set_xlabel("ADC instant after pd falls (ns)")
    ax.set_ylabel("held sample less final (mV)")
    ax.set_title(f"wake from power-down at {corner}, rail 1.2 V", fontsize=7)
    ax.legend(fontsize=6)
    ax.grid(lw=0.3)
    _save(plt, fig, out, "wake.png", run)


def loop_gain(spec, out, run, corner="tt"):
    plt = _pyplot()
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(4.6, 4.0), sharex=True)
    # ota_loop's load cases: 1 the ADC's 2 pF, 2 light (0.1 pF), 3 heavy (4 pF)
    cases = [(1, gate, level, f"2 pF, out {level} V, test gate {'on' if gate else 'off'}", "-")
             for gate in (0, 1) for level in ("0.2", "0.6")]
    cases += [(2, 0, "0.6", "0.1 pF, out 0.6 V, test gate off", "--"),
              (3, 0, "0.6", "4 pF, out 0.6 V, test gate off", ":")]
    for load, gate, level, label, style in cases:
        w = read_table(os.path.join(spec, "ota_loop", corner, f"loop_gain_{load}_{gate}_{level}.txt"),
                       ["tdb", "tph"], axis="frequency")
        mag.semilogx(w["frequency"], w["tdb"], lw=0.8, ls=style, label=label)
        phase.semilogx(w["frequency"], w["tph"], lw=0.8, ls=style)
    mag.axhline(0, color="0.5", lw=0.6)
    phase.axhline(-180 + 55, color="0.5", lw=0.6, ls="--")
    mag.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    mag.legend(fontsize=6)
    mag.grid(lw=0.3)
    phase.grid(lw=0.3)
    _save(plt, fig, out, "loop_gain.png", run)


def table(spec):
    """Minimum, typical (tt) and maximum of each row's values over the run."""
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    rows = {}
    with open(path, newline="") as fh:
        for record in csv.DictReader(fh):
            value = float(record["value"])
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "all": [], "tt": [],
                                                    "netlist": record["netlist"]})
            entry["all"].append(value)
            if record["where"].split()[0].split(",")[0] == "tt":
                entry["tt"].append(value)
    print("| row | min | typ (tt) | max | unit | netlist |")
    print("|---|---|---|---|---|---|")
    for name, entry in rows.items():
        typ = ""
        if entry["tt"]:
            low, high = min(entry["tt"]), max(entry["tt"])
            typ = f"{low:.4g}" if np.isclose(low, high) else f"{low:.4g} to {high:.4g}"
        print(f"| {name} | {min(entry['all']):.4g} | {typ} | {max(entry['all']):.4g} | "
              f"{entry['unit']} | {entry['netlist']} |")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m letsample.plots",
        description="Write the datasheet's curves from the waveform tables of a signoff run.")
    parser.add_argument("spec", help="the spec folder of a signoff run")
    parser.add_argument("--run", required=True, help="the run's name, printed on each plot")
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--table", action="store_true", help="print the min/typ/max table too")
    args = parser.parse_args(argv)
    try:
        os.makedirs(args.out, exist_ok=True)
        pedestal_curves(args.spec, args.out, args.run)
        thd_spectrum(args.spec, args.out, args.run)
        settling(args.spec, args.out, args.run)
        wake(args.spec, args.out, args.run)
        loop_gain(args.spec, args.out, args.run)
        if args.table:
            table(args.spec)
    except (WaveformError, measure.MeasureError) as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
