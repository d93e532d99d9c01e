import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
SCRIPT = ROOT / "benches" / "model.py"

# the bench scripts import their neighbours, as they do when run from benches/
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("model", SCRIPT)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

import transient  # noqa: E402

U = 1e-6
SINKS, SOURCES = model.SINKS, model.SOURCES

LAW = {"sink_i0": 10e-6, "sink_kv": 0.02, "sink_kt1": 2e-3, "sink_kt2": 1e-5,
       "source_i0": 12e-6, "source_kv": -0.01, "source_kt1": -1e-3, "source_kt2": -2e-6}


def law(parameters, bank, vdd, temp):
    dt = temp - parameters["t0"]
    return parameters[f"{bank}_i0"] * (1 + parameters[f"{bank}_kv"] * (vdd - parameters["v0"])) * \
        (1 + parameters[f"{bank}_kt1"] * dt + parameters[f"{bank}_kt2"] * dt * dt)


def synthetic(times, columns):
    names = ["time", *columns]
    rows = [[time, *(column[k] for column in columns.values())] for k, time in enumerate(times)]
    return transient.Waves(names, rows, "synthetic")


def ramp(time, start, stop, low, high):
    """A straight ramp from low at start to high at stop, flat outside."""
    if time <= start:
        return low
    if time >= stop:
        return high
    return low + (high - low) * (time - start) / (stop - start)


def outputs(times, rise, late=None, late_rise=None, final=10e-6):
    """Sixteen outputs that rise as rise(time) gives, one of them as late_rise; sinks negative as ngspice reports them."""
    columns = {}
    for name in SINKS + SOURCES:
        shape = late_rise if name == late else rise
        sign = -1 if name in SINKS else 1
        columns[f"i(v{name})"] = [sign * final * shape(time) for time in times]
    return columns


def bank_law(parameters, vdd, temp):
    """Sixteen currents from the law, with a spread inside each bank that averages out."""
    currents = {}
    for bank, names in model.BANKS.items():
        for k, name in enumerate(names):
            currents[name] = law(parameters, bank, vdd, temp) * (1 + 0.01 * (-1) ** k)
    return currents


