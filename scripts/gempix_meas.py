#!/usr/bin/env python3
"""gempix measurements on ngspice waveforms.

The transient benches write their waveforms with ngspice's `wrdata` (one time column, vector names in the
first line: `set wr_singlescale`, `set wr_vecnames`); their `post` step runs this script, which prints the
figures as `name = value` lines. A figure that cannot be measured is not printed: the script says why on
stderr and exits non-zero, so the run has no value for it and its row fails.

    python3 scripts/gempix_meas.py BENCH [FOLDER]

reads FOLDER/BENCH.dat (the waveforms) and FOLDER/BENCH.args (the bench's settings, `key value` lines that
the deck writes with echo); FOLDER defaults to $SIGNOFF_DIR. BENCH is pixel, pixel_rtl, azhit, azpre, azlate,
thresh, frozen, tot, holdend, nearthr, jitter or refresh. nearthr also writes FOLDER/nearthr_toa.csv (charge_e,
toa_ns).

    python3 scripts/gempix_meas.py frozen_spread FOLDER

prints the spread of frozen_e over the samples of `signoff sim ... frozen --samples N --out FOLDER`.

    python3 scripts/gempix_meas.py pdown [FOLDER]

reads the gate voltages that pdown writes 5 us after EN falls (pdown_gates.txt) and the run's netlist
(FOLDER/run.sp), and lists every MOS gate net of the four cells with its voltage.

    python3 scripts/gempix_meas.py gate_list FILE...

prints the control line that pdown includes (benches/pdown_gates.spice): every gate net of the circuit in
FILE... (gempix_env.spice's macro instance and the blocks), its supplies left out.

Only the standard library is used.
"""
import math
import os
import sys

E_CHARGE = 1.602176634e-19


class MeasureError(Exception):
    """A figure could not be measured from the data given."""


# ---------------------------------------------------------------- reading

def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file with a header line of vector names, whose first vector `scale` (time or
    frequency) must increase. Returns {name: [floats]}."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    cols = [[] for _ in names]
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{n}: {len(parts)} fields, header has {len(names)}")
        for c, p in zip(cols, parts):
            try:
                c.append(float(p))
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {p!r}")
    data = {name.lower(): c for name, c in zip(names, cols)}
    t = data.get(scale)
    if t is None:
        raise MeasureError(f"{path}: no {scale} column (names: {' '.join(names)})")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: {scale} is not increasing")
    return data


def column(data, name):
    key = name.lower()
    if key not in data:
        raise MeasureError(f"no vector {name!r} (have: {' '.join(sorted(data))})")
    return data[key]


# ---------------------------------------------------------------- primitives

def interp_at(t, y, when):
    """Linear interpolation of y at time `when` (inside the record)."""
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} outside the record {t[0]:g}..{t[-1]:g}")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def crossings(t, y, level, hyst=0.0, t_from=None, t_to=None):
    """Crossings of `level` with hysteresis: a rise counts once y has been at or below level - hyst since the
    last fall and then goes above level; a fall the reverse. Returns [(time, +1 or -1)], each time
    interpolated where y passes `level`."""
    out = []
    state = None
    armed = False
    for i in range(len(t)):
        if t_from is not None and t[i] < t_from:
            continue
        if t_to is not None and t[i] > t_to:
            break
        v = y[i]
        if state is None:
            state = 1 if v > level else -1
            armed = v <= level - hyst if state < 0 else v >= level + hyst
            continue
        if state < 0:
            if v <= level - hyst:
                armed = True
            if v > level and armed:
                out.append((_cross_time(t, y, i, level), +1))
                state, armed = 1, v >= level + hyst
        else:
            if v >= level + hyst:
                armed = True
            if v < level and armed:
                out.append((_cross_time(t, y, i, level), -1))
                state, armed = -1, v <= level - hyst
    return out


def _cross_time(t, y, i, level):
    y0, y1 = y[i - 1], y[i]
    if (y0 - level) * (y1 - level) > 0 or y1 == y0:
        return t[i]
    return t[i - 1] + (t[i] - t[i - 1]) * (level - y0) / (y1 - y0)


