"""letsample's measurements on simulated waveforms.

Times are in seconds and voltages in volts on the way in; results are in mV and ns, as the
specification's rows are. "Hold begins" when the main switch's gate phi_m crosses vdd/2 falling;
the ADC reads `out` 40 ns later (the ADC instant).
"""

import math

import numpy as np

ADC_DELAY = 40e-9          # the ADC instant, after hold begins
PED_LEAD = 1e-9            # the pedestal's reference: att 1 ns before hold begins


class MeasureError(Exception):
    """A measurement that can't be taken on the waveform it was given."""


def crossings(t, v, level, edge, min_gap=10e-9):
    """Times at which v crosses `level` on a 'fall' or 'rise', linearly interpolated.

    A crossing closer than `min_gap` to the last one of the same edge is ringing, not a new edge,
    and is dropped.
    """
    if edge not in ("fall", "rise"):
        raise ValueError(f"edge must be 'fall' or 'rise', not {edge!r}")
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - level
    if edge == "fall":
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    else:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    times = []
    for i in idx:
        t_cross = t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])
        if times and t_cross - times[-1] < min_gap:
            continue
        times.append(float(t_cross))
    return times


def value_at(t, v, when):
    """v at the time `when`, linearly interpolated; a time outside the record is an error."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when * 1e9:.3f} ns lies outside the record "
                           f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    return float(np.interp(when, t, v))


def hold_starts(t, phi_m, vdd):
    """The instants at which hold begins: phi_m falling through vdd/2."""
    starts = crossings(t, phi_m, vdd / 2.0, "fall")
    if not starts:
        raise MeasureError("phi_m never falls through vdd/2: no hold begins in the record")
    return starts


def hold_ends(t, phi_m, vdd):
    """The instants at which track begins again: phi_m rising through vdd/2."""
    return crossings(t, phi_m, vdd / 2.0, "rise")


def hold_lengths(t, phi_m, vdd):
    """(start, length) of each hold; a hold still open at the record's end runs to that end."""
    starts = hold_starts(t, phi_m, vdd)
    ends = hold_ends(t, phi_m, vdd)
    result = []
    for s in starts:
        later = [e for e in ends if e > s]
        end = later[0] if later else float(t[-1])
        result.append((s, end - s))
    return result


def adc_samples(t, out, starts):
    """`out` at each ADC instant, for the holds that begin at `starts`."""
    return [value_at(t, out, s + ADC_DELAY) for s in starts]


def pedestals_mv(t, att, out, starts):
    """Pedestal of each hold: out at the ADC instant less att 1 ns before hold begins, in mV."""
    return [1e3 * (value_at(t, out, s + ADC_DELAY) - value_at(t, att, s - PED_LEAD))
            for s in starts]


def function_errors_mv(t, rail, out, starts):
    """Each held sample at the ADC instant less half the rail at its sampling edge, in mV.

    The rail is read 1 ns before hold begins, as the pedestal's att is: by the time phi_m crosses
    vdd/2 its falling edge has already kicked the rail pin through the main switch's overlap and
    the attenuator's C1, by the bench source's impedance (about 6 mV through 50 Ohm), and that kick
    is the sampler's own disturbance, not the input it sampled."""
    return [1e3 * (value_at(t, out, s + ADC_DELAY) - 0.5 * value_at(t, rail, s - PED_LEAD))
            for s in starts]


def long_holds(t, phi_m, vdd, at_least):
    """Starts of the holds that last at least `at_least` seconds (stretched holds)."""
    return [s for s, length in hold_lengths(t, phi_m, vdd) if length >= at_least]


def droop_mv(t, out, start, span=1e-6):
    """Droop of one stretched hold: out `span` after the ADC instant less out at it, in mV."""
    return 1e3 * (value_at(t, out, start + ADC_DELAY + span) - value_at(t, out, start + ADC_DELAY))


def settle_errors_mv(t, rail, out, starts, min_steady=6, step_v=0.1, same_v=0.01):
    """Settling error of each hold that follows a rail step, in mV.

    A step is a change of more than `step_v` in the rail, read 1 ns before hold begins, from one
    hold to the next. The hold after it is compared, at the ADC instant, with the last hold of the
    run of holds at the same level (within `same_v`) that follows, which is the steady state; that
    run must be at least `min_steady` holds long."""
    levels = [value_at(t, rail, s - PED_LEAD) for s in starts]
    errors = []
    for i in range(1, len(starts)):
        if abs(levels[i] - levels[i - 1]) <= step_v:
            continue
        j = i
        while j + 1 < len(starts) and abs(levels[j + 1] - levels[i]) <= same_v:
            j += 1
        if j - i < min_steady:
            raise MeasureError(f"the step at {starts[i] * 1e9:.1f} ns is followed by {j - i} "
                               f"steady holds, {min_steady} needed")
        errors.append(1e3 * (value_at(t, out, starts[i] + ADC_DELAY)
                             - value_at(t, out, starts[j] + ADC_DELAY)))
    return errors


