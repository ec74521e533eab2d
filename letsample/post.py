"""Post scripts of letsample's benches: `python3 -m letsample.post BENCH [options]`.

Each bench deck writes its waveform as an ngspice wrdata table in the run's folder ($SIGNOFF_DIR),
named after the bench; this script measures it and prints figures as `name = number`, one a line,
which signoff judges. Any waveform or measurement fault exits non-zero with the reason: a figure is
never printed from a record that could not be read whole.
"""

import argparse
import os
import sys

from letsample import measure
from letsample.waveform import WaveformError, read_table, run_dir


def _si(text):
    """A time given as 300n, 1u, 2.5e-6 ..."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def _vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise measure.MeasureError("SIGNOFF_VDD is not set: run this under signoff")
    return float(value)


def _table(bench, names, suffix=""):
    return read_table(os.path.join(run_dir(), f"{bench}{suffix}.txt"), names)


def _holds_after(w, vdd, t_from, expect=None):
    starts = [s for s in measure.hold_starts(w["time"], w["phim"], vdd) if s >= t_from]
    starts = [s for s in starts if s + measure.ADC_DELAY <= w["time"][-1]]
    if expect is not None and len(starts) != expect:
        raise measure.MeasureError(f"{len(starts)} holds after {t_from * 1e9:.0f} ns, "
                                   f"{expect} expected")
    return starts


def function(args):
    w = _table("function", ["phim", "rail", "out"])
    starts = _holds_after(w, _vdd(), args.t_from, args.expect)
    return [("err_mv", e) for e in measure.function_errors_mv(w["time"], w["rail"], w["out"], starts)]


def pedestal(args):
    w = _table("pedestal", ["phim", "att", "out"])
    starts = _holds_after(w, _vdd(), args.t_from, args.expect)
    return [("ped_mv", p) for p in measure.pedestals_mv(w["time"], w["att"], w["out"], starts)]


def pedestal_mc(args):
    w = _table("pedestal_mc", ["phim", "att", "hold", "out"])
    starts = _holds_after(w, _vdd(), args.t_from, 3)
    low, mid, high = measure.pedestals_mv(w["time"], w["att"], w["out"], starts)
    t_mid = starts[1] + measure.ADC_DELAY
    offset = 1e3 * (measure.value_at(w["time"], w["out"], t_mid)
                    - measure.value_at(w["time"], w["hold"], t_mid))
    return [("ped_low_mv", low), ("ped_mid_mv", mid), ("ped_high_mv", high),
            ("ota_offset_mv", offset)]


def droop(args):
    w = _table("droop", ["phim", "out"])
    starts = measure.long_holds(w["time"], w["phim"], _vdd(), 1.05e-6)
    if len(starts) != args.expect:
        raise measure.MeasureError(f"{len(starts)} stretched holds, {args.expect} expected")
    return [("droop_mv", measure.droop_mv(w["time"], w["out"], s)) for s in starts]


def settle(args):
    w = _table("settle", ["phim", "rail", "out"])
    starts = _holds_after(w, _vdd(), 0.0)
    errors = measure.settle_errors_mv(w["time"], w["rail"], w["out"], starts)
    if len(errors) != args.expect:
        raise measure.MeasureError(f"{len(errors)} rail steps, {args.expect} expected")
    return [("err_mv", e) for e in errors]


def feedthrough(args):
    w = _table("feedthrough", ["phim", "att", "out"])
    starts = _holds_after(w, _vdd(), args.t_from)
    values = measure.feedthrough_db(w["time"], w["att"], w["out"], starts)
    if args.expect is None or len(values) != args.expect:
        raise measure.MeasureError(f"{len(values)} holds with att moving, {args.expect} expected")
    return [("ft_db", v) for v in values]


def thd(args):
    w = _table("thd", ["phim", "out"])
    starts = _holds_after(w, _vdd(), args.t_from)
    if len(starts) < args.samples:
        raise measure.MeasureError(f"{len(starts)} holds after {args.t_from * 1e9:.0f} ns, "
                                   f"{args.samples} needed")
    samples = measure.adc_samples(w["time"], w["out"], starts[:args.samples])
    return [("thd_db", measure.thd_db(samples, args.cycles))]


def wake(args):
    vdd = _vdd()
    times = []
    for k in range(args.expect):
        w = _table("wake", ["phim", "rail", "out"], suffix=f"_{k}")
        starts = _holds_after(w, vdd, args.t_release)
        values = measure.adc_samples(w["time"], w["out"], starts)
        instants = [s + measure.ADC_DELAY for s in starts]
        reference = values[-1]
        half_rail = 0.5 * measure.value_at(w["time"], w["rail"], instants[-1])
        if abs(reference - half_rail) > 5e-3:
            raise measure.MeasureError(
                f"phase {k}: the last sample is {1e3 * (reference - half_rail):.2f} mV from half "
                "the rail: the chain did not wake")
        times.append(measure.first_valid_ns(instants, values, args.t_release, reference))
    figures = [("t_valid_phase_ns", t) for t in times]
    figures.append(("t_valid_ns", measure.worst(times, key=lambda t: t)))
    return figures


BENCHES = {
    "function": function, "pedestal": pedestal, "pedestal_mc": pedestal_mc, "droop": droop,
    "settle": settle, "thd": thd, "wake": wake, "feedthrough": feedthrough,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letsample.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--from", dest="t_from", type=_si, default=0.0,
                        help="judge holds that begin at or after this time")
    parser.add_argument("--expect", type=int, default=None, help="holds or runs expected")
    parser.add_argument("--samples", type=int, default=64, help="thd: samples in the record")
    parser.add_argument("--cycles", type=int, default=31, help="thd: input cycles in the record")
    parser.add_argument("--release", dest="t_release", type=_si, default=2e-6,
                        help="wake: the time power-down is released")
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](args)
    except (WaveformError, measure.MeasureError) as err:
        print(f"letsample.post {args.bench}: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
