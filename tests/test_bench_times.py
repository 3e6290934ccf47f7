import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402


def run_folder(root, bench, corner, start, end):
    path = os.path.join(root, "spec", bench, corner)
    os.makedirs(path)
    for name, stamp in (("run.sp", start), ("run.log.cmd", start + 1), ("run.log", end)):
        with open(os.path.join(path, name), "w") as f:
            f.write("x")
        os.utime(os.path.join(path, name), (stamp, stamp))
    return path


class BenchTimes(unittest.TestCase):
    def test_spans_summed_per_bench(self):
        with tempfile.TemporaryDirectory() as top:
            config = os.path.join(top, "gempix")
            run_folder(config, "thresh", "tt_s1", 1000, 1120)
            run_folder(config, "thresh", "tt_s2", 2000, 2300)
            run_folder(config, "enc", "tt", 5000, 5030)
            runs = bench_times.bench_runs(os.path.join(config, "spec"))
            self.assertEqual(sorted(runs["thresh"]), [120, 300])
            self.assertEqual(runs["enc"], [30])
            text = bench_times.table([config])
            self.assertIn("| gempix | thresh | 2 | 7.0 | 5.0 |", text)
            self.assertIn("| gempix | enc | 1 | 0.5 | 0.5 |", text)
            # longest bench first
            self.assertLess(text.index("| thresh |"), text.index("| enc |"))
            self.assertIn("| all | | | 7.5 | |", text)

    def test_folder_without_files_fails(self):
        with tempfile.TemporaryDirectory() as top:
            path = os.path.join(top, "gempix", "spec", "pixel", "tt")
            os.makedirs(path)
            with open(os.path.join(path, "run.log.cmd"), "w") as f:
                f.write("x")
            with self.assertRaises(bench_times.TimesError):
                bench_times.table([os.path.join(top, "gempix")])

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(bench_times.TimesError):
                bench_times.table([os.path.join(top, "gempix")])
            os.makedirs(os.path.join(top, "gempix", "spec", "thresh"))
            with self.assertRaises(bench_times.TimesError):
                bench_times.table([os.path.join(top, "gempix")])
            self.assertEqual(bench_times.main([os.path.join(top, "nothing")]), 1)


if __name__ == "__main__":
    unittest.main()
