#!/usr/bin/env python3
"""gempix bench `model`: the real-number model's parameters from block simulations, its ToT curve, and its
ToT at 4 fC against the transistors, at one corner.

signoff runs it once a corner from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER and SIGNOFF_VDD set. The decks it writes include the header and the netlist that signoff made
for the corner (the drawn core extracted), and run in SIGNOFF_DIR:

    csa.sp    gempix_csa and gempix_bias, bias on from the start: hits of 0.25, 1, 4 and 8 fC
    noise.sp  the same, .noise at OUT
    disc.sp   gempix_disc and gempix_bias with the sequencer's phases from sources and csa_out from a source
    tot4.sp   the whole macro (sequencer in d_cosim) woken from OFF, one 4 fC hit after READY (room for
              one repeated correction), then a bisection on 1 ns hits for its threshold

The model (model/gempix_fe.sv) then runs in Icarus with those parameters over 15 charges from 1 to 8 fC,
noise and offset spread off, since the transistors' transient is silent too.

    python3 scripts/model_bench.py                                the bench
    python3 scripts/model_bench.py curve OUT [--params FILE]     outside CI: the model's ToT curve and
        threshold scans into OUT_tot.csv and OUT_scan.csv, with the parameters of a run (its
        model_params.txt) or else the model's own defaults

Every failure (a simulation error, a missing waveform, an unmeasurable figure) ends the run with a non-zero
exit and prints no figure for it.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gempix_meas as gm  # noqa: E402

E_CHARGE = 1.602176634e-19
I_LEAK = 5e-9
C_LOAD = 25e-15         # F, the discriminator's input and csa_out's wire, on the CSA alone
T_MIRROR = 13e-9        # s, the leakage mirror's first estimate: ~6.5 fF on KM at ~17 nA
FIT_ROUNDS = 12
FIT_TOLERANCE = 1.0     # %, every fitted figure
SIGMA_OFFSET = 0.25e-3  # V rms, the drawn core's spread at tt (core_thr_disp), not extracted here
SIGMA_FROZEN = 0.45e-3  # V rms, ~45 e of frozen noise at tt (jitter.thr_noise_e), not extracted here
SCAN_SEEDS = (1, 2, 3)
RUN_AND_WRITE = """.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12"""   # the start of each transient deck's control block

# CSA deck: hit charges (C) and times (s)
CSA_HITS = [(0.3e-6, 0.25e-15), (1.3e-6, 1e-15), (2.3e-6, 4e-15), (3.3e-6, 8e-15)]
CSA_STOP = 4.3e-6

# disc deck: phase edges (s), as the sequencer spaces them, and the stand-in for csa_out
DISC = {
    "t_az": 0.9e-6, "t_azf": 1.7e-6, "t_aif": 1.7125e-6, "t_chr": 1.725e-6, "t_chf": 2.225e-6,
    "t_thr": 2.2375e-6, "t_rdy": 2.4375e-6,
    # CHK: a slow fall from -2 to -20 mV over 420 ns finds the check's trip
    "t_c0": 1.76e-6, "t_c1": 2.18e-6, "v_c0": -2e-3, "v_c1": -20e-3, "t_cback": 2.2e-6,
    # after READY: +6 mV, then 20 mV/us up to +26 mV and back down to -4 mV
    "t_s0": 2.6e-6, "t_s1": 2.8e-6, "v_s1": 6e-3, "t_s2": 3.8e-6, "v_s2": 26e-3, "t_s3": 5.3e-6, "v_s3": -4e-3,
    # the CSA's own 4 fC pulse, 400 ns of it
    "t_f0": 5.5e-6,
    # then the CSA's near-threshold pulse, scaled by a bisection on its peak (V) every 0.5 us
    "t_l0": 6.0e-6, "t_lstep": 0.5e-6, "n_ladder": 10, "a_lo": 2e-3, "a_hi": 60e-3,
    "t_stop": 11.0e-6,
}
SLOW = 20e3             # V/s, the slow ramps

# the model's own threshold for 1 ns hits: a silent sweep of 10 e steps
HIT_FIRST, HIT_LAST, HIT_STEPS = 0.1e-15, 0.42e-15, 201

TOT4_HIT = 6.1e-6       # s, the 4 fC hit in tot4.sp: READY rises at 4.19 us, or 5.91 us after one repeat
TOT4_STOP = 6.7e-6
# then a bisection on 1 ns hits (charges in e) for the transistors' threshold
BISECT = {"t_first": 7.0e-6, "t_step": 0.5e-6, "steps": 9, "q_lo": 300, "q_hi": 3700}

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]

NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|Unable to open input file|^Undefined parameter", re.M)


class BenchError(Exception):
    """A simulation or a measurement of the bench failed."""


# ---------------------------------------------------------------- measurements

def baseline(t, y, t_hit, span=50e-9):
    return gm.average(t, y, t_hit - span, t_hit - 1e-9)


def csa_pulse(t, out, i_fb, t_hit, t_next):
    """Peak above the baseline, its time after the hit, and the charge the feedback returned up to it."""
    base = baseline(t, out, t_hit)
    t_pk, v_pk = gm.peak(t, out, t_hit, t_next - 10e-9)
    amp = v_pk - base
    if amp <= 0:
        raise gm.MeasureError(f"no pulse after the hit at {t_hit:g} s")
    i_base = baseline(t, i_fb, t_hit)
    returned = gm.integral(t, [i - i_base for i in i_fb], t_hit, t_pk)
    return base, amp, t_pk - t_hit, returned


def level_time(t, y, level, direction, t_from, t_to):
    when = gm.first_crossing(t, y, level, direction, t_from, t_to)
    if when is None:
        word = "rise through" if direction > 0 else "fall through"
        raise gm.MeasureError(f"no {word} {level:.6g} between {t_from:g} and {t_to:g} s")
    return when


def csa_shape(t, out, hits):
    """What the CSA's model is fitted to, from csa_out alone (hits = [(time, charge)] of 0.25, 1, 4, 8 fC):
    the 4 fC peak, the 1 fC pulse's fall from 80% to 20% of its height, the 8 fC pulse's slope from 80% to
    50% (where the pair is fully switched) and the 4 fC pulse's undershoot below its baseline."""
    if [q for _, q in hits] != [0.25e-15, 1e-15, 4e-15, 8e-15]:
        raise gm.MeasureError("the CSA runs need hits of 0.25, 1, 4 and 8 fC, in that order")
    ends = [h[0] for h in hits[1:]] + [t[-1]]
    shape = {}
    for (t_hit, q), t_end in zip(hits, ends):
        base = baseline(t, out, t_hit)
        t_pk, v_pk = gm.peak(t, out, t_hit, t_end - 10e-9)
        amp = v_pk - base
        if amp <= 0:
            raise gm.MeasureError(f"no pulse after the hit at {t_hit:g} s")
        shape[q] = (base, amp, t_pk)
    heights = [shape[q][1] for _, q in hits]
    if not all(5.0 * a > b > 1.5 * a for a, b in zip(heights, heights[1:])):
        raise gm.MeasureError("the CSA's pulse heights do not follow the charges: "
                              + ", ".join(f"{a * 1e3:.3g} mV" for a in heights))
    base, amp, t_pk = shape[1e-15]
    fall = [level_time(t, out, base + k * amp, -1, t_pk, ends[1]) for k in (0.8, 0.2)]
    base8, amp8, t_pk8 = shape[8e-15]
    slope = [level_time(t, out, base8 + k * amp8, -1, t_pk8, ends[3]) for k in (0.8, 0.5)]
    base4, amp4, t_pk4 = shape[4e-15]
    _, low = min(((a, b) for a, b in zip(t, out) if t_pk4 <= a <= ends[2]), key=lambda ab: ab[1])
    return {
        "peak4": amp4, "fall1": fall[1] - fall[0], "slope8": 0.3 * amp8 / (slope[1] - slope[0]),
        "under4": base4 - low, "peak1": shape[1e-15][1], "t_peak1": shape[1e-15][2] - hits[1][0],
        "base": shape[1e-15][0],
    }


