"""Fits of ls_model's parameters to the block decks (benches/model_*.sp)

Parameters carry their units in their names, as model/ls_model.sv reads them. A run whose shape is
not the one its deck promises raises FitError: a parameter is never guessed.
"""

import math

import numpy as np

from letsample import measure

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# model_switch.sp: its periods. Period 0 is warm-up and is not read. At the cold corners the
# buffer still slews up from 0 V through its track, and its input pair moves hold by up to 0.8 mV.
SWITCH_HOLDS = 15
STEADY = [1, 2, 3, 4, 5, 6, 7, 8]
SETTLING = [7, 8]
RAMPS = [(9, 10), (11, 12), (13, 14)]
HOLD_STEP = 6          # the rail steps in the hold of this period, 0.6 to 0.2 V at the switch
SHARE_AFTER = 0.5e-9   # after the switch closes: att and hold have shared their charge
RESIDUE_MISS_MV = 0.05  # the residue fit's largest miss on a steady hold


class FitError(Exception):
    """A block run that can't give the parameter it is read for."""


def exp_fit(t, y):
    """Fit y = a exp(-t / tau) to points of one sign; return (tau, a)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) < 3:
        raise FitError(f"{len(t)} points are too few for an exponential")
    if not (np.all(y > 0) or np.all(y < 0)):
        raise FitError("an exponential's points change sign")
    slope, intercept = np.polyfit(t, np.log(np.abs(y)), 1)
    if slope >= 0:
        raise FitError("the points do not decay")
    return -1.0 / slope, math.copysign(math.exp(intercept), y[0])


def poly_fit(x, y, degree, x0=0.4):
    """Least-squares polynomial in (x - x0); coefficients from the constant up, and the largest
    residual."""
    x = np.asarray(x, dtype=float) - x0
    y = np.asarray(y, dtype=float)
    if len(x) <= degree:
        raise FitError(f"{len(x)} points can't fix a polynomial of degree {degree}")
    coeffs = np.polynomial.polynomial.polyfit(x, y, degree)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(x, coeffs) - y))
    return [float(c) for c in coeffs], float(residual)


def _before(times, instant):
    earlier = [s for s in times if s < instant]
    if not earlier:
        raise FitError(f"no edge before {instant * 1e9:.2f} ns")
    return earlier[-1]


def _after(times, instant):
    later = [s for s in times if s > instant]
    if not later:
        raise FitError(f"no edge after {instant * 1e9:.2f} ns")
    return later[0]


def droop_v(params, v_att, v_hold, span_s):
    """The model's droop over `span_s` seconds, in V."""
    current = 1e-12 * (params["leak0_pa"] + params["leak1_pa_v"] * (v_att - v_hold))
    return current * span_s / (1e-12 * params["c_hold_pf"])


def step_time_ns(step, gap, sr, tau):
    """The model's time at fb, in ns, from a step of `step` V to `gap` V left, with slew rate sr
    (V/ns) and lag tau (ns): a straight slew down to sr tau, then an exponential."""
    knee = sr * tau
    if step <= knee:
        return tau * math.log(step / gap)
    if gap >= knee:
        return (step - gap) / sr
    return (step - knee) / sr + tau * math.log(knee / gap)