class Planning(unittest.TestCase):
    def test_typical_corner(self):
        plan = model.Plan(1.8, 27.0)
        self.assertEqual(plan.fitted_temps, [-40.0, 27.0, 85.0])
        self.assertEqual(plan.checked_temps, [-6.0, 56.0])
        self.assertEqual(plan.temps()[0], 27.0)
        self.assertEqual(sorted(plan.temps()), [-40.0, -6.0, 27.0, 56.0, 85.0])
        self.assertEqual(plan.supplies, [1.8, 1.62, 1.71, 1.89, 1.98])

    def test_corners_at_the_ends(self):
        self.assertEqual(model.Plan(1.62, -40.0).fitted_temps, [-40.0, 22.5, 85.0])
        self.assertEqual(model.Plan(1.98, 85.0).fitted_temps, [-40.0, 22.5, 85.0])
        self.assertEqual(model.Plan(1.62, -40.0).supplies, [1.62, 1.71, 1.8, 1.89, 1.98])

    def test_checks_leave_out_the_fitted_points(self):
        plan = model.Plan(1.8, 27.0)
        measured = [(vdd, temp) for temp in plan.temps() for vdd in plan.supplies]
        checks = plan.checks(measured)
        self.assertIn((1.8, 27.0), checks)
        for point in [(1.62, 27.0), (1.98, 27.0), (1.8, -40.0), (1.8, 85.0)]:
            self.assertNotIn(point, checks)
        for point in [(1.71, 27.0), (1.89, 27.0), (1.62, -40.0), (1.8, -6.0), (1.98, 56.0)]:
            self.assertIn(point, checks)
        self.assertEqual(len(checks), 21)

    def test_corner_outside_the_range(self):
        with self.assertRaises(model.BenchError):
            model.Plan(1.5, 27.0)
        with self.assertRaises(model.BenchError):
            model.Plan(1.8, 125.0)

    def test_timeline(self):
        supply, pd, windows, events, end = model.timeline([1.8, 1.62, 1.98], powerdown=True)
        self.assertEqual(supply[:3], [(0.0, 0.0), (1.0, 1.8), (30.0, 1.8)])
        self.assertEqual(pd, [(0.0, 0.0), (12.0, 0.0), (12.001, 1.0), (16.0, 1.0), (16.001, 0.0)])
        self.assertEqual([level for level, *_ in windows], [1.8, 1.62, 1.98])
        self.assertAlmostEqual(windows[1][2], 36 * U)
        self.assertAlmostEqual(windows[2][1], 41 * U)
        self.assertAlmostEqual(events["ramp"][1], 12 * U)
        self.assertAlmostEqual(events["release"][1], 30 * U)
        self.assertEqual(end, 42.0)
        _, pd, windows, events, end = model.timeline([1.8, 1.62], powerdown=False)
        self.assertEqual(pd, [(0.0, 0.0)])
        self.assertNotIn("release", events)
        self.assertAlmostEqual(windows[0][2], 12 * U)
        self.assertEqual(end, 18.0)

    def test_logic_levels(self):
        self.assertEqual(model.logic_pwl([(0.0, 0.0), (12.0, 0.0), (12.001, 1.0)]), "0u 0 12u 0 12.001u {vlogic}")
        with self.assertRaises(model.BenchError):
            model.logic_pwl([(0.0, 0.0), (12.0, 1.8)])

    def test_disturbances(self):
        supply, pd, releases, rises, end = model.disturbances(1.8)
        times = [time for time, _ in supply]
        self.assertEqual(times, sorted(set(times)))
        self.assertEqual([time for time, _ in pd], sorted(set(time for time, _ in pd)))
        self.assertEqual(len(releases), len(model.GLITCHES))
        self.assertEqual(len(rises), len(model.DROPS))

        # the first pulse is 10 ns wide from 12 us, and its outputs are averaged just before the next
        self.assertEqual(pd[1:5], [(12.0, 0.0), (12.001, 1.0), (12.01, 1.0), (12.011, 0.0)])
        event, final, until = releases[0]
        self.assertAlmostEqual(event, 12.01 * U)
        self.assertAlmostEqual(until, 24.01 * U)
        self.assertAlmostEqual(final[1] - final[0], 1 * U)
        self.assertAlmostEqual(releases[1][0], (24.01 + 0.02) * U)

        # every drop reaches 0 V, returns to the supply, and leaves the recovery time before the next event
        for (event, final, until), (next_event, *_) in zip(rises, rises[1:] + [(end * U + U,)]):
            self.assertIn((round(event * 1e6, 6), 0.0), [(round(time, 6), level) for time, level in supply])
            self.assertAlmostEqual(until - event, (model.DROP_EDGE + model.RECOVERY) * U)
            self.assertLess(until, next_event)
        self.assertEqual(supply[-1], (end, 1.8))
        self.assertEqual(min(level for _, level in supply[2:]), 0.0)


