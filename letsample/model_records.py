"""Model records too long for CI, written to doc/model-records.md"""

import argparse
import datetime
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from letsample import measure, model

ROOT = model.ROOT
OUT = os.path.join(ROOT, "build", "model-records")
DOC = os.path.join(ROOT, "doc", "model-records.md")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "fs_cold"]

RAMP_SAMPLES = 4096
SPECTRUM_SAMPLES = 8192
SPECTRUM_CYCLES = 3977          # 4.855 MHz, prime to 8,192
STEP_NS = 0.25                  # the rail's update step in Icarus
WARMUP = 16


def log(text):
    print(f"model-records: {text}", flush=True)


def run_corner(corner):
    """The model bench at one corner; its figures, or the reason it failed."""
    out = os.path.join(OUT, corner)
    proc = subprocess.run(["signoff", "sim", "signoff/letsample.toml", "model", "--corner", corner,
                           "--out", out], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    bench_log = os.path.join(out, "spec", "model", corner, "command.log")
    if os.path.isfile(bench_log):
        with open(bench_log, encoding="utf-8", errors="replace") as fh:
            for line in fh:
                name, sep, value = line.partition(" = ")
                if sep:
                    try:
                        figures.setdefault(name.strip(), []).append(float(value))
                    except ValueError:
                        continue
    wanted = ("ped_err_mv", "sndr_db", "sndr_adc10_db", "thd_model_db")
    if not all(name in figures for name in wanted):
        lines = (proc.stdout + proc.stderr).strip().splitlines()
        return corner, None, lines[-1] if lines else f"exit {proc.returncode}"
    return corner, figures, ""


def ramp_record(folder, params_path):
    """Held samples on a rail ramp from 0.4 to 1.2 V, one sample every 0.2 mV of rail."""
    span_ns = 100.0 * RAMP_SAMPLES
    start_ns = 100.0 * WARMUP
    with open(os.path.join(folder, "ramp.txt"), "w", encoding="ascii") as fh:
        fh.write(f"0 0.4\n{start_ns} 0.4\n{start_ns + span_ns} 1.2\n")
    data = model.run_model(folder, params_path, "ramp_samples.txt",
                           ["+model_noise=0", "+stim=ramp.txt", f"+step_ns={STEP_NS}",
                            f"+stop_ns={start_ns + span_ns + 100}"])
    data = data[(data[:, 0] > start_ns + 100) & (data[:, 0] < start_ns + span_ns)]
    rail = 0.4 + 0.8 * (data[:, 0] - start_ns) / span_ns
    return rail, data[:, 2]


def linearity(rail, out):
    """Gain, offset and largest deviation from the best straight line, out against rail."""
    slope, intercept = np.polyfit(rail, out, 1)
    deviation = out - (slope * rail + intercept)
    return slope, intercept, float(np.max(np.abs(deviation))), deviation


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letsample.model_records")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once")
    args = parser.parse_args(argv)
    os.makedirs(OUT, exist_ok=True)

    # the model bench at every corner
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_corner, CORNERS))
    for corner, figures, failure in results:
        log(f"model bench at {corner}: {failure or 'done'}")

    # the long records on the parameters fitted at tt
    params_path = os.path.join(OUT, "tt", "spec", "model", "tt", "model_params.txt")
    records, record_failure = None, ""
    try:
        if not os.path.isfile(params_path):
            raise model.BenchError("the model bench left no parameters at tt")
        folder = os.path.join(OUT, "records")
        os.makedirs(folder, exist_ok=True)
        model.build_model(folder)
        log("ramp record")
        rail, out = ramp_record(folder, params_path)
        slope, intercept, worst, _ = linearity(rail, out)
        coded = measure.quantise(out, model.ADC_LOW, model.ADC_HIGH, model.ADC_BITS)
        missing = int(2 ** model.ADC_BITS - len(np.unique(coded)))
        log("spectrum records")
        noisy = model.model_sine(folder, params_path, 1, SPECTRUM_SAMPLES, SPECTRUM_CYCLES,
                                 "spectrum_noise1.txt")
        quiet = model.model_sine(folder, params_path, 0, SPECTRUM_SAMPLES, SPECTRUM_CYCLES,
                                 "spectrum_noise0.txt")
        power = measure._bin_powers(quiet)
        fund = measure.fold_bin(SPECTRUM_CYCLES, SPECTRUM_SAMPLES)
        spur = float(np.max(np.delete(power[1:], fund - 1)))
        records = {
            "samples": len(rail), "gain": slope, "offset_mv": 1e3 * (intercept + 0.4 * slope - 0.2),
            "inl_mv": 1e3 * worst, "missing_codes": missing,
            "sndr_db": measure.sndr_db(noisy, SPECTRUM_CYCLES),
            "sndr_adc10_db": measure.sndr_db(
                measure.quantise(noisy, model.ADC_LOW, model.ADC_HIGH, model.ADC_BITS),
                SPECTRUM_CYCLES),
            "thd_db": measure.thd_db(quiet, SPECTRUM_CYCLES),
            "sfdr_db": 10 * math.log10(power[fund] / spur),
        }
    except (model.BenchError, measure.MeasureError, OSError, ValueError) as err:
        record_failure = str(err)
        log(f"long records failed: {err}")

    write_doc(results, records, record_failure)
    log(f"table in {os.path.relpath(DOC, ROOT)}")
    return 0 if records and all(figures for _, figures, _ in results) else 1