def csa_params(t, out, i_fb, hits):
    """First estimates of the CSA's parameters from the CSA deck, before the fit: gain from the 1 fC hit
    (its peak over the charge the feedback has not returned by then), both lags from the 4 fC rise, the
    discharge current from the 8 fC slope, the pair from the small hit's return."""
    if len(hits) != 4:
        raise gm.MeasureError("the CSA deck needs four hits: small, 1 fC, 4 fC, 8 fC")
    ends = [h[0] for h in hits[1:]] + [t[-1]]
    (t0, q0), (t1, q1), (t4, q4), (t8, q8) = hits
    b0, a0, tp0, _ = csa_pulse(t, out, i_fb, t0, ends[0])
    b1, a1, tp1, r1 = csa_pulse(t, out, i_fb, t1, ends[1])
    b4, a4, _, _ = csa_pulse(t, out, i_fb, t4, ends[2])
    gain = a1 / (q1 - r1)

    # two equal lags: 10 to 90% in 3.36 of them
    t10 = level_time(t, out, b4 + 0.1 * a4, +1, t4, ends[2])
    t90 = level_time(t, out, b4 + 0.9 * a4, +1, t4, ends[2])
    t_rise = (t90 - t10) / 3.357

    shape = csa_shape(t, out, hits)
    i_dis = shape["slope8"] / gain
    i_tail = i_dis + I_LEAK

    # small-signal return, the mirror taken as instant
    s60 = level_time(t, out, b0 + 0.6 * a0, -1, t0 + tp0, ends[0])
    s20 = level_time(t, out, b0 + 0.2 * a0, -1, t0 + tp0, ends[0])
    t_return = (s20 - s60) / math.log(3.0)
    v_pair = i_tail * (1.0 - (I_LEAK / i_tail) ** 2) / 2.0 * gain * t_return

    return {
        "v_base": b1, "gain": gain, "t_peak": tp1, "t_rise": t_rise, "i_dis": i_dis, "i_tail": i_tail,
        "t_return": t_return, "v_pair": v_pair, "t_mirror": T_MIRROR,
    }


def fit_step(p, target, got):
    """One step of the CSA's fit: each parameter scaled by the ratio of the figure it sets most (the
    mirror's by its square root, since the undershoot also follows the pair)."""
    q = dict(p)
    q["gain"] = p["gain"] * target["peak4"] / got["peak4"]
    q["i_tail"] = I_LEAK + (p["i_tail"] - I_LEAK) * target["slope8"] / got["slope8"]
    q["v_pair"] = p["v_pair"] * target["fall1"] / got["fall1"]
    if got["under4"] > 0 and target["under4"] > 0:
        q["t_mirror"] = p["t_mirror"] * math.sqrt(target["under4"] / got["under4"])
    q["i_dis"] = q["i_tail"] - I_LEAK
    return q


def fit_error(target, got):
    """Largest relative miss of the fitted figures, in %."""
    return max(abs(got[k] / target[k] - 1.0) * 100.0 for k in ("peak4", "slope8", "fall1", "under4"))


def value_at_edge(t, y, logic, vdd, direction, t_from, t_to):
    """y where the logic signal passes vdd/2 in the given direction, and that time."""
    when = level_time(t, logic, vdd / 2, direction, t_from, t_to)
    return gm.interp_at(t, y, when), when


def lowpass(t, v, tau):
    """v through a first-order pole of time constant tau, starting from v's first value."""
    out = [v[0]]
    for k in range(1, len(t)):
        out.append(out[-1] + (v[k] - out[-1]) * (1.0 - math.exp(-(t[k] - t[k - 1]) / tau)))
    return out


def pole_cross(t, v, level, tau):
    """When v - level through the pole first turns positive (None if never)."""
    for a, b in zip(t, lowpass(t, [x - level for x in v], tau)):
        if b > 0:
            return a
    return None


def pole_fall(t, v, level_up, level_down, t_switch, tau):
    """When v less its trip, through the pole, first falls to zero after t_switch, where the trip drops
    from level_up to level_down (the hysteresis arms with DCHK); None if never."""
    over = lowpass(t, [x - (level_up if a < t_switch else level_down) for a, x in zip(t, v)], tau)
    for a, b in zip(t, over):
        if a > t_switch and b <= 0:
            return a
    return None