class Fit(unittest.TestCase):
    def measured(self, plan, parameters):
        return {(vdd, temp): bank_law(parameters, vdd, temp) for temp in plan.temps() for vdd in plan.supplies}

    def test_recovers_the_law(self):
        # the law about 1.8 V and 27 C is linear in supply and quadratic in temperature about any other corner too
        truth = {"v0": 1.8, "t0": 27.0, **LAW}
        for vdd, temp in [(1.8, 27.0), (1.62, -40.0), (1.98, 85.0)]:
            plan = model.Plan(vdd, temp)
            found = model.fit(plan, self.measured(plan, truth))
            self.assertEqual((found["v0"], found["t0"]), (vdd, temp))
            for v in plan.supplies:
                for t in plan.temps():
                    for bank in model.BANKS:
                        self.assertAlmostEqual(law(found, bank, v, t) / law(truth, bank, v, t), 1, delta=1e-9)
        found = model.fit(model.Plan(1.8, 27.0), self.measured(model.Plan(1.8, 27.0), truth))
        for name, value in LAW.items():
            self.assertAlmostEqual(found[name] / value, 1, delta=1e-9, msg=name)

    def test_signs(self):
        found = model.fit(model.Plan(1.8, 27.0), self.measured(model.Plan(1.8, 27.0), {"v0": 1.8, "t0": 27.0, **LAW}))
        self.assertGreater(found["sink_kv"], 0)
        self.assertLess(found["source_kv"], 0)
        self.assertGreater(found["sink_kt1"], 0)
        self.assertLess(found["source_kt1"], 0)
        self.assertAlmostEqual(found["sink_i0"], 10e-6, delta=1e-15)
        self.assertAlmostEqual(found["source_i0"], 12e-6, delta=1e-15)

    def test_missing_run(self):
        plan = model.Plan(1.8, 27.0)
        measured = self.measured(plan, {"v0": 1.8, "t0": 27.0, **LAW})
        del measured[1.8, 85.0]
        with self.assertRaises(model.BenchError):
            model.fit(plan, measured)

    def test_dead_bank(self):
        plan = model.Plan(1.8, 27.0)
        measured = self.measured(plan, {"v0": 1.8, "t0": 27.0, **LAW})
        measured[1.8, 27.0] = {name: (0.0 if name in SOURCES else 10e-6) for name in SINKS + SOURCES}
        with self.assertRaises(model.BenchError) as raised:
            model.fit(plan, measured)
        self.assertIn("source", str(raised.exception))


class Currents(unittest.TestCase):
    def test_plateau_average_and_sign(self):
        times = [k * 0.1 * U for k in range(101)]
        columns = outputs(times, lambda time: 1.0 if time < 5 * U else 1.2)
        currents = model.currents_in(synthetic(times, columns), [(1.8, 2 * U, 4 * U), (1.62, 6 * U, 10 * U)])
        self.assertAlmostEqual(currents[1.8]["snk0"], 10e-6, delta=1e-15)
        self.assertAlmostEqual(currents[1.8]["src7"], 10e-6, delta=1e-15)
        self.assertAlmostEqual(currents[1.62]["snk3"], 12e-6, delta=1e-15)

    def test_missing_column(self):
        times = [0.0, 1 * U]
        columns = outputs(times, lambda time: 1.0)
        del columns["i(vsrc5)"]
        with self.assertRaises(transient.WaveError):
            model.currents_in(synthetic(times, columns), [(1.8, 0.0, 1 * U)])