def fit_buffer(levels, ferr_mv, rtg_ohm, w, vdd):
    """Buffer and test gate from model_buffer.sp: its operating points and its transient. The
    buffer's loop is read at fb, and RISO's pole from out against fb."""
    if not len(levels) == len(ferr_mv) == len(rtg_ohm) == 5:
        raise FitError(f"{len(levels)} buffer levels, {len(ferr_mv)} errors and {len(rtg_ohm)} "
                       "test-gate resistances, 5 of each expected")
    p = {}
    (off, slope), _ = poly_fit(levels, ferr_mv, 1)
    p["buf_off_mv"] = off
    p["buf_gain"] = 1.0 + 1e-3 * slope
    (r0, r1, r2), _ = poly_fit(levels, rtg_ohm, 2)
    p["rtg0_ohm"], p["rtg1_ohm_v"], p["rtg2_ohm_v2"] = r0, r1, r2
    if min(rtg_ohm) <= 0:
        raise FitError("a test-gate resistance is not positive")

    missing = [name for name in ("time", "inpv", "fbv", "outv", "pdv") if name not in w]
    if missing:
        raise FitError(f"the buffer run has no {', '.join(missing)}")
    t, vin, vfb, vout = w["time"], w["inpv"], w["fbv"], w["outv"]

    def at(v, instant):
        return measure.value_at(t, v, instant)

    def target(v):
        return p["buf_gain"] * (v - 0.4) + 0.4 + 1e-3 * off

    # ramp lags: inp rises at 3 mV/ns from 100 to 140 ns, fb lags its target, out lags fb
    slope = (at(vin, 138e-9) - at(vin, 128e-9)) / 10e-9
    if slope <= 1e6:
        raise FitError(f"the buffer's input ramp is {slope * 1e-6:.3f} mV/ns, 3 expected")
    p["buf_tau_ns"] = 1e9 * (target(at(vin, 138e-9)) - at(vfb, 138e-9)) / slope
    if not 0.1 < p["buf_tau_ns"] < 50:
        raise FitError(f"the buffer's ramp lag at fb gives {p['buf_tau_ns']:.3f} ns")
    fb_slope = (at(vfb, 138e-9) - at(vfb, 128e-9)) / 10e-9
    if not fb_slope > 0.5 * slope:
        raise FitError(f"fb rises {fb_slope * 1e-6:.3f} mV/ns on the ramp, 3 expected")
    p["tau_out_ns"] = 1e9 * (at(vfb, 138e-9) - at(vout, 138e-9)) / fb_slope
    if not 0.1 < p["tau_out_ns"] < 50:
        raise FitError(f"out's ramp lag behind fb gives {p['tau_out_ns']:.3f} ns")

    # slew: fb's mean slope from 20 to 80 % of the steps at 200 ns (down) and 300 ns (up). The
    # steepest slope would read the input edge's feedthrough, and out's would read RISO's pole.
    for name, edge, direction in (("buf_sr_fall_v_ns", 200e-9, "fall"),
                                  ("buf_sr_rise_v_ns", 300e-9, "rise")):
        before, after = at(vfb, edge - 1e-9), at(vfb, edge + 99e-9)
        step = after - before
        if (step > 0) != (direction == "rise") or abs(step) < 0.2:
            raise FitError(f"fb moves {1e3 * step:.1f} mV in the {direction} step, 400 mV expected")
        window = (t > edge) & (t < edge + 99e-9)
        times = [measure.crossings(t[window], vfb[window], before + share * step, direction)
                 for share in (0.2, 0.8)]
        if not all(times):
            raise FitError(f"fb does not cross 20 and 80 % of the {direction} step")
        p[name] = 0.6 * abs(step) / (1e9 * (times[1][0] - times[0][0]))

    # wake: the first time after pd falls from which fb stays within 0.2 mV of its end, less
    # the model's own time at fb to rise from 0 V to there
    releases = measure.crossings(t, w["pdv"], vdd / 2, "fall")
    if len(releases) != 1:
        raise FitError(f"{len(releases)} pd releases in the buffer run, 1 expected")
    final = vfb[-1]
    outside = np.nonzero((t > releases[0]) & (np.abs(vfb - final) > 0.2e-3))[0]
    if len(outside) == 0 or outside[-1] == len(t) - 1:
        raise FitError("the buffer's fb never settles after pd falls")
    t_valid = 1e9 * (t[outside[-1] + 1] - releases[0])
    own = step_time_ns(max(abs(final), 0.2e-3), 0.2e-3, p["buf_sr_rise_v_ns"], p["buf_tau_ns"])
    p["t_wake_ns"] = max(t_valid - own, 0.0)
    return p