def first_crossing(t, y, level, direction, t_from=None, t_to=None):
    for when, d in crossings(t, y, level, 0.0, t_from, t_to):
        if d == direction:
            return when
    return None


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids on the samples, ends interpolated)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g}..{t1:g} outside the record {t[0]:g}..{t[-1]:g}")
    pts = [(t0, interp_at(t, y, t0))]
    pts += [(a, b) for a, b in zip(t, y) if t0 < a < t1]
    pts.append((t1, interp_at(t, y, t1)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def integral(t, y, t0, t1):
    return average(t, y, t0, t1) * (t1 - t0)


def peak(t, y, t0, t1):
    """Largest sample of y in [t0, t1] and its time."""
    best = None
    for a, b in zip(t, y):
        if t0 <= a <= t1 and (best is None or b > best[1]):
            best = (a, b)
    if best is None:
        raise MeasureError(f"no sample in {t0:g}..{t1:g}")
    return best


def pulses(t, y, vdd, t_from=None, t_to=None):
    """Pulses of a logic signal: list of (rise time, fall time or None) at vdd/2, 5% hysteresis."""
    out = []
    rise = None
    for when, d in crossings(t, y, vdd / 2, 0.05 * vdd, t_from, t_to):
        if d > 0:
            rise = when
        elif rise is not None:
            out.append((rise, when))
            rise = None
    if rise is not None:
        out.append((rise, None))
    return out


def edge_10_90(t, y, vdd, t_mid):
    """10-90% rise time of the rising edge that passes vdd/2 at t_mid."""
    w0, w1 = t_mid - 50e-9, t_mid + 50e-9
    lows = [w for w, d in crossings(t, y, 0.1 * vdd, 0.0, w0, w1) if d > 0 and w <= t_mid]
    if not lows:
        raise MeasureError("the edge does not start from below 10% of the supply within 50 ns")
    highs = [w for w, d in crossings(t, y, 0.9 * vdd, 0.0, w0, w1) if d > 0 and w >= lows[-1]]
    if not highs:
        raise MeasureError("the edge does not reach 90% of the supply within 50 ns")
    return highs[0] - lows[-1]


def inl_pct(charges, tots):
    """Largest distance of ToT from the line through its first and last points, in % of the range."""
    if len(charges) != len(tots) or len(charges) < 3:
        raise MeasureError("INL needs three or more (charge, ToT) points")
    pts = sorted(zip(charges, tots))
    (q0, t0), (q1, t1) = pts[0], pts[-1]
    span = t1 - t0
    if span <= 0:
        raise MeasureError(f"ToT does not grow with charge ({t0:g} at {q0:g}, {t1:g} at {q1:g})")
    worst = max(abs(tt - (t0 + span * (q - q0) / (q1 - q0))) for q, tt in pts)
    return 100.0 * worst / span


def undershoot(t, y, base, t_end, t_stop, delay=200e-9):
    """How far y sits below its baseline `delay` after a pulse ends at t_end, and the deepest point below
    the baseline from t_end to t_stop; both in V, positive below the baseline."""
    if t_end + delay > min(t_stop, t[-1]):
        raise MeasureError(f"the record ends {1e9 * (min(t_stop, t[-1]) - t_end):.0f} ns after the pulse, "
                           f"not {1e9 * delay:.0f} ns")
    at = base - interp_at(t, y, t_end + delay)
    deepest = max(base - v for a, v in zip(t, y) if t_end <= a <= t_stop)
    return at, deepest


def compression_pct(p1, r1, p8, r8):
    """R7: 1 - (P8 + R8) / (8 (P1 + R1)); P the csa_out peak, R the returned charge before it over Cf (both V)."""
    base = 8.0 * (p1 + r1)
    if base <= 0:
        raise MeasureError("the 1 fC peak is not positive")
    return 100.0 * (1.0 - (p8 + r8) / base)


# ---------------------------------------------------------------- benches

def _ready_rise(data, vdd):
    t = column(data, "time")
    r = first_crossing(t, column(data, "ready"), vdd / 2, +1)
    if r is None:
        raise MeasureError("READY never rose")
    return r


def _edges(t, y, vdd, direction, t_to=None):
    return [w for w, d in crossings(t, y, vdd / 2, 0.05 * vdd, None, t_to) if d == direction]


def _cal_gain(t, csa, t_cal, q_cal_e, what=""):
    """Peak gain (V/e) of the q_cal_e pulse at t_cal, against csa_out just before it; it must be positive."""
    b_cal = interp_at(t, csa, t_cal - 1e-9)
    _, v_pk = peak(t, csa, t_cal, t_cal + 100e-9)
    gain = (v_pk - b_cal) / q_cal_e
    if gain <= 0:
        raise MeasureError(f"{what}the calibration pulse gave no positive peak")
    return gain


def load_geometry(path, names=("xrlg", "xrlr")):
    """(w, l) of the preamplifier's load resistors in the core's netlist at path; both must be there, alike."""
    subckts, top = read_spice([path])
    found = {}
    for _, body in list(subckts.values()) + [(None, top)]:
        for words in body:
            if words[0] in names:
                keys = dict(w.split("=", 1) for w in words if "=" in w)
                try:
                    found[words[0]] = (float(keys["w"]), float(keys["l"]))
                except (KeyError, ValueError):
                    raise MeasureError(f"{words[0]} in {path} has no numeric w and l")
    if set(found) != set(names):
        raise MeasureError(f"{path} lacks {', '.join(sorted(set(names) - set(found)))}")
    if len(set(found.values())) != 1:
        raise MeasureError(f"the loads {', '.join(names)} in {path} differ: {found}")
    return found[names[0]]


def power_split(data, vdd, t0, t1):
    """The blocks' VDDA currents in uA, averaged over t0..t1: the CSA, the preamplifier's tail (its loads),
    the second stage (the rest of the core: push-pull, decision replica, switches), the control leaf, the
    bias cell and the IREF column source. The monitors must add up to VDDA's own current within 1%."""
    t = column(data, "time")

    def mean_ua(name, sign=1.0):
        return sign * average(t, column(data, name), t0, t1) * 1e6
    core = mean_ua("i_core")
    fig = {
        "i_csa_ua": mean_ua("i_csa"),
        "i_pre_ua": mean_ua("i_pre"),
        "i_second_ua": core - mean_ua("i_pre"),
        "i_ctl_ua": mean_ua("i_ctl"),
        "i_bias_ua": mean_ua("i_bias"),
        "i_iref_ua": mean_ua("i_iref", -1.0),
    }
    for name, value in fig.items():
        if value <= 0:
            raise MeasureError(f"{name} is {value:g} uA, not positive: a monitor's sign or column is wrong")
    blocks = fig["i_csa_ua"] + core + fig["i_ctl_ua"] + fig["i_bias_ua"]
    total = mean_ua("i_vdda", -1.0)
    if abs(blocks - total) > 0.01 * total:
        raise MeasureError(f"the blocks draw {blocks:.3f} uA but VDDA delivers {total:.3f} uA")
    return fig


def measure_pixel(data, vdd, t_en, t_hit, vddd=None, split=False):
    """Figures of the `pixel` bench: one wake-up from a settled OFF state, a 2 fC hit at t_hit. With vddd
    (`pixel`, the sequencer as kit cells), the macro's own VDDD current i_vddd counts in the active power,
    and the logic's power is printed in READY and in OFF; without it (azhit, the RTL in d_cosim), VDDA and
    IREF only."""
    t = column(data, "time")
    fig = {}
    t_ready = _ready_rise(data, vdd)
    fig["t_wake_us"] = (t_ready - t_en) * 1e6
    dout = column(data, "dout")
    ps = pulses(t, dout, vdd)
    fig["pulses"] = len(ps)
    early = [p for p in ps if p[0] < t_hit]
    after = [p for p in ps if p[0] >= t_hit]
    if len(ps) == 1 and after and after[0][1] is not None:
        rise, fall = after[0]
        fig["toa_ns"] = (rise - t_hit) * 1e9
        fig["tot_ns"] = (fall - rise) * 1e9
        fig["edge_ps"] = edge_10_90(t, dout, vdd, rise) * 1e12
    elif early:
        print(f"note: {len(early)} DOUT pulse(s) before the hit", file=sys.stderr)
    # active power over 1.5 us of READY before the hit: VDDA and the IREF column source, and VDDD
    i_tot = [-(a + b) for a, b in zip(column(data, "i_vdda"), column(data, "i_iref"))]
    t0, t1 = t_hit - 1.6e-6, t_hit - 0.1e-6
    if t0 <= t_ready:
        raise MeasureError("READY rose less than 1.6 us before the hit: no quiet window for power")
    p_active = vdd * average(t, i_tot, t0, t1)
    if vddd is not None:
        i_logic = [-i for i in column(data, "i_vddd")]
        off0, off1 = t_en - 0.9e-6, t_en - 0.1e-6
        if off0 < t[0]:
            raise MeasureError("EN rose less than 0.9 us into the run: no OFF window for the logic's power")
        p_logic = vddd * average(t, i_logic, t0, t1)
        fig["p_logic_ready_uw"] = p_logic * 1e6
        fig["p_logic_off_uw"] = vddd * average(t, i_logic, off0, off1) * 1e6
        p_active += p_logic
    fig["p_active_uw"] = p_active * 1e6
    if split:
        parts = power_split(data, vdd, t0, t1)
        fig.update(parts)
        if vddd is not None:
            fig["p_budget_uw"] = vdd * sum(parts.values()) + fig["p_logic_ready_uw"]
    # drift: csa_out at the hit minus at the end of AZ (last falling edge of AZ before READY)
    az_falls = _edges(t, column(data, "az"), vdd, -1, t_ready)
    if not az_falls:
        raise MeasureError("AZ never fell before READY")
    csa = column(data, "csa_out")
    fig["drift_uv"] = (interp_at(t, csa, t_hit - 1e-9) - interp_at(t, csa, az_falls[-1])) * 1e6
    return fig


def _correction(data, t, vdd, t_ready):
    """The sample's threshold without correction (raw), from the static offsets of the AZ state. Returns
    (raw in V, the preamplifier's gain, CHK's last fall before READY)."""
    t_azf = _edges(t, column(data, "az"), vdd, -1, t_ready)
    t_chr = _edges(t, column(data, "chk"), vdd, +1, t_ready)
    t_chf = _edges(t, column(data, "chk"), vdd, -1, t_ready)
    if not (t_azf and t_chr and t_chf and t_azf[-1] < t_chr[-1] < t_chf[-1]):
        raise MeasureError("no AZ fall, CHK rise and CHK fall in that order before READY")
    csa, ref, r, g = column(data, "csa_out"), column(data, "ref"), column(data, "pre_r"), column(data, "pre_g")

    def at(y, when):
        return interp_at(t, y, when)
    t_az, t_h, t_c = t_azf[-1] - 5e-9, t_chr[-1] - 1e-9, t_chf[-1] - 5e-9
    # the preamp's input is csa_out - REF (G is on csa_out once AZI has fallen); the check step lowers REF
    # and kicks csa_out a little through the pair, so both count
    d_in = (at(csa, t_c) - at(ref, t_c)) - (at(csa, t_h) - at(ref, t_h))
    if d_in <= 0:
        raise MeasureError("the check step did not raise the preamplifier's input")
    pre_gain = ((at(r, t_c) - at(g, t_c)) - (at(r, t_h) - at(g, t_h))) / d_in
    if pre_gain <= 0:
        raise MeasureError(f"preamplifier gain from the check step is {pre_gain:g}, not positive")
    lift = at(ref, t_ready - 5e-9) - at(ref, t_h)
    # the preamp's static offset: its output difference in AZ (both inputs on REF) over its gain; the
    # push-pull stage's own offset, a seventh as large at the input, is left out: its inputs sit apart by
    # design in AZ, and that spacing is no offset
    offset = -(at(r, t_az) - at(g, t_az)) / pre_gain
    return lift + offset, pre_gain, t_chf[-1]


def check_margin(t, csa, ref, t_chf, t_trip):
    """csa_out - REF 5 ns before CHK falls less csa_out - REF at a static trip (V): how far the check's
    level lies above the level at which the discriminator trips."""
    return ((interp_at(t, csa, t_chf - 5e-9) - interp_at(t, ref, t_chf - 5e-9))
            - (interp_at(t, csa, t_trip) - interp_at(t, ref, t_trip)))


def measure_ramp(data, vdd, t_ramp, t_ramp_end, t_cal, q_cal_e):
    """Threshold from one slow baseline ramp after READY (R6, R8), converted with the peak gain of a sensor
    pulse of known charge in the same run, and the same sample's raw threshold; no DOUT rise may come
    between READY and the ramp (the `frozen` bench)."""
    t = column(data, "time")
    t_ready = _ready_rise(data, vdd)
    if t_ramp - t_ready < 1.5e-6:
        raise MeasureError(f"the ramp starts {1e6 * (t_ramp - t_ready):.2f} us after READY, not 2 us")
    if not t_ready < t_cal < t_ramp:
        raise MeasureError("the calibration pulse is not between READY and the ramp")
    dout = column(data, "dout")
    csa = column(data, "csa_out")
    ps = pulses(t, dout, vdd, t_ready, None)
    before = [p for p in ps if p[0] < t_ramp]
    if before:
        raise MeasureError(f"DOUT rose at {before[0][0] * 1e6:.3f} us, before the ramp: no threshold")
    during = [p for p in ps if t_ramp <= p[0] <= t_ramp_end]
    if not during:
        raise MeasureError("DOUT did not rise during the ramp: no threshold")
    base = interp_at(t, csa, t_ramp - 1e-9)
    v_trip = interp_at(t, csa, during[0][0]) - base
    gain = _cal_gain(t, csa, t_cal, q_cal_e)
    v_raw, pre_gain, _ = _correction(data, t, vdd, t_ready)
    return {"thr_e": v_trip / gain, "raw_e": v_raw / gain, "thr_mv": v_trip * 1e3, "raw_mv": v_raw * 1e3,
            "gain_uv_per_e": gain * 1e6, "pre_gain": pre_gain}


def gauss_tail(x):
    """One-sided tail of the unit Gaussian, Q(x) = P(N(0, 1) > x)."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def measure_jitter(data, vdd, t_chr, t_chf, t_thr, t_cal, t_ramp, t_ramp_end, vn_csa_az_uv):
    """Figures of the `jitter` post step (P1): the check's margin, that margin over csa_out's noise in the AZ
    state (.noise, uV rms), and the chance that the noise alone fails a clean check, its one-sided Gaussian
    tail. The static trip comes from the slow VBL ramp from t_ramp (the first DOUT rise after it; none may
    come between the calibration pulse at t_cal and the ramp), in READY. Part of the threshold step lifts B
    from THR's rise at t_thr, which the check does not see, so the margin is taken on the preamplifier's
    output OR - OG: its value 5 ns before CHK falls, less its value at the trip, plus B's own step over B's
    coupling from OG (both read at the CHK and THR edges), all over the preamplifier's gain from the check
    step. A's coupling from OR is taken equal to B's from OG; A carries less gate than B, so B's step is
    overstated by up to ~20% at the input. The margin against csa_out - REF alone, which counts B's step as
    if it acted in CHK (a lower bound), is printed beside it."""
    t = column(data, "time")
    csa = column(data, "csa_out")
    ref = column(data, "ref")
    pre_g = column(data, "pre_g")
    vd = [r - g for r, g in zip(column(data, "pre_r"), pre_g)]
    b = column(data, "b")
    if not t[0] < t_chr < t_chf < t_thr < t_cal < t_ramp < t_ramp_end:
        raise MeasureError("CHK's rise and fall, THR's rise, the calibration pulse and the ramp are not in order")
    if vn_csa_az_uv <= 0:
        raise MeasureError(f"csa_out's noise in AZ is {vn_csa_az_uv:g} uV, not positive")
    rises = dout_rises(t, column(data, "dout"), vdd, t_cal)
    if rises and rises[0] < t_ramp:
        raise MeasureError(f"DOUT rose at {rises[0] * 1e6:.3f} us, before the ramp")
    if not rises or rises[0] > t_ramp_end:
        raise MeasureError("DOUT did not rise during the ramp: no static trip")

    def at(y, when):
        return interp_at(t, y, when)
    t_h, t_c, t_t0, t_t1 = t_chr - 1e-9, t_chf - 5e-9, t_thr - 1e-9, t_thr + 100e-9
    step_in = (at(csa, t_c) - at(ref, t_c)) - (at(csa, t_h) - at(ref, t_h))
    if step_in <= 0:
        raise MeasureError("the check step did not raise csa_out - REF")
    pre_gain = (at(vd, t_c) - at(vd, t_h)) / step_in
    if pre_gain <= 0:
        raise MeasureError(f"the preamplifier's output moved against the check step (gain {pre_gain:g})")
    d_og = at(pre_g, t_c) - at(pre_g, t_h)
    if d_og >= 0:
        raise MeasureError("OG did not fall with the check step")
    coupling = (at(b, t_c) - at(b, t_h)) / d_og
    if not 0 < coupling <= 1:
        raise MeasureError(f"B follows OG by {coupling:g}, not a capacitive share")
    b_own = (at(b, t_t1) - at(b, t_t0)) - coupling * (at(pre_g, t_t1) - at(pre_g, t_t0))
    margin = (at(vd, t_c) - at(vd, rises[0]) + b_own / coupling) / pre_gain
    sigma = margin / (vn_csa_az_uv * 1e-6)
    return {"chk_margin_mv": margin * 1e3, "chk_margin_ready_mv": check_margin(t, csa, ref, t_chf, rises[0]) * 1e3,
            "chk_b_step_mv": b_own * 1e3, "chk_sigma": sigma, "chk_false_rate": gauss_tail(sigma)}


def dout_rises(t, dout, vdd, t_from=None):
    """Every upward pass of DOUT through VDD/2 from t_from, a runt's too (no hysteresis)."""
    return [w for w, d in crossings(t, dout, vdd / 2, 0.0, t_from, None) if d > 0]


def replay_bisection(t, dout, vdd, hits, t_win, q_lo, q_hi):
    """The bisection on the hits' charge as the deck ran it: hits = [(time, charge e)], each at the middle of
    the bracket left by those before it; a hit fires when DOUT passes 90% of VDD within t_win of its start.
    Returns the final bracket (q_lo, q_hi) and whether each hit fired."""
    fired = []
    for th, q in hits:
        mid = 0.5 * (q_lo + q_hi)
        if abs(q - mid) > 0.05 + 1e-5 * abs(mid):
            raise MeasureError(f"the hit at {th * 1e6:.3f} us has {q:g} e, not the bracket's middle {mid:g} e")
        top = max((b for a, b in zip(t, dout) if th < a < th + t_win), default=None)
        if top is None:
            raise MeasureError(f"no sample within the window of the hit at {th * 1e6:.3f} us")
        fire = top > 0.9 * vdd
        fired.append(fire)
        if fire:
            q_hi = q
        else:
            q_lo = q
    return q_lo, q_hi, fired


def measure_thresh(data, vdd, hits, t_win, q_lo0, q_hi0, q_lo, q_hi, t_cal, q_cal_e, t_ramp, t_ramp_end,
                   width=10.0):
    """Figures of the `thresh` bench (G1). After READY: a calibration pulse of q_cal_e at t_cal (peak gain),
    the hits of a bisection on their charge (hits = [(time, charge e)], started from q_lo0..q_hi0 and ended
    at q_lo..q_hi by the deck), then a slow baseline ramp from t_ramp. thr_hit_e is the final bracket's
    middle, which must be at most `width` wide; thr_e the ramp's trip over the baseline before it. Every
    DOUT rise must lie within t_win of a hit's start or be the ramp's trip: any other (drift after READY,
    R8) voids the sample."""
    t = column(data, "time")
    dout = column(data, "dout")
    csa = column(data, "csa_out")
    t_ready = _ready_rise(data, vdd)
    if not hits:
        raise MeasureError("settings list no hit")
    times = [th for th, _ in hits]
    if not (t_ready < t_cal < times[0] and all(b - a >= t_win for a, b in zip(times, times[1:]))
            and times[-1] + t_win <= t_ramp < t_ramp_end):
        raise MeasureError("READY, the calibration pulse, the hits (t_win apart) and the ramp are not in order")
    rises = dout_rises(t, dout, vdd, t_ready)
    trips = [w for w in rises if w >= t_ramp]
    for w in rises:
        if w < t_ramp and not any(th <= w <= th + t_win for th in times):
            raise MeasureError(f"DOUT rose at {w * 1e6:.3f} us, outside every hit's window: no threshold")
    if not trips or trips[0] > t_ramp_end:
        raise MeasureError("DOUT did not rise during the ramp: no ramp threshold")
    lo, hi, _ = replay_bisection(t, dout, vdd, hits, t_win, q_lo0, q_hi0)
    if abs(lo - q_lo) > 0.05 or abs(hi - q_hi) > 0.05:
        raise MeasureError(f"the waveform's bisection ends at {lo:g}..{hi:g} e, the deck's at {q_lo:g}..{q_hi:g}")
    if hi - lo > width:
        raise MeasureError(f"the bisection's bracket is {hi - lo:g} e wide, more than {width:g} e")
    if lo <= q_lo0 or hi >= q_hi0:
        raise MeasureError(f"the threshold lies at an end of the bisection's start bracket {q_lo0:g}..{q_hi0:g} e")
    gain = _cal_gain(t, csa, t_cal, q_cal_e)
    v_trip = interp_at(t, csa, trips[0]) - interp_at(t, csa, t_ramp - 1e-9)
    v_raw, pre_gain, t_chf = _correction(data, t, vdd, t_ready)
    # the bracket's middle: the hit threshold to within half its width
    thr_hit = 0.5 * (lo + hi)
    return {
        "thr_hit_e": thr_hit,
        "thr_e": v_trip / gain,
        "overdrive_e": thr_hit - v_trip / gain,
        "raw_e": v_raw / gain,
        "thr_mv": v_trip * 1e3,
        "raw_mv": v_raw * 1e3,
        "gain_uv_per_e": gain * 1e6,
        "pre_gain": pre_gain,
        "chk_margin_mv": check_margin(t, csa, column(data, "ref"), t_chf, trips[0]) * 1e3,
    }


def measure_frozen(noisy, clean, vdd, t_ramp, t_ramp_end, t_cal, q_cal_e):
    """Figures of the `frozen` bench: the same sample's threshold with and without the injected noise, both
    measured as in thresh; frozen_e is their difference."""
    with_noise = measure_ramp(noisy, vdd, t_ramp, t_ramp_end, t_cal, q_cal_e)
    without = measure_ramp(clean, vdd, t_ramp, t_ramp_end, t_cal, q_cal_e)
    return {"frozen_e": with_noise["thr_e"] - without["thr_e"], "thr_e": with_noise["thr_e"],
            "thr0_e": without["thr_e"], "gain_uv_per_e": with_noise["gain_uv_per_e"]}


def measure_azhit(data, vdd, t_en, t_hit):
    """Figures of the `azhit` bench (a hit during the correction): the pixel's, the number of AZ phases
    before READY, and REF - csa_out when the last of them ends."""
    fig = measure_pixel(data, vdd, t_en, t_hit)
    t = column(data, "time")
    t_ready = _ready_rise(data, vdd)
    az = column(data, "az")
    fig["corrections"] = len(_edges(t, az, vdd, +1, t_ready))
    t_azf = _edges(t, az, vdd, -1, t_ready)
    if not t_azf:
        raise MeasureError("AZ never fell before READY")
    fig["ref_err_uv"] = (interp_at(t, column(data, "ref"), t_azf[-1] - 2e-9)
                         - interp_at(t, column(data, "csa_out"), t_azf[-1] - 2e-9)) * 1e6
    return fig


AZHIT_CASES = ["q1_t0", "q1_t01", "q1_t03", "q2_t0", "q2_t01", "q2_t03"]


def window(data, t0, t1):
    """The samples of every column with t0 <= time <= t1."""
    t = column(data, "time")
    keep = [i for i, a in enumerate(t) if t0 <= a <= t1]
    if len(keep) < 3:
        raise MeasureError(f"fewer than three samples in {t0:g}..{t1:g}")
    return {k: [v[i] for i in keep] for k, v in data.items()}


def _case_cycles(data, vdd, t_c1, t_cyc, t_ramp, t_cal, q_cal_e, ncyc=7):
    """The cycles of azhit and azpre: cycle k (1 to ncyc) starts at t_c1 + (k - 1) t_cyc, and its VBL ramp
    t_ramp later. Cycle 1 (no hit) carries the q_cal_e pulse at t_cal and must correct once. Returns the peak
    gain (V/e) and, per cycle, a dict: t0, corrections (AZ rises before READY), az_rise (the first), watch
    (HIT set before READY, None without a `hit` column) and thr (V: csa_out's rise above its level before the
    ramp when DOUT first rises within 2.4 us of its start, None when DOUT rose before the ramp or not during
    it)."""
    gain, cycles = None, {}
    for k in range(1, ncyc + 1):
        t0 = t_c1 + (k - 1) * t_cyc
        cyc = window(data, t0, t0 + t_cyc - 1e-6)
        t = column(cyc, "time")
        t_ready = first_crossing(t, column(cyc, "ready"), vdd / 2, +1)
        if t_ready is None:
            raise MeasureError(f"cycle {k}: READY never rose")
        az_rises = _edges(t, column(cyc, "az"), vdd, +1, t_ready)
        csa = column(cyc, "csa_out")
        ps = pulses(t, column(cyc, "dout"), vdd, t_ready, None)
        if k == 1:
            if len(az_rises) != 1:
                raise MeasureError(f"cycle 1 (no hit) made {len(az_rises)} corrections")
            gain = _cal_gain(t, csa, t0 + t_cal, q_cal_e)
        watch = None
        if "hit" in cyc:
            watch = any(v > vdd / 2 for a, v in zip(t, cyc["hit"]) if a < t_ready)
        early = [p for p in ps if p[0] < t0 + t_ramp]
        trips = [p for p in ps if t0 + t_ramp <= p[0] <= t0 + t_ramp + 2.4e-6]
        thr = None
        if not early and trips:
            thr = interp_at(t, csa, trips[0][0]) - interp_at(t, csa, t0 + t_ramp - 1e-9)
        elif k == 1:
            raise MeasureError("cycle 1: DOUT rose before the ramp or not during it")
        cycles[k] = {"t0": t0, "corrections": len(az_rises), "az_rise": az_rises[0] if az_rises else None,
                     "watch": watch, "thr": thr}
    return gain, cycles


def _judge_cases(gain, cycles, names, limit_e):
    """Figures of the hit cycles 2 to len(names) + 1 against the clean cycle 1. A case is good only when its
    threshold, after a repeated correction or not, lies within limit_e of the clean one; a case whose ramp
    gave no threshold is not good."""
    fig = {"thr_clean_e": cycles[1]["thr"] / gain}
    ok, worst = 0, 0.0
    for k, name in enumerate(names, start=2):
        c = cycles[k]
        fig[f"corr_{name}"] = c["corrections"]
        if c["watch"] is not None:
            fig[f"watch_{name}"] = int(c["watch"])
        if c["thr"] is None:
            worst = math.inf
            continue
        shift = (c["thr"] - cycles[1]["thr"]) / gain
        fig[f"shift_{name}_e"] = shift
        worst = max(worst, abs(shift))
        if abs(shift) <= limit_e:
            ok += 1
    fig["cases_ok"] = ok
    if math.isfinite(worst):
        fig["worst_shift_e"] = worst
    return fig


def measure_azhit_cases(data, vdd, t_c1, t_cyc, t_ramp, t_cal, q_cal_e, limit_e=40.0):
    """F9 cases of the `azhit` bench: cycle 1 (no hit) gives the clean threshold, cycles 2 to 7 a hit in AZ
    each (AZHIT_CASES). A case is good when its threshold, with the correction repeated or not, lies within
    limit_e of the clean one (third review, G6). The threshold is csa_out's rise above its level before the
    ramp when DOUT rises."""
    gain, cycles = _case_cycles(data, vdd, t_c1, t_cyc, t_ramp, t_cal, q_cal_e, len(AZHIT_CASES) + 1)
    return _judge_cases(gain, cycles, AZHIT_CASES, limit_e)


def pre_case(q, lead):
    """Name of a hit of q coulombs `lead` seconds before AZ rises: q1_5ns."""
    return f"q{round(q * 1e15)}_{round(lead * 1e9)}ns"


def measure_azpre(data, vdd, t_c1, t_cyc, t_azr, t_ramp, t_cal, q_cal_e, hits, limit_e=40.0, az_tol=3e-9):
    """Figures of the `azpre` bench (third review, G2): cycles as in azhit_cases, each hit cycle with one hit
    (hits = [(time, charge C)], one for each of cycles 2 on, in order) shortly before AZ rises. Every cycle's
    AZ must rise within az_tol of t_c1 + (k - 1) t_cyc + t_azr, so that each hit's lead is close to the
    deck's, which names the case; lead_CASE_ns is the lead measured to AZ's rise at half the supply. A case
    is good when its threshold lies within limit_e of the clean one."""
    if not hits:
        raise MeasureError("settings list no hit")
    gain, cycles = _case_cycles(data, vdd, t_c1, t_cyc, t_ramp, t_cal, q_cal_e, len(hits) + 1)
    names, leads = [], {}
    for k, c in cycles.items():
        t_az = c["t0"] + t_azr
        if c["az_rise"] is None or abs(c["az_rise"] - t_az) > az_tol:
            raise MeasureError(f"cycle {k}: AZ did not rise within {az_tol * 1e9:g} ns of "
                               f"{t_az * 1e6:.4f} us")
        if k == 1:
            continue
        t_hit, q = hits[k - 2]
        if not c["t0"] < t_hit < t_az:
            raise MeasureError(f"cycle {k}: the hit at {t_hit * 1e6:.4f} us is not before AZ rises")
        name = pre_case(q, t_az - t_hit)
        if name in names:
            raise MeasureError(f"two hits named {name}")
        names.append(name)
        leads[name] = (c["az_rise"] - t_hit) * 1e9
    fig = _judge_cases(gain, cycles, names, limit_e)
    fig.update({f"lead_{n}_ns": v for n, v in leads.items()})
    return fig


def spectrum_moments(f, s, f_max=None):
    """Of a noise spectrum s (V/sqrt(Hz)) on frequencies f, up to f_max: the rms (V) and the zero-crossing
    rate of Rice's formula, sqrt(int f^2 s^2 df / int s^2 df) (Hz), both by trapezoids on the points."""
    if len(f) != len(s):
        raise MeasureError("a noise spectrum needs as many values as frequencies")
    if f_max is not None:
        f, s = zip(*[(a, b) for a, b in zip(f, s) if a <= f_max]) if f and f[0] <= f_max else ((), ())
    if len(f) < 3:
        raise MeasureError("a noise spectrum needs three or more points")
    if any(b <= a for a, b in zip(f, f[1:])):
        raise MeasureError("the noise spectrum's frequencies are not increasing")
    p0 = sum((f1 - f0) * (a * a + b * b) / 2 for f0, f1, a, b in zip(f, f[1:], s, s[1:]))
    p2 = sum((f1 - f0) * ((f0 * a) ** 2 + (f1 * b) ** 2) / 2 for f0, f1, a, b in zip(f, f[1:], s, s[1:]))
    if p0 <= 0:
        raise MeasureError("the noise spectrum carries no power")
    return math.sqrt(p0), math.sqrt(p2 / p0)


def rice_level(sigma, rate, window, trips):
    """Level that Gaussian noise of rms sigma and zero-crossing rate `rate` passes upwards `trips` times on
    average in `window` seconds: sigma sqrt(2 ln(rate window / 2 trips)) (upcrossings are half the
    zero crossings); zero where even the mean level is crossed less often."""
    if sigma <= 0 or rate <= 0 or window <= 0 or trips <= 0:
        raise MeasureError("the noise level needs a positive rms, rate, window and count")
    x = rate * window / (2.0 * trips)
    return sigma * math.sqrt(2.0 * math.log(x)) if x > 1 else 0.0


def late_case(q, before):
    """Name of a hit of q coulombs `before` seconds ahead of AZ's fall: 200ac_300ns."""
    return f"{round(q * 1e18)}ac_{round(before * 1e9)}ns"


def measure_azlate(data, noise, vdd, t_az1, t_cyc, ncyc, t_azw, t_ramp, t_cal, q_cal_e, hits,
                   limit_e=40.0, false_trips=1e-4, band=100e6, ramp_span=1.3e-6):
    """Figures of the `azlate` bench. Cycle k's AZ rises at t_az1 + k t_cyc and its VBL ramp starts t_ramp
    later. For every cycle: HIT set while AZ is high, DCHK at 60 ns before CHK falls (the sequencer's
    synchronised sample), the peak of NR1 - NR3 (lift) in AZ and the threshold (csa_out's rise above its
    level before the ramp at DOUT's first rise). Cycle 0 carries the q_cal_e pulse at t_cal (gain); the first
    clean cycle after it gives the clean threshold. A hit is caught when HIT was set or the check failed.
    From the .noise spectrum of the lift in the AZ state (noise: frequency, spectrum) up to `band` (the
    watch takes tens of ns to trip) come its rms, its Rice rate and the level that it passes false_trips
    times a correction (t_azw); quiet_mv adds the largest clean lift (settle_mv). must_lift_mv is the
    smallest lift among the hits that the check passes and that move the threshold by more than limit_e: the
    watch must trip below it."""
    t = column(data, "time")
    csa, dout = column(data, "csa_out"), column(data, "dout")
    az, chk, dchk = column(data, "az"), column(data, "chk"), column(data, "dchk")
    ready = column(data, "ready")
    column(data, "hit"), column(data, "lift")  # both read per cycle below; missing ones fail here
    n = int(round(ncyc))
    if n < 3:
        raise MeasureError(f"{n} cycles: the bench needs a calibration, a clean and a hit cycle")
    cycles = []
    for k in range(n):
        a = t_az1 + k * t_cyc
        end = a + t_ramp + ramp_span
        if end > t[-1]:
            raise MeasureError(f"cycle {k}: the record ends before its ramp")
        falls = [w for w, d in crossings(t, az, vdd / 2, 0.05 * vdd, a, end) if d < 0]
        chk_falls = [w for w, d in crossings(t, chk, vdd / 2, 0.05 * vdd, a, end) if d < 0]
        t_ready = first_crossing(t, ready, vdd / 2, +1, a, end)
        if not falls or not chk_falls or t_ready is None or not falls[0] < chk_falls[0] < t_ready:
            raise MeasureError(f"cycle {k}: no AZ fall, CHK fall and READY rise in that order")
        t_azf = falls[0]
        in_cycle = [(w, q) for w, q in hits if a <= w < a + t_cyc]
        if len(in_cycle) > 1:
            raise MeasureError(f"cycle {k}: {len(in_cycle)} hits")
        if in_cycle and in_cycle[0][0] >= a + t_azw:
            raise MeasureError(f"cycle {k}: the hit comes after AZ")
        az_part = window(data, a, t_azf)
        ps = pulses(t, dout, vdd, t_ready, end)
        early = [p for p in ps if p[0] < a + t_ramp]
        trips = [p for p in ps if p[0] >= a + t_ramp]
        if early:
            raise MeasureError(f"cycle {k}: DOUT rose at {1e6 * early[0][0]:.3f} us, before the ramp")
        if not trips:
            raise MeasureError(f"cycle {k}: DOUT did not rise during the ramp")
        cycles.append({
            "hit": in_cycle[0] if in_cycle else None,
            "before": a + t_azw - in_cycle[0][0] if in_cycle else None,
            "watch": max(column(az_part, "hit")) > vdd / 2,
            "check": interp_at(t, dchk, chk_falls[0] - 60e-9) > vdd / 2,
            "lift": max(column(az_part, "lift")),
            "thr": interp_at(t, csa, trips[0][0]) - interp_at(t, csa, a + t_ramp - 1e-9),
        })
    if sum(1 for c in cycles if c["hit"]) != len(hits):
        raise MeasureError("a hit falls in no cycle")
    if cycles[0]["hit"] is not None:
        raise MeasureError("cycle 0 carries a hit")
    gain = _cal_gain(t, csa, t_cal, q_cal_e)
    clean = [k for k in range(1, n) if cycles[k]["hit"] is None]
    if not clean:
        raise MeasureError("no clean cycle after cycle 0")
    if not any(c["hit"] for c in cycles):
        raise MeasureError("no cycle carries a hit")
    thr0 = cycles[clean[0]]["thr"]
    fig = {"thr_clean_e": thr0 / gain, "gain_uv_per_e": gain * 1e6}
    if len(clean) > 1:
        fig["drift_e"] = (cycles[clean[-1]]["thr"] - thr0) / gain
    quiet = [0] + clean
    if any(cycles[k]["watch"] or not cycles[k]["check"] for k in quiet):
        raise MeasureError("a cycle without a hit repeated its correction")
    settle = max(cycles[k]["lift"] for k in quiet)
    fig["settle_mv"] = settle * 1e3
    f, s = column(noise, "frequency"), column(noise, "onoise_spectrum")
    sigma, rate = spectrum_moments(f, s, band)
    level = rice_level(sigma, rate, t_azw, false_trips)
    fig["lift_noise_uv"] = sigma * 1e6
    fig["lift_noise_mhz"] = rate * 1e-6
    fig["quiet_mv"] = (settle + level) * 1e3
    must, worst, missed = None, 0.0, 0
    for c in cycles:
        if c["hit"] is None:
            continue
        name = late_case(c["hit"][1], c["before"])
        if f"shift_{name}_e" in fig:
            raise MeasureError(f"two hits named {name}")
        shift = (c["thr"] - thr0) / gain
        caught = c["watch"] or not c["check"]
        fig[f"shift_{name}_e"] = shift
        fig[f"lift_{name}_mv"] = c["lift"] * 1e3
        fig[f"caught_{name}"] = int(caught)
        if abs(shift) > limit_e:
            if c["check"] and (must is None or c["lift"] < must):
                must = c["lift"]
            if not caught:
                missed += 1
        if not caught:
            worst = max(worst, abs(shift))
    if must is not None:
        fig["must_lift_mv"] = must * 1e3
    fig["missed"] = missed
    fig["worst_missed_e"] = worst
    return fig


def _ramp_threshold(t, csa, ps, t_ramp, t_cal, q_cal_e, what, span=2.4e-6):
    """Threshold in e from the first DOUT rise within span of the start of a ramp at t_ramp, through the peak
    gain of the q_cal_e pulse at t_cal; no DOUT rise between t_cal and the ramp."""
    if [p for p in ps if t_cal <= p[0] < t_ramp]:
        raise MeasureError(f"{what}: DOUT rose before the ramp")
    trips = [p for p in ps if t_ramp <= p[0] <= t_ramp + span]
    if not trips:
        raise MeasureError(f"{what}: DOUT did not rise during the ramp")
    gain = _cal_gain(t, csa, t_cal, q_cal_e, f"{what}: ")
    return (interp_at(t, csa, trips[0][0]) - interp_at(t, csa, t_ramp - 1e-9)) / gain


def measure_holdend(data, vdd, q_cal_e, first, last):
    """Figures of the `holdend` bench: the threshold right after READY and near the end of the hold, each
    from (t_cal, t_ramp, t_top), and their difference."""
    t = column(data, "time")
    t_ready = _ready_rise(data, vdd)
    if not t_ready < first[0] < first[1] < first[2] < last[0] < last[1] < last[2]:
        raise MeasureError("the two calibration pulses and ramps are not in order after READY")
    csa = column(data, "csa_out")
    ps = pulses(t, column(data, "dout"), vdd, t_ready, None)
    start = _ramp_threshold(t, csa, ps, first[1], first[0], q_cal_e, "first ramp", first[2] - first[1])
    end = _ramp_threshold(t, csa, ps, last[1], last[0], q_cal_e, "last ramp", last[2] - last[1])
    return {"thr_start_e": start, "thr_end_e": end, "hold_shift_e": end - start,
            "hold_us": (last[1] - t_ready) * 1e6}


# ---------------------------------------------------------------- gate nets of a netlist

MOS_DEVICES = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
MACRO_CELLS = ("gempix_csa", "gempix_disc_core", "gempix_disc_ctl", "gempix_bias")


def read_spice(paths):
    """The subcircuits ({name: (ports, lines)}) and top-level lines of SPICE files, lower case, continuation
    lines joined, comments and .control blocks left out. A relative .include is followed, from its file's
    folder or else from the working folder (the project's root); an absolute one (the kit's models) is not."""
    subckts, top = {}, []
    todo = list(paths)
    while todo:
        path = todo.pop(0)
        try:
            with open(path) as f:
                raw = f.read().splitlines()
        except OSError as err:
            raise MeasureError(f"cannot read {path}: {err}")
        lines = []
        for ln in raw:
            ln = ln.split(" $ ")[0].rstrip()
            if not ln.strip() or ln.lstrip().startswith("*"):
                continue
            if ln.startswith("+") and lines:
                lines[-1] += " " + ln[1:]
            else:
                lines.append(ln)
        current, skip = None, False
        for ln in lines:
            words = ln.lower().split()
            key = words[0]
            if key == ".control":
                skip = True
            elif key == ".endc":
                skip = False
            elif skip:
                continue
            elif key == ".include" and len(words) == 2:
                name = ln.split()[1].strip("'\"")
                if not os.path.isabs(name):
                    beside = os.path.join(os.path.dirname(path), name)
                    todo.append(beside if os.path.exists(beside) else name)
            elif key == ".subckt":
                current = words[1]
                subckts[current] = ([w for w in words[2:] if "=" not in w], [])
            elif key == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(words)
            else:
                top.append(words)
    return subckts, top


def _instance(words):
    """Nodes and subcircuit of an X line (parameters dropped)."""
    names = [w for w in words[1:] if "=" not in w and w != "params:"]
    if len(names) < 2:
        raise MeasureError(f"instance {words[0]} names no subcircuit")
    return names[:-1], names[-1]


def gate_nets(paths, cells=MACRO_CELLS):
    """Every MOS gate net, by its flat ngspice name (xpix.xdisc.xcore.a), of the devices inside an instance of
    one of `cells`, in the circuit of the SPICE files `paths` (expanded from their top-level X lines). Kit MOS
    devices (X lines naming sky130_fd_pr__nfet_* or pfet_*) are the leaves; a device whose drain, gate and
    source are one net (a drawn dummy) is left out."""
    subckts, top = read_spice(paths)
    found = set()

    def expand(lines, prefix, nets, inside, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest deeper than 20 levels")

        def net(n):
            return nets.get(n, n if n == "0" else prefix + n)
        for words in lines:
            if not words[0].startswith("x"):
                continue
            nodes, sub = _instance(words)
            if sub.startswith(MOS_DEVICES):
                if len(nodes) != 4:
                    raise MeasureError(f"MOS {prefix}{words[0]} has {len(nodes)} nodes")
                # a layout dummy with drain, gate and source on one net controls nothing
                if inside and not nodes[0] == nodes[1] == nodes[2]:
                    found.add(net(nodes[1]))
            elif sub in subckts:
                ports, body = subckts[sub]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{prefix}{words[0]}: {len(nodes)} nodes for "
                                       f"{sub}'s {len(ports)} ports")
                inner = {p: net(n) for p, n in zip(ports, nodes)}
                expand(body, f"{prefix}{words[0]}.", inner, inside or sub in cells, depth + 1)

    expand(top, "", {}, False, 0)
    if not found:
        raise MeasureError(f"no MOS gate inside {', '.join(cells)}")
    return sorted(found)


def measure_pdown_gates(values, nets, vdd, t_enfall, t_check, external=(), supplies=("0",), tol=0.010):
    """Gate nets off the rails in OFF (third review, G4): values = {net: volts at t_check}, nets = the gate
    nets of the netlist. Every net must have a value; supply nets and inputs driven from outside the macro
    (external) are not judged. A net is off the rails when it lies more than tol from both VSSA and vdd.
    Returns the figures and the judged nets with their values, off-rail ones first."""
    if abs(t_check - t_enfall - 5e-6) > 1e-9:
        raise MeasureError(f"the gates are read {1e6 * (t_check - t_enfall):.3f} us after EN falls, not 5 us")
    missing = [n for n in nets if n not in values and n not in supplies]
    if missing:
        raise MeasureError(f"{len(missing)} gate nets have no value: {' '.join(missing)}")
    judged = [n for n in nets if n not in supplies and n not in external]
    off = [n for n in judged if min(abs(values[n]), abs(values[n] - vdd)) > tol]
    fig = {"gates_checked": len(judged), "gates_off_rail": len(off)}
    listing = [(n, values[n], True) for n in off] + [(n, values[n], False) for n in judged if n not in off]
    return fig, listing


def read_values(path):
    """`net value` lines (a header line `gates` first); a net whose value is missing or garbled fails."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f.read().splitlines() if ln.strip()]
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}")
    if not lines or lines[0] != ["gates"]:
        raise MeasureError(f"{path}: no header line 'gates'")
    values = {}
    for n, parts in enumerate(lines[1:], start=2):
        if len(parts) != 2:
            raise MeasureError(f"{path}:{n}: no value for {parts[0]}")
        try:
            values[parts[0].lower()] = float(parts[1])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number: {parts[1]!r}")
    return values


def measure_refresh(data, vdd, t_hit_thr, t_hit_end, t_cal1, t_ramp1, t_cal2, t_ramp2, q_cal_e):
    """Figures of the `refresh` bench (F8): DOUT pulses from a hit whose DCHK pulse spans READY's rise (none
    expected), the pulse of a hit that spans READY's fall at the end of the hold (one, ending with DCHK:
    cut_ns is DCHK's fall minus DOUT's), the time from that DCHK fall to the refresh's AZ rise, and the
    threshold before and after the refresh."""
    t = column(data, "time")
    dout, dchk, csa = column(data, "dout"), column(data, "dchk"), column(data, "csa_out")
    ready = column(data, "ready")
    ready_edges = crossings(t, ready, vdd / 2, 0.05 * vdd)
    rises = [w for w, d in ready_edges if d > 0]
    falls = [w for w, d in ready_edges if d < 0]
    if len(rises) < 2 or not falls:
        raise MeasureError("READY did not rise, fall and rise again")
    t_ready1, t_fall, t_ready2 = rises[0], falls[0], rises[1]
    if not t_hit_thr < t_ready1 < t_cal1 < t_hit_end < t_fall < t_ready2 < t_cal2:
        raise MeasureError("the hits and READY's edges are not in the bench's order")
    ps = pulses(t, dout, vdd)
    fig = {"pulses_at_ready": len([p for p in ps if p[0] < t_cal1])}
    across = [p for p in ps if t_hit_end <= p[0] < t_ready2]
    fig["pulses_across"] = len(across)
    dchk_falls = [w for w, d in crossings(t, dchk, vdd / 2, 0.05 * vdd, t_hit_end, t_ready2) if d < 0]
    if not dchk_falls:
        raise MeasureError("DCHK did not fall after the hit across READY's fall")
    if len(across) == 1 and across[0][1] is not None:
        fig["cut_ns"] = (dchk_falls[0] - across[0][1]) * 1e9
    az_rises = _edges(t, column(data, "az"), vdd, +1, t_ready2)
    az_rises = [w for w in az_rises if w > t_fall]
    if not az_rises:
        raise MeasureError("AZ did not rise between the hold's end and READY")
    fig["az_after_ns"] = (az_rises[0] - dchk_falls[0]) * 1e9
    ps_after1 = [p for p in ps if p[0] >= t_cal1]
    fig["thr_before_e"] = _ramp_threshold(t, csa, ps_after1, t_ramp1, t_cal1, q_cal_e, "before the refresh")
    ps_after2 = [p for p in ps if p[0] >= t_cal2]
    fig["thr_after_e"] = _ramp_threshold(t, csa, ps_after2, t_ramp2, t_cal2, q_cal_e, "after the refresh")
    fig["thr_shift_e"] = fig["thr_after_e"] - fig["thr_before_e"]
    return fig


def measure_tot(data, vdd, hits, cf):
    """Figures of the `tot` bench: hits = [(time, charge fC)], ToT from DOUT, compression from csa_out and
    the feedback current column i(fb) (current returned into IN by the feedback, A), and csa_out below its
    baseline after the largest hit's pulse."""
    t = column(data, "time")
    t_ready = _ready_rise(data, vdd)
    dout = column(data, "dout")
    csa = column(data, "csa_out")
    ifb = column(data, "i_fb")
    ps = pulses(t, dout, vdd, t_ready, None)
    fig = {}
    charges, tots, pk, ret, after = [], [], {}, {}, {}
    for n, (th, q) in enumerate(hits):
        t_next = hits[n + 1][0] if n + 1 < len(hits) else t[-1]
        mine = [p for p in ps if th <= p[0] < t_next]
        if len(mine) != 1 or mine[0][1] is None:
            raise MeasureError(f"the {q:g} fC hit gave {len(mine)} complete DOUT pulses, not one")
        tot = mine[0][1] - mine[0][0]
        fig[f"tot{q:g}_ns"] = tot * 1e9
        charges.append(q)
        tots.append(tot)
        base = interp_at(t, csa, th - 1e-9)
        after[q] = (base, mine[0][1], t_next)
        t_pk, v_pk = peak(t, csa, th, th + 60e-9)
        ibase = interp_at(t, ifb, th - 1e-9)
        pk[q] = v_pk - base
        ret[q] = integral(t, [i - ibase for i in ifb], th, t_pk) / cf
    fig["inl_pct"] = inl_pct(charges, tots)
    # baseline after the largest hit (second review, F2): 200 ns after DOUT falls, and its deepest point
    base, t_fall, t_next = after[max(charges)]
    at, deepest = undershoot(t, csa, base, t_fall, t_next)
    fig["undershoot_mv"] = at * 1e3
    fig["undershoot_peak_mv"] = deepest * 1e3
    if 1 in pk and 8 in pk:
        fig["compression_pct"] = compression_pct(pk[1], ret[1], pk[8], ret[8])
        fig["raw_peak_ratio"] = pk[8] / (8.0 * pk[1])
    return fig