class Events(unittest.TestCase):
    def test_crossing(self):
        times = [k * 0.01 * U for k in range(101)]
        waves = synthetic(times, {"v(vdd)": [ramp(time, 0, 1 * U, 0, 1.8) for time in times]})
        self.assertAlmostEqual(model.crossing(waves, waves["v(vdd)"], 1.3), 1.3 / 1.8 * U, delta=1e-12)
        with self.assertRaises(model.BenchError):
            model.crossing(waves, waves["v(vdd)"], 1.9)

    def slow_ramp(self, late_first):
        # supply 0 to 1.8 V over 180 us, so 1 V for every 100 us; an output rises from 0 at 1.1 V to 1 at 1.3 V
        times = [k * 0.5 * U for k in range(401)]
        supply = [ramp(time, 0, 180 * U, 0, 1.8) for time in times]
        rise = lambda time: ramp(time, 110 * U, 130 * U, 0, 1)
        late_rise = lambda time: ramp(time, 120 * U, 140 * U, 0, 1)
        late = "snk0" if late_first else "src7"
        return synthetic(times, {"v(vdd)": supply, **outputs(times, rise, late, late_rise)})

    def test_start_supply(self):
        # the late output reaches 90% at 1.38 V, the others at 1.28 V
        for late_first in (True, False):
            waves = self.slow_ramp(late_first)
            self.assertAlmostEqual(model.start_supply(waves, (190 * U, 200 * U)), 1.38, delta=1e-9)

    def test_start_supply_of_a_dead_output(self):
        times = [k * U for k in range(11)]
        columns = outputs(times, lambda time: 1.0, "snk2", lambda time: 0.0)
        with self.assertRaises(model.BenchError):
            model.start_supply(synthetic(times, {"v(vdd)": [1.8] * 11, **columns}), (8 * U, 10 * U))

    def test_delay(self):
        # outputs rise linearly over 2 us after the event at 10 us, one of them 1 us later
        times = [k * 0.05 * U for k in range(401)]
        rise = lambda time: ramp(time, 10 * U, 12 * U, 0, 1)
        late_rise = lambda time: ramp(time, 11 * U, 13 * U, 0, 1)
        for late in ("snk0", "src7", "src3"):
            waves = synthetic(times, outputs(times, rise, late, late_rise))
            self.assertAlmostEqual(model.delay(waves, 10 * U, (18 * U, 20 * U), 20 * U), 2.8 * U, delta=1e-12)
        waves = synthetic(times, outputs(times, rise))
        self.assertAlmostEqual(model.delay(waves, 10 * U, (18 * U, 20 * U), 20 * U), 1.8 * U, delta=1e-12)

    def test_crossing_after(self):
        # two rises of the supply, at 1 us and at 11 us
        times = [k * 0.01 * U for k in range(2001)]
        supply = [ramp(time, 0, 1 * U, 0, 1.8) if time < 5 * U else ramp(time, 10 * U, 12 * U, 0, 1.8) for time in times]
        waves = synthetic(times, {"v(vdd)": supply})
        self.assertAlmostEqual(model.crossing(waves, supply, 0.9, after=5 * U), 11 * U, delta=1e-12)
        self.assertAlmostEqual(model.crossing(waves, supply, 0.9), 0.5 * U, delta=1e-12)
        with self.assertRaises(model.BenchError):
            model.crossing(waves, supply, 0.9, after=15 * U)

    def disturbed(self, release_rises, supply_rises):
        """Outputs that restart after each event over the given rise time (us). The supply drops
        at the last two events to 0 V for 0.1 us and returns in 0.1 us."""
        times = [k * 0.05 * U for k in range(1601)]
        events = list(zip((10 * U, 30 * U, 50 * U, 70 * U), release_rises + supply_rises))

        def output(time):
            started = [(start, rise) for start, rise in events if time >= start]
            if not started:
                return 1.0
            start, rise = started[-1]
            return ramp(time, start, start + rise * U, 0, 1)

        def supply(time):
            for start, _ in events[2:]:
                if start <= time < start + 0.2 * U:
                    return ramp(time, start + 0.1 * U, start + 0.2 * U, 0, 1.8)
            return 1.8

        waves = synthetic(times, {"v(vdd)": [supply(time) for time in times], **outputs(times, output)})
        releases = [(10 * U, (28 * U, 29.9 * U), 29.9 * U), (30 * U, (48 * U, 49.9 * U), 49.9 * U)]
        rises = [(50.1 * U, (68 * U, 69.9 * U), 69.9 * U), (70.1 * U, (78 * U, 79.9 * U), 79.9 * U)]
        return waves, releases, rises

    def test_slowest_in_both_orders(self):
        for release_rises, supply_rises, slow_release, slow_rise in (((2, 4), (3, 1), 1, 0), ((4, 2), (1, 3), 0, 1)):
            waves, releases, rises = self.disturbed(release_rises, supply_rises)
            release, which_release, rise, which_rise = model.slowest(waves, releases, rises, 0.9)
            self.assertEqual(which_release, slow_release)
            self.assertEqual(which_rise, slow_rise)
            # 90% of a 4 us rise is 3.6 us after the release
            self.assertAlmostEqual(release, 3.6 * U, delta=1e-9)
            # 90% of a 3 us rise from the drop, less the 0.15 us from the drop to the supply's 0.9 V
            self.assertAlmostEqual(rise, 2.7 * U - 0.15 * U, delta=1e-9)

    def test_slowest_without_events(self):
        waves, releases, rises = self.disturbed((2, 4), (3, 1))
        with self.assertRaises(model.BenchError):
            model.slowest(waves, [], rises, 0.9)

    def test_delay_ignores_an_overshoot(self):
        times = [k * 0.05 * U for k in range(401)]
        overshoot = lambda time: ramp(time, 10 * U, 11 * U, 0, 2.5) if time < 11 * U else ramp(time, 11 * U, 14 * U, 2.5, 1)
        waves = synthetic(times, outputs(times, overshoot))
        self.assertAlmostEqual(model.delay(waves, 10 * U, (18 * U, 20 * U), 20 * U), 0.36 * U, delta=1e-12)


