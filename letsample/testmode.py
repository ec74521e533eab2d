"""Test-mode measurements on ls_top"""

import argparse
import os
import sys

from letsample import measure
from letsample.waveform import WaveformError, read_table, run_dir

COLUMNS = ["clk", "pd", "phim", "track", "gate", "tdone", "rail", "out", "tline"]
MIN_HOLD = 8               # ls_seq holds max(hcnt, 8) clocks
MIN_GAP_V = 0.3e-3         # readings closer than this carry no droop


def _first_after(times, when, what):
    later = [x for x in times if x > when]
    if not later:
        raise measure.MeasureError(f"no {what} after {when * 1e9:.1f} ns")
    return later[0]


def sequences(w, vdd, read_delay, expect=2):
    """The instants and readings of each test sequence in the record.

    A sequence is found by its rise of seq_track. Its hold begins when phi_m next falls through
    vdd/2, its test gate closes when test_sw rises, and the tester reads the line `read_delay`
    after tdone rises."""
    t = w["time"]
    half = vdd / 2.0
    clock = measure.crossings(t, w["clk"], half, "rise")
    tracks = measure.crossings(t, w["track"], half, "rise")
    if len(tracks) != expect:
        raise measure.MeasureError(f"seq_track rises {len(tracks)} times, {expect} expected")
    falls = measure.crossings(t, w["phim"], half, "fall")
    gates = measure.crossings(t, w["gate"], half, "rise")
    dones = measure.crossings(t, w["tdone"], half, "rise")
    result = []
    for i, track in enumerate(tracks):
        hold = _first_after(falls, track, "fall of phi_m")
        gate = _first_after(gates, hold, "rise of test_sw")
        done = _first_after(dones, gate, "rise of tdone")
        if i + 1 < len(tracks) and done > tracks[i + 1]:
            raise measure.MeasureError(f"sequence {i + 1} ends after the next one begins")
        read = done + read_delay
        sample = measure.value_at(t, w["out"], hold + measure.ADC_DELAY)
        result.append({
            "track": track, "hold": hold, "gate": gate, "done": done, "read": read,
            "hold_clocks": sum(1 for e in clock if hold < e < gate),
            "level_err_mv": 1e3 * (sample - 0.5 * measure.value_at(t, w["rail"], hold - measure.PED_LEAD)),
            "hold_err_mv": 1e3 * (measure.value_at(t, w["out"], read) - sample),
            "tline": measure.value_at(t, w["tline"], read),
            "out": measure.value_at(t, w["out"], read),
        })
    return result


def idle_clocks(w, vdd, track):
    """Rising clock edges after pd falls and before the edge that starts TRACK at `track`."""
    t = w["time"]
    releases = measure.crossings(t, w["pd"], vdd / 2.0, "fall")
    if not releases:
        raise measure.MeasureError("pd never falls: the run does not leave power-down")
    release = releases[-1]
    if release >= track:
        raise measure.MeasureError("seq_track rises before pd falls")
    clock = measure.crossings(t, w["clk"], vdd / 2.0, "rise")
    return sum(1 for e in clock if release < e < track) - 1


def droop_reading(w, first, second, clocks, tclk):
    """Droop rate from the two line readings against out's own slope, in mV/us and percent.

    `clocks` is hcnt_b - hcnt_a: the readings' ages differ by that many clocks of `tclk`. Out's slope
    is taken in the second sequence between the same two hold ages as the readings."""
    if clocks <= 0:
        raise measure.MeasureError("the second hold count must be the longer")
    gap = second["tline"] - first["tline"]
    line_rate = gap / (clocks * tclk)
    t = w["time"]
    early = second["hold"] + (first["read"] - first["hold"])
    span = second["read"] - early
    if span <= 0:
        raise measure.MeasureError("the second reading is not older than the first")
    out_rate = (second["out"] - measure.value_at(t, w["out"], early)) / span
    if out_rate == 0:
        raise measure.MeasureError("out does not move over the second hold")
    error = 100.0 * (line_rate / out_rate - 1.0)
    return {"gap_mv": 1e3 * gap, "line_rate_mv_us": 1e-3 * line_rate,
            "out_rate_mv_us": 1e-3 * out_rate, "rate_err_pct": error}


def figures(w, vdd, hcnt, read_delay, tclk):
    seqs = sequences(w, vdd, read_delay, expect=len(hcnt))
    result = [("idle_clocks", idle_clocks(w, vdd, seqs[0]["track"]))]
    for count, seq in zip(hcnt, seqs):
        result.append(("hold_clocks", seq["hold_clocks"]))
        result.append(("hold_clock_err", seq["hold_clocks"] - max(count, MIN_HOLD)))
    for seq in seqs:
        result.append(("level_err_mv", seq["level_err_mv"]))
    for seq in seqs:
        result.append(("hold_err_mv", seq["hold_err_mv"]))
    for seq in seqs:
        result.append(("tline_err_mv", 1e3 * (seq["tline"] - seq["out"])))
    if len(seqs) != 2:
        return result

    # droop rate, only from readings far enough apart
    gap = seqs[1]["tline"] - seqs[0]["tline"]
    result.append(("reading_gap_mv", 1e3 * abs(gap)))
    if abs(gap) < MIN_GAP_V:
        print(f"letsample.testmode: the readings are {1e3 * abs(gap):.3f} mV apart, "
              f"under {1e3 * MIN_GAP_V:.1f} mV: no droop rate", file=sys.stderr)
        return result
    clocks = max(hcnt[1], MIN_HOLD) - max(hcnt[0], MIN_HOLD)
    reading = droop_reading(w, seqs[0], seqs[1], clocks, tclk)
    result.append(("line_rate_mv_us", reading["line_rate_mv_us"]))
    result.append(("out_rate_mv_us", reading["out_rate_mv_us"]))
    result.append(("rate_err_pct", reading["rate_err_pct"]))
    return result


def _si(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m letsample.testmode")
    parser.add_argument("--hcnt", default="8,40", help="the hold counts of the sequences, in order")
    parser.add_argument("--read-delay", type=_si, default=200e-9,
                        help="the tester reads tline this long after tdone rises")
    parser.add_argument("--tclk", type=_si, default=100e-9, help="the clock period")
    args = parser.parse_args(argv)
    try:
        hcnt = [int(x) for x in args.hcnt.split(",")]
        vdd = os.environ.get("SIGNOFF_VDD")
        if not vdd:
            raise measure.MeasureError("SIGNOFF_VDD is not set: run this under signoff")
        w = read_table(os.path.join(run_dir(), "testmode.txt"), COLUMNS)
        print(f"letsample.testmode: {len(w['time'])} points, hold counts {hcnt}", file=sys.stderr)
        result = figures(w, float(vdd), hcnt, args.read_delay, args.tclk)
    except (ValueError, WaveformError, measure.MeasureError) as err:
        print(f"letsample.testmode: {err}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