def fit_leak(att_v, hold_v, leak_pa):
    """Hold-node leakage from model_leak.sp: i = leak0 + leak1 (att - hold), into hold."""
    if len(att_v) != 2 or len(hold_v) != 2 or len(leak_pa) != 2:
        raise FitError("the leakage run must give two cases")
    spread = [a - h for a, h in zip(att_v, hold_v)]
    if abs(spread[0] - spread[1]) < 0.2:
        raise FitError("the two leakage cases are too alike to fit a slope")
    leak1 = (leak_pa[0] - leak_pa[1]) / (spread[0] - spread[1])
    leak0 = leak_pa[0] - leak1 * spread[0]
    return {"leak0_pa": leak0, "leak1_pa_v": leak1}


def fit_noise(ktc_uv, buf_uv, att_nv, chold_pf, r_in_ohm, temp_c):
    """Noise estimates and hold capacitance from model_noise.sp; the attenuator's density must be
    that of its resistors (R1 || R2, a quarter of R1 + R2), within 20 %."""
    kelvin = temp_c + ZERO_CELSIUS
    expected = 1e9 * math.sqrt(4 * BOLTZMANN * kelvin * r_in_ohm / 4)
    if not 0.8 < att_nv / expected < 1.25:
        raise FitError(f"att noise {att_nv:.3f} nV/rtHz, {expected:.3f} expected from its "
                       "resistors: the poly resistors do not make their noise")
    if ktc_uv <= 0 or buf_uv <= 0 or chold_pf <= 0:
        raise FitError("a noise figure or the hold capacitance is not positive")
    return {"sigma_ktc_uv": ktc_uv, "sigma_buf_uv": buf_uv, "c_hold_pf": chold_pf}


