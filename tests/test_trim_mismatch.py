import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_mismatch"
SCRIPT = ROOT / "benches" / "trim_mismatch.py"

spec = importlib.util.spec_from_file_location("trim_mismatch", SCRIPT)
trim_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_mismatch)


class Run(unittest.TestCase):
    """Each case holds what signoff writes under spec/ of its --out folder; the test puts it there."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def out(self, case):
        out = Path(tempfile.mkdtemp(dir=self.folder.name)) / case
        shutil.copytree(CASES / case, out / "spec")
        return out

    def summary(self, case, corners=("slow", "fast"), samples=3):
        return trim_mismatch.summary(self.out(case), corners, samples)

    def command(self, case, samples="3"):
        out = self.out(case)
        done = subprocess.run([sys.executable, str(SCRIPT), str(out), "--corners", "slow,fast", "--samples", samples],
                              capture_output=True, text=True)
        return done, out


class KnownAnswer(Run):
    def test_counts_and_codes(self):
        lines, failed, missed = self.summary("good")
        self.assertEqual((failed, missed), (0, 0))
        self.assertEqual(lines[0], "trim search on 3 mismatch samples, schematic")
        self.assertIn("slow: 3 of 3 parts trim within every trim row", lines)
        self.assertIn("  3 of 3 within -1.5 to 1.5 % at 27 C", lines)
        self.assertIn("  codes: 12 x1, 13 x2", lines)
        self.assertIn("  codes: 3 x2, 4 x1", lines)

    def test_worst_in_both_orders(self):
        lines, _, _ = self.summary("good")
        # slow: -1.1 and 1.1 tie and the earlier sample wins; fast: -1.3 after 1.2
        self.assertIn("  worst gm_trimmed_27: -1.1 % (sample 2, code 12)", lines)
        self.assertIn("  worst gm_trimmed_27: -1.3 % (sample 3, code 3)", lines)
        # slow: -6.3 after 6.2; fast: -4.9 before 2.0
        self.assertIn("  worst gm_trimmed: -6.3 % (sample 3, code 13)", lines)
        self.assertIn("  worst gm_trimmed: -4.9 % (sample 2, code 4)", lines)

    def test_steps_reported(self):
        lines, _, _ = self.summary("good")
        self.assertIn("  step_min from 1.78 % (sample 1), step_max up to 3.55 % (sample 3); "
                      "1 step figures beyond their rows, which judge the corner without mismatch", lines)
        self.assertIn("  step_min from 1.6 % (sample 2), step_max up to 3.2 % (sample 1); "
                      "0 step figures beyond their rows, which judge the corner without mismatch", lines)

    def test_worst_tie_rule(self):
        parts = [(1, {"x": 1.0}), (2, {"x": -1.0})]
        self.assertEqual(trim_mismatch.worst(parts, "x")[0], 1)
        self.assertEqual(trim_mismatch.worst(list(reversed(parts)), "x")[0], 1)
        self.assertEqual(trim_mismatch.worst([(1, {"x": 0.5}), (2, {"x": -0.7})], "x")[0], 2)
        self.assertEqual(trim_mismatch.worst([(1, {"x": -0.7}), (2, {"x": 0.5})], "x")[0], 1)

    def test_extracted(self):
        lines, _, _ = self.summary("extracted")
        self.assertEqual(lines[0], "trim search on 3 mismatch samples, extracted")

    def test_limits_from_the_configuration(self):
        rows = trim_mismatch.limits()
        self.assertEqual(rows["trim_gm_27"], ("gm_trimmed_27", -1.5, 1.5))
        self.assertEqual(rows["trim_gm"], ("gm_trimmed", -8, 8))
        self.assertEqual(rows["trim_code"], ("code", 2, 13))

    def test_summary_written(self):
        done, out = self.command("good")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual((out / "summary.txt").read_text(), done.stdout)


class Misses(Run):
    def test_misses_stay_recorded(self):
        lines, failed, missed = self.summary("miss")
        self.assertEqual((failed, missed), (0, 3))
        self.assertIn("slow: 2 of 3 parts trim within every trim row", lines)
        self.assertIn("  2 of 3 within -1.5 to 1.5 % at 27 C", lines)
        self.assertIn("  sample 2 misses: gm_trimmed_27 = 1.62", lines)
        self.assertIn("  sample 1 misses: gm_trimmed = -8.4", lines)
        self.assertIn("  sample 3 misses: code = 14", lines)
        self.assertIn("  codes: 3 x1, 4 x1, 14 x1", lines)

    def test_command_fails_on_a_miss(self):
        done, out = self.command("miss")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sample 2 misses", done.stdout)
        self.assertIn("3 parts missed", done.stderr)
        self.assertIn("sample 2 misses", (out / "summary.txt").read_text())


class BadInput(Run):
    def test_broken_runs(self):
        lines, failed, missed = self.summary("broken")
        self.assertEqual((failed, missed), (4, 0))
        text = "\n".join(lines)
        self.assertIn("sample 2 failed: ", text)
        self.assertIn("6.2.1 is not a number", text)
        self.assertIn("fast_sample_1/command.log does not exist", text)
        self.assertIn("has no code", text)
        self.assertIn("'trim: sweep: code 11 gave no figure' is not a figure", text)
        self.assertIn("slow: 1 of 3 parts trim within every trim row", lines)

    def test_command_fails_on_a_broken_run(self):
        done, _ = self.command("broken")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("4 runs failed", done.stderr)

    def test_fewer_runs_than_samples(self):
        _, failed, _ = self.summary("good", samples=4)
        self.assertEqual(failed, 2)

    def test_unfinished_run(self):
        with self.assertRaises(trim_mismatch.SummaryError):
            self.summary("unfinished")
        done, _ = self.command("unfinished")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("values.csv does not exist", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_no_samples(self):
        done, _ = self.command("good", samples="0")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
