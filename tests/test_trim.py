import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
SCRIPT = ROOT / "benches" / "trim.py"

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def case(name):
    return (CASES / f"{name}.log").read_text()


# the sweep's gm is 100 uS * (1 - 0.025 * code), the typical gm 80.2 uS, and code 8 reads 84 uS at the corner
class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.found = dict(trim.figures(case("typical"), case("sweep"), case("corner"), 8))

    def test_search(self):
        self.assertEqual(trim.nearest(trim.sweep(case("sweep")), 80.2e-6), 8)
        self.assertEqual(self.found["code"], 8)

    def test_trimmed_gm(self):
        self.assertAlmostEqual(self.found["gm_trimmed_27"], 100 * (80.0 - 80.2) / 80.2, places=6)
        self.assertAlmostEqual(self.found["gm_trimmed"], 100 * (84.0 - 80.2) / 80.2, places=6)
        self.assertAlmostEqual(self.found["gm_untrimmed_27"], 100 * (82.5 - 80.2) / 80.2, places=6)
        self.assertAlmostEqual(self.found["gm_typ"], 80.2e-6, delta=1e-12)

    def test_steps(self):
        self.assertAlmostEqual(self.found["step_min"], 2.5, places=6)
        self.assertAlmostEqual(self.found["step_max"], 2.5 / 0.65, places=6)

    def test_every_code_printed(self):
        self.assertAlmostEqual(self.found["gm_code0"], 100 * (100 - 80.2) / 80.2, places=6)
        self.assertAlmostEqual(self.found["gm_code15"], 100 * (62.5 - 80.2) / 80.2, places=6)

    def test_corner_output(self):
        self.assertAlmostEqual(self.found["isink0"], 10.5, places=6)
        self.assertAlmostEqual(self.found["vsink0"], 0.61, places=6)

    def test_sweep_values(self):
        gms = trim.sweep(case("sweep"))
        self.assertEqual(sorted(gms), list(range(16)))
        self.assertAlmostEqual(gms[0], 100e-6, delta=1e-12)
        self.assertAlmostEqual(gms[13], 67.5e-6, delta=1e-12)


class Search(unittest.TestCase):
    def test_nearest_above_and_below(self):
        self.assertEqual(trim.nearest({0: 10.4, 1: 9.7}, 10), 1)
        self.assertEqual(trim.nearest({0: 10.3, 1: 9.6}, 10), 0)
        self.assertEqual(trim.nearest({0: 9.7, 1: 10.4}, 10), 0)
        self.assertEqual(trim.nearest({0: 9.6, 1: 10.3}, 10), 1)

    def test_tie_goes_to_the_lower_code(self):
        self.assertEqual(trim.nearest({4: 11.0, 5: 9.0}, 10), 4)
        self.assertEqual(trim.nearest({5: 9.0, 4: 11.0}, 10), 4)
        self.assertEqual(trim.nearest({4: 9.0, 5: 11.0}, 10), 4)

    def test_exact(self):
        gms = {code: 16.0 - code for code in range(16)}
        self.assertEqual(trim.nearest(gms, 9.0), 7)

    def test_beyond_the_range(self):
        gms = {code: 16.0 - code for code in range(16)}
        self.assertEqual(trim.nearest(gms, 100.0), 0)
        self.assertEqual(trim.nearest(gms, 0.0), 15)

    def test_nothing_to_choose(self):
        with self.assertRaises(trim.BenchError):
            trim.nearest({}, 10)


class Steps(unittest.TestCase):
    def falling(self):
        return {code: 100.0 - 2 * code for code in range(16)}

    def test_known_steps(self):
        falls = trim.steps(self.falling())
        self.assertEqual(len(falls), 15)
        self.assertAlmostEqual(falls[0], 2.0)
        self.assertAlmostEqual(falls[14], 100 * 2 / 72)

    def test_worst_in_both_orders(self):
        for small, large in ((2, 11), (11, 2)):
            with self.subTest(small=small):
                gms = self.falling()
                for code in range(small + 1, 16):
                    gms[code] += 1.5
                for code in range(large + 1, 16):
                    gms[code] -= 3
                falls = trim.steps(gms)
                self.assertAlmostEqual(min(falls), 100 * 0.5 / gms[small])
                self.assertAlmostEqual(max(falls), 100 * 5 / gms[large])

    def test_rising_gm_is_not_a_fall(self):
        gms = self.falling()
        gms[9] = gms[8] + 1
        self.assertLess(min(trim.steps(gms)), 0)
        gms[9] = gms[8]
        self.assertEqual(min(trim.steps(gms)), 0)

    def test_nonmonotonic_sweep(self):
        found = dict(trim.figures(case("typical"), case("nonmonotonic"), case("corner"), 8))
        self.assertAlmostEqual(found["step_min"], 100 * (80.0 - 80.5) / 80.0, places=6)
        self.assertAlmostEqual(found["step_max"], 100 * (80.5 - 75.0) / 80.5, places=6)