def fit_switch(w, vdd, params):
    """Track, residue and turn-off instant from model_switch.sp. `params` must hold the leakage,
    hold capacitance and buffer lag already fitted; the new parameters are returned."""
    t = w["time"]

    def at(name, instant):
        return measure.value_at(t, w[name], instant)

    holds = measure.hold_starts(t, w["phim"], vdd)
    tracks = measure.hold_ends(t, w["phim"], vdd)
    clk_falls = measure.crossings(t, w["clk"], vdd / 2, "fall")
    clk_rises = measure.crossings(t, w["clk"], vdd / 2, "rise")
    if len(holds) != SWITCH_HOLDS:
        raise FitError(f"{len(holds)} holds in the switch run, {SWITCH_HOLDS} expected")
    p = {}

    # clock path delays
    p["t_hold_ns"] = 1e9 * float(np.mean([h - _before(clk_falls, h) for h in holds]))
    p["t_on_ns"] = 1e9 * float(np.mean([r - _before(clk_rises, r) for r in tracks]))

    # divider and input resistance, at the end of each steady track
    rails = np.array([at("rail", holds[k] - 1e-9) for k in STEADY])
    atts = np.array([at("att", holds[k] - 1e-9) for k in STEADY])
    currents = np.array([at("irail", holds[k] - 1e-9) for k in STEADY])
    p["k_att"] = float(np.dot(rails, atts) / np.dot(rails, rails))
    p["r_in_ohm"] = float(np.mean(rails / currents))

    # on-resistance is fitted elsewhere; residue and feedthrough together, from the steady holds
    rows, values = [], []
    for k in STEADY:
        h = holds[k]
        a0 = at("att", h - 1e-9)
        a40 = at("att", h + measure.ADC_DELAY)
        held = at("hold", h + measure.ADC_DELAY)
        x = a0 - 0.4
        rows.append([1.0, x, x * x, a40 - a0])
        values.append(held - a0 - droop_v(params, a40, held, measure.ADC_DELAY))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    p["ped0_mv"], p["ped1_mv_v"], p["ped2_mv_v2"] = (1e3 * float(c) for c in solution[:3])
    p["ft_ratio"] = float(solution[3])
    p["ped_fit_residual_mv"] = 1e3 * float(np.max(np.abs(np.array(rows) @ solution - values)))
    if p["ped_fit_residual_mv"] > RESIDUE_MISS_MV:
        raise FitError(f"the residue fit misses a hold by {p['ped_fit_residual_mv']:.3f} mV: "
                       "a hold it reads is not steady")

    # track: hold after the switch closes onto a settled att, periods 7 and 8
    taus, shares = [], []
    for k in SETTLING:
        close = _after(tracks, holds[k - 1])
        h0 = at("hold", close - 2e-9)
        a0 = at("att", close - 2e-9)
        final = at("att", holds[k] - 1e-9)
        if abs(a0 - h0) < 0.1:
            raise FitError(f"period {k} does not start with att and hold apart")
        span = np.arange(2.0, 15.01, 0.5) * 1e-9
        gap = np.array([at("hold", close + s) for s in span]) - final
        # on a large falling step out undershoots (99 mV at tt, where MBST lifts o1) and att and
        # hold pass their final value with it (5.5 mV): fit the approach only, up to the first
        # point on the far side
        crossed = np.nonzero(np.sign(gap) != np.sign(gap[0]))[0]
        approach = np.arange(len(gap)) < (crossed[0] if len(crossed) else len(gap))
        keep = approach & (np.abs(gap) > 1e-3)
        tau, _ = exp_fit(span[keep], gap[keep])
        taus.append(tau)
        # the shared level, 0.5 ns after the switch closes: Ron with att's and hold's capacitance
        # in series (about 15 ps) has equalised them, and the slower settling has barely begun;
        # the exponential's value at the close would put it past hold
        shared = 0.5 * (at("att", close + SHARE_AFTER) + at("hold", close + SHARE_AFTER))
        shares.append((shared - h0) / (a0 - h0))
    p["tau_track_ns"] = 1e9 * float(np.mean(taus))
    p["share_att"] = float(np.mean(shares))

    # att alone: the rail step in the hold of period HOLD_STEP
    h = holds[HOLD_STEP]
    close = _after(tracks, h)
    before_rail, after_rail = at("rail", h + 2e-9), at("rail", close - 2e-9)
    step_times = measure.crossings(t, w["rail"], 0.5 * (before_rail + after_rail),
                                   "fall" if after_rail < before_rail else "rise")
    step_times = [s for s in step_times if h < s < close]
    if len(step_times) != 1:
        raise FitError(f"{len(step_times)} rail steps in the hold of period {HOLD_STEP}, 1 expected")
    start = step_times[0]
    a_before = at("att", h + 2e-9)
    a_final = at("att", close - 2e-9)
    span = np.arange(3.0, 15.01, 0.5) * 1e-9
    gap = np.array([at("att", start + s) for s in span]) - a_final
    keep = np.abs(gap) > 0.2e-3
    tau, amplitude = exp_fit(span[keep], gap[keep])
    p["tau_att_ns"] = 1e9 * tau
    p["kc_hold"] = (a_final + amplitude - a_before) / (after_rail - before_rail)
    p["kc_track"] = p["kc_hold"] * p["share_att"]

    # turn-off instant and buffer kick, from the ramps up and down through three levels
    p.update(fit_turn_off(w, RAMPS, dict(params, **p), vdd))
    return p


