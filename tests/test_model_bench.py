"""Tests of scripts/model_bench.py: CSA and discriminator extraction on signals with known answers, the
model's printout, and bad input."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gempix_meas as gm  # noqa: E402
import model_bench as mb  # noqa: E402

VDD = 1.8


def grid(t0, t1, dt):
    n = int(round((t1 - t0) / dt))
    return [t0 + k * dt for k in range(n + 1)]


# ---- CSA STAND-IN
# Each hit: a 10 ns linear rise to GAIN * q, a fall at SLOPE to UNDER below the baseline, 100 ns back.
BASE = 0.46
GAIN = 6e13
SLOPE = 2e6
UNDER = 8e-3


def pulse(x, q):
    amp = GAIN * q
    if x < 0:
        return 0.0
    if x < 10e-9:
        return amp * x / 10e-9
    t_low = 10e-9 + (amp + UNDER) / SLOPE
    if x < t_low:
        return amp - SLOPE * (x - 10e-9)
    if x < t_low + 100e-9:
        return -UNDER * (1 - (x - t_low) / 100e-9)
    return 0.0


def csa_wave(gain=GAIN):
    t = grid(0, mb.CSA_STOP, 0.1e-9)
    out = [BASE + sum(gain / GAIN * pulse(x - th, q) for th, q in mb.CSA_HITS) for x in t]
    return t, out


class CsaShape(unittest.TestCase):
    def test_known_figures(self):
        t, out = csa_wave()
        s = mb.csa_shape(t, out, mb.CSA_HITS)
        self.assertAlmostEqual(s["peak4"], GAIN * 4e-15, delta=1e-4)
        self.assertAlmostEqual(s["slope8"], SLOPE, delta=0.01 * SLOPE)
        self.assertAlmostEqual(s["fall1"], 0.6 * GAIN * 1e-15 / SLOPE, delta=0.3e-9)
        self.assertAlmostEqual(s["under4"], UNDER, delta=1e-5)
        self.assertAlmostEqual(s["base"], BASE, delta=1e-6)

    def test_gain_follows_amplitude(self):
        t, out = csa_wave(2 * GAIN)
        self.assertAlmostEqual(mb.csa_shape(t, out, mb.CSA_HITS)["peak4"], 2 * GAIN * 4e-15, delta=1e-4)

    def test_inverted_pulses_fail(self):
        t, out = csa_wave()
        with self.assertRaises(gm.MeasureError):
            mb.csa_shape(t, [2 * BASE - v for v in out], mb.CSA_HITS)

    def test_wrong_hit_list_fails(self):
        t, out = csa_wave()
        with self.assertRaises(gm.MeasureError):
            mb.csa_shape(t, out, mb.CSA_HITS[::-1])


class CsaParams(unittest.TestCase):
    def test_gain_counts_the_returned_charge(self):
        # a feedback current of 10 nA from each hit to its peak: 0.1 fC of 1 fC returned by the 1 fC peak
        t, out = csa_wave()
        i_fb = [5e-9 + (10e-9 if any(0 <= x - th < 10e-9 for th, _ in mb.CSA_HITS) else 0.0) for x in t]
        p = mb.csa_params(t, out, i_fb, mb.CSA_HITS)
        self.assertAlmostEqual(p["gain"], GAIN * 1e-15 / 0.9e-15, delta=0.01 * GAIN)
        self.assertAlmostEqual(p["i_dis"], SLOPE / p["gain"], delta=0.02 * p["i_dis"])
        self.assertAlmostEqual(p["i_tail"] - p["i_dis"], mb.I_LEAK, delta=1e-12)


class FitStep(unittest.TestCase):
    def test_each_parameter_moves_the_right_way(self):
        p = {"gain": 6e13, "i_tail": 45e-9, "v_pair": 40e-3, "t_mirror": 13e-9, "i_dis": 40e-9}
        target = {"peak4": 0.24, "slope8": 2e6, "fall1": 40e-9, "under4": 8e-3}
        got = {"peak4": 0.48, "slope8": 1e6, "fall1": 20e-9, "under4": 2e-3}
        q = mb.fit_step(p, target, got)
        self.assertAlmostEqual(q["gain"], 3e13)
        self.assertAlmostEqual(q["i_tail"] - mb.I_LEAK, 80e-9)
        self.assertAlmostEqual(q["v_pair"], 80e-3)
        self.assertAlmostEqual(q["t_mirror"], 26e-9)
        self.assertAlmostEqual(mb.fit_error(target, got), 100.0)


# ---- DISCRIMINATOR STAND-IN
# The model's comparator with known levels: the decision follows the overdrive through a pole T_POLE, and
# DCHK follows it after T_DR (rise) or T_DF (fall). CHK lowers the trip by V_CHECK, THR lifts REF by V_STEP.
V_B = 0.46
V_STEP = 12e-3
V_CHECK = 8e-3
V_OFS = 1e-3
V_HYST = 4e-3
T_POLE = 30e-9
T_DR = 12e-9
T_DF = 20e-9


def near_shape():
    # 2 ns rise to 1, then an exponential return with 36 ns
    return [(k * 1e-9, min(1.0, k / 2.0) * (2.718281828 ** (-max(0, k - 2) / 36.0))) for k in range(401)]


def fires(amp):
    level = V_OFS + V_STEP
    shape = near_shape()
    t = [a for a, _ in shape]
    return max(mb.lowpass(t, [amp * v - level for _, v in shape], T_POLE)) > 0


def ladder_bounds():
    d = mb.DISC
    lo, hi = d["a_lo"], d["a_hi"]
    for _ in range(d["n_ladder"]):
        mid = 0.5 * (lo + hi)
        if fires(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi


def disc_wave(csa_pulse):
    d = mb.DISC
    pts = [(0, 0), (d["t_c0"], 0), (d["t_c0"] + 1e-9, d["v_c0"]), (d["t_c1"], d["v_c1"]), (d["t_cback"], 0),
           (d["t_s0"], 0), (d["t_s1"], d["v_s1"]), (d["t_s2"], d["v_s2"]), (d["t_s3"], d["v_s3"]),
           (d["t_s3"] + 0.1e-6, 0)] + [(d["t_f0"] + a, b) for a, b in csa_pulse] + [(d["t_l0"], 0)]
    t = grid(0, d["t_l0"], 0.1e-9)
    inp = [V_B + gm.interp_at([a for a, _ in pts], [b for _, b in pts], x) for x in t]
    ref, dchk, dout = [], [], []
    decision, out, over, rise_at, fall_at = False, False, -V_OFS, None, None
    for k, (x, v) in enumerate(zip(t, inp)):
        chk = d["t_chr"] <= x < d["t_chf"]
        rdy = x >= d["t_rdy"]
        thr = x >= d["t_thr"]
        ref.append(V_B - (V_CHECK if chk else 0.0) + (V_STEP if thr else 0.0))
        if chk:
            trip = V_B + V_OFS - V_CHECK
        else:
            trip = V_B + V_OFS + (V_STEP if thr else 0.0) - (V_HYST if out and rdy else 0.0)
        if k:
            over += (v - trip - over) * (1 - 2.718281828459045 ** (-(x - t[k - 1]) / T_POLE))
        if not decision and over > 0:
            decision, rise_at = True, x + T_DR
        elif decision and over <= 0:
            decision, fall_at = False, max(x + T_DF, rise_at or 0.0)
        if rise_at is not None and x >= rise_at - 1e-12:
            out, rise_at = True, None
        if fall_at is not None and rise_at is None and x >= fall_at - 1e-12:
            out, fall_at = False, None
        dchk.append(VDD if out else 0.0)
        dout.append(VDD if out and rdy else 0.0)
    return t, inp, dchk, dout, ref


def triangle():
    # 240 mV in 10 ns, then down at 2 mV/ns to -9 mV and back over 100 ns
    return [(k * 1e-9, pulse(k * 1e-9, 4e-15)) for k in range(401)]


class DiscParams(unittest.TestCase):
    def extract(self, **change):
        t, inp, dchk, dout, ref = disc_wave(triangle())
        lo, hi = ladder_bounds()
        args = dict(t=t, inp=inp, dchk=dchk, dout=dout, ref=ref, vdd=VDD, times=mb.DISC, slow=mb.SLOW,
                    near=near_shape(), a_lo=lo, a_hi=hi)
        args.update(change)
        return mb.disc_params(**args)

    def test_known_levels_and_delays(self):
        p = self.extract()
        self.assertAlmostEqual(p["v_thr"], V_OFS + V_STEP, delta=0.1e-3)
        self.assertAlmostEqual(p["v_step"], V_STEP, delta=0.05e-3)
        self.assertAlmostEqual(p["v_check"], V_CHECK, delta=0.15e-3)
        self.assertAlmostEqual(p["v_offset"], V_OFS, delta=0.1e-3)
        self.assertAlmostEqual(p["v_hyst"], V_HYST, delta=0.15e-3)
        self.assertAlmostEqual(p["t_pole"], T_POLE, delta=0.1 * T_POLE)
        self.assertAlmostEqual(p["t_delay_rise"], T_DR, delta=0.5e-9)
        self.assertAlmostEqual(p["t_delay_fall"], T_DF, delta=0.3e-9)

    def test_pole(self):
        t = grid(0, 200e-9, 0.1e-9)
        step = [2e-3 if x >= 10e-9 else 0.0 for x in t]
        # 2 mV step through 20 ns: 1 mV after 20 ln 2 = 13.9 ns
        self.assertAlmostEqual(mb.pole_cross(t, step, 1e-3, 20e-9), 10e-9 + 20e-9 * 0.6931, delta=0.2e-9)
        self.assertIsNone(mb.pole_cross(t, step, 2.5e-3, 20e-9))
        # a 30 ns pulse of 2 mV reaches 1 - exp(-30/tau) of it: 1 mV at tau = 30 / ln 2 = 43.3 ns
        pulse30 = [2e-3 if 10e-9 <= x < 40e-9 else 0.0 for x in t]
        self.assertAlmostEqual(mb.fit_pole(t, [v / 2e-3 for v in pulse30], 2e-3, 1e-3), 43.28e-9, delta=0.3e-9)
        with self.assertRaises(gm.MeasureError):
            mb.fit_pole(t, [v / 2e-3 for v in pulse30], 2e-3, 3e-3)

    def test_no_pulse_fails(self):
        t, inp, dchk, dout, ref = disc_wave(triangle())
        with self.assertRaises(gm.MeasureError):
            self.extract(dout=[0.0] * len(t))

    def test_bad_ladder_fails(self):
        with self.assertRaises(gm.MeasureError):
            self.extract(a_lo=5e-3, a_hi=4e-3)
        with self.assertRaises(gm.MeasureError):
            self.extract(a_lo=1e-3, a_hi=2e-3)   # fired below the trip

    def test_falling_step_fails(self):
        t, inp, dchk, dout, ref = disc_wave(triangle())
        with self.assertRaises(gm.MeasureError):
            self.extract(ref=[2 * V_B - r for r in ref])


class HitThreshold(unittest.TestCase):
    def hits(self, fired):
        return [(q * 1e-18, n, None, None, 0.0, 0.0) for q, n in fired]

    def test_midpoint_and_disorder(self):
        q, bad = mb.hit_threshold(self.hits([(100, 0), (110, 0), (120, 1), (130, 0), (140, 1), (150, 1)]))
        self.assertAlmostEqual(q, 135e-18)
        self.assertEqual(bad, 1)
        q, bad = mb.hit_threshold(self.hits([(100, 0), (110, 0), (120, 1), (130, 2)]))
        self.assertAlmostEqual(q, 115e-18)
        self.assertEqual(bad, 0)

    def test_unbracketed_sweeps_fail(self):
        for fired in ([(100, 1), (110, 1)], [(100, 0), (110, 0)], [(110, 0), (100, 1)]):
            with self.assertRaises(gm.MeasureError):
                mb.hit_threshold(self.hits(fired))

    def test_ladder_file(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "ladder.txt")
            with open(path, "w") as f:
                f.write("a_lo 0.0121\na_hi 0.0122\n")
            self.assertEqual(mb.read_ladder(path), {"a_lo": 0.0121, "a_hi": 0.0122})
            with open(path, "w") as f:
                f.write("a_lo 0.0121\n")
            with self.assertRaises(gm.MeasureError):
                mb.read_ladder(path)
            with open(path, "w") as f:
                f.write("a_lo x\na_hi 1\n")
            with self.assertRaises(gm.MeasureError):
                mb.read_ladder(path)
            mb.unmoved({"q_lo": 1500, "q_hi": 1510}, 300, 3700, "test")
            with self.assertRaises(gm.MeasureError):
                mb.unmoved({"q_lo": 3690, "q_hi": 3700}, 300, 3700, "test")
            with self.assertRaises(gm.MeasureError):
                mb.unmoved({"q_lo": 300, "q_hi": 306}, 300, 3700, "test")
            with open(path, "w") as f:
                f.write("q_lo 1500\nq_hi 1400\n")
            with self.assertRaises(gm.MeasureError):
                mb.read_bounds(path, ("q_lo", "q_hi"))


class ModelPrintout(unittest.TestCase):
    GOOD = ("ready t_s=3.3e-06\n"
            "hit q_c=1.000000e-15 pulses=1 toa_s=1.0e-08 tot_s=8.0e-08 peak_v=6.0e-02 t_peak_s=1.1e-08\n"
            "hit q_c=4.000000e-15 pulses=1 toa_s=1.0e-08 tot_s=1.4e-07 peak_v=2.4e-01 t_peak_s=1.1e-08\n"
            "hit q_c=8.000000e-15 pulses=1 toa_s=1.0e-08 tot_s=2.4e-07 peak_v=4.8e-01 t_peak_s=1.2e-08\n"
            "done\n")

    def test_parses_hits(self):
        hits = mb.parse_hits(self.GOOD)
        self.assertEqual(len(hits), 3)
        charges, tots = mb.tot_curve(hits)
        self.assertAlmostEqual(mb.tot_at(charges, tots, 4e-15), 1.4e-7)

    def test_garbled_line_fails(self):
        with self.assertRaises(gm.MeasureError):
            mb.parse_hits(self.GOOD.replace("tot_s=1.4e-07", "tot_s=abc"))

    def test_unfinished_run_fails(self):
        with self.assertRaises(gm.MeasureError):
            mb.parse_hits(self.GOOD.replace("done\n", ""))

    def test_missed_hit_fails(self):
        text = self.GOOD.replace("pulses=1 toa_s=1.0e-08 tot_s=8.0e-08 ", "pulses=0 ")
        with self.assertRaises(gm.MeasureError):
            mb.tot_curve(mb.parse_hits(text))

    def test_missing_charge_fails(self):
        charges, tots = mb.tot_curve(mb.parse_hits(self.GOOD))
        with self.assertRaises(gm.MeasureError):
            mb.tot_at(charges, tots, 5e-15)

    def test_table_needs_done(self):
        self.assertEqual(mb.read_table("time csa_out\n0 0.4\n1e-9 0.5\ndone\n")["csa_out"], [0.4, 0.5])
        with self.assertRaises(gm.MeasureError):
            mb.read_table("time csa_out\n0 0.4\n1e-9 0.5\n")
        with self.assertRaises(gm.MeasureError):
            mb.read_table("time csa_out\n0 0.4\n1e-9\ndone\n")


class MacroTot(unittest.TestCase):
    def waves(self, t_ready):
        t = grid(0, mb.TOT4_STOP, 1e-9)
        ready = [VDD if x >= t_ready else 0.0 for x in t]
        dout = [VDD if mb.TOT4_HIT + 15e-9 <= x < mb.TOT4_HIT + 160e-9 else 0.0 for x in t]
        return t, dout, ready

    def test_known_width(self):
        t, dout, ready = self.waves(4.19e-6)
        tot, n = mb.tot_of_pixel(t, dout, ready, VDD, mb.TOT4_HIT, mb.TOT4_STOP)
        self.assertAlmostEqual(tot, 145e-9, delta=1e-9)
        self.assertEqual(n, 1)

    def test_hit_before_ready_fails(self):
        t, dout, ready = self.waves(mb.TOT4_HIT + 1e-6)
        with self.assertRaises(gm.MeasureError):
            mb.tot_of_pixel(t, dout, ready, VDD, mb.TOT4_HIT, mb.TOT4_STOP)

    def test_broken_pulse_reads_its_span(self):
        t, dout, ready = self.waves(4.19e-6)
        dout = [VDD if (mb.TOT4_HIT + 200e-9 <= x < mb.TOT4_HIT + 210e-9) else v for x, v in zip(t, dout)]
        tot, n = mb.tot_of_pixel(t, dout, ready, VDD, mb.TOT4_HIT, mb.TOT4_STOP)
        self.assertAlmostEqual(tot, 195e-9, delta=1e-9)
        self.assertEqual(n, 2)

    def test_no_pulse_or_no_end_fails(self):
        t, dout, ready = self.waves(4.19e-6)
        with self.assertRaises(gm.MeasureError):
            mb.tot_of_pixel(t, [0.0] * len(t), ready, VDD, mb.TOT4_HIT, mb.TOT4_STOP)
        stuck = [VDD if x >= mb.TOT4_HIT + 15e-9 else 0.0 for x in t]
        with self.assertRaises(gm.MeasureError):
            mb.tot_of_pixel(t, stuck, ready, VDD, mb.TOT4_HIT, mb.TOT4_STOP)


class Tot4Error(unittest.TestCase):
    def test_magnitude_either_side(self):
        self.assertAlmostEqual(mb.tot4_error_pct(110.0, 100.0), 10.0)
        self.assertAlmostEqual(mb.tot4_error_pct(90.0, 100.0), 10.0)
        self.assertAlmostEqual(mb.tot4_error_pct(200.0, 100.0), 100.0)

    def test_bad_transistor_figure_fails(self):
        with self.assertRaises(gm.MeasureError):
            mb.tot4_error_pct(100.0, 0.0)


class Decks(unittest.TestCase):
    def test_defparams_name_every_parameter(self):
        p = {k: 1.0 for _, k in mb.CSA_FIELDS + mb.DISC_FIELDS}
        p["v_offset"] = 2e-3
        text = mb.model_defparams("gempix_hits_tb", p)
        for name, _ in mb.CSA_FIELDS + mb.DISC_FIELDS:
            self.assertIn(f"gempix_hits_tb.dut.u_fe.{name} =", text)
        self.assertIn("gempix_hits_tb.dut.V_OFFSET = 2.000000e-03;", text)

    def test_missing_parameter_fails(self):
        with self.assertRaises(KeyError):
            mb.model_defparams("gempix_csa_tb", {"gain": 6e13})

    def test_bench_needs_signoff(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(mb.BenchError):
                mb.bench()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
