import importlib.util
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_step"
SCRIPT = ROOT / "benches" / "trim_step.py"

# the post imports transient.py from its own folder, as it does when run from benches/
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("trim_step", SCRIPT)
trim_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_step)
transient = sys.modules["transient"]

U = 1e-6
STEP = 0.05 * U
OUTPUTS = transient.OUTPUTS

# code 7 settled over 26 to 30 us, then 0 at 30 us, 15 at 50 us and 7 at 70 us
START = (7, (26 * U, 30 * U))
STEPS = [(0, 30 * U, (46 * U, 50 * U)), (15, 50 * U, (66 * U, 70 * U)), (7, 70 * U, (86 * U, 90 * U))]
POST = ["--start", "7", "26u:30u", "--step", "0", "30u", "46u:50u", "--step", "15", "50u", "66u:70u",
        "--step", "7", "70u", "86u:90u"]


def grid(stop, step=STEP):
    return [k * step for k in range(round(stop / step) + 1)]


def pwl(times, corners):
    values = []
    for time in times:
        if time <= corners[0][0]:
            values.append(corners[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(corners[-1][1])
    return values


def shape(rise=2 * U, fall=3 * U, back=1 * U, low=7.0, high=15.0, last=10.0, dip=None):
    """Start-up to 10 uA, then the three steps as straight edges, in uA."""
    corners = [(0, 0), (1 * U, 0), (2 * U, 10), (30 * U, 10), (30 * U + rise, high), (50 * U, high)]
    corners += [(50 * U + fall, low)] if dip is None else [(50 * U + fall, dip), (50 * U + fall + 1 * U, low)]
    return corners + [(70 * U, low), (70 * U + back, last)]


def run(shapes=None, stop=90 * U, tail=None):
    times = grid(stop)
    shapes = shapes or {}
    columns = {}
    for name in OUTPUTS:
        columns[f"i(v{name})"] = [value * U for value in pwl(times, shapes.get(name, shape()))]
    if tail:
        name, function = tail
        columns[f"i(v{name})"] = [function(time) * U for time in times]
    for k in range(8):
        columns[f"v(isnk{k})"] = [0.74] * len(times)
        columns[f"v(isrc{k})"] = [0.72] * len(times)
    return transient.Waves(["time", *columns], [[time, *(column[k] for column in columns.values())]
                                                 for k, time in enumerate(times)], "synthetic")


def named(figures):
    return dict(figures)


def write(path, data):
    lines = [" ".join(data.names)]
    for k in range(len(data.times)):
        lines.append(" ".join(f"{data.columns[name][k]: .10e}" for name in data.names))
    Path(path).write_text("\n".join(lines) + "\n")


class KnownAnswer(unittest.TestCase):
    def test_straight_edges(self):
        found = named(trim_step.trim_step(run(), START, STEPS))
        # 10 to 15 uA over 2 us enters 14.85 at 1.94 us; 15 to 7 over 3 us reaches 7.07 at 2.97375 us;
        # 7 to 10 over 1 us reaches 9.9 at 0.96667 us
        self.assertAlmostEqual(found["settle_step1"], 1.94, places=6)
        self.assertAlmostEqual(found["settle_step2"], 2.97375, places=6)
        self.assertAlmostEqual(found["settle_step3"], 2.9 / 3, places=6)
        self.assertAlmostEqual(found["settle"], 2.97375, places=6)
        self.assertAlmostEqual(found["lowest"], 1.0, places=9)
        self.assertAlmostEqual(found["change_step1"], 50.0, places=6)
        self.assertAlmostEqual(found["change_step2"], -100 * 8 / 15, places=6)
        self.assertAlmostEqual(found["change_step3"], 100 * 3 / 7, places=6)
        self.assertAlmostEqual(found["sink_low"], 0.74, places=9)

    def test_undershoot(self):
        # 15 uA falls to 6 uA over 3 us and returns to 7 uA within 1 us, crossing 6.93 uA at 53.93 us
        found = named(trim_step.trim_step(run({"src3": shape(dip=6.0)}), START, STEPS))
        self.assertAlmostEqual(found["lowest"], 6 / 7, places=6)
        self.assertAlmostEqual(found["settle"], 3.93, places=6)

    def test_band_against_its_own_output(self):
        # an output at half the current with the same shape settles as fast
        half = [(time, value / 2) for time, value in shape()]
        found = named(trim_step.trim_step(run({"snk5": half}), START, STEPS))
        self.assertAlmostEqual(found["settle"], 2.97375, places=6)
        self.assertAlmostEqual(found["lowest"], 1.0, places=9)


class SlowFall(unittest.TestCase):
    def test_slow_falling_edge(self):
        # 15 uA decays to 7 uA with a 3 us time constant; every point stays above 90% of 7 uA
        def decay(time):
            if time < 50 * U:
                return pwl([time], shape())[0]
            if time < 70 * U:
                return 7 + 8 * math.exp(-(time - 50 * U) / (3 * U))
            return pwl([time], shape())[0]
        data = run(tail=("snk2", decay))
        current = data["i(vsnk2)"]
        self.assertEqual(transient.settle_time(data, current, 0.9 * 7 * U, 50 * U, 70 * U), 0)
        found = named(trim_step.trim_step(data, START, STEPS))
        # the tail still lifts the settled value, averaged 16 to 20 us after the step, by 0.021 uA
        settled = 7 + 8 * 3 / 4 * (math.exp(-16 / 3) - math.exp(-20 / 3))
        self.assertAlmostEqual(found["settle"], 3 * math.log(8 / (1.01 * settled - 7)), delta=0.01)
        self.assertGreater(found["settle"], 10)

    def test_straight_fall_over_twelve_microseconds(self):
        found = named(trim_step.trim_step(run({"src0": shape(fall=12 * U)}), START, STEPS))
        self.assertAlmostEqual(found["settle"], 12 * 7.93 / 8, places=6)


class BothDirections(unittest.TestCase):
    def test_worst_rising_or_falling_in_both_orders(self):
        for name in ("snk0", "src7"):
            with self.subTest(name=name):
                rising = named(trim_step.trim_step(run({name: shape(rise=6 * U)}), START, STEPS))
                falling = named(trim_step.trim_step(run({name: shape(fall=6 * U)}), START, STEPS))
                self.assertAlmostEqual(rising["settle"], 6 * 4.85 / 5, places=6)
                self.assertAlmostEqual(rising["settle_step2"], 2.97375, places=6)
                self.assertAlmostEqual(falling["settle"], 6 * 7.93 / 8, places=6)
                self.assertAlmostEqual(falling["settle_step1"], 1.94, places=6)

    def test_overshoot_from_above_and_below(self):
        # a rise that overshoots to 16 uA and falls back to 15 uA by 33 us enters 15.15 uA at 32.7 us
        over = [(0, 0), (1 * U, 0), (2 * U, 10), (30 * U, 10), (31 * U, 16), (33 * U, 15), (50 * U, 15),
                (53 * U, 7), (70 * U, 7), (71 * U, 10)]
        found = named(trim_step.trim_step(run({"snk6": over}), START, STEPS))
        self.assertAlmostEqual(found["settle_step1"], 2.7, places=6)


class Failures(unittest.TestCase):
    def failed(self, found):
        self.assertEqual(found["settle"], 1000)
        self.assertEqual(found["lowest"], 0)

    def test_dead_generator(self):
        self.failed(named(trim_step.trim_step(run({name: [(0, 2e-5)] for name in OUTPUTS}), START, STEPS)))

    def test_one_dead_output(self):
        self.failed(named(trim_step.trim_step(run({"src4": [(0, 0)]}), START, STEPS)))

    def test_zero_state_after_a_step(self):
        dead = shape()[:6] + [(51 * U, 0)]
        self.failed(named(trim_step.trim_step(run({"snk1": dead}), START, STEPS)))

    def test_code_that_never_arrives(self):
        stuck = [(0, 0), (1 * U, 0), (2 * U, 10)]
        self.failed(named(trim_step.trim_step(run({"snk3": stuck}), START, STEPS)))

    def test_wrong_direction(self):
        self.failed(named(trim_step.trim_step(run({"src2": shape(high=7.0, low=15.0)}), START, STEPS)))

    def test_default_code_not_restored(self):
        self.failed(named(trim_step.trim_step(run({"snk7": shape(last=11.0)}), START, STEPS)))

    def test_run_too_short(self):
        with self.assertRaises(transient.WaveError):
            trim_step.trim_step(run(stop=80 * U), START, STEPS)


class Command(unittest.TestCase):
    def run_script(self, arguments, folder=None):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), run())
            done = self.run_script(POST, folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("settle = 2.97375\n", done.stdout)
        self.assertIn("lowest = 1\n", done.stdout)

    def test_missing_column(self):
        data = run()
        data.names.remove("i(vsnk4)")
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), data)
            done = self.run_script(POST, folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("i(vsnk4)", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_bad_files(self):
        for case in ("garbled", "truncated", "empty"):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                shutil.copy(CASES / f"{case}.txt", Path(folder, "waves.txt"))
                done = self.run_script(POST, folder)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(POST, folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("does not exist", done.stderr)

    def test_device_voltage_without_nodes(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), run())
            done = self.run_script([*POST, "--device-voltage"], folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_no_folder(self):
        done = self.run_script(POST)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR", done.stderr)

    def test_bad_arguments(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), run())
            for arguments in (["--start", "7", "26u:30u"],
                              ["--start", "16", "26u:30u", "--step", "0", "30u", "46u:50u"],
                              ["--start", "7", "26u:30u", "--step", "x", "30u", "46u:50u"],
                              ["--start", "7", "26u:30u", "--step", "0", "30u", "50u:46u"],
                              ["--start", "7", "26u:30u", "--step", "0", "28u", "46u:50u"],
                              ["--start", "7", "26u:30u", "--step", "0", "30u", "46u:50u", "--step", "15", "48u", "66u:70u"],
                              ["--start", "7", "26u:30u", "--step", "0", "30u", "29u:50u"]):
                with self.subTest(arguments=arguments):
                    done = self.run_script(arguments, folder)
                    self.assertNotEqual(done.returncode, 0)
                    self.assertEqual(done.stdout, "")


def bench():
    configuration = tomllib.loads((ROOT / "signoff" / "sugarbias.toml").read_text())
    found = next(entry for entry in configuration["bench"] if entry["name"] == "trim_step")
    return (ROOT / found["deck"]).read_text(), shlex.split(found["post"])


def level_at(deck, bit, time):
    """The level of a TRIM buffer's input at a time, from its PWL, as 0 or 1."""
    words = re.search(rf"(?m)^vtrim_in{bit} trim_in{bit} 0 pwl\((.*)\)$", deck)[1].split()
    corners = [(transient.seconds(at), 1 if value == "{vlogic}" else int(value)) for at, value in zip(words[::2], words[1::2])]
    level = corners[0][1]
    for at, value in corners:
        if at <= time:
            level = value
    return level


class Deck(unittest.TestCase):
    def test_deck_writes_what_the_post_reads(self):
        deck, post = bench()
        self.assertEqual(post[:2], ["python3", "benches/trim_step.py"])
        start, steps, voltages = trim_step.arguments(post[2:])
        control = re.search(r"(?ms)^\.control\n(.*?)^\.endc", deck)[1]
        self.assertTrue(voltages)
        self.assertRegex(control, rf"(?m)^wrdata {transient.NODES} all$")
        self.assertRegex(control, r"(?m)^save all$")
        written = re.search(r"(?m)^wrdata (\S+)(.*(?:\n\+.*)*)", control)
        self.assertEqual(written[1], transient.WAVES)
        vectors = written[2].replace("\n+", " ").split()
        self.assertLessEqual(set(trim_step.columns()), set(vectors))
        saved = " ".join(re.findall(r"(?m)^save (.*)", control)).split()
        self.assertLessEqual(set(vectors), set(saved))
        stop = transient.seconds(re.search(r"(?m)^tran \S+ (\S+)", control)[1])
        self.assertLessEqual(steps[-1][2][1], stop * (1 + 1e-9))

    def test_codes_match_the_deck(self):
        deck, post = bench()
        start, steps, _ = trim_step.arguments(post[2:])
        for code, window in [(start[0], start[1]), *((code, window) for code, _, window in steps)]:
            middle = sum(window) / 2
            self.assertEqual(sum(level_at(deck, bit, middle) << bit for bit in range(4)), code)
        for _, event, _ in steps:
            before = sum(level_at(deck, bit, event - 0.5 * U) << bit for bit in range(4))
            after = sum(level_at(deck, bit, event + 0.5 * U) << bit for bit in range(4))
            self.assertNotEqual(before, after)

    def test_logic_through_buffers(self):
        deck, _ = bench()
        self.assertNotIn("logic.sp", deck)
        self.assertIn(".include loads.sp", deck)
        for bit in range(4):
            self.assertIn(f"xtrim{bit} trim_in{bit} 0 0 vlogic vlogic trim{bit} sky130_fd_sc_hd__buf_1", deck)
        self.assertIn("rlogic logic_supply vlogic 1", deck)


if __name__ == "__main__":
    unittest.main()