class Comparison(unittest.TestCase):
    def currents(self, sink=10e-6, source=10e-6, **changed):
        found = {name: (sink if name in SINKS else source) for name in SINKS + SOURCES}
        found.update(changed)
        return found

    def test_one_broken_output(self):
        error, where, name = model.worst_error([self.currents()] * 2, [self.currents(), self.currents(src5=9e-6)])
        self.assertAlmostEqual(error, 100 / 9, places=9)
        self.assertEqual((where, name), (1, "src5"))

    def test_worst_in_both_orders(self):
        small, large = self.currents(snk1=10.1e-6), self.currents(snk6=10.5e-6)
        for transistors, expected in [([small, large], (1, "snk6")), ([large, small], (0, "snk6"))]:
            error, where, name = model.worst_error([self.currents()] * 2, transistors)
            self.assertAlmostEqual(error, 100 * 0.5 / 10.5, places=9)
            self.assertEqual((where, name), expected)

    def test_sign_of_the_difference(self):
        high, _, _ = model.worst_error([self.currents(source=11e-6)], [self.currents()])
        low, _, _ = model.worst_error([self.currents(source=9e-6)], [self.currents()])
        self.assertAlmostEqual(high, 10.0, places=9)
        self.assertAlmostEqual(low, 10.0, places=9)

    def test_exact_match(self):
        self.assertEqual(model.worst_error([self.currents()], [self.currents()])[0], 0.0)

    def test_dead_output(self):
        error, _, name = model.worst_error([self.currents()], [self.currents(snk4=0.0)])
        self.assertEqual((error, name), (model.DEAD, "snk4"))

    def test_unequal_lengths(self):
        with self.assertRaises(model.BenchError):
            model.worst_error([self.currents()], [self.currents()] * 2)
        with self.assertRaises(model.BenchError):
            model.worst_error([], [])


class ModelOutput(unittest.TestCase):
    def read(self, name, count=2):
        return model.read_points((CASES / name).read_text(), count)

    def test_points(self):
        rows = self.read("points.log")
        self.assertEqual(rows[0]["snk0"], 10.1e-6)
        self.assertEqual(rows[0]["src7"], 10.2e-6)
        self.assertEqual(rows[1]["snk7"], 9e-6)
        self.assertEqual(rows[1]["src0"], 11e-6)

    def test_bad_output(self):
        for name, words in [("points_nan.log", "not a number"), ("points_x.log", "not a row of numbers"),
                            ("points_short.log", "15 values"), ("points_missing.log", "1 points of 2"),
                            ("points_fatal.log", "cannot open")]:
            with self.subTest(name=name), self.assertRaises(model.BenchError) as raised:
                self.read(name)
            self.assertIn(words, str(raised.exception))

    def test_extra_point(self):
        with self.assertRaises(model.BenchError):
            self.read("points.log", count=1)


class Header(unittest.TestCase):
    def test_temperature_replaced(self):
        text = ".include /pdk/tt.spice\n.option seed=1 method=gear\n.temp 27\n.param vdd=1.8\n"
        lines = model.header_at(text, -40.0).splitlines()
        self.assertIn(".temp -40", lines)
        self.assertNotIn(".temp 27", lines)
        self.assertIn(".option seed=1 method=gear", lines)

    def test_no_temperature(self):
        with self.assertRaises(model.BenchError):
            model.header_at(".include /pdk/tt.spice\n", 85.0)