class BadInput(unittest.TestCase):
    def fails(self, sweep="sweep", corner="corner", typical="typical", code=8):
        with self.assertRaises(trim.BenchError) as raised:
            trim.figures(case(typical), case(sweep), case(corner), code)
        return str(raised.exception)

    def test_missing_code(self):
        self.assertIn("code 11 gave no figure", self.fails("missing_code"))

    def test_code_twice(self):
        self.assertIn("twice", self.fails("twice"))

    def test_garbled_value(self):
        self.assertIn("not a number", self.fails("garbled"))

    def test_dead_code(self):
        self.assertIn("did not start", self.fails("dead"))

    def test_failed_measure(self):
        self.assertIn("ngspice reported", self.fails("failed"))

    def test_empty_logs(self):
        self.assertIn("code 0 gave no figure", self.fails("empty"))
        self.assertIn("corner run", self.fails(corner="empty"))
        self.assertIn("typical run", self.fails(typical="empty"))

    def test_another_part(self):
        self.assertIn("another part", self.fails(corner="other_part"))

    def test_corner_check_missing(self):
        self.assertIn("check", self.fails(corner="no_check"))

    def test_dead_at_the_corner(self):
        self.assertIn("did not start", self.fails(corner="corner_dead"))

    def test_unknown_code(self):
        text = case("sweep").replace("trim_bits = 0110\n", "trim_bits = 10110\n")
        with self.assertRaises(trim.BenchError):
            trim.sweep(text)


class Decks(unittest.TestCase):
    def control(self, text):
        return re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)

    def test_sweep_and_corner_share_the_netlist(self):
        sweep = trim.sweep_deck("/run/header.spice", "/run/cells.spice")
        for code in (0, 8, 13, 15):
            corner = trim.corner_deck("/run/header.spice", "/run/cells.spice", code)
            self.assertEqual(sweep[:self.control(sweep).start()], corner[:self.control(corner).start()])
            self.assertEqual(sweep[self.control(sweep).end():], corner[self.control(corner).end():])

    def test_corner_code(self):
        control = self.control(trim.corner_deck("h", "n", 13))[0]
        self.assertIn("alterparam trim_bit0=1\n", control)
        self.assertIn("alterparam trim_bit1=0\n", control)
        self.assertIn("alterparam trim_bit2=1\n", control)
        self.assertIn("alterparam trim_bit3=1\n", control)

    def test_corner_runs_at_the_header_first(self):
        lines = self.control(trim.corner_deck("h", "n", 4))[0].split("\n")
        corner, check = lines.index('echo "trim_run = corner"'), lines.index('echo "trim_run = check"')
        self.assertNotIn("alterparam vdd=1.8", lines[:corner])
        self.assertNotIn("option temp=27", lines[:corner])
        self.assertEqual(lines[corner + 1], "run")
        between = lines[corner:check]
        self.assertLess(between.index("alterparam vdd=1.8"), between.index("reset"))
        self.assertLess(between.index("reset"), between.index("option temp=27"))

    def test_sweep_at_nominal(self):
        control = self.control(trim.sweep_deck("h", "n"))[0]
        self.assertIn("alterparam vdd=1.8\nalterparam vlogic=1.8\n", control)
        self.assertRegex(control, r"reset\n\s*option temp=27\n\s*echo \"trim_bits = \$bit3\$bit2\$bit1\$bit0\"\n\s*run\n")

    def test_code_logic(self):
        text = trim.sweep_deck("h", "n")
        self.assertIn(f'.include "{trim.CODE_LOGIC}"', text)
        self.assertNotIn("logic.sp", text)
        logic = trim.CODE_LOGIC.read_text()
        self.assertIn(".param trim_bit0=1 trim_bit1=1 trim_bit2=1 trim_bit3=0", logic)
        for k in range(4):
            self.assertIn(f"xtrim{k} trim_in{k} 0 0 vlogic vlogic trim{k} sky130_fd_sc_hd__buf_1", logic)


class Command(unittest.TestCase):
    def test_unset_header(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            environment.update(SIGNOFF_DIR=folder, SIGNOFF_NETLIST=str(CASES / "typical.log"))
            done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