# ---------------------------------------------------------------- frozen noise over samples

def chi2_quantile(p, dof):
    """Quantile of the chi-square distribution (Wilson-Hilferty; within 1% for dof >= 10)."""
    # normal quantile by bisection on the error function
    lo, hi = -10.0, 10.0
    for _ in range(100):
        mid = (lo + hi) / 2
        if 0.5 * (1 + math.erf(mid / math.sqrt(2))) < p:
            lo = mid
        else:
            hi = mid
    z = (lo + hi) / 2
    a = 2.0 / (9.0 * dof)
    return dof * (1 - a + z * math.sqrt(a)) ** 3


def frozen_spread(values, refs, least=20):
    """Spread of frozen_e over the samples (rms about the mean, n - 1), its 90% interval, and the mean of the
    .noise estimate of the same term (REF's noise over the peak gain, refs in e)."""
    if len(values) < least:
        raise MeasureError(f"{len(values)} samples with frozen_e, not {least} or more")
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return {"samples": n, "frozen_sigma_e": sigma, "frozen_mean_e": mean,
            "frozen_sigma_lo_e": sigma * math.sqrt((n - 1) / chi2_quantile(0.95, n - 1)),
            "frozen_sigma_hi_e": sigma * math.sqrt((n - 1) / chi2_quantile(0.05, n - 1)),
            "ref_noise_e": sum(refs) / len(refs)}


