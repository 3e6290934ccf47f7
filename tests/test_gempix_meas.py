"""Tests of scripts/gempix_meas.py: signals with known answers, worst-picking in both orders, bad input."""
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gempix_meas as gm  # noqa: E402

VDD = 1.8


def ramp_edges(edges, t, width=100e-12):
    """Logic waveform from [(time, level)] steps, each a linear edge of the given width."""
    out = []
    for x in t:
        v = 0.0
        for te, lv in edges:
            if x >= te + width:
                v = lv
            elif x > te:
                v = v + (lv - v) * (x - te) / width
        out.append(v)
    return out


def grid(t0, t1, dt):
    n = int(round((t1 - t0) / dt))
    return [t0 + k * dt for k in range(n + 1)]


def write(cols):
    names = list(cols)
    fd, path = tempfile.mkstemp(suffix=".dat")
    with os.fdopen(fd, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return path


class Reading(unittest.TestCase):
    def test_reads_header_and_columns(self):
        p = write({"time": [0.0, 1e-9, 2e-9], "dout": [0.0, 0.9, 1.8]})
        d = gm.read_wrdata(p)
        self.assertEqual(d["dout"], [0.0, 0.9, 1.8])

    def test_missing_file_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.read_wrdata("/nonexistent/gempix.dat")

    def test_garbled_row_fails(self):
        fd, p = tempfile.mkstemp()
        with os.fdopen(fd, "w") as f:
            f.write("time a\n0 0\n1e-9 zz\n2e-9 1\n")
        with self.assertRaises(gm.MeasureError):
            gm.read_wrdata(p)

    def test_short_row_fails(self):
        fd, p = tempfile.mkstemp()
        with os.fdopen(fd, "w") as f:
            f.write("time a\n0 0\n1e-9\n2e-9 1\n")
        with self.assertRaises(gm.MeasureError):
            gm.read_wrdata(p)

    def test_no_time_column_fails(self):
        p = write({"a": [0.0, 1.0, 2.0], "b": [0.0, 1.0, 2.0]})
        with self.assertRaises(gm.MeasureError):
            gm.read_wrdata(p)

    def test_missing_vector_fails(self):
        d = {"time": [0, 1]}
        with self.assertRaises(gm.MeasureError):
            gm.column(d, "dout")


class Primitives(unittest.TestCase):
    def test_crossing_times_and_directions(self):
        t = grid(0, 10e-9, 10e-12)
        y = ramp_edges([(2e-9, VDD), (6e-9, 0.0)], t)
        c = gm.crossings(t, y, VDD / 2, 0.05 * VDD)
        self.assertEqual([d for _, d in c], [+1, -1])
        self.assertAlmostEqual(c[0][0], 2.05e-9, delta=2e-12)
        self.assertAlmostEqual(c[1][0], 6.05e-9, delta=2e-12)

    def test_hysteresis_ignores_chatter(self):
        t = grid(0, 10e-9, 10e-12)
        y = [VDD / 2 + (0.01 if k % 2 else -0.01) for k in range(len(t))]
        self.assertEqual(gm.crossings(t, y, VDD / 2, 0.05 * VDD), [])

    def test_pulses_counts_a_runt(self):
        t = grid(0, 20e-9, 10e-12)
        y = ramp_edges([(2e-9, VDD), (4e-9, 0.0), (10e-9, 1.2), (11e-9, 0.0)], t)
        self.assertEqual(len(gm.pulses(t, y, VDD)), 2)

    def test_edge_10_90_of_a_1ns_ramp(self):
        t = grid(0, 10e-9, 5e-12)
        y = [min(VDD, max(0.0, (x - 2e-9) / 1e-9 * VDD)) for x in t]
        self.assertAlmostEqual(gm.edge_10_90(t, y, VDD, 2.5e-9), 0.8e-9, delta=12e-12)

    def test_average_and_integral(self):
        t = grid(0, 1e-6, 1e-9)
        y = [2.0 * x / 1e-6 for x in t]          # 0..2 A linear: mean 1 A
        self.assertAlmostEqual(gm.average(t, y, 0, 1e-6), 1.0, places=6)
        self.assertAlmostEqual(gm.integral(t, y, 0.5e-6, 1e-6), 0.75e-6, places=12)
        with self.assertRaises(gm.MeasureError):
            gm.average(t, y, 0, 2e-6)

    def test_inl_known_value_either_order(self):
        # line through (1, 50) and (8, 400) gives 200 at 4; 210 is 10 off a 350 range: 2.857%
        a = gm.inl_pct([1, 4, 8], [50, 210, 400])
        b = gm.inl_pct([8, 4, 1], [400, 210, 50])
        self.assertAlmostEqual(a, 100 * 10 / 350, places=6)
        self.assertEqual(a, b)
        # a low middle point counts as much as a high one
        self.assertAlmostEqual(gm.inl_pct([1, 4, 8], [50, 190, 400]), a, places=9)

    def test_inl_rejects_falling_tot(self):
        with self.assertRaises(gm.MeasureError):
            gm.inl_pct([1, 4, 8], [400, 200, 50])

    def test_compression_adds_back_returned_charge(self):
        # linear amplifier: the 1 fC peak loses more to the return than the 8 fC peak; R7 cancels it
        self.assertAlmostEqual(gm.compression_pct(0.060, 0.007, 0.530, 0.006), 0.0, places=9)
        # 5% real compression reads 5%, not 2.5% or 10%
        self.assertAlmostEqual(gm.compression_pct(0.060, 0.007, 0.5092, 0.0), 5.0, places=6)


def pixel_record(t_en=1e-6, t_ready=4e-6, t_hit=6e-6, tot=100e-9, extra=None, az_edges=None, split=None):
    t = grid(0, 8e-6, 1e-9)
    ready = ramp_edges([(t_ready, VDD)], t)
    edges = [(t_hit + 3e-9, VDD), (t_hit + 3e-9 + tot, 0.0)] + (extra or [])
    dout = ramp_edges(sorted(edges), t, width=2e-9)
    az = ramp_edges(az_edges or [(2.5e-6, VDD), (3.5e-6, 0.0)], t)
    csa = [0.6 + (20e-6 if x > 3.8e-6 else 0.0) for x in t]      # drifts 20 uV after AZ ends
    ref = [0.6 + (-30e-6 if x < 3.0e-6 else 50e-6) for x in t]   # 50 uV above csa_out when AZ falls
    i_a = [-25e-6 for _ in t]
    i_r = [-1e-6 for _ in t]
    i_d = [-(2e-6 if x < t_en else 30e-6) for x in t]            # logic: 2 uA in OFF, 30 uA running
    cols = {"time": t, "ready": ready, "dout": dout, "az": az, "csa_out": csa, "ref": ref,
            "i_vdda": i_a, "i_iref": i_r, "i_vddd": i_d}
    # monitors: CSA 15, core 6 (preamplifier 4.5), control 3, bias 1: 25 uA as VDDA gives
    for name, amps in (("i_csa", 15e-6), ("i_core", 6e-6), ("i_pre", 4.5e-6), ("i_ctl", 3e-6),
                       ("i_bias", 1e-6)):
        cols[name] = [amps for _ in t]
    cols.update(split or {})
    return write(cols)


class Pixel(unittest.TestCase):
    def test_known_figures(self):
        d = gm.read_wrdata(pixel_record())
        f = gm.measure_pixel(d, VDD, t_en=1e-6, t_hit=6e-6)
        self.assertEqual(f["pulses"], 1)
        self.assertAlmostEqual(f["t_wake_us"], 3.0, delta=0.001)
        self.assertAlmostEqual(f["toa_ns"], 4.0, delta=0.01)     # 3 ns delay plus half a 2 ns edge
        self.assertAlmostEqual(f["edge_ps"], 1600.0, delta=5)
        self.assertAlmostEqual(f["tot_ns"], 100.0, delta=0.01)
        self.assertAlmostEqual(f["p_active_uw"], 26e-6 * VDD * 1e6, places=6)
        self.assertAlmostEqual(f["drift_uv"], 20.0, delta=0.5)

    def test_logic_power(self):
        # VDDD 1.7 V apart from VDD, so that a swapped supply shows
        d = gm.read_wrdata(pixel_record())
        f = gm.measure_pixel(d, VDD, t_en=1e-6, t_hit=6e-6, vddd=1.7)
        self.assertAlmostEqual(f["p_logic_ready_uw"], 30e-6 * 1.7 * 1e6, places=6)
        self.assertAlmostEqual(f["p_logic_off_uw"], 2e-6 * 1.7 * 1e6, places=6)
        self.assertAlmostEqual(f["p_active_uw"], (26e-6 * VDD + 30e-6 * 1.7) * 1e6, places=6)

    def test_logic_power_needs_its_current(self):
        d = gm.read_wrdata(pixel_record())
        del d["i_vddd"]
        with self.assertRaises(gm.MeasureError):
            gm.measure_pixel(d, VDD, 1e-6, 6e-6, vddd=1.8)

    def test_logic_power_needs_an_off_window(self):
        d = gm.read_wrdata(pixel_record())
        with self.assertRaises(gm.MeasureError):
            gm.measure_pixel(d, VDD, 0.5e-6, 6e-6, vddd=1.8)

    def test_pulse_before_hit_counts(self):
        d = gm.read_wrdata(pixel_record(extra=[(5e-6, VDD), (5.1e-6, 0.0)]))
        self.assertEqual(gm.measure_pixel(d, VDD, 1e-6, 6e-6)["pulses"], 2)

    def test_no_ready_fails(self):
        d = gm.read_wrdata(pixel_record(t_ready=9e-6))
        with self.assertRaises(gm.MeasureError):
            gm.measure_pixel(d, VDD, 1e-6, 6e-6)

    def test_rtl_run_counts_the_analog_supplies_only(self):
        d = tempfile.mkdtemp()
        os.replace(pixel_record(), os.path.join(d, "pixel_rtl.dat"))
        with open(os.path.join(d, "pixel_rtl.args"), "w") as f:
            f.write("vdd 1.8\nt_en 1e-6\nt_hit 6e-6\nrload_w 0.35\nrload_l 55\n")
        fig = gm.measure("pixel_rtl", d)
        self.assertAlmostEqual(fig["i_ctl_ua"], 3.0, places=6)
        self.assertNotIn("p_budget_uw", fig)
        self.assertAlmostEqual(fig["p_active_uw"], 26e-6 * VDD * 1e6, places=6)
        self.assertNotIn("p_logic_ready_uw", fig)
        self.assertAlmostEqual(fig["tot_ns"], 100.0, delta=0.01)
        with open(os.path.join(d, "pixel_rtl.args"), "w") as f:
            f.write("vdd 1.8\nt_en 1e-6\nrload_w 0.35\nrload_l 55\n")
        with self.assertRaises(gm.MeasureError):
            gm.measure("pixel_rtl", d)


CORE_LOADS = """.subckt core OG OR VSSA
XRLG OG VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=55
XRLR OR VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l={l}
.ends core
"""


def core_file(l_right=55):
    fd, path = tempfile.mkstemp(suffix=".spice")
    with os.fdopen(fd, "w") as f:
        f.write(CORE_LOADS.format(l=l_right))
    return path


class PowerSplit(unittest.TestCase):
    def test_known_split(self):
        # VDD 1.7 V and VDDD 1.8 V apart, so that a swapped supply shows
        d = gm.read_wrdata(pixel_record())
        f = gm.measure_pixel(d, 1.7, 1e-6, 6e-6, vddd=1.8, split=True)
        want = {"i_csa_ua": 15.0, "i_pre_ua": 4.5, "i_second_ua": 1.5, "i_ctl_ua": 3.0, "i_bias_ua": 1.0,
                "i_iref_ua": 1.0}
        for name, value in want.items():
            self.assertAlmostEqual(f[name], value, places=6, msg=name)
        self.assertAlmostEqual(f["p_budget_uw"], 26.0 * 1.7 + 30.0 * 1.8, places=6)
        self.assertAlmostEqual(f["p_budget_uw"], f["p_active_uw"], places=6)

    def test_monitors_must_add_up(self):
        d = gm.read_wrdata(pixel_record(split={"i_ctl": [5e-6] * 8001}))
        with self.assertRaises(gm.MeasureError):
            gm.measure_pixel(d, VDD, 1e-6, 6e-6, split=True)

    def test_wrong_sign_fails(self):
        d = gm.read_wrdata(pixel_record(split={"i_pre": [-4.5e-6] * 8001}))
        with self.assertRaises(gm.MeasureError):
            gm.measure_pixel(d, VDD, 1e-6, 6e-6, split=True)

    def test_missing_monitor_fails(self):
        d = gm.read_wrdata(pixel_record())
        del d["i_csa"]
        with self.assertRaises(gm.MeasureError):
            gm.measure_pixel(d, VDD, 1e-6, 6e-6, split=True)

    def test_load_geometry(self):
        self.assertEqual(gm.load_geometry(core_file()), (0.35, 55.0))
        with self.assertRaises(gm.MeasureError):
            gm.load_geometry(core_file(l_right=40))
        fd, empty = tempfile.mkstemp(suffix=".spice")
        os.close(fd)
        with self.assertRaises(gm.MeasureError):
            gm.load_geometry(empty)

    def test_bench_copies_must_match(self):
        gm.check_loads({"rload_w": 0.35, "rload_l": 55.0}, core_file())
        with self.assertRaises(gm.MeasureError):
            gm.check_loads({"rload_w": 0.35, "rload_l": 27.5}, core_file())
        with self.assertRaises(gm.MeasureError):
            gm.check_loads({"rload_w": 0.35}, core_file())


def thresh_record(trip_mv=12.8, early=False):
    """READY at 4 us; AZ falls at 3.5 us, CHK from 3.55 to 3.8 us; 1000 e calibration pulse at 5 us with a
    10 mV peak (10 uV/e); ramp of csa_out from 6 us, 20 mV/us; DOUT rises where csa_out is trip_mv above the
    baseline. Raw: reference lift 10 mV, preamp gain 3 (the check step of -5 mV moves OR - OG by +15 mV),
    preamp offset in AZ: OR - OG = +1 mV, so raw = 10 - 1 / 3 = 9.667 mV = 966.7 e."""
    t = grid(0, 10e-6, 2e-9)
    ready = ramp_edges([(4e-6, VDD)], t)
    az = ramp_edges([(2.5e-6, VDD), (3.5e-6, 0.0)], t)
    chk = ramp_edges([(3.55e-6, VDD), (3.8e-6, 0.0)], t)
    base = 0.6
    csa, ref, pre_r, pre_g, pp_a, pp_b = [], [], [], [], [], []
    t_trip = None
    for x in t:
        v = base
        if 6e-6 <= x <= 7.5e-6:
            v += 0.030 * (x - 6e-6) / 1.5e-6
        if 5e-6 <= x <= 5.02e-6:       # calibration pulse: 1000 e -> 10 mV peak at 5.01 us
            v += 0.010 * (1 - abs(x - 5.01e-6) / 0.01e-6)
        csa.append(v)
        if t_trip is None and x >= 6e-6 and v - base >= trip_mv * 1e-3:
            t_trip = x
        in_chk = 3.555e-6 < x < 3.8e-6
        ref.append(0.6 - (0.005 if in_chk else 0.0) + (0.010 if x >= 3.8e-6 else 0.0))
        pre_g.append(0.42)
        pre_r.append(0.421 + (0.015 if in_chk else 0.0))
        pp_a.append(0.854)
        pp_b.append(0.850)
    edges = [(t_trip, VDD), (7.7e-6, 0.0)]
    if early:
        edges = [(5.5e-6, VDD), (5.6e-6, 0.0)] + edges
    dout = ramp_edges(edges, t)
    return write({"time": t, "ready": ready, "dout": dout, "csa_out": csa, "az": az, "chk": chk, "ref": ref,
                  "pre_r": pre_r, "pre_g": pre_g, "pp_a": pp_a, "pp_b": pp_b})


class Ramp(unittest.TestCase):
    def test_known_threshold_and_raw(self):
        d = gm.read_wrdata(thresh_record(12.8))
        f = gm.measure_ramp(d, VDD, 6e-6, 7.5e-6, 5e-6, 1000)
        # gain 10 mV / 1000 e = 10 uV/e, so 12.8 mV is 1280 e (within a 2 ns time step: 40 uV)
        self.assertAlmostEqual(f["gain_uv_per_e"], 10.0, delta=0.05)
        self.assertAlmostEqual(f["thr_e"], 1280, delta=8)
        self.assertAlmostEqual(f["pre_gain"], 3.0, delta=0.01)
        self.assertAlmostEqual(f["raw_e"], 966.7, delta=3)

    def test_early_pulse_voids_the_sample(self):
        d = gm.read_wrdata(thresh_record(12.8, early=True))
        with self.assertRaises(gm.MeasureError):
            gm.measure_ramp(d, VDD, 6e-6, 7.5e-6, 5e-6, 1000)

    def test_no_trip_voids_the_sample(self):
        d = gm.read_wrdata(thresh_record(12.8))
        d["dout"] = [0.0] * len(d["time"])
        with self.assertRaises(gm.MeasureError):
            gm.measure_ramp(d, VDD, 6e-6, 7.5e-6, 5e-6, 1000)

    def test_missing_probe_fails(self):
        d = gm.read_wrdata(thresh_record(12.8))
        del d["pre_g"]
        with self.assertRaises(gm.MeasureError):
            gm.measure_ramp(d, VDD, 6e-6, 7.5e-6, 5e-6, 1000)


def bisect(q_star, q_lo, q_hi, n, runt_band=0.0):
    """The deck's bisection against a threshold q_star: [(charge, fired, runt)] and the final bracket. Hits
    from q_star up to q_star + runt_band give a runt, which does not fire."""
    out = []
    for _ in range(n):
        q = 0.5 * (q_lo + q_hi)
        fired = q >= q_star + runt_band
        out.append((q, fired, q_star <= q < q_star + runt_band))
        if fired:
            q_hi = q
        else:
            q_lo = q
    return out, q_lo, q_hi


def hits_record(q_star=1500.0, runt_band=0.0, trip_mv=12.8, extra=None, n=8, q0=(800.0, 3200.0)):
    """thresh_record's correction and READY, then a 1000 e pulse at 4.3 us (10 uV/e), hits 0.5 us apart from
    4.8 us, bisected from q0 against q_star (DOUT fires 40 ns after a hit for 60 ns, a runt peaks at 55% of
    VDD), and a ramp of csa_out from 8.8 us, 20 mV/us, whose trip is trip_mv over the baseline. REF sits
    5 mV under csa_out in CHK and 10 mV over it from 3.8 us, so the check's margin is 15 mV - trip_mv.
    Returns (data, settings as the deck writes them)."""
    t = grid(0, 10.5e-6, 2e-9)
    steps, q_lo, q_hi = bisect(q_star, q0[0], q0[1], n, runt_band)
    hits = [(4.8e-6 + 0.5e-6 * k, q) for k, (q, _, _) in enumerate(steps)]
    t_ramp, t_trip = 8.8e-6, 8.8e-6 + trip_mv * 1e-3 / 20e3
    edges = []
    for (th, _), (_, fired, runt) in zip(hits, steps):
        if fired:
            edges += [(th + 40e-9, VDD), (th + 100e-9, 0.0)]
        elif runt:
            edges += [(th + 40e-9, 0.55 * VDD), (th + 42e-9, 0.0)]
    edges += (extra or []) + [(t_trip, VDD)]
    csa, ref = [], []
    for x in t:
        v = 0.6
        if 4.3e-6 <= x <= 4.32e-6:
            v += 0.010 * (1 - abs(x - 4.31e-6) / 0.01e-6)
        if x >= t_ramp:
            v += 20e3 * (x - t_ramp)
        csa.append(v)
        ref.append(0.6 - (0.005 if 3.555e-6 < x < 3.8e-6 else 0.0) + (0.010 if x >= 3.8e-6 else 0.0))
    data = {"time": t, "ready": ramp_edges([(4e-6, VDD)], t), "dout": ramp_edges(sorted(edges), t),
            "csa_out": csa, "ref": ref,
            "az": ramp_edges([(2.5e-6, VDD), (3.5e-6, 0.0)], t),
            "chk": ramp_edges([(3.55e-6, VDD), (3.8e-6, 0.0)], t),
            "pre_r": [0.421 + (0.015 if 3.555e-6 < x < 3.8e-6 else 0.0) for x in t], "pre_g": [0.42] * len(t)}
    args = {"vdd": VDD, "hits": hits, "t_win": 300e-9, "q_lo0": q0[0], "q_hi0": q0[1], "q_lo": q_lo,
            "q_hi": q_hi, "t_cal": 4.3e-6, "q_cal_e": 1000.0, "t_ramp": t_ramp, "t_ramp_end": 10.3e-6}
    return gm.read_wrdata(write(data)), args


def thresh(d, a, **kw):
    return gm.measure_thresh(d, a["vdd"], a["hits"], a["t_win"], a["q_lo0"], a["q_hi0"], a["q_lo"], a["q_hi"],
                             a["t_cal"], a["q_cal_e"], a["t_ramp"], a["t_ramp_end"], **kw)


class Thresh(unittest.TestCase):
    def test_known_hit_and_ramp_thresholds(self):
        d, a = hits_record(1500.0)
        f = thresh(d, a)
        # 8 halvings of 2400 e leave a 9.4 e bracket around 1500 e
        self.assertLessEqual(a["q_hi"] - a["q_lo"], 9.4)
        self.assertAlmostEqual(f["thr_hit_e"], 1500.0, delta=4.7)
        self.assertAlmostEqual(f["thr_hit_e"], 0.5 * (a["q_lo"] + a["q_hi"]), places=9)
        self.assertAlmostEqual(f["thr_e"], 1280.0, delta=8)
        self.assertAlmostEqual(f["overdrive_e"], f["thr_hit_e"] - f["thr_e"], places=9)
        self.assertAlmostEqual(f["gain_uv_per_e"], 10.0, delta=0.05)
        self.assertAlmostEqual(f["raw_e"], 966.7, delta=3)
        self.assertAlmostEqual(f["chk_margin_mv"], 2.2, delta=0.05)

    def test_margin_goes_negative_with_a_high_trip(self):
        d, a = hits_record(1500.0, trip_mv=16.0)
        self.assertAlmostEqual(thresh(d, a)["chk_margin_mv"], -1.0, delta=0.05)

    def test_a_runt_does_not_fire(self):
        d, a = hits_record(1500.0, runt_band=40.0)
        self.assertAlmostEqual(thresh(d, a)["thr_hit_e"], 1540.0, delta=4.7)

    def test_deck_that_took_a_runt_for_a_pulse_fails(self):
        d, a = hits_record(1500.0, runt_band=40.0)
        _, q_lo, q_hi = bisect(1500.0, 800.0, 3200.0, 8)
        with self.assertRaises(gm.MeasureError):
            thresh(d, dict(a, q_lo=q_lo, q_hi=q_hi))

    def test_rise_between_hits_voids_the_sample(self):
        d, a = hits_record(1500.0, extra=[(5.2e-6, VDD), (5.25e-6, 0.0)])
        with self.assertRaises(gm.MeasureError):
            thresh(d, a)

    def test_calibration_pulse_that_fires_voids_the_sample(self):
        d, a = hits_record(1500.0, extra=[(4.33e-6, VDD), (4.36e-6, 0.0)])
        with self.assertRaises(gm.MeasureError):
            thresh(d, a)

    def test_rise_before_the_ramp_voids_the_sample(self):
        d, a = hits_record(1500.0, extra=[(8.7e-6, VDD), (8.75e-6, 0.0)])
        with self.assertRaises(gm.MeasureError):
            thresh(d, a)

    def test_no_ramp_trip_fails(self):
        d, a = hits_record(1500.0, trip_mv=40.0)
        with self.assertRaises(gm.MeasureError):
            thresh(d, a)

    def test_wide_bracket_fails(self):
        d, a = hits_record(1500.0)
        with self.assertRaises(gm.MeasureError):
            thresh(d, a, width=5.0)

    def test_threshold_at_the_bracket_end_fails(self):
        d, a = hits_record(700.0)
        with self.assertRaises(gm.MeasureError):
            thresh(d, a)

    def test_hit_off_the_bracket_middle_fails(self):
        d, a = hits_record(1500.0)
        hits = list(a["hits"])
        hits[3] = (hits[3][0], hits[3][1] + 1.0)
        with self.assertRaises(gm.MeasureError):
            thresh(d, dict(a, hits=hits))

    def test_missing_probe_fails(self):
        d, a = hits_record(1500.0)
        del d["ref"]
        with self.assertRaises(gm.MeasureError):
            thresh(d, a)

    def test_settings_from_the_deck(self):
        d, a = hits_record(1500.0)
        folder = tempfile.mkdtemp()
        os.replace(write(d), os.path.join(folder, "thresh.dat"))
        lines = [f"{k} {a[k]!r}" for k in ("vdd", "t_win", "q_lo0", "q_hi0", "q_lo", "q_hi", "t_cal", "q_cal_e",
                                          "t_ramp", "t_ramp_end")]
        lines += [f"hit {th!r} {q!r}" for th, q in a["hits"]]
        with open(os.path.join(folder, "thresh.args"), "w") as f:
            f.write("\n".join(lines) + "\n")
        self.assertAlmostEqual(gm.measure("thresh", folder)["thr_hit_e"], thresh(d, a)["thr_hit_e"], places=6)
        with open(os.path.join(folder, "thresh.args"), "w") as f:
            f.write("\n".join(ln for ln in lines if not ln.startswith("t_win")) + "\n")
        with self.assertRaises(gm.MeasureError):
            gm.measure("thresh", folder)


class LogicPulses(unittest.TestCase):
    def test_pulses_and_runts(self):
        t = grid(0, 1e-6, 1e-9)
        y = ramp_edges([(100e-9, VDD), (200e-9, 0.0), (400e-9, 0.6 * VDD), (410e-9, 0.0), (700e-9, VDD)], t,
                       width=2e-9)
        full, runts = gm.logic_pulses(t, y, VDD)
        self.assertEqual(len(full), 2)
        self.assertAlmostEqual(full[0][0], 101e-9, delta=1e-12)
        self.assertAlmostEqual(full[0][1], 201e-9, delta=1e-12)
        self.assertIsNone(full[1][1])
        self.assertEqual(len(runts), 1)
        self.assertAlmostEqual(runts[0][1], 0.6 * VDD, places=9)

    def test_runt_is_not_fused_with_the_next_pulse(self):
        # the runt passes VDD/2 but not the 5% hysteresis of pulses(), which fuses it with the next pulse
        t = grid(0, 1e-6, 1e-9)
        y = ramp_edges([(100e-9, 0.54 * VDD), (103e-9, 0.0), (500e-9, VDD), (560e-9, 0.0)], t, width=2e-9)
        self.assertAlmostEqual(gm.pulses(t, y, VDD)[0][0], 100e-9, delta=2e-9)
        full, runts = gm.logic_pulses(t, y, VDD)
        self.assertEqual([round(r * 1e9) for r, _ in full], [501])
        self.assertEqual(len(runts), 1)


class Frozen(unittest.TestCase):
    def test_difference_of_noisy_and_clean_thresholds(self):
        noisy = gm.read_wrdata(thresh_record(13.4))
        clean = gm.read_wrdata(thresh_record(12.8))
        f = gm.measure_frozen(noisy, clean, VDD, 6e-6, 7.5e-6, 5e-6, 1000)
        self.assertAlmostEqual(f["frozen_e"], 60, delta=8)
        self.assertAlmostEqual(f["thr0_e"], 1280, delta=8)
        # the other order reads negative
        f = gm.measure_frozen(clean, noisy, VDD, 6e-6, 7.5e-6, 5e-6, 1000)
        self.assertAlmostEqual(f["frozen_e"], -60, delta=8)

    def test_clean_run_without_trip_fails(self):
        noisy = gm.read_wrdata(thresh_record(13.4))
        clean = gm.read_wrdata(thresh_record(12.8))
        clean["dout"] = [0.0] * len(clean["time"])
        with self.assertRaises(gm.MeasureError):
            gm.measure_frozen(noisy, clean, VDD, 6e-6, 7.5e-6, 5e-6, 1000)

    def test_spread_known_values(self):
        values = [5.0 + (10.0 if k % 2 else -10.0) for k in range(20)]
        f = gm.frozen_spread(values, [40.0, 50.0])
        self.assertAlmostEqual(f["frozen_mean_e"], 5.0, places=9)
        self.assertAlmostEqual(f["frozen_sigma_e"], 10.0 * math.sqrt(20 / 19), places=9)
        # 90% interval of sigma from 20 samples: 0.794 to 1.371 times the estimate
        self.assertAlmostEqual(f["frozen_sigma_lo_e"] / f["frozen_sigma_e"], 0.794, delta=0.005)
        self.assertAlmostEqual(f["frozen_sigma_hi_e"] / f["frozen_sigma_e"], 1.371, delta=0.01)
        self.assertAlmostEqual(f["ref_noise_e"], 45.0, places=9)

    def test_too_few_samples_fail(self):
        with self.assertRaises(gm.MeasureError):
            gm.frozen_spread([1.0] * 19, [40.0])

    def folder(self, n, drop=None):
        top = tempfile.mkdtemp()
        for k in range(1, n + 1):
            d = os.path.join(top, "spec", "frozen", f"tt_sample_{k}")
            os.makedirs(d)
            with open(os.path.join(d, "post.log"), "w") as f:
                if k != drop:
                    f.write(f"frozen_e = {(-1) ** k * 30.0}\nthr_e = 1500\ngain_uv_per_e = 10\n")
            with open(os.path.join(d, "run.log"), "w") as f:
                f.write("Doing analysis\nvn_ref_uv = 4.5e+02\n")
        return top

    def test_folder_of_samples(self):
        f = gm.frozen_folder(self.folder(20))
        self.assertEqual(f["samples"], 20)
        self.assertAlmostEqual(f["frozen_sigma_e"], 30.0 * math.sqrt(20 / 19), places=6)
        self.assertAlmostEqual(f["ref_noise_e"], 45.0, places=6)

    def test_folder_with_a_failed_sample_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.frozen_folder(self.folder(20, drop=7))

    def test_missing_folder_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.frozen_folder(os.path.join(tempfile.mkdtemp(), "nothing"))


def tot_record(tots, hits, cf=15e-15, dip=0.0, t_end=10e-6):
    """ToT record; after the last pulse csa_out dips `dip` V below its baseline and recovers with 100 ns."""
    t = grid(0, t_end, 1e-9)
    ready = ramp_edges([(2e-6, VDD)], t)
    edges = []
    for (th, q), tot in zip(hits, tots):
        edges += [(th + 2e-9, VDD), (th + 2e-9 + tot, 0.0)]
    dout = ramp_edges(edges, t)
    csa, ifb = [], []
    for x in t:
        v, i = 0.6, 20e-9 * 0.5
        for th, q in hits:
            if th <= x <= th + 10.0001e-9:
                # a 10 ns rise while the return adds 10 nA: the peak is (Q - 0.1 fC) / Cf
                v += (q * 1e-15 * (x - th) / 10e-9 - 10e-9 * (x - th)) / cf
                i = 20e-9
            elif th + 10.0001e-9 < x < th + 10e-9 + tots[0] * q:
                i = 20e-9
        t_fall = hits[-1][0] + 2e-9 + tots[-1]
        if x > t_fall:
            v -= dip * math.exp(-(x - t_fall) / 100e-9)
        csa.append(v)
        ifb.append(i)
    return write({"time": t, "ready": ready, "dout": dout, "csa_out": csa, "i_fb": ifb})


class Tot(unittest.TestCase):
    hits = [(3e-6, 1.0), (5e-6, 4.0), (7e-6, 8.0)]

    def test_linear_tot_and_known_return(self):
        d = gm.read_wrdata(tot_record([50e-9, 200e-9, 400e-9], self.hits))
        f = gm.measure_tot(d, VDD, self.hits, 15e-15)
        self.assertAlmostEqual(f["inl_pct"], 0.0, delta=0.1)
        self.assertAlmostEqual(f["tot4_ns"], 200.0, delta=0.5)
        # the peak falls short of Q/Cf by exactly the charge returned before it: no compression
        self.assertAlmostEqual(f["compression_pct"], 0.0, delta=0.5)

    def test_undershoot_after_the_largest_hit(self):
        # 5 mV below the baseline at DOUT's fall, e^-2 of it 200 ns later
        d = gm.read_wrdata(tot_record([50e-9, 200e-9, 400e-9], self.hits, dip=5e-3))
        f = gm.measure_tot(d, VDD, self.hits, 15e-15)
        self.assertAlmostEqual(f["undershoot_mv"], 5.0 * math.exp(-2.0), delta=0.02)
        self.assertAlmostEqual(f["undershoot_peak_mv"], 5.0, delta=0.1)
        # above the baseline reads negative
        d = gm.read_wrdata(tot_record([50e-9, 200e-9, 400e-9], self.hits, dip=-5e-3))
        f = gm.measure_tot(d, VDD, self.hits, 15e-15)
        self.assertAlmostEqual(f["undershoot_mv"], -5.0 * math.exp(-2.0), delta=0.02)

    def test_undershoot_of_the_largest_hit_in_either_order(self):
        hits = [(3e-6, 8.0), (5e-6, 4.0), (7e-6, 1.0)]
        d = gm.read_wrdata(tot_record([400e-9, 200e-9, 50e-9], hits, dip=5e-3))
        f = gm.measure_tot(d, VDD, hits, 15e-15)
        # the dip follows the last (1 fC) pulse, not the 8 fC one, whose baseline stays flat
        self.assertAlmostEqual(f["undershoot_mv"], 0.0, delta=0.01)

    def test_record_too_short_for_undershoot_fails(self):
        d = gm.read_wrdata(tot_record([50e-9, 200e-9, 400e-9], self.hits, t_end=7.5e-6))
        with self.assertRaises(gm.MeasureError):
            gm.measure_tot(d, VDD, self.hits, 15e-15)

    def test_missing_pulse_fails(self):
        d = gm.read_wrdata(tot_record([50e-9, 200e-9, 400e-9], self.hits))
        d["dout"] = [v if x < 6.5e-6 else 0.0 for x, v in zip(d["time"], d["dout"])]
        with self.assertRaises(gm.MeasureError):
            gm.measure_tot(d, VDD, self.hits, 15e-15)


class AzHit(unittest.TestCase):
    def folder(self, az_edges):
        d = tempfile.mkdtemp()
        os.replace(pixel_record(az_edges=az_edges), os.path.join(d, "azhit.dat"))
        with open(os.path.join(d, "azhit.args"), "w") as f:
            f.write("vdd 1.8\nt_en 1e-6\nt_hit 6e-6\n")
        return d

    def measure(self, folder):
        d = gm.read_wrdata(os.path.join(folder, "azhit.dat"))
        return gm.measure_azhit(d, VDD, 1e-6, 6e-6)

    def test_counts_corrections_before_ready(self):
        two = [(1.5e-6, VDD), (2.2e-6, 0.0), (2.7e-6, VDD), (3.5e-6, 0.0), (5e-6, VDD), (5.5e-6, 0.0)]
        f = self.measure(self.folder(two))
        self.assertEqual(f["corrections"], 2)      # the refresh after READY is not counted
        self.assertEqual(f["pulses"], 1)
        self.assertAlmostEqual(f["ref_err_uv"], 50.0, delta=0.5)   # at the last fall before READY
        f = self.measure(self.folder([(2.5e-6, VDD), (3.5e-6, 0.0)]))
        self.assertEqual(f["corrections"], 1)

    def test_cycle_settings_are_needed(self):
        two = [(1.5e-6, VDD), (2.2e-6, 0.0)]
        with self.assertRaises(gm.MeasureError):
            gm.measure("azhit", self.folder(two))


def azhit_cases_record(shifts_mv, repeats, t_c1=10e-6, t_cyc=10e-6, t_ramp=6e-6, t_cal=5e-6, dt=2e-9):
    """Cycles 1 to 7: READY 3 us after the cycle starts (5 us after a repeat), a 10 mV peak for 1000 e at
    t_cal in cycle 1, a ramp of 10 mV/us from t_ramp; DOUT rises at 12 mV plus the cycle's shift (cycle 1:
    none) and falls 2 us into the ramp."""
    t = grid(0, t_c1 + 7 * t_cyc, dt)
    ready_e, az_e, dout_e = [], [], []
    trip = {}
    for k in range(1, 8):
        t0 = t_c1 + (k - 1) * t_cyc
        rep = k >= 2 and repeats[k - 2]
        ready_e += [(t0 + (5e-6 if rep else 3e-6), VDD), (t0 + t_cyc - 1e-6, 0.0)]
        az_e += [(t0 + 1e-6, VDD), (t0 + 1.8e-6, 0.0)]
        if rep:
            az_e += [(t0 + 3e-6, VDD), (t0 + 3.8e-6, 0.0)]
        shift = 0.0 if k == 1 else shifts_mv[k - 2]
        trip[k] = t0 + t_ramp + (12.0 + shift) * 1e-3 / 10e3
        dout_e += [(trip[k], VDD), (t0 + t_ramp + 2e-6, 0.0)]
    csa = []
    for x in t:
        v = 0.6
        k = int((x - t_c1) // t_cyc) + 1 if x >= t_c1 else 0
        if 1 <= k <= 7:
            t0 = t_c1 + (k - 1) * t_cyc
            if t0 + t_ramp <= x <= t0 + t_ramp + 2e-6:
                v += 10e3 * (x - t0 - t_ramp)
            if k == 1 and t0 + t_cal <= x <= t0 + t_cal + 20e-9:
                v += 0.010 * (1 - abs(x - t0 - t_cal - 10e-9) / 10e-9)
        csa.append(v)
    return gm.read_wrdata(write({"time": t, "ready": ramp_edges(ready_e, t), "az": ramp_edges(az_e, t),
                                 "dout": ramp_edges(dout_e, t), "csa_out": csa}))


class AzHitCases(unittest.TestCase):
    args = (VDD, 10e-6, 10e-6, 6e-6, 5e-6, 1000)

    def test_shifts_in_electrons_and_good_cases(self):
        d = azhit_cases_record([0.1, 0.3, 0.5, 2.0, 0.2, 4.0], [False, False, False, False, True, True])
        f = gm.measure_azhit_cases(d, *self.args)
        # gain 10 uV/e: 12 mV is 1200 e, 0.3 mV is 30 e (within a 2 ns step of a 10 mV/us ramp: 2 e)
        self.assertAlmostEqual(f["thr_clean_e"], 1200, delta=2)
        self.assertAlmostEqual(f["shift_q1_t01_e"], 30, delta=2)
        self.assertAlmostEqual(f["shift_q1_t03_e"], 50, delta=2)
        self.assertEqual(f["corr_q2_t01"], 2)
        self.assertEqual(f["corr_q1_t0"], 1)
        # good: 10 and 30 e, and the repeat that ends 20 e off; 50 and 200 e without a repeat and the
        # repeat that ends 400 e off are not
        self.assertEqual(f["cases_ok"], 3)
        self.assertAlmostEqual(f["worst_shift_e"], 400, delta=2)

    def test_shift_below_the_clean_threshold_counts_either_order(self):
        d = azhit_cases_record([-0.5, 0.0, 0.3, 0.0, 0.0, 0.0], [False, False, False, True, False, False])
        f = gm.measure_azhit_cases(d, *self.args)
        self.assertAlmostEqual(f["shift_q1_t0_e"], -50, delta=2)
        self.assertEqual(f["cases_ok"], 5)
        self.assertAlmostEqual(f["worst_shift_e"], 50, delta=2)
        d = azhit_cases_record([0.3, 0.0, -0.5, 0.0, 0.0, 0.0], [False] * 6)
        self.assertAlmostEqual(gm.measure_azhit_cases(d, *self.args)["worst_shift_e"], 50, delta=2)

    def test_clean_cycle_must_not_repeat(self):
        d = azhit_cases_record([0.0] * 6, [False] * 6)
        d["az"] = [VDD if 12e-6 < x < 12.5e-6 else v for x, v in zip(d["time"], d["az"])]
        with self.assertRaises(gm.MeasureError):
            gm.measure_azhit_cases(d, *self.args)

    def test_case_without_trip_is_not_good(self):
        d = azhit_cases_record([0.0] * 6, [False] * 6)
        d["dout"] = [0.0 if 30e-6 < x < 40e-6 else v for x, v in zip(d["time"], d["dout"])]
        f = gm.measure_azhit_cases(d, *self.args)
        self.assertNotIn("shift_q1_t01_e", f)
        self.assertNotIn("worst_shift_e", f)
        self.assertEqual(f["cases_ok"], 5)


class AzPre(unittest.TestCase):
    """azhit_cases_record's cycles (AZ rises 1 us into each) with hits shortly before AZ rises."""
    leads = [5e-9, 20e-9, 60e-9, 5e-9, 20e-9, 60e-9]
    charges = [1e-15, 1e-15, 1e-15, 4e-15, 4e-15, 4e-15]

    def hits(self, leads=None):
        leads = leads or self.leads
        return [(10e-6 + k * 10e-6 + 1e-6 - lead, q) for k, (lead, q) in enumerate(zip(leads, self.charges),
                                                                                    start=1)]

    def measure(self, d, hits=None):
        return gm.measure_azpre(d, VDD, 10e-6, 10e-6, 1e-6, 6e-6, 5e-6, 1000, hits or self.hits())

    def test_names_shifts_and_watch(self):
        d = azhit_cases_record([0.1, 0.5, 0.0, 3.0, 0.2, -0.3], [False, False, False, True, True, False])
        d["hit"] = [VDD if 51e-6 < x < 53e-6 else 0.0 for x in d["time"]]   # cycle 5 (q4_5ns)
        f = self.measure(d)
        self.assertAlmostEqual(f["shift_q1_5ns_e"], 10, delta=2)
        self.assertAlmostEqual(f["shift_q1_20ns_e"], 50, delta=2)
        self.assertAlmostEqual(f["shift_q4_60ns_e"], -30, delta=2)
        self.assertEqual(f["corr_q4_5ns"], 2)
        self.assertEqual(f["watch_q4_5ns"], 1)
        self.assertEqual(f["watch_q4_20ns"], 0)
        # good: 10, 0, 20 (repeated) and -30 e; 50 e and the repeat that ends 300 e off are not
        self.assertEqual(f["cases_ok"], 4)
        self.assertAlmostEqual(f["worst_shift_e"], 300, delta=2)

    def test_az_off_its_time_fails(self):
        d = azhit_cases_record([0.0] * 6, [False] * 6)
        with self.assertRaises(gm.MeasureError):
            gm.measure_azpre(d, VDD, 10e-6, 10e-6, 1.01e-6, 6e-6, 5e-6, 1000, self.hits())

    def test_hit_after_az_fails(self):
        d = azhit_cases_record([0.0] * 6, [False] * 6)
        with self.assertRaises(gm.MeasureError):
            self.measure(d, self.hits([5e-9, -20e-9, 60e-9, 5e-9, 20e-9, 60e-9]))

    def test_settings_and_hits_are_needed(self):
        d = tempfile.mkdtemp()
        with open(write({"time": [0, 1e-9, 2e-9], "ready": [0, 0, 0]})) as src:
            data = src.read()
        with open(os.path.join(d, "azpre.dat"), "w") as f:
            f.write(data)
        with open(os.path.join(d, "azpre.args"), "w") as f:
            f.write("vdd 1.8\nt_c1 1e-5\nt_cyc 1e-5\nt_azr 1e-6\nt_ramp 6e-6\nt_cal 5e-6\nq_cal_e 1000\n")
        with self.assertRaises(gm.MeasureError):
            gm.measure("azpre", d)


def nearthr_record(counts, probe_tags=("near", "thr105", "thr13", "thr2", "2fc"), runt_at=None, t_ready=3e-6,
                   dt=1e-9):
    """READY at t_ready, then a bisection of 4 hits 0.5 us apart from 5 us against a 1000 e threshold (from
    800..1200 e: 1000 fires, 900 and 950 do not, 975 does) and the probes 1 us apart; counts gives the
    number of 50 ns DOUT pulses of each probe, the n-th of them rising 20 + 5 k ns after its hit for the
    probe's k-th tag, then 120 ns apart. A hit of the bisection that fires gives one pulse 30 ns after it.
    runt_at adds a runt (40% of VDD for 2 ns) that many ns after the last probe. csa_out: a falling line
    after each hit, with a 2 mV step 5 ns after each DOUT fall; VBN 1 mV up for 50 ns after each DOUT rise.
    Returns (data, bisection hits, probes as (tag, time, charge e))."""
    bis = [(5e-6, 1000.0, True), (5.5e-6, 900.0, False), (6e-6, 950.0, False), (6.5e-6, 975.0, True)]
    t0 = 7e-6
    probes = [(tag, t0 + k * 1e-6, 1000.0 * (k + 1)) for k, tag in enumerate(probe_tags)]
    t = grid(0, t0 + len(probes) * 1e-6, dt)
    edges, falls, rises = [], [], []
    for th, _, fired in bis:
        if fired:
            edges += [(th + 30e-9, VDD), (th + 80e-9, 0.0)]
            rises.append(th + 30e-9)
            falls.append(th + 80e-9)
    for k, ((_, th, _), c) in enumerate(zip(probes, counts)):
        for m in range(c):
            r = th + 20e-9 + 5e-9 * k + m * 120e-9
            edges += [(r, VDD), (r + 50e-9, 0.0)]
            rises.append(r)
            falls.append(r + 50e-9)
    if runt_at is not None:
        r = probes[-1][1] + runt_at * 1e-9
        edges += [(r, 0.4 * VDD), (r + 2e-9, 0.0)]
    starts = [th for th, _, _ in bis] + [th for _, th, _ in probes]
    csa, vbn = [], []
    for x in t:
        v = 0.6
        last = [s0 for s0 in starts if s0 <= x]
        if last:
            v += 0.02 - 0.05e6 * (x - last[-1])
        v += sum(0.002 for f in falls if f + 5e-9 <= x <= f + 20e-9)
        csa.append(v)
        vbn.append(0.6 + sum(0.001 for r in rises if r <= x <= r + 50e-9))
    d = gm.read_wrdata(write({"time": t, "ready": ramp_edges([(t_ready, VDD)], t),
                              "dout": ramp_edges(sorted(edges), t, width=2e-9), "csa_out": csa, "vbn": vbn}))
    return d, [(th, q) for th, q, _ in bis], probes


def nearthr(d, hits, probes, q_lo=950.0, q_hi=975.0):
    return gm.measure_nearthr(d, VDD, hits, probes, 300e-9, 800.0, 1200.0, q_lo, q_hi)


class NearThr(unittest.TestCase):
    def test_pulses_toa_and_kicks(self):
        d, hits, probes = nearthr_record([1, 1, 2, 1, 1])
        f, curve = nearthr(d, hits, probes)
        self.assertAlmostEqual(f["thr_bisect_e"], 962.5)
        self.assertEqual(f["retriggers"], 1)
        self.assertEqual(f["pulses_x13"], 2)
        self.assertEqual(f["pulses_near"], 1)
        self.assertEqual(f["hits_one_pulse"], 2)
        self.assertEqual(f["runts"], 0)
        # ToA: 20 + 5 k ns plus half the 2 ns edge
        self.assertAlmostEqual(f["toa_near_ns"], 21.0, delta=0.01)
        self.assertAlmostEqual(f["toa_thr2_ns"], 36.0, delta=0.01)
        self.assertAlmostEqual(f["toa_2fc_ns"], 41.0, delta=0.01)
        self.assertEqual([q for q, _ in curve], [1000.0, 2000.0, 3000.0, 4000.0, 5000.0])
        self.assertAlmostEqual(f["kick_csa_fall_mv"], 2.0, delta=0.1)
        self.assertAlmostEqual(f["kick_vbn_mv"], 1.0, delta=0.01)

    def test_curve_sorted_by_charge(self):
        d, hits, probes = nearthr_record([1, 1, 1, 1, 1])
        probes = [(tag, th, 6000.0 - q) for tag, th, q in probes]
        _, curve = nearthr(d, hits, probes)
        self.assertEqual([q for q, _ in curve], [1000.0, 2000.0, 3000.0, 4000.0, 5000.0])
        self.assertAlmostEqual(curve[0][1], 41.0, delta=0.01)

    def test_silent_probe_has_no_toa(self):
        d, hits, probes = nearthr_record([1, 0, 1, 1, 1])
        with redirect_stderr(io.StringIO()):
            f, curve = nearthr(d, hits, probes)
        self.assertNotIn("toa_thr105_ns", f)
        self.assertEqual(len(curve), 4)
        self.assertEqual(f["hits_one_pulse"], 3)

    def test_runt_counts_apart(self):
        d, hits, probes = nearthr_record([1, 1, 1, 1, 1], runt_at=500)
        f, _ = nearthr(d, hits, probes)
        self.assertEqual(f["runts"], 1)
        self.assertEqual(f["hits_one_pulse"], 3)
        self.assertEqual(f["retriggers"], 0)

    def test_bisection_must_match_the_deck(self):
        d, hits, probes = nearthr_record([1, 1, 1, 1, 1])
        with self.assertRaises(gm.MeasureError):
            nearthr(d, hits, probes, q_lo=975.0, q_hi=1000.0)

    def test_counted_probe_must_be_there(self):
        d, hits, probes = nearthr_record([1, 1, 1, 1, 1])
        with self.assertRaises(gm.MeasureError):
            nearthr(d, hits, [p for p in probes if p[0] != "thr13"])

    def test_pulse_before_the_first_hit_fails(self):
        d, hits, probes = nearthr_record([1, 1, 1, 1, 1])
        d["dout"] = [VDD if 4e-6 < x < 4.1e-6 else v for x, v in zip(d["time"], d["dout"])]
        with self.assertRaises(gm.MeasureError):
            nearthr(d, hits, probes)

    def test_writes_the_curve(self):
        d, hits, probes = nearthr_record([1, 1, 1, 1, 1])
        folder = tempfile.mkdtemp()
        os.replace(write(d), os.path.join(folder, "nearthr.dat"))
        lines = ["vdd 1.8", "t_win 3e-7", "q_lo0 800", "q_hi0 1200", "q_lo 950", "q_hi 975"]
        lines += [f"hit {th!r} {q!r}" for th, q in hits]
        lines += [f"probe {tag} {th!r} {q!r}" for tag, th, q in probes]
        with open(os.path.join(folder, "nearthr.args"), "w") as f:
            f.write("\n".join(lines) + "\n")
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(gm.main(["nearthr", folder]), 0)
        self.assertIn("toa_2fc_ns = 41\n", out.getvalue())
        with open(os.path.join(folder, "nearthr_toa.csv")) as f:
            rows = f.read().splitlines()
        self.assertEqual(rows[0], "charge_e,toa_ns")
        self.assertEqual(len(rows), 6)
        self.assertEqual(rows[1].split(","), ["1000", "21"])


def jitter_record(chk_mv=6.8, trip_mv=1.7, extra=None, b_step_mv=0.0, gain=4.0, share=0.8):
    """jitter's transient: CHK from 2.625 to 3.125 us lowers REF by chk_mv, then REF sits 12 mV over csa_out;
    the 2 fC hit fires DOUT at 4.2 us, the calibration pulse at 5.2 us does not; a ramp of csa_out from
    5.45 us, 20 mV/us, trips DOUT where csa_out is trip_mv over REF. OR - OG is gain times csa_out - REF
    less the trip's own offset, split evenly; B follows OG by share and steps by b_step_mv of its own at
    THR's rise (3.1375 us), which the trip in READY carries as b_step_mv / (share * gain) at the input. The
    check's margin is chk_mv less that offset."""
    t = grid(0, 7e-6, 1e-9)
    t_ramp = 5.45e-6
    t_trip = t_ramp + (12e-3 + trip_mv * 1e-3) / 20e3
    csa = [0.5 + (20e3 * (x - t_ramp) if x > t_ramp else 0.0) for x in t]
    ref = [0.5 - (chk_mv * 1e-3 if 2.625e-6 < x < 3.125e-6 else 0.0) + (12e-3 if x >= 3.125e-6 else 0.0)
           for x in t]
    offset = trip_mv * 1e-3 - b_step_mv * 1e-3 / (share * gain)
    vd = [gain * (c - r - offset) for c, r in zip(csa, ref)]
    pre_r = [0.5 + v / 2 for v in vd]
    pre_g = [0.5 - v / 2 for v in vd]
    b = [0.9 + share * (g - 0.5) + (b_step_mv * 1e-3 if x >= 3.1375e-6 else 0.0) for x, g in zip(t, pre_g)]
    dout = ramp_edges(sorted([(4.23e-6, VDD), (4.33e-6, 0.0), (t_trip, VDD)] + (extra or [])), t, width=1e-9)
    return gm.read_wrdata(write({"time": t, "csa_out": csa, "ref": ref, "dout": dout, "pre_r": pre_r,
                                 "pre_g": pre_g, "b": b}))


JITTER_ARGS = (VDD, 2.625e-6, 3.125e-6, 3.1375e-6, 5.2e-6, 5.45e-6, 6.5e-6)


class Jitter(unittest.TestCase):
    def test_gauss_tail_known_values(self):
        self.assertAlmostEqual(gm.gauss_tail(0.0), 0.5, places=12)
        self.assertAlmostEqual(gm.gauss_tail(1.0), 0.158655254, places=8)
        self.assertAlmostEqual(gm.gauss_tail(-1.0), 0.841344746, places=8)
        self.assertAlmostEqual(gm.gauss_tail(3.0) / 1.349898e-3, 1.0, places=5)
        self.assertAlmostEqual(gm.gauss_tail(3.719016) / 1e-4, 1.0, places=4)

    def test_margin_sigma_and_rate(self):
        f = gm.measure_jitter(jitter_record(6.8, 1.7), *JITTER_ARGS, 1700.0)
        self.assertAlmostEqual(f["chk_margin_mv"], 5.1, delta=0.03)
        self.assertAlmostEqual(f["chk_margin_ready_mv"], 5.1, delta=0.03)
        self.assertAlmostEqual(f["chk_b_step_mv"], 0.0, delta=0.01)
        self.assertAlmostEqual(f["chk_sigma"], f["chk_margin_mv"] / 1.7, places=9)
        self.assertAlmostEqual(f["chk_false_rate"], 1.35e-3, delta=0.06e-3)

    def test_b_step_is_not_in_the_check(self):
        # B's own 9.6 mV step lifts the READY trip by 9.6 / (0.8 * 3) = 4 mV at the input; the check does not
        # see it
        f = gm.measure_jitter(jitter_record(10.0, 6.0, b_step_mv=9.6, gain=3.0), *JITTER_ARGS, 1700.0)
        self.assertAlmostEqual(f["chk_margin_mv"], 8.0, delta=0.03)
        self.assertAlmostEqual(f["chk_margin_ready_mv"], 4.0, delta=0.03)
        self.assertAlmostEqual(f["chk_b_step_mv"], 9.6, delta=0.01)

    def test_negative_margin_repeats_most_checks(self):
        f = gm.measure_jitter(jitter_record(6.8, 8.5), *JITTER_ARGS, 1700.0)
        self.assertAlmostEqual(f["chk_margin_mv"], -1.7, delta=0.03)
        self.assertAlmostEqual(f["chk_false_rate"], 0.8413, delta=0.005)

    def test_rise_before_the_ramp_fails(self):
        d = jitter_record(extra=[(5.3e-6, VDD), (5.35e-6, 0.0)])
        with self.assertRaises(gm.MeasureError):
            gm.measure_jitter(d, *JITTER_ARGS, 1700.0)

    def test_no_trip_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.measure_jitter(jitter_record(trip_mv=30.0), *JITTER_ARGS, 1700.0)

    def test_noise_must_be_positive(self):
        with self.assertRaises(gm.MeasureError):
            gm.measure_jitter(jitter_record(), *JITTER_ARGS, 0.0)

    def test_swapped_outputs_fail(self):
        d = jitter_record()
        d["pre_r"], d["pre_g"] = d["pre_g"], d["pre_r"]
        with self.assertRaises(gm.MeasureError):
            gm.measure_jitter(d, *JITTER_ARGS, 1700.0)

    def test_settings_from_the_deck(self):
        folder = tempfile.mkdtemp()
        os.replace(write(jitter_record()), os.path.join(folder, "jitter.dat"))
        text = ("vdd 1.8\nt_chr 2.625E-06\nt_chf 3.125E-06\nt_thr 3.1375E-06\nt_cal 5.2E-06\nt_ramp 5.45E-06\n"
                "t_ramp_end 6.5E-06\n")
        with open(os.path.join(folder, "jitter.args"), "w") as f:
            f.write(text + "vn_csa_az_uv 1700\n")
        self.assertAlmostEqual(gm.measure("jitter", folder)["chk_sigma"], 3.0, delta=0.02)
        with open(os.path.join(folder, "jitter.args"), "w") as f:
            f.write(text)
        with self.assertRaises(gm.MeasureError):
            gm.measure("jitter", folder)


def holdend_record(trip1_mv, trip2_mv, gain2_mv=10.0):
    """READY at 2 us. Two calibration pulses of 1000 e (10 mV peak, then gain2_mv) at 3 and 13 us; two
    ramps of csa_out at 20 mV/us from 4 and 14 us, DOUT rising trip1_mv and trip2_mv above the baseline and
    falling as each ramp ends (5.5 and 15.5 us)."""
    t = grid(0, 16e-6, 2e-9)
    ready = ramp_edges([(2e-6, VDD)], t)
    csa, trips = [], [None, None]
    for x in t:
        v = 0.6
        for k, (t_cal, peak_mv, t_ramp, trip_mv) in enumerate(((3e-6, 10.0, 4e-6, trip1_mv),
                                                                (13e-6, gain2_mv, 14e-6, trip2_mv))):
            if t_cal <= x <= t_cal + 0.02e-6:
                v += peak_mv * 1e-3 * (1 - abs(x - t_cal - 0.01e-6) / 0.01e-6)
            if t_ramp <= x <= t_ramp + 1.5e-6:
                v += 0.020 * (x - t_ramp) / 1e-6
                if trips[k] is None and v - 0.6 >= trip_mv * 1e-3:
                    trips[k] = x
        csa.append(v)
    dout = ramp_edges([(trips[0], VDD), (5.5e-6, 0.0), (trips[1], VDD), (15.5e-6, 0.0)], t)
    return write({"time": t, "ready": ready, "dout": dout, "csa_out": csa})


class HoldEnd(unittest.TestCase):
    first, last = (3e-6, 4e-6, 5.5e-6), (13e-6, 14e-6, 15.5e-6)

    def test_known_shift_either_sign(self):
        for trip2, shift in ((13.0, 20.0), (12.6, -20.0)):
            d = gm.read_wrdata(holdend_record(12.8, trip2))
            f = gm.measure_holdend(d, VDD, 1000, self.first, self.last)
            self.assertAlmostEqual(f["thr_start_e"], 1280, delta=8)
            self.assertAlmostEqual(f["hold_shift_e"], shift, delta=8)

    def test_each_ramp_uses_its_own_gain(self):
        # the second pulse peaks at 20 mV: 20 uV/e, so a 13 mV trip is 650 e
        d = gm.read_wrdata(holdend_record(12.8, 13.0, gain2_mv=20.0))
        f = gm.measure_holdend(d, VDD, 1000, self.first, self.last)
        self.assertAlmostEqual(f["thr_end_e"], 650, delta=5)

    def test_no_second_trip_fails(self):
        d = gm.read_wrdata(holdend_record(12.8, 13.0))
        d["dout"] = [v if x < 10e-6 else 0.0 for x, v in zip(d["time"], d["dout"])]
        with self.assertRaises(gm.MeasureError):
            gm.measure_holdend(d, VDD, 1000, self.first, self.last)

    def test_ramps_out_of_order_fail(self):
        d = gm.read_wrdata(holdend_record(12.8, 13.0))
        with self.assertRaises(gm.MeasureError):
            gm.measure_holdend(d, VDD, 1000, self.last, self.first)


AZLATE = dict(t_az1=1e-6, t_cyc=4e-6, t_azw=0.8e-6, t_ramp=1.9e-6, t_cal=2.6e-6, q_cal_e=1000)


def azlate_record(cases, dt=2e-9):
    """Cycles of the azlate bench: AZ 0.8 us, CHK to 1.3 us, READY from 1.5 us, a 10 mV/us ramp of csa_out
    from t_ramp; cycle 0 holds a 10 mV peak (1000 e) at t_cal. cases[k] is (shift in mV, peak lift in mV,
    HIT set, check passes) for cycle k; DOUT rises at 8 mV plus the shift and falls 1.2 us into the ramp."""
    a1, cyc, azw, ramp = AZLATE["t_az1"], AZLATE["t_cyc"], AZLATE["t_azw"], AZLATE["t_ramp"]
    t = grid(0, a1 + len(cases) * cyc, dt)
    az_e, chk_e, rdy_e, dout_e, hit_e, dchk_e = [], [], [], [], [], []
    for k, (shift, _, hit, check) in enumerate(cases):
        a = a1 + k * cyc
        az_e += [(a, VDD), (a + azw, 0.0)]
        chk_e += [(a + 0.82e-6, VDD), (a + 1.3e-6, 0.0)]
        rdy_e += [(a + 1.5e-6, VDD), (a + 3.4e-6, 0.0)]
        dout_e += [(a + ramp + (8.0 + shift) * 1e-7, VDD), (a + ramp + 1.2e-6, 0.0)]
        if hit:
            hit_e += [(a + 0.5e-6, VDD), (a + 3.5e-6, 0.0)]
        if check:
            dchk_e += [(a + 0.9e-6, VDD), (a + 1.35e-6, 0.0)]
    csa, lift = [], []
    for x in t:
        k = int((x - a1) // cyc) if x >= a1 else -1
        v, w = 0.45, 0.0
        if 0 <= k < len(cases):
            a = a1 + k * cyc
            if a + ramp <= x <= a + ramp + 1.2e-6:
                v += 10e3 * (x - a - ramp)
            if k == 0 and AZLATE["t_cal"] <= x <= AZLATE["t_cal"] + 20e-9:
                v += 0.010 * (1 - abs(x - AZLATE["t_cal"] - 10e-9) / 10e-9)
            if a + 0.3e-6 <= x <= a + 0.5e-6:
                w = cases[k][1] * 1e-3 * (1 - abs(x - a - 0.4e-6) / 0.1e-6)
        csa.append(v)
        lift.append(w)
    return gm.read_wrdata(write({"time": t, "az": ramp_edges(az_e, t), "chk": ramp_edges(chk_e, t),
                                 "ready": ramp_edges(rdy_e, t), "dout": ramp_edges(dout_e, t),
                                 "hit": ramp_edges(hit_e, t), "dchk": ramp_edges(dchk_e, t),
                                 "csa_out": csa, "lift": lift}))


def flat_noise(level=1e-6, f_top=1e6, points=2001):
    f = [f_top * k / (points - 1) for k in range(1, points)]
    return {"frequency": f, "onoise_spectrum": [level] * len(f)}


class Noise(unittest.TestCase):
    def test_flat_spectrum_rms_and_rate(self):
        sigma, rate = gm.spectrum_moments(*flat_noise().values())
        self.assertAlmostEqual(sigma, 1e-3, delta=1e-6)
        self.assertAlmostEqual(rate, 1e6 / math.sqrt(3), delta=1e3)

    def test_band_limit_cuts_the_top(self):
        f = [1e3 * k for k in range(1, 2001)]
        s = [1e-6 if x <= 1e6 else 1e-5 for x in f]
        sigma, _ = gm.spectrum_moments(f, s, 1e6)
        self.assertAlmostEqual(sigma, 1e-3, delta=1e-5)
        sigma, _ = gm.spectrum_moments(f, s)
        self.assertGreater(sigma, 5e-3)

    def test_rice_level_known_value(self):
        # 1 MHz crossings, 1 us, 1e-4 trips: sqrt(2 ln 5000) = 4.127 sigma
        self.assertAlmostEqual(gm.rice_level(1e-3, 1e6, 1e-6, 1e-4), 4.127e-3, delta=2e-6)
        self.assertEqual(gm.rice_level(1e-3, 1e3, 1e-6, 1.0), 0.0)

    def test_bad_spectra_fail(self):
        with self.assertRaises(gm.MeasureError):
            gm.spectrum_moments([1.0, 2.0], [1e-6, 1e-6])
        with self.assertRaises(gm.MeasureError):
            gm.spectrum_moments([1.0, 3.0, 2.0], [1e-6] * 3)
        with self.assertRaises(gm.MeasureError):
            gm.spectrum_moments([1.0, 2.0, 3.0], [0.0] * 3)
        with self.assertRaises(gm.MeasureError):
            gm.spectrum_moments([1e9, 2e9, 3e9], [1e-6] * 3, 1e8)
        with self.assertRaises(gm.MeasureError):
            gm.rice_level(0.0, 1e6, 1e-6, 1e-4)


class AzLate(unittest.TestCase):
    hits_at = 0.4e-6     # into AZ: 0.4 us before it falls

    def hits(self, cases):
        return [(AZLATE["t_az1"] + k * AZLATE["t_cyc"] + self.hits_at, k * 1e-16)
                for k, c in enumerate(cases) if c[0] is not None]

    def measure(self, cases, hits=None):
        rows = [(0.0 if c[0] is None else c[0],) + tuple(c[1:]) for c in cases]
        d = azlate_record(rows)
        return gm.measure_azlate(d, flat_noise(), VDD, AZLATE["t_az1"], AZLATE["t_cyc"], len(cases),
                                 AZLATE["t_azw"], AZLATE["t_ramp"], AZLATE["t_cal"], AZLATE["q_cal_e"],
                                 self.hits(cases) if hits is None else hits)

    def test_shifts_lifts_and_misses(self):
        cases = [(None, 0.3, False, True), (None, 0.2, False, True),
                 (0.5, 8.0, False, True), (3.0, 20.0, True, True), (0.2, 6.0, False, True)]
        f = self.measure(cases)
        # gain 10 uV/e: 0.5 mV is 50 e, within a 2 ns step of the 10 mV/us ramp (2 e)
        self.assertAlmostEqual(f["thr_clean_e"], 800, delta=2)
        self.assertAlmostEqual(f["shift_200ac_400ns_e"], 50, delta=2)
        self.assertAlmostEqual(f["lift_200ac_400ns_mv"], 8.0, delta=0.1)
        self.assertEqual(f["caught_200ac_400ns"], 0)
        self.assertEqual(f["missed"], 1)
        self.assertAlmostEqual(f["worst_missed_e"], 50, delta=2)
        self.assertAlmostEqual(f["must_lift_mv"], 8.0, delta=0.1)
        self.assertAlmostEqual(f["settle_mv"], 0.3, delta=0.01)
        self.assertAlmostEqual(f["lift_noise_uv"], 1000, delta=1)
        # 0.3 mV and 1 mV rms at 0.577 MHz over 0.8 us for 1e-4 trips: 0.3 + 4.02 mV
        self.assertAlmostEqual(f["quiet_mv"], 0.3 + 1e3 * gm.rice_level(1e-3, 1e6 / math.sqrt(3), 0.8e-6, 1e-4),
                               delta=0.01)

    def test_worst_and_smallest_lift_in_either_order(self):
        a = (0.5, 8.0, False, True)
        b = (0.9, 5.0, False, True)
        clean = [(None, 0.3, False, True), (None, 0.2, False, True)]
        for order in ([a, b], [b, a]):
            f = self.measure(clean + order)
            self.assertAlmostEqual(f["must_lift_mv"], 5.0, delta=0.1)
            self.assertAlmostEqual(f["worst_missed_e"], 90, delta=2)
            self.assertEqual(f["missed"], 2)

    def test_negative_shift_counts_and_failed_check_catches(self):
        cases = [(None, 0.3, False, True), (None, 0.2, False, True),
                 (-0.6, 7.0, False, True), (0.8, 3.0, False, False)]
        f = self.measure(cases)
        self.assertAlmostEqual(f["shift_200ac_400ns_e"], -60, delta=2)
        self.assertEqual(f["missed"], 1)
        self.assertAlmostEqual(f["worst_missed_e"], 60, delta=2)
        self.assertAlmostEqual(f["must_lift_mv"], 7.0, delta=0.1)  # the failed check's case is not the watch's

    def test_clean_cycle_that_trips_fails(self):
        cases = [(None, 0.3, False, True), (None, 0.2, True, True), (0.5, 8.0, False, True)]
        with self.assertRaises(gm.MeasureError):
            self.measure(cases)

    def test_two_hits_of_one_name_fail(self):
        cases = [(None, 0.3, False, True), (None, 0.2, False, True), (0.5, 8.0, False, True),
                 (0.5, 8.0, False, True)]
        same = [(AZLATE["t_az1"] + k * AZLATE["t_cyc"] + self.hits_at, 2e-16) for k in (2, 3)]
        with self.assertRaises(gm.MeasureError):
            self.measure(cases, same)

    def test_hit_outside_az_fails(self):
        cases = [(None, 0.3, False, True), (None, 0.2, False, True), (0.5, 8.0, False, True)]
        late = [(AZLATE["t_az1"] + 2 * AZLATE["t_cyc"] + 1.0e-6, 2e-16)]
        with self.assertRaises(gm.MeasureError):
            self.measure(cases, late)
        with self.assertRaises(gm.MeasureError):
            self.measure(cases, [])

    def test_early_dout_fails(self):
        cases = [(None, 0.3, False, True), (None, 0.2, False, True), (-9.0, 8.0, False, True)]
        with self.assertRaises(gm.MeasureError):
            self.measure(cases)

    def test_missing_noise_file_fails(self):
        d = tempfile.mkdtemp()
        cases = [(0.0, 0.3, False, True), (0.0, 0.2, False, True), (0.5, 8.0, False, True)]
        os.replace(write({"time": [0.0, 1e-9, 2e-9], "csa_out": [0.0] * 3}), os.path.join(d, "azlate.dat"))
        with open(os.path.join(d, "azlate.args"), "w") as f:
            f.write("vdd 1.8\nt_az1 1e-6\nt_cyc 4e-6\nncyc 3\nt_azw 8e-7\nt_ramp 1.9e-6\nt_cal 2.6e-6\n"
                    "q_cal_e 1000\nhit 9.4e-6 2e-16\n")
        with self.assertRaises(gm.MeasureError):
            gm.measure("azlate", d)
        del cases


class CommandLine(unittest.TestCase):
    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            rc = gm.main(argv)
        return rc, out.getvalue(), err.getvalue()

    def folder(self, args_text, bench="pixel"):
        d = tempfile.mkdtemp()
        os.replace(pixel_record(), os.path.join(d, f"{bench}.dat"))
        with open(os.path.join(d, f"{bench}.args"), "w") as f:
            f.write(args_text)
        return d

    def test_prints_figures(self):
        rc, out, _ = self.run_main(["pixel", self.folder("vdd 1.8\nvddd 1.8\nt_en 1e-6\nt_hit 6e-6\n"
                                                         "rload_w 0.35\nrload_l 55\n")])
        self.assertEqual(rc, 0)
        self.assertIn("i_pre_ua = 4.5", out)
        self.assertIn("pulses = 1", out)
        self.assertIn("t_wake_us = 3", out)
        self.assertIn("p_logic_off_uw = 3.6", out)

    def test_missing_file_prints_nothing_and_fails(self):
        rc, out, err = self.run_main(["pixel", tempfile.mkdtemp()])
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")
        self.assertIn("cannot read", err)

    def test_missing_setting_fails(self):
        rc, out, err = self.run_main(["pixel", self.folder("vdd 1.8\nvddd 1.8\nt_en 1e-6\n")])
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")
        self.assertIn("t_hit", err)

    def test_missing_vddd_fails(self):
        folder = self.folder("vdd 1.8\nt_en 1e-6\nt_hit 6e-6\n")
        rc, out, err = self.run_main(["pixel", folder])
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")
        self.assertIn("vddd", err)

    def test_garbled_setting_fails(self):
        rc, out, _ = self.run_main(["pixel", self.folder("vdd 1.8\nvddd 1.8\nt_en one\nt_hit 6e-6\n")])
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")

    def test_probe_lines(self):
        fd, path = tempfile.mkstemp(suffix=".args")
        with os.fdopen(fd, "w") as f:
            f.write("vdd 1.8\nhit 5e-6 1000\nprobe 2fc 6e-6 12483\n")
        a = gm.read_args(path)
        self.assertEqual(a["hits"], [(5e-6, 1000.0)])
        self.assertEqual(a["probes"], [("2fc", 6e-6, 12483.0)])
        for bad in ("probe 2fc 6e-6\n", "probe 2fc 6e-6 many\n", "probe 2-fc 6e-6 100\n"):
            with open(path, "w") as f:
                f.write(bad)
            with self.assertRaises(gm.MeasureError):
                gm.read_args(path)

    def test_unknown_bench_fails(self):
        d = self.folder("vdd 1.8\n")
        os.replace(os.path.join(d, "pixel.dat"), os.path.join(d, "nosuch.dat"))
        os.replace(os.path.join(d, "pixel.args"), os.path.join(d, "nosuch.args"))
        rc, out, _ = self.run_main(["nosuch", d])
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()


CASES = os.path.join(os.path.dirname(__file__), "cases", "gates")


class GateNets(unittest.TestCase):
    def test_flat_names_of_gates_inside_the_cells(self):
        # ports map to the parent's nets, a dummy with drain, gate and source on one net and a device
        # outside the four cells are left out, and the .control block is not read
        nets = gm.gate_nets([os.path.join(CASES, "top.sp")])
        self.assertEqual(nets, ["a", "en", "xtop.xcell.mid"])

    def test_port_count_mismatch_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.gate_nets([os.path.join(CASES, "bad_ports.sp")])

    def test_missing_file_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.gate_nets([os.path.join(CASES, "nothing.sp")])

    def test_no_cell_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.gate_nets([os.path.join(CASES, "top.sp")], cells=("gempix_bias",))

    def test_committed_list_is_the_schematic_one(self):
        # pdown saves benches/pdown_gates.spice, and a name missing from the circuit stops its run: after a
        # change of gates, write it afresh with the command on its second line
        root = os.path.join(os.path.dirname(__file__), "..")
        files = ["benches/gempix_env.spice", "blocks/gempix_pixel.spice", "blocks/gempix_disc.spice"]
        files += [f"blocks/{c}.spice" for c in gm.MACRO_CELLS]
        cwd = os.getcwd()
        os.chdir(root)
        try:
            nets = set(gm.gate_nets(files)) - set(gm.PDOWN_SUPPLIES)
            with open("benches/pdown_gates.spice") as f:
                saved = f.read().split("(")[1].split(")")[0].split()
        finally:
            os.chdir(cwd)
        self.assertEqual(sorted(nets), sorted(saved))


class PdownGates(unittest.TestCase):
    nets = ["0", "a", "b", "c", "vbl", "vdda"]

    def test_counts_nets_off_the_rails_either_rail(self):
        values = {"a": 0.004, "b": 1.795, "c": 0.35, "vbl": 0.45, "vdda": 1.8}
        fig, listing = gm.measure_pdown_gates(values, self.nets, 1.8, 12e-6, 17e-6, ("vbl",), ("0", "vdda"))
        self.assertEqual(fig, {"gates_checked": 3, "gates_off_rail": 1})
        self.assertEqual(listing[0], ("c", 0.35, True))
        values.update({"a": 0.35, "c": 0.0})
        fig, listing = gm.measure_pdown_gates(values, self.nets, 1.8, 12e-6, 17e-6, ("vbl",), ("0", "vdda"))
        self.assertEqual(listing[0], ("a", 0.35, True))
        # 11 mV from either rail is off them
        values.update({"a": 0.011, "b": 1.789})
        fig, _ = gm.measure_pdown_gates(values, self.nets, 1.8, 12e-6, 17e-6, ("vbl",), ("0", "vdda"))
        self.assertEqual(fig["gates_off_rail"], 2)

    def test_net_without_value_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.measure_pdown_gates({"a": 0.0, "b": 0.0, "vbl": 0.45}, self.nets, 1.8, 12e-6, 17e-6,
                                   ("vbl",), ("0", "vdda"))

    def test_wrong_time_fails(self):
        with self.assertRaises(gm.MeasureError):
            gm.measure_pdown_gates({"a": 0.0, "b": 0.0, "c": 0.0, "vbl": 0.45}, self.nets, 1.8, 12e-6,
                                   16e-6, ("vbl",), ("0", "vdda"))

    def test_values_file(self):
        path = write({"time": [0]})
        with open(path, "w") as f:
            f.write("gates\nxpix.a 1.8\nxpix.b 3.5E-05\n")
        self.assertEqual(gm.read_values(path), {"xpix.a": 1.8, "xpix.b": 3.5e-05})
        with open(path, "w") as f:
            f.write("gates\nxpix.a 1.8\nxpix.b\n")
        with self.assertRaises(gm.MeasureError):
            gm.read_values(path)
        with open(path, "w") as f:
            f.write("xpix.a 1.8\n")
        with self.assertRaises(gm.MeasureError):
            gm.read_values(path)