def fit_pole(t, shape, amp, level, rounds=40):
    """The pole that brings amp * shape just to level at its peak, by bisection on a log scale between
    0.1 ns and 1 us; the peak falls as the pole slows."""
    if max(amp * v for v in shape) <= level:
        raise gm.MeasureError(f"a {amp * 1e3:.3g} mV pulse fired without reaching the trip {level * 1e3:.3g} mV")
    lo, hi = math.log(0.1e-9), math.log(1e-6)
    if max(lowpass(t, [amp * v - level for v in shape], math.exp(hi))) > 0:
        return math.exp(hi)
    for _ in range(rounds):
        mid = 0.5 * (lo + hi)
        if max(lowpass(t, [amp * v - level for v in shape], math.exp(mid))) > 0:
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi))


def disc_params(t, inp, dchk, dout, ref, vdd, times, slow, near, a_lo, a_hi, near_fit=None):
    """Discriminator parameters of the model from the disc deck (times as DISC): REF's threshold step, the
    threshold, check trip and hysteresis from the slow ramps, the delays from the CSA's own 4 fC pulse, and
    the pole that the decision sees from the ladder's near-threshold pulses (near: their shape, a_lo
    and a_hi the largest peak that did not fire and the smallest that did). The pole is fitted on near_fit,
    the model CSA's own pulse of that charge, so that the model fires at the peak where the transistors
    did; its CSA's small pulses are narrower than the block's, which the pole then absorbs. The slow
    ramps' trips lag by the pole plus the delay times their slope, which is taken out."""
    if not 0 < a_lo < a_hi:
        raise gm.MeasureError(f"the ladder's bounds {a_lo:g} and {a_hi:g} V do not bracket a firing peak")
    v_b = gm.interp_at(t, inp, times["t_azf"])
    chk_level, _ = value_at_edge(t, inp, dchk, vdd, -1, times["t_c0"], times["t_chf"])
    up_level, _ = value_at_edge(t, inp, dout, vdd, +1, times["t_s0"], times["t_s2"] + 0.1e-6)
    down_level, _ = value_at_edge(t, inp, dout, vdd, -1, times["t_s2"], times["t_s3"] + 0.1e-6)
    t_end = times["t_l0"]
    rise = level_time(t, dout, vdd / 2, +1, times["t_f0"], t_end)
    fall = level_time(t, dout, vdd / 2, -1, rise, t_end)
    v_step = gm.interp_at(t, ref, times["t_rdy"] + 0.1e-6) - gm.interp_at(t, ref, times["t_chr"] - 5e-9)
    if v_step <= 0:
        raise gm.MeasureError(f"REF rose by {v_step * 1e3:.3g} mV in THR, not a positive step")
    near_fit = near if near_fit is None else near_fit
    top = max(v for _, v in near_fit)
    nt = [a for a, _ in near_fit]
    shape = [v / top for _, v in near_fit]
    t4 = [a for a in t if times["t_f0"] - 20e-9 <= a <= fall]
    v4 = [gm.interp_at(t, inp, a) - v_b for a in t4]

    # iterate: the slow trips hold the pole and the delays times the ramp's slope
    t_df, tau, t0 = 0.0, 0.0, 0.0
    for _ in range(4):
        v_up = up_level - v_b - slow * (t0 + tau)
        v_down = down_level - v_b + slow * (t_df + tau)
        tau = math.sqrt(fit_pole(nt, shape, a_lo, v_up) * fit_pole(nt, shape, a_hi, v_up))
        seen = pole_cross(t4, v4, v_up, tau)
        if seen is None:
            raise gm.MeasureError("the 4 fC pulse never passes the trip through the pole")
        t0 = rise - seen
        unseen = pole_fall(t4, v4, v_up, v_down, rise, tau)
        if unseen is None:
            raise gm.MeasureError("the 4 fC pulse never falls back under the trip through the pole")
        t_df = fall - unseen
    if t0 < 0 or t_df < 0:
        raise gm.MeasureError(f"negative delay (rise {t0:g} s, fall {t_df:g} s)")
    v_chk = chk_level - v_b + slow_chk(times) * (t_df + tau)
    v_offset = v_up - v_step
    cross4 = level_time(t, inp, v_b + v_up, +1, times["t_f0"], rise + 1e-12)
    return {
        "v_thr": v_up, "v_chk": v_chk, "v_step": v_step, "v_check": v_offset - v_chk, "v_offset": v_offset,
        "v_hyst": v_up - v_down, "t_delay_rise": t0, "t_delay_fall": t_df, "t_pole": tau,
        "t_pole4": seen - cross4, "a_lo": a_lo, "a_hi": a_hi,
    }


def slow_chk(times):
    return (times["v_c0"] - times["v_c1"]) / (times["t_c1"] - times["t_c0"])


def csa_pulse_shape(t, out, t_hit, span=400e-9, step=1e-9):
    """csa_out above its baseline from the hit on, one point a step."""
    base = baseline(t, out, t_hit)
    n = int(round(span / step))
    return [(k * step, gm.interp_at(t, out, t_hit + k * step) - base) for k in range(n + 1)]


def tot_of_pixel(t, dout, ready, vdd, t_hit, t_stop):
    """ToT of the macro after the hit, which must come after READY's rise: from DOUT's first rise to its last
    fall, so a pulse broken in two reads as its whole span. Returns (ToT, number of pulses)."""
    t_ready = gm.first_crossing(t, ready, vdd / 2, +1, None, t_hit)
    if t_ready is None:
        raise gm.MeasureError(f"READY had not risen by the 4 fC hit at {t_hit:g} s")
    found = gm.pulses(t, dout, vdd, t_hit, t_stop)
    if not found:
        raise gm.MeasureError("no DOUT pulse after the 4 fC hit")
    if found[-1][1] is None:
        raise gm.MeasureError("DOUT still high at the end of the record")
    return found[-1][1] - found[0][0], len(found)


HIT_LINE = re.compile(r"^hit q_c=(\S+) pulses=(\d+)(?: toa_s=(\S+) tot_s=(\S+))? peak_v=(\S+) t_peak_s=(\S+)$")