def read_figures(path):
    """`name = value` lines of a run's log (later lines win)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}")
    fig = {}
    for ln in text.splitlines():
        parts = ln.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            try:
                fig[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return fig


def frozen_folder(folder, least=20):
    """frozen_spread over the runs of `signoff sim ... frozen --samples N` in folder (its --out)."""
    runs = os.path.join(folder, "spec", "frozen")
    try:
        names = sorted(n for n in os.listdir(runs) if "_sample_" in n)
    except OSError as err:
        raise MeasureError(f"cannot list {runs}: {err}")
    values, refs = [], []
    for name in names:
        post = read_figures(os.path.join(runs, name, "post.log"))
        run = read_figures(os.path.join(runs, name, "run.log"))
        if "frozen_e" not in post or "vn_ref_uv" not in run or post.get("gain_uv_per_e", 0) <= 0:
            raise MeasureError(f"{name}: no frozen_e, vn_ref_uv or gain")
        values.append(post["frozen_e"])
        refs.append(run["vn_ref_uv"] / post["gain_uv_per_e"])
    return frozen_spread(values, refs, least)


def line_kick(t, y, t_edge, fit=20e-9, gap=2e-9, after=30e-9):
    """Largest distance of y from the straight line fitted (least squares) over [t_edge - fit, t_edge - gap],
    within [t_edge, t_edge + after]: a step that an edge adds to a smooth signal."""
    pts = [(a, b) for a, b in zip(t, y) if t_edge - fit <= a <= t_edge - gap]
    if len(pts) < 2:
        raise MeasureError(f"fewer than two samples before the edge at {t_edge:g}")
    n = len(pts)
    mt = sum(a for a, _ in pts) / n
    my = sum(b for _, b in pts) / n
    stt = sum((a - mt) ** 2 for a, _ in pts)
    slope = sum((a - mt) * (b - my) for a, b in pts) / stt if stt > 0 else 0.0
    worst = 0.0
    for a, b in zip(t, y):
        if t_edge <= a <= t_edge + after:
            worst = max(worst, abs(b - (my + slope * (a - mt))))
    return worst


def logic_pulses(t, y, vdd, t_from=None, t_to=None):
    """Excursions of a logic signal above 10% of vdd. One that reaches 90% is a pulse, (rise, fall) where it
    passes vdd/2 on its way up and last on its way down (fall None if the record ends first); one that does
    not is a runt, (time it first passed 10% of vdd, its peak). Returns (pulses, runts)."""
    lo, mid, hi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    full, runts = [], []
    start = None
    prev = None
    for i in range(len(t)):
        if (t_from is not None and t[i] < t_from) or (t_to is not None and t[i] > t_to):
            continue
        v = y[i]
        if start is None:
            if v > lo:
                start, top, up, down = (t[i] if prev is None else _cross_time(t, y, i, lo)), v, None, None
                if prev is not None and y[prev] <= mid < v:
                    up = _cross_time(t, y, i, mid)
                elif prev is None and v > mid:
                    up = t[i]
        else:
            top = max(top, v)
            if y[prev] <= mid < v and up is None:
                up = _cross_time(t, y, i, mid)
            if y[prev] >= mid > v:
                down = _cross_time(t, y, i, mid)
            if v <= lo:
                if top >= hi:
                    full.append((up, down))
                else:
                    runts.append((start, top))
                start = None
        prev = i
    if start is not None:
        if top >= hi:
            full.append((up, None))
        else:
            runts.append((start, top))
    return full, runts


PROBE_COUNTED = ("near", "thr13", "thr2")


def measure_nearthr(data, vdd, hits, probes, t_win, q_lo0, q_hi0, q_lo, q_hi):
    """Figures of the `nearthr` bench (F1, G11). hits = [(time, charge e)] are the bisection's, replayed as in
    thresh; probes = [(tag, time, charge e)] follow it. A DOUT pulse must reach 90% of vdd (anything less
    is a runt, counted apart); each hit owns the pulses that rise before the next hit, and one with two
    counts as a retrigger. The probes near, thr13 and thr2 must give one pulse each. ToA is the time from a
    probe's start to its first pulse's rise through vdd/2. The kicks are the largest that a DOUT edge gives
    csa_out and VBN, on hits up to twice the firing bound (a larger hit moves both by itself). csa_out's is
    its distance from the line through the 20 ns before the edge: at every falling edge (a straight tail),
    and at the rising edges of hits within 1.1 times the firing bound, where DOUT rises near the peak (an
    upper bound: the peak's curvature counts too). VBN's is against its level just before the hit.
    Returns (figures, [(charge e, ToA ns)] sorted by charge)."""
    t = column(data, "time")
    dout = column(data, "dout")
    csa = column(data, "csa_out")
    vbn = column(data, "vbn")
    t_ready = _ready_rise(data, vdd)
    tags = [p[0] for p in probes]
    missing = [tag for tag in PROBE_COUNTED if tag not in tags]
    if missing or len(set(tags)) != len(tags):
        raise MeasureError(f"probes {' '.join(tags)}: {' '.join(missing) or 'a tag repeats'}")
    if not hits:
        raise MeasureError("settings list no hit of the bisection")
    every = [(th, q) for th, q in hits] + [(th, q) for _, th, q in probes]
    times = [th for th, _ in every]
    if any(b - a < t_win for a, b in zip(times, times[1:])):
        raise MeasureError("the hits are not in order, t_win apart")
    if times[0] <= t_ready:
        raise MeasureError("the first hit comes before READY")
    if t[-1] < times[-1] + 0.5e-6:
        raise MeasureError("the record ends less than 0.5 us after the last hit")
    lo, hi, _ = replay_bisection(t, dout, vdd, hits, t_win, q_lo0, q_hi0)
    if abs(lo - q_lo) > 0.05 or abs(hi - q_hi) > 0.05:
        raise MeasureError(f"the waveform's bisection ends at {lo:g}..{hi:g} e, the deck's at {q_lo:g}..{q_hi:g}")
    ps, runts = logic_pulses(t, dout, vdd, t_ready, None)
    early = [p for p in ps if p[0] < times[0]] + [r for r in runts if r[0] < times[0]]
    if early:
        raise MeasureError(f"DOUT rose at {early[0][0] * 1e6:.3f} us, before the first hit")
    counts, first_rise, kick_fall, kick_rise, kick_vbn = [], [], 0.0, 0.0, 0.0
    for n, (th, q) in enumerate(every):
        t_next = times[n + 1] if n + 1 < len(times) else t[-1]
        mine = [p for p in ps if th <= p[0] < t_next]
        counts.append(len(mine))
        first_rise.append(mine[0][0] if mine else None)
        if q > 2.0 * q_hi + 0.05:
            continue
        v0 = interp_at(t, vbn, th - 1e-9)
        for rise, fall in mine:
            if q <= 1.1 * q_hi + 0.05:
                kick_rise = max(kick_rise, line_kick(t, csa, rise))
            if fall is not None and fall + 30e-9 <= t[-1]:
                kick_fall = max(kick_fall, line_kick(t, csa, fall))
            for edge in (rise, fall):
                if edge is not None and edge + 100e-9 <= t[-1]:
                    kick_vbn = max(kick_vbn, max(abs(b - v0) for a, b in zip(t, vbn)
                                                 if edge <= a <= edge + 100e-9))
    n_bisect = len(hits)
    probe_count = {tag: counts[n_bisect + k] for k, tag in enumerate(tags)}
    fig = {
        "thr_bisect_e": 0.5 * (lo + hi),
        "pulses_near": probe_count["near"],
        "pulses_x13": probe_count["thr13"],
        "pulses_x2": probe_count["thr2"],
        "hits_one_pulse": sum(1 for tag in PROBE_COUNTED if probe_count[tag] == 1),
        "retriggers": sum(1 for c in counts if c > 1),
        "runts": len(runts),
        "kick_csa_fall_mv": kick_fall * 1e3,
        "kick_csa_rise_mv": kick_rise * 1e3,
        "kick_vbn_mv": kick_vbn * 1e3,
    }
    curve = []
    for k, (tag, th, q) in enumerate(probes):
        rise = first_rise[n_bisect + k]
        if rise is None:
            print(f"note: probe {tag} ({q:.0f} e) gave no DOUT pulse: no ToA", file=sys.stderr)
            continue
        fig[f"toa_{tag}_ns"] = (rise - th) * 1e9
        curve.append((q, (rise - th) * 1e9))
    return fig, sorted(curve)


def write_curve(path, rows, names):
    """A small CSV: a header of names, then one row of numbers per entry."""
    try:
        with open(path, "w") as f:
            f.write(",".join(names) + "\n")
            for row in rows:
                f.write(",".join(_fmt(v) for v in row) + "\n")
    except OSError as err:
        raise MeasureError(f"cannot write {path}: {err}")


# ---------------------------------------------------------------- command line

def read_args(path):
    """The bench's own settings, written by its deck: one `key value` line each; `hit TIME CHARGE` and
    `probe TAG TIME CHARGE` repeat."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f.read().splitlines() if ln.strip()]
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}")
    args, hits, probes = {}, [], []
    for n, parts in enumerate(lines, start=1):
        try:
            if parts[0] == "hit" and len(parts) == 3:
                hits.append((float(parts[1]), float(parts[2])))
            elif parts[0] == "probe" and len(parts) == 4 and parts[1].isalnum():
                probes.append((parts[1].lower(), float(parts[2]), float(parts[3])))
            elif len(parts) == 2:
                args[parts[0].lower()] = float(parts[1])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{n}: not 'key number': {' '.join(parts)!r}")
    args["hits"] = hits
    args["probes"] = probes
    return args