class Decks(unittest.TestCase):
    def test_plateau_deck(self):
        supply, pd, _, _, end = model.timeline([1.8, 1.62], powerdown=True)
        with tempfile.TemporaryDirectory() as folder:
            leaves = Path(folder) / "leaves.spice"
            leaves.write_text(".subckt sugarbias_core VDD VSS PD VBN VCN VBP\n.ends\n")
            text = model.deck("title", "/run/header.spice", leaves, supply, pd, end, "waves.txt")
        lines = text.split("\n")
        self.assertEqual(lines[0], "title")
        self.assertIn('.include "/run/header.spice"', lines)
        self.assertIn(f'.include "{model.TOP}"', lines)
        self.assertIn("vsnk0 isnk0 0 0.9", lines)
        self.assertIn("vsrc7 isrc7 0 0.9", lines)
        self.assertIn("tran 0.02u 36u", lines)
        self.assertIn("vpd pd_in 0 pwl(0u 0 12u 0 12.001u {vlogic} 16u {vlogic} 16.001u 0)", lines)
        self.assertNotIn(".op", text)


def write_law(path, **changed):
    parameters = {"v0": 1.8, "t0": 27.0, **LAW, "vdd_start": 1.3, "delay_start": 2e-6, "delay_release": 1e-6}
    parameters.update(changed)
    model.write_parameters(path, parameters, "test")


class Icarus(unittest.TestCase):
    def test_model_follows_the_written_law(self):
        points = [(1.8, 27.0), (1.98, 85.0), (1.62, -40.0)]
        with tempfile.TemporaryDirectory() as folder:
            write_law(Path(folder) / "law.par")
            rows = model.run_model(folder, "law.par", points)
        self.assertAlmostEqual(rows[0]["snk3"], 10e-6, delta=1e-15)
        self.assertAlmostEqual(rows[0]["src3"], 12e-6, delta=1e-15)
        self.assertAlmostEqual(rows[1]["snk7"], 11.53778704e-6, delta=1e-14)
        self.assertAlmostEqual(rows[1]["src0"], 11.2030621248e-6, delta=1e-14)
        self.assertAlmostEqual(rows[2]["snk0"], 9.07610796e-6, delta=1e-14)
        self.assertAlmostEqual(rows[2]["src7"], 12.7191172752e-6, delta=1e-14)

    def test_refused_parameter_files(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("garbled.par", "out_of_range.par", "incomplete.par"):
                shutil.copy(CASES / name, folder)
            for name in ("garbled.par", "out_of_range.par", "incomplete.par", "absent.par"):
                with self.subTest(name=name), self.assertRaises(model.BenchError):
                    model.run_model(folder, name, [(1.8, 27.0)])

    def test_written_value_out_of_range(self):
        with tempfile.TemporaryDirectory() as folder:
            write_law(Path(folder) / "law.par", vdd_start=1.65)
            with self.assertRaises(model.BenchError) as raised:
                model.run_model(folder, "law.par", [(1.8, 27.0)])
        self.assertIn("vdd_start", str(raised.exception))

    def test_missing_value_not_written(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.BenchError):
                write_law(Path(folder) / "law.par", sink_kv=float("nan"))


class Command(unittest.TestCase):
    def run_script(self, **settings):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(settings)
        return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)

    def test_unset_header(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(SIGNOFF_DIR=folder, SIGNOFF_NETLIST=str(CASES / "typical.par"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertNotIn("error =", done.stdout)

    def test_netlist_without_driver(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist, header = Path(folder, "cells.spice"), Path(folder, "header.spice")
            netlist.write_text(".subckt sugarbias_core VDD VSS PD VBN VCN VBP\n.ends\n")
            header.write_text(".temp 27\n")
            done = self.run_script(SIGNOFF_DIR=folder, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                                   SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sky130_fd_sc_hd__buf_1", done.stderr)
        self.assertNotIn("error =", done.stdout)

    def test_garbled_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist, header = Path(folder, "cells.spice"), Path(folder, "header.spice")
            netlist.write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
            header.write_text(".temp 27\n")
            done = self.run_script(SIGNOFF_DIR=folder, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                                   SIGNOFF_VDD="1.8V", SIGNOFF_TEMP="27")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)


if __name__ == "__main__":
    unittest.main()