def fit_turn_off(w, ramps, params, vdd):
    """Turn-off instant and buffer kick from ramps up and down through the same levels (pairs of
    hold indices in `ramps`, the rising ramp first). `params` must hold the clock path, divider,
    track, feedthrough, leakage, hold capacitance, on-resistance and buffer lag already fitted.

    Every held value is read against the model's own instant, the clock's fall plus t_hold, since
    the model opens the switch from there. Just after the dummy's edge the held value gives the
    switch's own delay, and at the ADC instant the buffer's kick has added to it. The kick's mean is
    taken from the difference. toff0 is the delay at the ADC instant against att. Its change with
    the input (toff1, toff2) is taken against the rail at the pin, made into att as the model makes
    it, because the rail is what the model is given. The attenuator's own lag and the clock edge
    both move with the input, and the model has neither."""
    t = w["time"]

    def at(name, instant):
        return measure.value_at(t, w[name], instant)

    holds = measure.hold_starts(t, w["phim"], vdd)
    clk_falls = measure.crossings(t, w["clk"], vdd / 2, "fall")
    dummy_rises = measure.crossings(t, w["phid"], vdd / 2, "rise")
    if len(holds) <= max(max(pair) for pair in ramps):
        raise FitError(f"{len(holds)} holds in the switch run, too few for its ramps")
    k_att = params["k_att"]
    track_lag = (k_att - params["kc_track"]) * 1e-9 * params["tau_track_ns"]

    levels, early_delays, totals, totals_rail = [], [], [], []
    for pair in ramps:
        early, late, late_rail, slopes, slopes_rail, refs = [], [], [], [], [], []
        for k in pair:
            h = holds[k]
            instant = _before(clk_falls, h) + 1e-9 * params["t_hold_ns"]

            # att and the rail, each carried along its ramp to the model's instant
            slope = (at("att", h - 2e-9) - at("att", h - 12e-9)) / 10e-9
            ref = at("att", h - 2e-9) + (instant - h + 2e-9) * slope
            rail_slope = (at("rail", h - 2e-9) - at("rail", h - 12e-9)) / 10e-9
            rail = at("rail", h - 2e-9) + (instant - h + 2e-9) * rail_slope
            ref_rail = k_att * rail - track_lag * rail_slope

            # held just after the dummy's edge, and at the ADC instant
            t_early = _after(dummy_rises, h) + 0.2e-9
            early.append(at("hold", t_early) - ref - params["ft_ratio"] * (at("att", t_early) - ref))
            a40 = at("att", h + measure.ADC_DELAY)
            held = at("hold", h + measure.ADC_DELAY)
            droop = droop_v(params, a40, held, measure.ADC_DELAY)
            late.append(held - ref - params["ft_ratio"] * (a40 - ref) - droop)
            late_rail.append(held - ref_rail - params["ft_ratio"] * (a40 - ref_rail) - droop)
            slopes.append(slope)
            slopes_rail.append(k_att * rail_slope)
            refs.append(ref)
        if not slopes[0] > 1e6 > -1e6 > slopes[1]:
            raise FitError(f"the ramps at {refs[0]:.3f} V are not one up and one down")
        levels.append(0.5 * (refs[0] + refs[1]))
        early_delays.append((early[0] - early[1]) / (slopes[0] - slopes[1]))
        totals.append((late[0] - late[1]) / (slopes[0] - slopes[1]))
        totals_rail.append((late_rail[0] - late_rail[1]) / (slopes_rail[0] - slopes_rail[1]))
    return turn_off_fit(levels, early_delays, totals, totals_rail, params)


def turn_off_fit(levels, early_delays, totals, totals_rail, params):
    """kick and toff0 to toff2 from the delays (s) that the ramps read at each level: just after
    the dummy's edge and at the ADC instant against att, and at the ADC instant against the rail.
    The model's hold lags att by Ron CH in track, so that lag is added back to the delay."""
    if not len(levels) == len(early_delays) == len(totals) == len(totals_rail) == 3:
        raise FitError(f"{len(levels)} ramp levels, 3 expected")
    kick_delay = float(np.mean(totals) - np.mean(early_delays))
    p = {"kick": 1e9 * kick_delay / params["buf_tau_ns"]}
    lags = [p_ron(params, level) * params["c_hold_pf"] for level in levels]
    delays = [1e12 * (total - kick_delay) + lag for total, lag in zip(totals, lags)]
    delays_rail = [1e12 * (total - kick_delay) + lag for total, lag in zip(totals_rail, lags)]
    (toff0, p["toff1_ps_v"], p["toff2_ps_v2"]), _ = poly_fit(levels, delays_rail, 2)
    p["toff0_ps"] = toff0 + float(np.mean(delays) - np.mean(delays_rail))
    return p


def p_ron(params, v):
    """On-resistance from the fitted polynomial, in Ohm."""
    x = v - 0.4
    return params["ron0_ohm"] + params["ron1_ohm_v"] * x + params["ron2_ohm_v2"] * x * x