def _need(args, *keys):
    missing = [k for k in keys if k not in args]
    if missing:
        raise MeasureError(f"settings missing: {' '.join(missing)}")
    return [args[k] for k in keys]


# The pdown circuit's supply nets (the blocks' own behind their 1 mOhm monitors), and VBL, which the column DAC
# holds in OFF as in READY (the macro does not drive it)
PDOWN_SUPPLIES = ("0", "vdda", "vddd", "vdddm", "xpix.vdda_bias", "xpix.vdda_csa", "xpix.xdisc.vdda_core",
                  "xpix.xdisc.vdda_ctl")
PDOWN_EXTERNAL = ("vbl",)


def pdown_folder(folder):
    """Gate figures of a `pdown` run: the gate nets of the run's own netlist (run.sp and what it includes)
    against pdown_gates.txt, at the time and supply of pdown.args. Returns the figures and the log lines."""
    args = read_args(os.path.join(folder, "pdown.args"))
    vdd, t_enfall, t_check = _need(args, "vdd", "t_enfall", "t_check")
    nets = gate_nets([os.path.join(folder, "run.sp")])
    values = read_values(os.path.join(folder, "pdown_gates.txt"))
    fig, listing = measure_pdown_gates(values, nets, vdd, t_enfall, t_check, PDOWN_EXTERNAL, PDOWN_SUPPLIES)
    lines = [f"gate {n} {v:.6f} V{'  OFF THE RAILS' if off else ''}" for n, v, off in listing]
    lines += [f"gate {n} {values[n]:.6f} V  driven from outside the macro, not judged"
              for n in PDOWN_EXTERNAL if n in values]
    return fig, lines