def write_doc(results, records, record_failure):
    stamp = datetime.date.today().isoformat()
    text = [
        "<!-- Generated by letsample/model_records.py (`make model-records`); do not edit, run it "
        "again. -->",
        "",
        "# Model records",
        "",
        f"These are the model's long records of {stamp}, from the real-number model ls_model "
        "(model/ls_model.sv) with the parameters that the model bench fitted from the block decks "
        "(benches/model_*.sp) on the netlists that signoff/letsample.toml names (ls_switch, "
        "ls_holdcap and ls_clkdrv extracted, capacitance only, the rest schematic). Every figure "
        "here comes from the model, except the chain's pedestal that ped_err_mv compares it with, "
        "which is the transistors' own. The noise in the model is an estimate from .noise "
        "(kT/C on the hold node and the buffer's output noise, each integrated from 10 kHz to "
        "100 GHz), since ngspice has no periodic noise analysis.",
        "",
        "## The model bench at each corner",
        "",
        "Each line is one `signoff sim signoff/letsample.toml model --corner CORNER` run. The "
        "specification compares the model's pedestal with the transistors' at tt only (model_agree, "
        "at most 0.5 mV), and the stretch rows sndr_model (tt) and sndr_model_corners (every "
        "corner) hold sndr_db to at least 60 dB. "
        "sndr_db is the front end alone and sndr_adc10_db adds an ideal 10-bit quantiser "
        "over 0.2 to 0.6 V (1,024 samples, 497 cycles); thd_model_db is the model without noise.",
        "",
        "| corner | ped_err_mv | sndr_db | sndr_adc10_db | thd_model_db | failure |",
        "|---|---|---|---|---|---|",
    ]
    for corner, figures, failure in results:
        if figures is None:
            text.append(f"| {corner} | | | | | {failure.replace('|', '/')} |")
            continue
        cells = [f"{figures[name][0]:.4g}" for name in
                 ("ped_err_mv", "sndr_db", "sndr_adc10_db", "thd_model_db")]
        text.append(f"| {corner} | " + " | ".join(cells) + " | |")
    text += ["", "## Long records at tt", ""]
    if records is None:
        text += [f"The long records failed: {record_failure}", ""]
    else:
        text += [
            f"Linearity: the rail ramps from 0.4 to 1.2 V over {RAMP_SAMPLES} periods at 10 MS/s, "
            "without noise, and each held sample at the ADC instant is fitted with a straight line "
            "against the rail. Spectrum: a 0.8 V rail with 800 mVpp at "
            f"{10.0 * SPECTRUM_CYCLES / SPECTRUM_SAMPLES:.3f} MHz, {SPECTRUM_SAMPLES} samples "
            f"({SPECTRUM_CYCLES} cycles), with the noise estimates for SNDR and without for THD "
            "and SFDR.",
            "",
            "| record | figure | value |",
            "|---|---|---|",
            f"| linearity | held samples | {records['samples']} |",
            f"| linearity | gain, out over rail | {records['gain']:.6f} |",
            f"| linearity | offset at 0.2 V out | {records['offset_mv']:.3f} mV |",
            f"| linearity | largest deviation from the line | {records['inl_mv']:.4f} mV |",
            f"| linearity | 10-bit codes never reached | {records['missing_codes']} |",
            f"| spectrum | SNDR, front end | {records['sndr_db']:.2f} dB |",
            f"| spectrum | SNDR with an ideal 10-bit quantiser | {records['sndr_adc10_db']:.2f} dB |",
            f"| spectrum | THD, harmonics 2 to 9 | {records['thd_db']:.2f} dB |",
            f"| spectrum | SFDR | {records['sfdr_db']:.2f} dB |",
            "",
        ]
    with open(DOC, "w", encoding="utf-8") as fh:
        fh.write("\n".join(text))


if __name__ == "__main__":
    sys.exit(main())
