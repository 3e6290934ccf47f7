import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures as ff  # noqa: E402

FINISH_RPT = """finish report_checks -path_delay min
Startpoint: a
Corner: fast
                                  0.09   slack (MET)
finish report_checks -path_delay max
Startpoint: b
Corner: slow
                                  5.59   slack (MET)
"""
SDC = """create_clock -name clk -period 25.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""
DRC_RPT = """violation type: Short
	srcs: net1 net2
	bbox = ( 1, 1 ) - ( 2, 2 ) on Layer met1
violation type: Metal Spacing
	srcs: net3
	bbox = ( 3, 3 ) - ( 4, 4 ) on Layer met2
"""
ROUTE_LOG = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
"""
REPORT = {
    "finish__timing__setup__ws": -0.25,
    "finish__timing__hold__ws": 0.0885,
    "finish__design__instance__count__stdcell": 232,
    "finish__design__instance__count__class:sequential_cell": 33,
    "finish__design__instance__area__stdcell": 1993.16,
    "finish__design__core__area": 5139.93,
}


def work_tree(report=None, finish=FINISH_RPT, sdc=SDC, drc=DRC_RPT, drc_count=2, route_log=ROUTE_LOG, skip=()):
    work = tempfile.mkdtemp()
    files = {
        ("logs", "6_report.json"): json.dumps(REPORT if report is None else report),
        ("logs", "5_2_route.json"): json.dumps({"detailedroute__route__drc_errors": drc_count}),
        ("logs", "5_2_route.log"): route_log,
        ("reports", "6_finish.rpt"): finish,
        ("reports", "5_route_drc.rpt"): drc,
        ("results", "6_final.sdc"): sdc,
    }
    for (kind, name), text in files.items():
        if name in skip:
            continue
        folder = ff.stage_dir(work, kind)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, name), "w") as f:
            f.write(text)
    return work


class Figures(unittest.TestCase):
    def test_known_figures(self):
        fig = ff.figures(work_tree())
        self.assertEqual(fig["setup_slack_ns"], -0.25)     # a miss keeps its sign
        self.assertAlmostEqual(fig["hold_slack_ns"], 0.0885)
        self.assertEqual(fig["drc_markers"], 2)
        self.assertEqual(fig["antenna_nets"], 1)           # the last check, after repair
        self.assertEqual(fig["violations"], 3)
        self.assertEqual(fig["cells"], 232)
        self.assertEqual(fig["flops"], 33)
        self.assertAlmostEqual(fig["area_um2"], 1993.16)

    def test_clean_route_reads_zero(self):
        fig = ff.figures(work_tree(drc="", drc_count=0, route_log="[INFO ANT-0002] Found 0 net violations.\n"))
        self.assertEqual(fig["violations"], 0)

    def test_missing_report_fails(self):
        for name in ("6_report.json", "5_route_drc.rpt", "5_2_route.log", "6_finish.rpt", "6_final.sdc"):
            with self.subTest(name=name), self.assertRaises(ff.FigureError):
                ff.figures(work_tree(skip=(name,)))

    def test_missing_metric_fails(self):
        report = dict(REPORT)
        del report["finish__timing__hold__ws"]
        with self.assertRaises(ff.FigureError):
            ff.figures(work_tree(report=report))

    def test_garbled_metrics_fail(self):
        report = dict(REPORT, finish__timing__setup__ws="N/A")
        with self.assertRaises(ff.FigureError):
            ff.figures(work_tree(report=report))

    def test_one_corner_only_fails(self):
        with self.assertRaises(ff.FigureError):
            ff.figures(work_tree(finish=FINISH_RPT.replace("Corner: fast", "Corner: slow")))

    def test_no_derate_fails(self):
        with self.assertRaises(ff.FigureError):
            ff.figures(work_tree(sdc=SDC.replace("set_timing_derate -late 1.0500\n", "")))

    def test_report_and_router_count_must_agree(self):
        with self.assertRaises(ff.FigureError):
            ff.figures(work_tree(drc_count=5))

    def test_no_antenna_line_fails(self):
        with self.assertRaises(ff.FigureError):
            ff.figures(work_tree(route_log="[INFO DRT-0180] Post processing.\n"))


if __name__ == "__main__":
    unittest.main()