def gate_list(paths):
    """The control line that pdown includes: every gate net of the circuit of `paths` but its supplies."""
    nets = [n for n in gate_nets(paths) if n not in PDOWN_SUPPLIES]
    return "set gates = ( " + " ".join(nets) + " )"


CORE_NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "blocks", "gempix_disc_core.spice")


def check_loads(args, path=CORE_NETLIST):
    """The bench's copies of the preamplifier's loads must be the core's own."""
    bench, core = tuple(_need(args, "rload_w", "rload_l")), load_geometry(path)
    if bench != core:
        raise MeasureError(f"the bench's load copies (w, l) = {bench} are not the core's {core}")


def measure(bench, folder):
    data = read_wrdata(os.path.join(folder, f"{bench}.dat"))
    args = read_args(os.path.join(folder, f"{bench}.args"))
    if bench == "pixel":
        vdd, vddd, t_en, t_hit = _need(args, "vdd", "vddd", "t_en", "t_hit")
        check_loads(args)
        return measure_pixel(data, vdd, t_en, t_hit, vddd, split=True)
    if bench == "pixel_rtl":
        check_loads(args)
        return measure_pixel(data, *_need(args, "vdd", "t_en", "t_hit"), split=True)
    if bench == "azhit":
        vdd, t_en, t_hit, t_c1 = _need(args, "vdd", "t_en", "t_hit", "t_c1")
        fig = measure_azhit(window(data, 0.0, t_c1 - 1.05e-6), vdd, t_en, t_hit)
        fig.update(measure_azhit_cases(data, vdd, t_c1,
                                       *_need(args, "t_cyc", "t_ramp", "t_cal", "q_cal_e")))
        return fig
    if bench == "azpre":
        return measure_azpre(data, *_need(args, "vdd", "t_c1", "t_cyc", "t_azr", "t_ramp", "t_cal", "q_cal_e"),
                             args["hits"])
    if bench == "azlate":
        noise = read_wrdata(os.path.join(folder, "azlate_noise.dat"), "frequency")
        return measure_azlate(data, noise, *_need(args, "vdd", "t_az1", "t_cyc", "ncyc", "t_azw", "t_ramp",
                                                  "t_cal", "q_cal_e"), args["hits"])
    if bench == "thresh":
        return measure_thresh(data, *_need(args, "vdd"), args["hits"],
                              *_need(args, "t_win", "q_lo0", "q_hi0", "q_lo", "q_hi", "t_cal", "q_cal_e",
                                     "t_ramp", "t_ramp_end"))
    if bench == "frozen":
        clean = read_wrdata(os.path.join(folder, "frozen0.dat"))
        return measure_frozen(data, clean, *_need(args, "vdd", "t_ramp", "t_ramp_end", "t_cal", "q_cal_e"))


    if bench == "nearthr":
        fig, curve = measure_nearthr(data, *_need(args, "vdd"), args["hits"], args["probes"],
                                     *_need(args, "t_win", "q_lo0", "q_hi0", "q_lo", "q_hi"))
        write_curve(os.path.join(folder, "nearthr_toa.csv"), curve, ["charge_e", "toa_ns"])
        return fig
    if bench == "jitter":
        return measure_jitter(data, *_need(args, "vdd", "t_chr", "t_chf", "t_thr", "t_cal", "t_ramp",
                                           "t_ramp_end", "vn_csa_az_uv"))
    if bench == "refresh":
        return measure_refresh(data, *_need(args, "vdd", "t_hit_thr", "t_hit_end", "t_cal1", "t_ramp1",
                                            "t_cal2", "t_ramp2", "q_cal_e"))
    if bench == "tot":
        vdd, cf = _need(args, "vdd", "cf")
        if not args["hits"]:
            raise MeasureError("settings list no hit")
        return measure_tot(data, vdd, args["hits"], cf)
    if bench == "holdend":
        vdd, q = _need(args, "vdd", "q_cal_e")
        first = _need(args, "t_cal1", "t_ramp1", "t_top1")
        last = _need(args, "t_cal2", "t_ramp2", "t_top2")
        return measure_holdend(data, vdd, q, first, last)
    raise MeasureError(f"unknown bench {bench!r}")