def feedthrough_db(t, att, out, starts, step_v=0.1, same_v=1e-3):
    """Hold-mode feedthrough of each hold in which att moves by more than `step_v` between the
    sampling edge and the ADC instant, in dB.

    The hold before it must have sampled the same level (within `same_v`) with att still; the
    change of out between the two ADC instants, over the change of att in the moving hold, is
    the feedthrough."""
    edge = [value_at(t, att, s - PED_LEAD) for s in starts]
    late = [value_at(t, att, s + ADC_DELAY) for s in starts]
    results = []
    for i, s in enumerate(starts):
        moved = late[i] - edge[i]
        if abs(moved) <= step_v:
            continue
        if i == 0:
            raise MeasureError(f"att moves in the first hold ({s * 1e9:.1f} ns), which has no "
                               "clean hold before it")
        if abs(edge[i - 1] - edge[i]) > same_v or abs(late[i - 1] - edge[i - 1]) > same_v:
            raise MeasureError(f"the hold before {s * 1e9:.1f} ns is not a clean hold of the same "
                               "level")
        change = value_at(t, out, s + ADC_DELAY) - value_at(t, out, starts[i - 1] + ADC_DELAY)
        if change == 0.0:
            raise MeasureError(f"out does not move at all in the hold at {s * 1e9:.1f} ns: the "
                               "record is not a simulation")
        results.append(20.0 * math.log10(abs(change / moved)))
    if not results:
        raise MeasureError("att moves in no hold: the record has no feedthrough step")
    return results


def first_valid_ns(instants, values, t_release, reference, tol_mv=0.2):
    """Time from `t_release` to the first ADC instant after which every sample lies within
    `tol_mv` of `reference`, in ns. The last sample must itself lie within it."""
    pairs = [(ti, vi) for ti, vi in zip(instants, values) if ti > t_release]
    if not pairs:
        raise MeasureError("no ADC instant after the release")
    tol = tol_mv * 1e-3
    if abs(pairs[-1][1] - reference) > tol:
        raise MeasureError(
            f"the last sample is {1e3 * (pairs[-1][1] - reference):.3f} mV from the reference: "
            "the record ends before the output settles")
    first = len(pairs) - 1
    while first > 0 and abs(pairs[first - 1][1] - reference) <= tol:
        first -= 1
    return 1e9 * (pairs[first][0] - t_release)


def worst(values, key=abs):
    """The value whose `key` is largest (the first one on a tie)."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    best = values[0]
    for v in values[1:]:
        if key(v) > key(best):
            best = v
    return best


def fold_bin(k_cycles, n):
    """The DFT bin (0..n/2) at which a tone of k_cycles cycles a record of n samples lands."""
    b = k_cycles % n
    return n - b if b > n // 2 else b


def thd_db(samples, cycles, harmonics=range(2, 10)):
    """THD of a coherently sampled sine: harmonics folded into the first Nyquist zone, in dB.

    `cycles` is the number of input cycles in the record (31 for 31/64 of the clock over 64
    samples); it must be prime to the record's length so that every bin is visited once.
    """
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 8:
        raise MeasureError(f"{n} samples are too few for a THD")
    if math.gcd(cycles, n) != 1:
        raise MeasureError(f"{cycles} cycles in {n} samples is not coherent")
    spectrum = np.abs(np.fft.rfft(x - x.mean())) ** 2
    fund_bin = fold_bin(cycles, n)
    others = np.delete(spectrum[1:], fund_bin - 1)
    if spectrum[fund_bin] <= others.max():
        raise MeasureError("the fundamental is not the largest tone: the record is not a sine")
    bins = set()
    for h in harmonics:
        b = fold_bin(h * cycles, n)
        if b in (0, fund_bin):
            raise MeasureError(f"harmonic {h} folds onto bin {b}")
        bins.add(b)
    harm_power = sum(spectrum[b] for b in sorted(bins))
    if harm_power <= 0:
        raise MeasureError("no harmonic power at all: the record is not a simulation")
    return 10.0 * math.log10(harm_power / spectrum[fund_bin])


def _bin_powers(samples):
    """One-sided power of each DFT bin of a record with its mean removed (the Nyquist bin once)."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasureError("the record is not a finite list of samples")
    n = len(x)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2 / n ** 2
    power[1:] *= 2.0
    if n % 2 == 0:
        power[-1] /= 2.0
    return power


def sndr_db(samples, cycles):
    """SNDR of a coherently sampled sine: the fundamental's power over that of every other bin
    but DC, in dB."""
    n = len(samples)
    if n < 16:
        raise MeasureError(f"{n} samples are too few for an SNDR")
    if math.gcd(cycles, n) != 1:
        raise MeasureError(f"{cycles} cycles in {n} samples is not coherent")
    power = _bin_powers(samples)
    fund_bin = fold_bin(cycles, n)
    signal = power[fund_bin]
    rest = float(np.sum(power[1:]) - signal)
    if signal <= np.max(np.delete(power[1:], fund_bin - 1)):
        raise MeasureError("the fundamental is not the largest tone: the record is not a sine")
    if rest <= 0:
        raise MeasureError("no noise or distortion at all: the record is not a simulation")
    return 10.0 * math.log10(signal / rest)


def quantise(samples, low, high, bits):
    """An ideal ADC over [low, high): each sample becomes the middle of its code's step; samples
    outside the range clip to the end codes."""
    if not high > low or bits < 1:
        raise MeasureError(f"no ADC range from {low} to {high} V with {bits} bits")
    x = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(x)):
        raise MeasureError("a sample is not finite")
    codes = 2 ** bits
    lsb = (high - low) / codes
    code = np.clip(np.floor((x - low) / lsb), 0, codes - 1)
    return low + (code + 0.5) * lsb