def parse_hits(text):
    """The model testbench's hit lines: [(charge C, pulses, ToA s or None, ToT s or None, peak V, t_peak s)].
    The run must have ended with its own 'done' line."""
    hits = []
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("hit "):
            m = HIT_LINE.match(line)
            if not m:
                raise gm.MeasureError(f"unparsed model line: {line!r}")
            q, n, toa, tot, pk, tpk = m.groups()
            try:
                hits.append((float(q), int(n), None if toa is None else float(toa),
                             None if tot is None else float(tot), float(pk), float(tpk)))
            except ValueError:
                raise gm.MeasureError(f"not a number in the model line: {line!r}")
        elif line == "done":
            done = True
    if not done:
        raise gm.MeasureError("the model run did not finish its sweep")
    if not hits:
        raise gm.MeasureError("the model run printed no hit")
    return hits


def tot_curve(hits):
    """(charges, ToTs) of a sweep; every hit must give exactly one pulse."""
    bad = [h[0] for h in hits if h[1] != 1]
    if bad:
        raise gm.MeasureError("hits without exactly one pulse at " + ", ".join(f"{q * 1e15:g} fC" for q in bad))
    return [h[0] for h in hits], [h[3] for h in hits]


def tot_at(charges, tots, q):
    for qq, tt in zip(charges, tots):
        if abs(qq - q) < 1e-3 * q:
            return tt
    raise gm.MeasureError(f"no model hit at {q * 1e15:g} fC")


def read_ladder(path):
    """The disc deck's bisection bounds: 'a_lo V' and 'a_hi V'."""
    return read_bounds(path, ("a_lo", "a_hi"))


def unmoved(bounds, lo, hi, what):
    """A bisection (bounds: its final lower and upper bound, in that order) whose upper bound never moved
    never fired, and one whose lower bound never moved always did: either way it found nothing."""
    low, high = bounds.values()
    if high >= hi:
        raise gm.MeasureError(f"{what}: no hit fired up to its upper bound {hi:g}")
    if low <= lo:
        raise gm.MeasureError(f"{what}: every hit fired down to its lower bound {lo:g}")