def _fmt(v):
    return f"{v:.6g}"


def main(argv):
    """gempix_meas.py BENCH [FOLDER]: reads FOLDER/BENCH.dat and FOLDER/BENCH.args (FOLDER: $SIGNOFF_DIR).
    gempix_meas.py frozen_spread FOLDER: the spread of frozen_e over the samples of a frozen run.
    gempix_meas.py gate_list FILE...: the gate nets that pdown saves (benches/pdown_gates.spice)."""
    if len(argv) < 1 or (len(argv) > 2 and argv[0] != "gate_list"):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    lines = []
    try:
        if bench == "gate_list":
            line = gate_list(argv[1:])
            print("* every MOS gate net of the four cells, written by")
            print("* python3 scripts/gempix_meas.py gate_list " + " ".join(argv[1:]))
            print(line)
            return 0
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        if bench == "frozen_spread":
            fig = frozen_folder(folder)
        elif bench == "pdown":
            fig, lines = pdown_folder(folder)
        else:
            fig = measure(bench, folder)
        for k, v in fig.items():
            if isinstance(v, float) and not math.isfinite(v):
                raise MeasureError(f"{k} is not finite")
    except MeasureError as err:
        print(f"gempix_meas {bench}: {err}", file=sys.stderr)
        return 1
    for ln in lines:
        print(ln)
    for k, v in fig.items():
        print(f"{k} = {_fmt(v)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