def read_bounds(path, keys):
    """A bisection's two bounds, one 'key number' line each."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f.read().splitlines() if ln.strip()]
    except OSError as err:
        raise gm.MeasureError(f"cannot read {path}: {err}")
    out = {}
    for parts in lines:
        if len(parts) != 2 or parts[0] not in keys:
            raise gm.MeasureError(f"{path}: unexpected line {' '.join(parts)!r}")
        try:
            out[parts[0]] = float(parts[1])
        except ValueError:
            raise gm.MeasureError(f"{path}: not a number: {parts[1]!r}")
    if set(out) != set(keys) or not out[keys[0]] < out[keys[1]]:
        raise gm.MeasureError(f"{path}: {keys[0]} below {keys[1]} expected")
    return out


def hit_threshold(hits):
    """Threshold of a silent sweep of rising charges: the midpoint between the last hit that did not fire
    and the first of the run of firing hits that ends the sweep; and how many hits below it fired (a
    comparator that fires out of order shows there)."""
    charges = [h[0] for h in hits]
    if charges != sorted(charges) or len(charges) < 2:
        raise gm.MeasureError("the sweep's charges do not rise")
    if hits[-1][1] == 0:
        raise gm.MeasureError("the sweep's largest hit did not fire")
    if hits[0][1] > 0:
        raise gm.MeasureError("the sweep's smallest hit fired")
    k = len(hits) - 1
    while hits[k - 1][1] > 0:
        k -= 1
    disorder = sum(1 for h in hits[:k] if h[1] > 0)
    return 0.5 * (charges[k - 1] + charges[k]), disorder


def tot4_error_pct(model, transistor):
    if transistor <= 0:
        raise gm.MeasureError("transistor ToT is not positive")
    return abs(100.0 * (model - transistor) / transistor)


# ---------------------------------------------------------------- decks

def inline(path, root, seen=None):
    """A project file with its own .include lines of project files replaced by their text."""
    seen = set() if seen is None else seen
    out = []
    with open(os.path.join(root, path)) as f:
        for line in f:
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m and not os.path.isabs(m.group(1)) and os.path.exists(os.path.join(root, m.group(1))):
                if m.group(1) not in seen:
                    seen.add(m.group(1))
                    out.append(inline(m.group(1), root, seen))
                continue
            out.append(line.replace("$ROOT", root))
    return "".join(out)


def kit_cells(names):
    """The kit's standard cells by name, as the kit's SPICE gives them."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice",
                        "sky130_fd_sc_hd.spice")
    try:
        text = open(path).read()
    except OSError as err:
        raise BenchError(f"cannot read the kit's standard cells: {err}")
    out = []
    for name in names:
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not m:
            raise BenchError(f"{name} not in {path}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def head(title, env):
    return (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")


def csa_bias_env():
    return """
VDDA vdda 0 {vdd}
Vben ben 0 {vdd}
Vrst rst 0 0
* VBL and IREF from the column as in the macro's benches
Vbl  vbl_dac 0 0.45
Rbl  vbl_dac vbl 10k
Cbl  vbl 0 1p
Iref_b gref 0 1u
XPR  gref gref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS  col  gref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rcol col iref 10k
Ccol col 0 1p
XBIAS iref ben vbp vcp vbn vcn vbk vdda 0 gempix_bias
XCSA in inj out out vbl rst ben vbp vcp vbn vcn vbk vdda 0 gempix_csa
Cdet in 0 100f
Vinj inj 0 0
"""


def csa_deck(env):
    hits = "\n".join(f"Ihit{k} in 0 pwl(0 0 {th:.4g} 0 {th + 0.1e-9:.6g} {q / 1e-9:.6g} "
                     f"{th + 1.0e-9:.6g} {q / 1e-9:.6g} {th + 1.1e-9:.6g} 0)"
                     for k, (th, q) in enumerate(CSA_HITS))
    return head("gempix model: CSA pulses for gain, rise, discharge and return", env) + csa_bias_env() + f"""
Ileak in 0 {I_LEAK:g}
Cload out 0 {C_LOAD:g}
{hits}
.save v(out) @m.xcsa.xk2.msky130_fd_pr__pfet_01v8[id] @m.xcsa.xkm2.msky130_fd_pr__nfet_01v8[id]
.tran 0.1n {CSA_STOP:g}
{RUN_AND_WRITE}
let out = v(out)
let i_fb = @m.xcsa.xk2.msky130_fd_pr__pfet_01v8[id] - @m.xcsa.xkm2.msky130_fd_pr__nfet_01v8[id]
wrdata csa.dat out i_fb
.endc
.end
"""


def noise_deck(env):
    return head("gempix model: output noise of the CSA (.noise estimate)", env) + csa_bias_env() + f"""
Ileak in 0 {I_LEAK:g}
* the leakage's shot noise 2 q IL from a resistor of 2 kT / (q IL) held at 27 C, AC-coupled to IN
Rshot in nshot {{2*1.380649e-23*300.15/(1.602177e-19*{I_LEAK:g})}} temp=27
Cshot nshot 0 10n
Isig in 0 dc 0 ac 1
Cload out 0 {C_LOAD:g}
.control
set num_threads=1
noise v(out) isig dec 20 1k 10g 1
setplot noise2
echo "vnoise_v = $&onoise_total" > noise.txt
.endc
.end
"""


def disc_deck(env, pulse, near):
    """pulse: [(time from the hit, csa_out above its baseline)] of the CSA's 4 fC hit; near: the same of its
    near-threshold hit, whose copies the ladder scales to a peak of 1 V times v(kamp)."""
    d = DISC
    inp = [(0, 0), (d["t_c0"], 0), (d["t_c0"] + 1e-9, d["v_c0"]), (d["t_c1"], d["v_c1"]),
           (d["t_cback"], 0), (d["t_s0"], 0), (d["t_s1"], d["v_s1"]), (d["t_s2"], d["v_s2"]),
           (d["t_s3"], d["v_s3"]), (d["t_s3"] + 0.1e-6, 0)]
    inp += [(d["t_f0"] + dt, v) for dt, v in pulse]
    pwl = " ".join(f"{a:.8g} {{vb{b:+.6g}}}" for a, b in inp)
    top = max(v for _, v in near)
    if top <= 0:
        raise gm.MeasureError("the near-threshold pulse has no positive peak")
    shape = [(0.0, 0.0)]
    for k in range(d["n_ladder"]):
        t_k = d["t_l0"] + k * d["t_lstep"]
        shape += [(t_k + dt, v / top) for dt, v in near]
    shape_pwl = "\n+ ".join(" ".join(f"{a:.8g} {b:.6g}" for a, b in shape[i:i + 8])
                             for i in range(0, len(shape), 8))
    return head("gempix model: the discriminator's check trip, threshold, hysteresis and delays", env) + \
        kit_cells(KIT_CELLS) + inline("blocks/gempix_disc.spice", ROOT) + inline("benches/gempix_dacs.spice", ROOT) + f"""
.param vb={{vbase}} tr=0.2n
VVBL vbl_s 0 {{vbl}}

* ---- PHASES through kit buffers: OFF for 0.1 us (the control leaf's latches and timers start from it),
* then WAIT, AZ, release, CHK, THR, READY
VCAZ caz 0 pwl(0 0 {d['t_az']:g} 0 {{{d['t_az']:g}+tr}} {{vddd}} {d['t_azf']:g} {{vddd}} {{{d['t_azf']:g}+tr}} 0)
VCAI cai 0 pwl(0 0 {d['t_az']:g} 0 {{{d['t_az']:g}+tr}} {{vddd}} {d['t_aif']:g} {{vddd}} {{{d['t_aif']:g}+tr}} 0)
VCCK cck 0 pwl(0 0 {d['t_chr']:g} 0 {{{d['t_chr']:g}+tr}} {{vddd}} {d['t_chf']:g} {{vddd}} {{{d['t_chf']:g}+tr}} 0)
VCTH cth 0 pwl(0 0 {d['t_thr']:g} 0 {{{d['t_thr']:g}+tr}} {{vddd}})
VCRD crd 0 pwl(0 0 {d['t_rdy']:g} 0 {{{d['t_rdy']:g}+tr}} {{vddd}})
XBAZ caz 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
XBAI cai 0 0 vddd vddd azi sky130_fd_sc_hd__buf_2
XBCK cck 0 0 vddd vddd chk sky130_fd_sc_hd__buf_2
XBTH cth 0 0 vddd vddd thr sky130_fd_sc_hd__buf_2
XBRD crd 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2
VCBE cbe 0 pwl(0 0 0.1u 0 {{0.1u+tr}} {{vddd}})
XBBE cbe 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2

* ---- INP: csa_out's stand-in, and the ladder's scaled near-threshold pulses on top
VIN inp_m 0 pwl({pwl})
VSHP shp 0 pwl({shape_pwl})
VKAMP kamp 0 dc 0
BIN inp_s 0 v = v(inp_m) + v(kamp) * v(shp)
RIN inp_s inp 10k
CIN inp 0 20f

xbias iref bias_en vbp vcp vbn vcn vbk vdda 0 gempix_bias
xdisc inp dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda 0 gempix_disc
xffdout dout 0 0 0 vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
Cw_dout dout 0 20f
xbufdchk dchk 0 0 vddd vddd dchkq sky130_fd_sc_hd__buf_1

.csparam vdddc={{vddd}}
.save v(inp) v(dchk) v(dout) v(xdisc.ref)
.tran 1n {d['t_stop']:g}
.control
set num_threads=1
* ladder: bisection on the near-threshold pulse's peak, one pulse every {d['t_lstep']:g} s
let a_lo = {d['a_lo']:g}
let a_hi = {d['a_hi']:g}
let k = 0
while k lt {d['n_ladder']}
  let amp = (a_lo + a_hi) / 2
  let t_k = {d['t_l0']:g} + k * {d['t_lstep']:g}
  let t_end = t_k + {d['t_lstep']:g} - 20n
  alter vkamp dc = $&amp
  delete all
  stop when time gt $&t_end
  if k eq 0
    run
  else
    resume
  end
  let fired = vecmax((time gt t_k) * v(dout)) gt $&vdddc / 2
  if fired
    let a_hi = amp
  else
    let a_lo = amp
  end
  let k = k + 1
end
delete all
resume
set wr_singlescale
set wr_vecnames
option numdgt=12
let inp = v(inp)
let dchk = v(dchk)
let dout = v(dout)
let ref = v(xdisc.ref)
wrdata disc.dat inp dchk dout ref
echo "a_lo $&a_lo" > ladder.txt
echo "a_hi $&a_hi" >> ladder.txt
.endc
.end
"""


def tot4_deck(env):
    b = BISECT
    return head("gempix model: ToT of the whole macro at 4 fC, then its threshold for 1 ns hits", env) + \
        kit_cells(KIT_CELLS) + inline("blocks/gempix_disc.spice", ROOT) + inline("blocks/gempix_pixel.spice", ROOT) + \
        inline("blocks/gempix_seq_cosim.spice", ROOT).replace(
            os.path.join(ROOT, "build/rtl/gempix_seq.vvp"), "./gempix_seq.vvp") + f"""
.param t_en=1u t_enfall=1 ileak={I_LEAK:g} t4={TOT4_HIT:g}
""" + inline("benches/gempix_env.spice", ROOT) + f"""
VVBL vbl_s 0 {{vbl}}
Ihit4 in 0 pwl(0 0 {{t4}} 0 {{t4+0.1n}} 4u {{t4+1.0n}} 4u {{t4+1.1n}} 0)
* bisection hits: 1 ns, 100 ps edges, one every {b['t_step']:g} s; the control section sets each charge
Ibis in 0 pulse(0 0 {b['t_first']:g} 0.1n 0.1n 0.9n {b['t_step']:g})
.csparam vddc={{vdd}}
.save v(dout) v(ready) v(xpix.csa_out)
.tran 1n {b['t_first'] + b['steps'] * b['t_step']:g}
.control
set num_threads=1
let q_lo = {b['q_lo']:g}
let q_hi = {b['q_hi']:g}
let k = 0
while k lt {b['steps']}
  let q = (q_lo + q_hi) / 2
  let amp = q * {E_CHARGE:.10g} / 1n
  let t_k = {b['t_first']:g} + k * {b['t_step']:g}
  let t_stop = t_k + {b['t_step']:g} - 30n
  alter @ibis[pulse] = [ 0 $&amp {b['t_first']:g} 0.1n 0.1n 0.9n {b['t_step']:g} ]
  delete all
  stop when time gt $&t_stop
  if k eq 0
    run
  else
    resume
  end
  let fired = vecmax((time gt t_k) * v(dout)) gt $&vddc / 2
  if fired
    let q_hi = q
  else
    let q_lo = q
  end
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let csa_out = v(xpix.csa_out)
wrdata tot4.dat ready dout csa_out
echo "q_lo $&q_lo" > hits.txt
echo "q_hi $&q_hi" >> hits.txt
.endc
.end
"""


# ---------------------------------------------------------------- running

def start_ngspice(folder, deck_name, text):
    with open(os.path.join(folder, deck_name), "w") as f:
        f.write(text)
    log = open(os.path.join(folder, deck_name.replace(".sp", ".log")), "w")
    return subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_ngspice(folder, deck_name, proc, outputs):
    rc = proc.wait()
    log_path = os.path.join(folder, deck_name.replace(".sp", ".log"))
    text = open(log_path).read()
    bad = NGSPICE_ERROR.search(text)
    if rc != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {rc}"
        raise BenchError(f"{deck_name} failed ({why}); see {log_path}")
    for name in outputs:
        if not os.path.exists(os.path.join(folder, name)):
            raise BenchError(f"{deck_name} wrote no {name}; see {log_path}")


def run_decks(folder, decks):
    """Run (deck name, text, outputs) two at a time."""
    queue = list(decks)
    while queue:
        batch, queue = queue[:2], queue[2:]
        procs = [(name, start_ngspice(folder, name, text), outs) for name, text, outs in batch]
        for name, proc, outs in procs:
            finish_ngspice(folder, name, proc, outs)


def read_noise(path):
    try:
        text = open(path).read()
    except OSError as err:
        raise gm.MeasureError(f"cannot read {path}: {err}")
    m = re.search(r"vnoise_v\s*=\s*(\S+)", text)
    if not m:
        raise gm.MeasureError(f"{path}: no vnoise_v")
    value = float(m.group(1))
    if not value > 0:
        raise gm.MeasureError(f"{path}: output noise {value:g} V is not positive")
    return value


CSA_FIELDS = [("GAIN", "gain"), ("T_RISE", "t_rise"), ("I_TAIL", "i_tail"), ("V_PAIR", "v_pair"),
              ("T_MIRROR", "t_mirror"), ("V_BASE", "v_base")]
DISC_FIELDS = [("V_NOISE", "v_noise"), ("T_NOISE", "t_peak"), ("V_STEP", "v_step"), ("V_CHECK", "v_check"),
               ("SIGMA_OFFSET", "sigma_offset"), ("SIGMA_FROZEN", "sigma_frozen"), ("V_HYST", "v_hyst"),
               ("T_POLE", "t_pole"), ("T_DELAY_RISE", "t_delay_rise"), ("T_DELAY_FALL", "t_delay_fall")]


def model_defparams(tb, p):
    """The model's parameters as defparams on the testbench's front end, in SI units. The hit sweep's front
    end sits in gempix_pixel, which passes V_OFFSET down; the CSA's testbench holds the front end alone."""
    if tb == "gempix_csa_tb":
        fe = f"{tb}.u_fe"
        rows = [(fe, name, p[key]) for name, key in CSA_FIELDS]
        rows += [(fe, "I_LEAK", I_LEAK), (fe, "V_NOISE", 0.0), (fe, "T_SETTLE", 1e-9)]
    else:
        fe = f"{tb}.dut.u_fe"
        rows = [(fe, name, p[key]) for name, key in CSA_FIELDS + DISC_FIELDS]
        rows += [(fe, "I_LEAK", I_LEAK), (f"{tb}.dut", "V_OFFSET", p["v_offset"])]
    lines = ["`timescale 1ns / 1ps", "", "// generated by scripts/model_bench.py", "module gempix_model_params;"]
    lines += [f"  defparam {path}.{name} = {value:.6e};" for path, name, value in rows]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def run_model(folder, tb, params, top_params=None):
    """Compile and run a model testbench (gempix_hits_tb or gempix_csa_tb) with the parameters, or with the
    model's own defaults if params is None; returns its printout."""
    files = [f"model/{tb}.sv", "model/gempix_fe.sv"]
    if tb == "gempix_hits_tb":
        files += ["model/gempix_pixel.sv", "rtl/gempix_seq.sv"]
    vvp = os.path.join(folder, f"{tb}.vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-o", vvp, "-s", tb]
    cmd += [f"-P{tb}.{k}={v}" for k, v in (top_params or {}).items()]
    cmd += [os.path.join(ROOT, f) for f in files]
    if params is not None:
        path = os.path.join(folder, f"{tb}_params.sv")
        with open(path, "w") as f:
            f.write(model_defparams(tb, params))
        cmd += ["-s", "gempix_model_params", path]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    if comp.returncode != 0 or comp.stderr.strip():
        raise BenchError(f"iverilog: {comp.stderr.strip() or comp.returncode}")
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{tb}.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exit {run.returncode}; see {folder}/{tb}.log")
    return run.stdout


def read_table(text):
    """A model testbench's printed waveform: a 'time NAME' header, rows, then 'done'."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip() and "$finish" not in ln]
    if not lines or lines[-1] != ["done"]:
        raise gm.MeasureError("the model's waveform did not end with its 'done' line")
    names = lines[0]
    cols = {name: [] for name in names}
    for row in lines[1:-1]:
        if len(row) != len(names):
            raise gm.MeasureError(f"model waveform row {' '.join(row)!r}: {len(row)} fields")
        for name, v in zip(names, row):
            try:
                cols[name].append(float(v))
            except ValueError:
                raise gm.MeasureError(f"model waveform: not a number: {v!r}")
    return cols


def fit_csa(folder, p, target):
    """The CSA's parameters fitted so that the model's CSA gives the block's figures (csa_shape). Returns the
    best round's parameters, its figures, its error in % and its waveform; the error is printed beside the
    figures, so a circuit that the model cannot follow shows there and in the ToT at 4 fC, not as a crash."""
    best = None
    for _ in range(FIT_ROUNDS):
        data = read_table(run_model(folder, "gempix_csa_tb", p))
        got = csa_shape(data["time"], data["csa_out"], CSA_HITS)
        err = fit_error(target, got)
        if best is None or err < best[2]:
            best = (p, got, err, data)
        if err <= FIT_TOLERANCE:
            break
        p = fit_step(p, target, got)
    return best


def fmt(v):
    return f"{v:.6g}"


def bench():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(key):
            raise BenchError(f"{key} is not set: signoff runs this bench")
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    vvp_src = os.path.join(ROOT, "build/rtl/gempix_seq.vvp")
    if not os.path.exists(vvp_src):
        raise BenchError("build/rtl/gempix_seq.vvp is missing: run make rtl")
    link = os.path.join(folder, "gempix_seq.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp_src, link)

    # ---- CSA, noise and the macro's 4 fC hit
    run_decks(folder, [("csa.sp", csa_deck(env), ["csa.dat"]), ("tot4.sp", tot4_deck(env), ["tot4.dat", "hits.txt"]),
                       ("noise.sp", noise_deck(env), ["noise.txt"])])
    data = gm.read_wrdata(os.path.join(folder, "csa.dat"))
    p = csa_params(data["time"], gm.column(data, "out"), gm.column(data, "i_fb"), CSA_HITS)
    target = csa_shape(data["time"], gm.column(data, "out"), CSA_HITS)
    first = dict(p)
    p, got, fit_err, model_csa = fit_csa(folder, p, target)
    p["v_noise"] = read_noise(os.path.join(folder, "noise.txt"))
    pixel = gm.read_wrdata(os.path.join(folder, "tot4.dat"))
    tot4_tr, tot4_pulses = tot_of_pixel(pixel["time"], gm.column(pixel, "dout"), gm.column(pixel, "ready"),
                                         vdd, TOT4_HIT, TOT4_STOP)

    # ---- discriminator, fed the CSA's own 4 fC pulse and its near-threshold one
    near = csa_pulse_shape(data["time"], gm.column(data, "out"), CSA_HITS[0][0])
    text = disc_deck(env, csa_pulse_shape(data["time"], gm.column(data, "out"), CSA_HITS[2][0]), near) \
        .replace("{vbase}", f"{p['v_base']:.6f}")
    run_decks(folder, [("disc.sp", text, ["disc.dat", "ladder.txt"])])
    data = gm.read_wrdata(os.path.join(folder, "disc.dat"))
    ladder = read_ladder(os.path.join(folder, "ladder.txt"))
    unmoved(ladder, DISC["a_lo"], DISC["a_hi"], "the discriminator's ladder")
    near_model = csa_pulse_shape(model_csa["time"], model_csa["csa_out"], CSA_HITS[0][0])
    p.update(disc_params(data["time"], gm.column(data, "inp"), gm.column(data, "dchk"),
                         gm.column(data, "dout"), gm.column(data, "ref"), vdd, DISC, SLOW, near,
                         ladder["a_lo"], ladder["a_hi"], near_model))

    # ---- the model's sweep, as silent as the transistors' transient
    p["sigma_offset"], p["sigma_frozen"] = SIGMA_OFFSET, SIGMA_FROZEN
    quiet = dict(p, v_noise=0.0, sigma_offset=0.0, sigma_frozen=0.0)
    out = run_model(folder, "gempix_hits_tb", quiet, {"N_CHARGES": 15, "Q_FIRST": 1e-15, "Q_LAST": 8e-15})
    charges, tots = tot_curve(parse_hits(out))
    inl = gm.inl_pct(charges, tots)
    tot4_model = tot_at(charges, tots, 4e-15)
    peaks = {round(h[0] * 1e15, 3): h for h in parse_hits(out)}
    fine = run_model(folder, "gempix_hits_tb", quiet, {"N_CHARGES": HIT_STEPS, "Q_FIRST": HIT_FIRST,
                                                      "Q_LAST": HIT_LAST, "T_SPACE": 0.5e-6})
    # the thresholds for hits: a miss leaves their figures out (row model_hit_thr then fails) and the
    # rest stands, so that the ToT rows are still judged
    hit_figures = {}
    try:
        q_thr, disorder = hit_threshold(parse_hits(fine))
        bounds = read_bounds(os.path.join(folder, "hits.txt"), ("q_lo", "q_hi"))
        unmoved(bounds, BISECT["q_lo"], BISECT["q_hi"], "the macro's bisection on 1 ns hits")
        q_thr_tr = 0.5 * (bounds["q_lo"] + bounds["q_hi"]) * E_CHARGE
        hit_figures = {"thr_hit_e": q_thr / E_CHARGE, "thr_hit_tr_e": q_thr_tr / E_CHARGE,
                       "thr_hit_err_pct": 100.0 * (q_thr - q_thr_tr) / q_thr_tr, "thr_hit_disorder": disorder}
    except gm.MeasureError as err:
        print(f"model: no threshold for hits: {err}", file=sys.stderr)

    figures = {
        "tot_inl_pct": inl,
        "tot4_err_pct": tot4_error_pct(tot4_model, tot4_tr),
        "tot4_model_ns": tot4_model * 1e9,
        "tot4_tr_ns": tot4_tr * 1e9,
        "tot4_tr_pulses": tot4_pulses,
        "tot1_model_ns": tots[0] * 1e9,
        "tot8_model_ns": tots[-1] * 1e9,
        "gain_v_per_c": p["gain"],
        "gain_first_v_per_c": first["gain"],
        "gain_uv_per_e": p["gain"] * E_CHARGE * 1e6,
        "t_peak_ns": p["t_peak"] * 1e9,
        "model_t_peak_ns": peaks[1.0][5] * 1e9,
        "t_rise_ns": p["t_rise"] * 1e9,
        "i_dis_na": p["i_dis"] * 1e9,
        "i_dis_first_na": first["i_dis"] * 1e9,
        "t_return_ns": p["t_return"] * 1e9,
        "v_pair_mv": p["v_pair"] * 1e3,
        "v_pair_first_mv": first["v_pair"] * 1e3,
        "t_mirror_ns": p["t_mirror"] * 1e9,
        "csa_fit_err_pct": fit_err,
        "undershoot4_mv": target["under4"] * 1e3,
        "v_base_v": p["v_base"],
        "v_noise_uv": p["v_noise"] * 1e6,
        "noise_e": p["v_noise"] / (p["gain"] * E_CHARGE),
        "v_step_mv": p["v_step"] * 1e3,
        "v_offset_mv": p["v_offset"] * 1e3,
        "v_hyst_mv": p["v_hyst"] * 1e3,
        "thr_e": p["v_thr"] / (p["gain"] * E_CHARGE),
        "v_check_mv": p["v_check"] * 1e3,
        "t_pole_ns": p["t_pole"] * 1e9,
        "t_pole4_ns": p["t_pole4"] * 1e9,
        "t_delay_rise_ns": p["t_delay_rise"] * 1e9,
        "t_delay_fall_ns": p["t_delay_fall"] * 1e9,
    }
    with open(os.path.join(folder, "model_params.txt"), "w") as f:
        f.write("".join(f"{k} {v:.9e}\n" for k, v in sorted(p.items())))
    figures.update(hit_figures)
    for name, value in figures.items():
        print(f"{name} = {fmt(value)}")


# ---------------------------------------------------------------- records outside CI

def read_params(path):
    p = {}
    for n, line in enumerate(open(path), 1):
        parts = line.split()
        if len(parts) != 2:
            raise gm.MeasureError(f"{path}:{n}: expected 'name value'")
        p[parts[0]] = float(parts[1])
    return p


def curve(out_prefix, params_path):
    """The model's ToT curve over 0.5 to 10 fC (noise off) and threshold scans (noise and offset spread on,
    three seeds), as two CSV files."""
    folder = os.path.dirname(os.path.abspath(out_prefix))
    os.makedirs(folder, exist_ok=True)
    p = None
    if params_path:
        p = read_params(params_path)
        quiet = dict(p, v_noise=0.0, sigma_offset=0.0, sigma_frozen=0.0)
        p.setdefault("sigma_offset", SIGMA_OFFSET)
        p.setdefault("sigma_frozen", SIGMA_FROZEN)
    text = run_model(folder, "gempix_hits_tb", quiet if p else None,
                     {"N_CHARGES": 39, "Q_FIRST": 0.5e-15, "Q_LAST": 10e-15})
    scans = [run_model(folder, "gempix_hits_tb", p, {"N_CHARGES": 21, "Q_FIRST": 0.1e-15, "Q_LAST": 0.4e-15,
                                                     "N_REPEAT": 50, "T_SPACE": 0.5e-6, "SEED": seed})
             for seed in SCAN_SEEDS]
    with open(out_prefix + "_tot.csv", "w") as f:
        f.write("charge_fc,pulses,toa_ns,tot_ns,peak_mv,t_peak_ns\n")
        for q, n, toa, tot, pk, tpk in parse_hits(text):
            f.write(f"{q * 1e15:.4f},{n},{'' if toa is None else f'{toa * 1e9:.3f}'},"
                    f"{'' if tot is None else f'{tot * 1e9:.3f}'},{pk * 1e3:.3f},{tpk * 1e9:.3f}\n")
    with open(out_prefix + "_scan.csv", "w") as f:
        f.write("seed,charge_fc,hits,fired\n")
        for seed, scan in zip(SCAN_SEEDS, scans):
            counts = {}
            for q, n, *_ in parse_hits(scan):
                hits, fired = counts.get(q, (0, 0))
                counts[q] = (hits + 1, fired + (n > 0))
            for q in sorted(counts):
                f.write(f"{seed},{q * 1e15:.4f},{counts[q][0]},{counts[q][1]}\n")
    print(f"wrote {out_prefix}_tot.csv and {out_prefix}_scan.csv")


ROOT = os.getcwd()


def main(argv):
    try:
        if len(argv) >= 2 and argv[1] == "curve":
            if len(argv) not in (3, 5) or (len(argv) == 5 and argv[3] != "--params"):
                raise BenchError("usage: model_bench.py curve OUT_PREFIX [--params FILE]")
            curve(argv[2], argv[4] if len(argv) == 5 else None)
        elif len(argv) == 1:
            bench()
        else:
            raise BenchError("usage: model_bench.py | model_bench.py curve OUT_PREFIX [--params FILE]")
    except (BenchError, gm.MeasureError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
