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
CASES = ROOT / "tests" / "cases" / "transient"
SCRIPT = ROOT / "benches" / "transient.py"

spec = importlib.util.spec_from_file_location("transient", SCRIPT)
transient = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transient)

U = 1e-6
STEP = 0.05 * U
OUTPUTS = transient.OUTPUTS


def grid(stop, step=STEP):
    return [k * step for k in range(round(stop / step) + 1)]


def pwl(times, corners):
    """Piecewise-linear waveform through (time, value) corners, flat outside them."""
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


def waves(times, columns):
    names = ["time", *columns]
    rows = [[time, *(column[k] for column in columns.values())] for k, time in enumerate(times)]
    return transient.Waves(names, rows, "synthetic")


def write(path, data):
    lines = [" ".join(f"{name:<18}" for name in data.names)]
    for k in range(len(data.times)):
        lines.append(" ".join(f"{data.columns[name][k]: .10e}" for name in data.names))
    Path(path).write_text("\n".join(lines) + "\n")


def levels(times, columns):
    for k in range(8):
        columns[f"v(isnk{k})"] = [0.74] * len(times)
        columns[f"v(isrc{k})"] = [0.72] * len(times)


# ramp: supply ends its ramp at 1 us, run to 40 us
RAMP = dict(event=1 * U, early=(30 * U, 34 * U), final=(36 * U, 40 * U))
RISE = [(0, 0), (1 * U, 0), (2 * U, 10 * U)]
SLOW_RISE = [(0, 0), (1 * U, 0), (3 * U, 10 * U)]
DIP = [(0, 0), (1 * U, 0), (2 * U, 10 * U), (5 * U, 10 * U), (5.5 * U, 8 * U), (6 * U, 10 * U)]


def ramp_run(shapes=None, scale=1.0, stop=40 * U, end_scale=None):
    times = grid(stop)
    shapes = shapes or {}
    columns = {}
    for name in OUTPUTS:
        current = pwl(times, shapes.get(name, RISE))
        columns[f"i(v{name})"] = [scale * value for value in current]
    if end_scale:
        name, factor = end_scale
        columns[f"i(v{name})"] = [value * (factor if time >= 35 * U else 1) for time, value in zip(times, columns[f"i(v{name})"])]
    columns["v(vdd)"] = pwl(times, [(0, 0), (1 * U, 1.8)])
    columns["v(threshold)"] = [max(0.0, vdd - 0.9) for vdd in columns["v(vdd)"]]
    columns["v(xdut.vbp)"] = pwl(times, [(0, 0), (1 * U, 1.8), (1.3 * U, 1.8), (1.5 * U, 0.5)])
    levels(times, columns)
    return waves(times, columns)


# power-down: running until 45 us, asserted 45 to 55 us, released at 55 us, run to 100 us
SHUNT = dict(before=(41 * U, 45 * U), off=(54 * U, 55 * U), final=(95 * U, 100 * U), release=55 * U,
             ramp_until=(1 * U, 45 * U), ripples=[(21 * U, 41 * U), (75 * U, 95 * U)])
RELEASE = dict(before=(41 * U, 45 * U), off=(54 * U, 55 * U), final=(95 * U, 100 * U), release=55 * U, threshold=True)


def cycle(level=10 * U, off_level=0.0, back=None, start=55.2 * U, rise=0.8 * U):
    back = level if back is None else back
    return [(0, 0), (1 * U, 0), (2 * U, level), (45.2 * U, level), (45.6 * U, off_level), (start, off_level),
            (start + rise, level), (90 * U, level), (94 * U, back)]


def powerdown_run(shapes=None, ripples=None, scale=1.0):
    times = grid(100 * U)
    shapes, ripples = shapes or {}, ripples or {}
    columns = {}
    for name in OUTPUTS:
        current = [scale * value for value in pwl(times, shapes.get(name, cycle()))]
        if name in ripples:
            amplitude, (start, stop) = ripples[name]
            current = [value + (amplitude * math.sin(2 * math.pi * (time - start) / (2 * U)) if start <= time <= stop else 0)
                       for time, value in zip(times, current)]
        columns[f"i(v{name})"] = current
    columns["v(vdd)"] = pwl(times, [(0, 0), (1 * U, 1.8)])
    columns["v(threshold)"] = [max(0.0, vdd - 0.9) for vdd in columns["v(vdd)"]]
    # vbp falls through the threshold at start-up, returns to vdd under power-down and falls again after release
    columns["v(xdut.vbp)"] = pwl(times, [(0, 0), (1 * U, 1.8), (1.3 * U, 1.8), (1.5 * U, 0.5), (45.2 * U, 0.5),
                                         (45.4 * U, 1.8), (55.1 * U, 1.8), (55.5 * U, 0.5)])
    levels(times, columns)
    return waves(times, columns)


# restart: running 5 to 10 us, two drops with the supply back at 22 us and 44 us
DROPS = [("short", (20 * U, 21 * U), 22 * U, (28 * U, 33 * U)), ("long", (42 * U, 43 * U), 44 * U, (50 * U, 55 * U))]


def drop_shape(first=1.0, second=1.0, level=10 * U, off_level=0.0):
    return [(0, 0), (1 * U, 0), (2 * U, level), (12 * U, level), (12.5 * U, off_level), (21 * U, off_level),
            (22.5 * U, first * level), (33 * U, first * level), (33.5 * U, level), (34 * U, level), (34.5 * U, off_level),
            (43 * U, off_level), (44.4 * U, second * level)]


def restart_run(shapes=None, scale=1.0):
    times = grid(55 * U)
    shapes = shapes or {}
    columns = {f"i(v{name})": [scale * value for value in pwl(times, shapes.get(name, drop_shape()))] for name in OUTPUTS}
    columns["v(xdut.vcn)"] = pwl(times, [(0, 0), (2 * U, 0.6), (12 * U, 0.6), (21 * U, 0.45), (22 * U, 0.6),
                                         (34 * U, 0.6), (43 * U, 0.3), (44 * U, 0.6)])
    return waves(times, columns)


def held_run(currents, stop, step=0.5 * U):
    """Outputs held by their sources, so sink currents come out of the bench negative."""
    times = grid(stop, step)
    columns = {}
    for name in OUTPUTS:
        sign = -1 if name.startswith("snk") else 1
        columns[f"i(v{name})"] = [sign * value for value in pwl(times, currents[name])]
    return waves(times, columns)


def named(figures):
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


class Reading(unittest.TestCase):
    def test_small_file(self):
        data = transient.read_waves(CASES / "small.txt")
        self.assertEqual(data.names, ["time", "v(vdd)", "i(vsnk0)"])
        self.assertEqual(data.times, [0.0, 1e-6, 2e-6, 4e-6])
        self.assertEqual(data["i(vsnk0)"][2], 1e-5)

    def test_value_at_and_average(self):
        data = transient.read_waves(CASES / "small.txt")
        current = data["i(vsnk0)"]
        self.assertAlmostEqual(transient.value_at(data, current, 1.5e-6), 6e-6, delta=1e-15)
        self.assertAlmostEqual(transient.value_at(data, current, 3e-6), 11e-6, delta=1e-15)
        # 2 to 4 us rises from 10 to 12 uA, and 1.5 to 2 us from 6 to 10 uA
        self.assertAlmostEqual(transient.average(data, current, 2e-6, 4e-6), 11e-6, delta=1e-15)
        self.assertAlmostEqual(transient.average(data, current, 1.5e-6, 2.5e-6), (0.5 * 8 + 0.5 * 10.25) * 1e-6, delta=1e-15)
        low, high = transient.extremes(data, current, 1.5e-6, 3e-6)
        self.assertAlmostEqual(low, 6e-6, delta=1e-15)
        self.assertAlmostEqual(high, 11e-6, delta=1e-15)

    def test_window_outside_the_run(self):
        data = transient.read_waves(CASES / "small.txt")
        with self.assertRaises(transient.WaveError):
            transient.average(data, data["i(vsnk0)"], 3e-6, 5e-6)
        with self.assertRaises(transient.WaveError):
            transient.value_at(data, data["i(vsnk0)"], -1e-6)

    def test_end_of_run_rounded(self):
        data = transient.read_waves(CASES / "small.txt")
        self.assertEqual(transient.value_at(data, data["i(vsnk0)"], 4e-6 * (1 + 1e-12)), 12e-6)

    def test_bad_files(self):
        for case, words in (("truncated", "ends inside a row"), ("short_row", "2 values for 3 columns"), ("garbled", "not a row of numbers"),
                            ("nan", "not finite"), ("backwards", "backwards"), ("no_header", "header"), ("empty", "empty")):
            with self.subTest(case=case), self.assertRaises(transient.WaveError) as raised:
                transient.read_waves(CASES / f"{case}.txt")
            self.assertIn(words, str(raised.exception))

    def test_missing_file(self):
        with self.assertRaises(transient.WaveError):
            transient.read_waves(CASES / "absent.txt")

    def test_times(self):
        self.assertAlmostEqual(transient.seconds("1.036m"), 1.036e-3, delta=1e-18)
        self.assertAlmostEqual(transient.seconds("30u"), 30e-6, delta=1e-20)
        self.assertAlmostEqual(transient.seconds("10us"), 10e-6, delta=1e-20)
        self.assertAlmostEqual(transient.seconds("20n"), 20e-9, delta=1e-22)
        self.assertEqual(transient.span("36u:40u"), (36e-6, 40e-6))
        for text in ("abc", "1x", "40u:36u", "36u"):
            with self.subTest(text=text), self.assertRaises(Exception):
                transient.span(text)


class Settle(unittest.TestCase):
    def test_linear_edge(self):
        data = ramp_run()
        current = data["i(vsnk0)"]
        # 0 to 10 uA over 1 to 2 us crosses 9 uA at 1.9 us
        self.assertAlmostEqual(transient.settle_time(data, current, 9 * U, 1 * U) / U, 0.9, places=9)
        self.assertAlmostEqual(transient.settle_time(data, current, 5 * U, 1 * U) / U, 0.5, places=9)

    def test_last_crossing_not_first(self):
        data = ramp_run({"snk0": DIP})
        # up through 9 uA at 1.9 us, down at 5.25 us, up again at 5.75 us
        self.assertAlmostEqual(transient.settle_time(data, data["i(vsnk0)"], 9 * U, 1 * U) / U, 4.75, places=9)

    def test_never_below_after_event(self):
        data = ramp_run()
        self.assertEqual(transient.settle_time(data, data["i(vsnk0)"], 9 * U, 3 * U), 0.0)

    def test_until(self):
        data = powerdown_run()
        current = data["i(vsnk0)"]
        # the fall under power-down at 45.2 us lies beyond the 45 us limit
        self.assertAlmostEqual(transient.settle_time(data, current, 9 * U, 1 * U, 45 * U) / U, 0.9, places=9)
        self.assertGreater(transient.settle_time(data, current, 9 * U, 1 * U, 50 * U) / U, 44)


class Ramp(unittest.TestCase):
    def figures(self, data):
        return named(transient.ramp(data, **RAMP))

    def test_known_settle(self):
        figures = self.figures(ramp_run({"snk3": SLOW_RISE}))
        # 0 to 10 uA over 1 to 3 us crosses 9 uA at 2.8 us
        self.assertAlmostEqual(figures["settle"], 1.8, places=6)
        self.assertAlmostEqual(figures["peak"], 10.0, places=6)
        self.assertAlmostEqual(figures["current_snk3"], 10.0, places=6)

    def test_worst_output_in_both_orders(self):
        first = self.figures(ramp_run({"snk0": DIP, "src7": SLOW_RISE}))
        second = self.figures(ramp_run({"snk0": SLOW_RISE, "src7": DIP}))
        self.assertAlmostEqual(first["settle"], 4.75, places=6)
        self.assertAlmostEqual(second["settle"], 4.75, places=6)

    def test_threshold_and_levels(self):
        figures = self.figures(ramp_run())
        # vbp falls from 1.8 V at 1.3 us to 0.5 V at 1.5 us and passes 0.9 V near 1.438 us, so the first sample below is 1.45 us
        self.assertAlmostEqual(figures["vbp_on"], 1.45, places=6)
        self.assertAlmostEqual(figures["vtp"], 0.9, places=9)
        self.assertEqual((figures["sink_low"], figures["sink_high"], figures["source_low"], figures["source_high"]), (0.74, 0.74, 0.72, 0.72))

    def test_lowest_and_highest_levels(self):
        data = ramp_run()
        data.columns["v(isnk5)"][-1] = 0.61
        data.columns["v(isrc2)"][-1] = 0.93
        figures = self.figures(data)
        self.assertEqual((figures["sink_low"], figures["sink_high"], figures["source_low"], figures["source_high"]), (0.61, 0.74, 0.72, 0.93))

    def test_dead_generator(self):
        # every output sits at 20 pA of leakage, which it reaches at once
        figures = self.figures(ramp_run({name: [(0, 2e-11)] for name in OUTPUTS}))
        self.assertEqual(figures["settle"], 1000)

    def test_running_window(self):
        self.assertEqual(self.figures(ramp_run(scale=0.28))["settle"], 1000)
        self.assertAlmostEqual(self.figures(ramp_run(scale=0.32))["settle"], 0.9, places=6)
        self.assertEqual(self.figures(ramp_run(scale=3.1))["settle"], 1000)
        self.assertAlmostEqual(self.figures(ramp_run(scale=2.9))["settle"], 0.9, places=6)

    def test_swapped_sign(self):
        self.assertEqual(self.figures(ramp_run(scale=-1))["settle"], 1000)

    def test_end_moves(self):
        # the final stretch is 2.5% off the earlier one, so the output has not settled
        self.assertEqual(self.figures(ramp_run(end_scale=("src4", 1.025)))["settle"], 1000)
        self.assertEqual(self.figures(ramp_run(end_scale=("src4", 0.975)))["settle"], 1000)
        # 10 uA against a final 10.15 uA crosses its 9.135 uA at 1.9135 us
        self.assertAlmostEqual(self.figures(ramp_run(end_scale=("src4", 1.015)))["settle"], 0.9135, places=6)


class Powerdown(unittest.TestCase):
    def test_known_settle(self):
        figures = named(transient.powerdown(powerdown_run(), **SHUNT))
        # release: 0 to 10 uA over 55.2 to 56 us crosses 9 uA at 55.92 us; ramp: 1.9 us
        self.assertAlmostEqual(figures["release_settle"], 0.92, places=6)
        self.assertAlmostEqual(figures["ramp_settle"], 0.9, places=6)
        self.assertAlmostEqual(figures["settle"], 0.92, places=6)
        self.assertAlmostEqual(figures["ripple"], 0.0, places=9)
        self.assertAlmostEqual(figures["off"], 0.0, places=6)

    def test_slow_start_up_after_the_ramp(self):
        shape = [(0, 0), (1 * U, 0), (4 * U, 10 * U), *cycle()[3:]]
        figures = named(transient.powerdown(powerdown_run({"src2": shape}), **SHUNT))
        self.assertAlmostEqual(figures["ramp_settle"], 2.7, places=6)
        self.assertAlmostEqual(figures["settle"], 2.7, places=6)

    def test_worst_output_in_both_orders(self):
        late = cycle(start=57.2 * U)
        slow = cycle(rise=2 * U)
        first = named(transient.powerdown(powerdown_run({"snk0": late, "src7": slow}), **SHUNT))
        second = named(transient.powerdown(powerdown_run({"snk0": slow, "src7": late}), **SHUNT))
        self.assertAlmostEqual(first["settle"], 2.92, places=6)
        self.assertAlmostEqual(second["settle"], 2.92, places=6)

    def test_ripple_in_both_orders(self):
        # 0.05 uA of sine on 10 uA is 1.0% peak-to-peak, 0.03 uA in the other window is 0.6%
        first = {"snk1": (0.05 * U, (21 * U, 41 * U)), "src6": (0.03 * U, (75 * U, 95 * U))}
        second = {"snk1": (0.03 * U, (21 * U, 41 * U)), "src6": (0.05 * U, (75 * U, 95 * U))}
        self.assertAlmostEqual(named(transient.powerdown(powerdown_run(ripples=first), **SHUNT))["ripple"], 1.0, places=6)
        self.assertAlmostEqual(named(transient.powerdown(powerdown_run(ripples=second), **SHUNT))["ripple"], 1.0, places=6)

    def test_ripple_outside_the_windows(self):
        late = {"snk1": (0.05 * U, (95.5 * U, 99.5 * U))}
        self.assertAlmostEqual(named(transient.powerdown(powerdown_run(ripples=late), **SHUNT))["ripple"], 0.0, places=9)

    def test_threshold_after_release(self):
        figures = named(transient.powerdown(powerdown_run(), **RELEASE))
        # vbp passes 0.9 V at 55.1 + 0.4 * 0.9 / 1.3 us, so the first sample below is 55.4 us, 0.4 us after release
        self.assertAlmostEqual(figures["vbp_on"], 0.4, places=6)
        self.assertAlmostEqual(figures["vtp"], 0.9, places=9)
        self.assertNotIn("ripple", figures)
        self.assertNotIn("ramp_settle", figures)

    def test_peak_after_release(self):
        shape = [(0, 0), (1 * U, 0), (1.5 * U, 25 * U), (2 * U, 10 * U), *cycle()[3:7], (56.5 * U, 14 * U), (57 * U, 10 * U)]
        self.assertAlmostEqual(named(transient.powerdown(powerdown_run({"snk2": shape}), **RELEASE))["peak"], 14.0, places=6)
        self.assertAlmostEqual(named(transient.powerdown(powerdown_run({"snk2": shape}), **SHUNT))["peak"], 25.0, places=6)

    def test_dead_generator(self):
        figures = named(transient.powerdown(powerdown_run({name: [(0, 2e-11)] for name in OUTPUTS}), **SHUNT))
        self.assertEqual(figures["settle"], 1000)
        self.assertEqual(figures["ripple"], 100)
        self.assertEqual(named(transient.powerdown(powerdown_run(scale=0), **RELEASE))["settle"], 1000)

    def test_not_back(self):
        for name in ("snk0", "src7"):
            with self.subTest(name=name):
                low = named(transient.powerdown(powerdown_run({name: cycle(back=9.75 * U)}), **SHUNT))
                high = named(transient.powerdown(powerdown_run({name: cycle(back=10.25 * U)}), **SHUNT))
                near = named(transient.powerdown(powerdown_run({name: cycle(back=9.85 * U)}), **SHUNT))
                self.assertEqual((low["settle"], low["ripple"], high["settle"]), (1000, 100, 1000))
                self.assertAlmostEqual(near["settle"], 0.92, places=6)

    def test_not_off(self):
        stays = named(transient.powerdown(powerdown_run({"src3": cycle(off_level=1.5 * U)}), **SHUNT))
        drops = named(transient.powerdown(powerdown_run({"src3": cycle(off_level=0.5 * U)}), **SHUNT))
        self.assertEqual(stays["settle"], 1000)
        self.assertAlmostEqual(stays["off"], 1500, places=3)
        self.assertLess(drops["settle"], 1)
        self.assertAlmostEqual(drops["off"], 500, places=3)

    def test_running_window(self):
        self.assertEqual(named(transient.powerdown(powerdown_run(scale=0.28), **SHUNT))["settle"], 1000)
        self.assertLess(named(transient.powerdown(powerdown_run(scale=0.32), **SHUNT))["settle"], 1)
        self.assertEqual(named(transient.powerdown(powerdown_run(scale=3.1), **SHUNT))["settle"], 1000)
        self.assertEqual(named(transient.powerdown(powerdown_run(scale=-1), **SHUNT))["settle"], 1000)


class Restart(unittest.TestCase):
    def test_known_settle(self):
        figures = named(transient.restart(restart_run(), (5 * U, 10 * U), DROPS))
        # short: 0 to 10 uA over 21 to 22.5 us crosses 9 uA at 22.35 us; long: 43 to 44.4 us crosses at 44.26 us
        self.assertAlmostEqual(figures["settle_short"], 0.35, places=6)
        self.assertAlmostEqual(figures["settle_long"], 0.26, places=6)
        self.assertAlmostEqual(figures["settle"], 0.35, places=6)
        self.assertAlmostEqual(figures["vcn_short"], 0.45, places=9)
        self.assertAlmostEqual(figures["vcn_long"], 0.3, places=9)

    def test_worst_in_both_orders(self):
        slow = drop_shape()
        slow[-1] = (46 * U, 10 * U)
        first = named(transient.restart(restart_run({"snk0": slow}), (5 * U, 10 * U), DROPS))
        second = named(transient.restart(restart_run({"src7": slow}), (5 * U, 10 * U), DROPS))
        # 43 to 46 us crosses 9 uA at 45.7 us
        self.assertAlmostEqual(first["settle"], 1.7, places=6)
        self.assertAlmostEqual(second["settle_long"], 1.7, places=6)
        self.assertAlmostEqual(second["settle_short"], 0.35, places=6)

    def test_dead_generator(self):
        figures = named(transient.restart(restart_run({name: [(0, 2e-11)] for name in OUTPUTS}), (5 * U, 10 * U), DROPS))
        self.assertEqual(figures["settle"], 1000)

    def test_not_back(self):
        for shape in (drop_shape(first=0.975), drop_shape(second=1.025)):
            self.assertEqual(named(transient.restart(restart_run({"src5": shape}), (5 * U, 10 * U), DROPS))["settle"], 1000)
        self.assertLess(named(transient.restart(restart_run({"src5": drop_shape(first=0.985)}), (5 * U, 10 * U), DROPS))["settle"], 1)

    def test_not_off(self):
        figures = named(transient.restart(restart_run({"snk6": drop_shape(off_level=1.2 * U)}), (5 * U, 10 * U), DROPS))
        self.assertEqual(figures["settle"], 1000)
        self.assertAlmostEqual(figures["off"], 1200, places=3)


class Banks(unittest.TestCase):
    def currents(self, sinks, sources):
        # 20 uA outside the 28 to 30 us window, so a wrong window shows
        shape = lambda value: [(0, 0), (27 * U, 20 * U), (27.5 * U, value * U), (30 * U, value * U)]
        return {**{name: shape(value) for name, value in zip(transient.SINKS, sinks)},
                **{name: shape(value) for name, value in zip(transient.SOURCES, sources)}}

    def test_known_deviation_in_both_orders(self):
        sinks, sources = [10] * 7 + [10.8], [9.6] + [10] * 7
        for order in (1, -1):
            with self.subTest(order=order):
                figures = transient.banks(held_run(self.currents(sinks[::order], sources[::order]), 30 * U), 28 * U, 30 * U)
                found = named(figures)
                high, low = (7, 0) if order == 1 else (0, 7)
                self.assertAlmostEqual(found[f"sink_dev{high}"], 100 * 0.7 / 10.1, places=6)
                self.assertAlmostEqual(found[f"sink_dev{low}"], -100 * 0.1 / 10.1, places=6)
                self.assertAlmostEqual(found[f"source_dev{low}"], -100 * 0.35 / 9.95, places=6)
                self.assertAlmostEqual(found[f"source_dev{high}"], 100 * 0.05 / 9.95, places=6)
                self.assertEqual(len(found["iout"]), 16)
                self.assertAlmostEqual(found["iout"][2 * high], 10.8, places=6)
                self.assertAlmostEqual(found["iout"][2 * low + 1], 9.6, places=6)

    def test_order_of_figures(self):
        figures = transient.banks(held_run(self.currents([10] * 8, [10] * 8), 30 * U), 28 * U, 30 * U)
        self.assertEqual([name for name, _ in figures[:4]], ["iout", "sink_dev0", "iout", "source_dev0"])

    def test_swapped_sign(self):
        data = held_run(self.currents([10] * 8, [10] * 8), 30 * U)
        for name in transient.SINKS:
            data.columns[f"i(v{name})"] = [-value for value in data.columns[f"i(v{name})"]]
        with self.assertRaises(transient.WaveError):
            transient.banks(data, 28 * U, 30 * U)

    def test_dead_bank(self):
        with self.assertRaises(transient.WaveError):
            transient.banks(held_run(self.currents([0] * 8, [10] * 8), 30 * U), 28 * U, 30 * U)

    def test_one_output_off(self):
        for name in ("snk0", "src7"):
            with self.subTest(name=name):
                currents = self.currents([10] * 8, [10] * 8) | {name: [(0, 0), (30 * U, 2.5 * U)]}
                with self.assertRaises(transient.WaveError) as raised:
                    transient.banks(held_run(currents, 30 * U), 28 * U, 30 * U)
                self.assertIn(name, str(raised.exception))


PLATEAUS = [20 * U, 30 * U, 40 * U, 50 * U, 60 * U]


def plateaus(values):
    corners = [(0, 0), (1 * U, values[0] * U)]
    for end, value in zip(PLATEAUS, values):
        corners += [(end - 9.5 * U, value * U), (end, value * U)]
    return corners


class Supply(unittest.TestCase):
    def test_known_change_in_both_orders(self):
        moving = plateaus([10.00, 10.05, 10.10, 10.02, 9.98])
        for name in ("snk0", "src7"):
            with self.subTest(name=name):
                currents = {other: plateaus([10] * 5) for other in OUTPUTS} | {name: moving}
                found = named(transient.supply(held_run(currents, 60 * U), PLATEAUS, 40 * U))
                self.assertAlmostEqual(found["change"], 100 * 0.12 / 10.10, places=6)
                self.assertAlmostEqual(found[f"change_v{name}"], 100 * 0.12 / 10.10, places=6)
                self.assertAlmostEqual(found[f"iout_v{name}"], 10.10, places=6)
                self.assertAlmostEqual(found["change_vsnk3"], 0, places=9)

    def test_dead_output(self):
        currents = {name: plateaus([10] * 5) for name in OUTPUTS} | {"snk4": plateaus([0] * 5)}
        self.assertEqual(named(transient.supply(held_run(currents, 60 * U), PLATEAUS, 40 * U))["change"], 100)

    def test_swapped_sign(self):
        data = held_run({name: plateaus([10] * 5) for name in OUTPUTS}, 60 * U)
        data.columns["i(vsnk0)"] = [-value for value in data.columns["i(vsnk0)"]]
        self.assertEqual(named(transient.supply(data, PLATEAUS, 40 * U))["change"], 100)


SINK_STEPS = [24 * U, 28 * U, 32 * U, 36 * U, 44 * U, 48 * U, 52 * U, 56 * U]
SOURCE_STEPS = [64 * U, 68 * U, 72 * U, 76 * U, 80 * U, 84 * U, 92 * U]


def stepped(times_and_values):
    corners = [(0, 10 * U)]
    for time, value in times_and_values:
        corners += [(time - 0.5 * U, 10 * U), (time, value * U), (time + 0.5 * U, 10 * U)]
    return corners


class Compliance(unittest.TestCase):
    def test_known_flatness_in_both_orders(self):
        for sink, source in (("snk0", "src7"), ("snk7", "src0")):
            with self.subTest(sink=sink):
                currents = {name: [(0, 10 * U)] for name in OUTPUTS}
                currents[sink] = stepped([(24 * U, 10.15), (52 * U, 10.05)])
                currents[source] = stepped([(64 * U, 9.92), (92 * U, 10.03)])
                found = named(transient.compliance(held_run(currents, 94 * U), (40 * U, SINK_STEPS), (88 * U, SOURCE_STEPS)))
                self.assertAlmostEqual(found["sink_flat"], 1.5, places=6)
                self.assertAlmostEqual(found["source_flat"], 0.8, places=6)

    def test_step_outside_the_list(self):
        currents = {name: [(0, 10 * U)] for name in OUTPUTS} | {"snk2": stepped([(58 * U, 12)])}
        found = named(transient.compliance(held_run(currents, 94 * U), (40 * U, SINK_STEPS), (88 * U, SOURCE_STEPS)))
        self.assertAlmostEqual(found["sink_flat"], 0, places=9)

    def test_dead_reference(self):
        currents = {name: [(0, 10 * U)] for name in OUTPUTS} | {"src1": [(0, 0)]}
        found = named(transient.compliance(held_run(currents, 94 * U), (40 * U, SINK_STEPS), (88 * U, SOURCE_STEPS)))
        self.assertEqual(found["source_flat"], 100)
        self.assertAlmostEqual(found["sink_flat"], 0, places=9)


# brown-out: running 5 to 10 us, supply back at 22 us and at 44 us
DIPS = [("deep", 22 * U, (28 * U, 33 * U)), ("shallow", 44 * U, (50 * U, 55 * U))]


def dip_shape(first=1.0, second=1.0, level=10 * U, low=3 * U, deep=23 * U, shallow=44.4 * U):
    return [(0, 0), (1 * U, 0), (2 * U, level), (12 * U, level), (12.5 * U, low), (22 * U, low),
            (deep, first * level), (33 * U, first * level), (33.5 * U, level), (34 * U, level), (34.5 * U, low),
            (44 * U, low), (shallow, second * level)]


def brownout_run(shapes=None):
    times = grid(55 * U)
    shapes = shapes or {}
    return waves(times, {f"i(v{name})": pwl(times, shapes.get(name, dip_shape())) for name in OUTPUTS})


class Brownout(unittest.TestCase):
    def test_known_settle(self):
        figures = named(transient.brownout(brownout_run(), (5 * U, 10 * U), DIPS))
        # deep: 3 to 10 uA over 22 to 23 us crosses 9 uA at 22.857 us; shallow: 44 to 44.4 us crosses at 44.343 us
        self.assertAlmostEqual(figures["settle_deep"], 6 / 7, places=6)
        self.assertAlmostEqual(figures["settle_shallow"], 0.4 * 6 / 7, places=6)
        self.assertAlmostEqual(figures["settle"], 6 / 7, places=6)

    def test_worst_in_both_orders(self):
        slow = dip_shape(shallow=47 * U)
        first = named(transient.brownout(brownout_run({"snk0": slow}), (5 * U, 10 * U), DIPS))
        second = named(transient.brownout(brownout_run({"src7": slow}), (5 * U, 10 * U), DIPS))
        # 44 to 47 us crosses 9 uA at 46.571 us
        for figures in (first, second):
            self.assertAlmostEqual(figures["settle"], 18 / 7, places=6)
            self.assertAlmostEqual(figures["settle_deep"], 6 / 7, places=6)
        late = named(transient.brownout(brownout_run({"snk3": dip_shape(deep=26 * U)}), (5 * U, 10 * U), DIPS))
        self.assertAlmostEqual(late["settle"], 24 / 7, places=6)

    def test_never_back_fails(self):
        stuck = dip_shape()[:-1] + [(44.4 * U, 3 * U)]
        figures = named(transient.brownout(brownout_run({"src2": stuck}), (5 * U, 10 * U), DIPS))
        self.assertEqual(figures["settle"], 1000)

    def test_dead_generator(self):
        figures = named(transient.brownout(brownout_run({name: [(0, 2e-11)] for name in OUTPUTS}), (5 * U, 10 * U), DIPS))
        self.assertEqual(figures["settle"], 1000)

    def test_dip_that_never_falls(self):
        figures = named(transient.brownout(brownout_run({name: [(0, 0), (1 * U, 0), (2 * U, 10 * U)] for name in OUTPUTS}),
                                           (5 * U, 10 * U), DIPS))
        self.assertEqual(figures["settle"], 0)


class Excursion(unittest.TestCase):
    def run_with(self, su):
        times = grid(10 * U)
        return waves(times, {transient.SU: pwl(times, su), "v(vdd)": pwl(times, [(0, 0), (1 * U, 1.8)])})

    def test_above_the_supply(self):
        # su rises to 2.3 V at 2 us against a supply of 1.8 V
        figures = named(transient.excursion(self.run_with([(0, 0), (2 * U, 2.3), (4 * U, 0.4)])))
        self.assertAlmostEqual(figures["su_high"], 0.5, places=9)
        self.assertEqual(figures["su_low"], 0)

    def test_during_the_ramp(self):
        # at 0.5 us the supply is 0.9 V and su is 1.2 V
        figures = named(transient.excursion(self.run_with([(0, 0), (0.5 * U, 1.2), (1 * U, 0.5)])))
        self.assertAlmostEqual(figures["su_high"], 0.3, places=9)

    def test_below_ground(self):
        figures = named(transient.excursion(self.run_with([(0, 0), (3 * U, 0.4), (3.5 * U, -0.25), (4 * U, 0.2)])))
        self.assertAlmostEqual(figures["su_low"], 0.25, places=9)
        self.assertEqual(figures["su_high"], 0)

    def test_both_in_either_order(self):
        early = named(transient.excursion(self.run_with([(0, 0), (2 * U, 2.0), (3 * U, 0.5), (5 * U, -0.1), (6 * U, 0)])))
        late = named(transient.excursion(self.run_with([(0, 0), (2 * U, -0.1), (3 * U, 0.5), (5 * U, 2.0), (6 * U, 0)])))
        for figures in (early, late):
            self.assertAlmostEqual(figures["su_high"], 0.2, places=9)
            self.assertAlmostEqual(figures["su_low"], 0.1, places=9)

    def test_missing_node(self):
        times = grid(10 * U)
        with self.assertRaises(transient.WaveError):
            transient.excursion(waves(times, {"v(vdd)": [1.8] * len(times)}))

    def test_extracted_name(self):
        times = grid(10 * U)
        data = waves(times, {"v(xdut.xcore_su)": pwl(times, [(0, 0), (2 * U, 2.3), (4 * U, 0.4)]),
                             "v(vdd)": pwl(times, [(0, 0), (1 * U, 1.8)])})
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), data)
            figures = named(transient.excursion(transient.read_waves(Path(folder, "waves.txt"))))
        self.assertAlmostEqual(figures["su_high"], 0.5, places=6)

    def test_both_names(self):
        times = grid(10 * U)
        data = waves(times, {transient.SU: [0.1] * len(times), "v(xdut.xcore_su)": [0.2] * len(times)})
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), data)
            with self.assertRaises(transient.WaveError):
                transient.read_waves(Path(folder, "waves.txt"))


# stress: the generator of tests/cases/transient/stress_cells.spice, run from 0 to 10 us
STRESS_NODES = ["vdd", "pd", "xdut.pdf", "xdut.mid", "out", "xdut.k"]


def stress_run(shapes=None, names=STRESS_NODES):
    times = grid(10 * U, 0.1 * U)
    shapes = {"vdd": [(0, 1.8)], "out": [(0, 1.0)]} | (shapes or {})
    return waves(times, {name: pwl(times, shapes.get(name, [(0, 0)])) for name in names})


def stress_folder(folder, data, cells="stress_cells.spice", deck="stress_run.sp"):
    folder = Path(folder)
    if cells:
        shutil.copy(CASES / cells, folder / transient.NETLIST)
    if deck:
        shutil.copy(CASES / deck, folder / transient.DECK)
    if data is not None:
        write(folder / transient.NODES, data)
    return folder


def pulse(level, start, stop=None):
    stop = stop if stop is not None else start + 0.5 * U
    return [(0, 0), (start - 0.1 * U, 0), (start, level), (stop, level), (stop + 0.1 * U, 0)]


class Stress(unittest.TestCase):
    def figures(self, data, **files):
        with tempfile.TemporaryDirectory() as folder:
            figures, notes = transient.stress(stress_folder(folder, data, **files))
        return named(figures), notes

    def test_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            found = transient.read_generator(stress_folder(folder, None))
        self.assertEqual(found.transistors, {
            "xdut.xinput.xmp": ["xdut.mid", "xdut.pdf", "vdd", "vdd"],
            "xdut.xinput.xmn": ["xdut.mid", "xdut.pdf", "0", "0"],
            "xdut.xmcap": ["vdd", "xdut.mid", "vdd", "vdd"],
            "xdut.xmout": ["out", "xdut.mid", "xdut.k", "0"],
            "xdut.xmtail": ["xdut.k", "vdd", "0", "0"]})
        self.assertEqual(found.nodes, {"vdd", "0", "pd", "xdut.pdf", "xdut.mid", "out", "xdut.k"})
        self.assertEqual(found.ports, {"VDD": "vdd", "VSS": "0", "PD": "pd", "OUT": "out"})
        self.assertEqual(found.logic_nets(), {"pd", "xdut.pdf"})

    def test_extracted_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            found = transient.read_generator(stress_folder(folder, None, cells="stress_flat.spice"))
        self.assertEqual(found.transistors["xdut.x2"], ["out", "xdut.xcore_pdb", "0", "0"])
        self.assertEqual(len(found.transistors), 3)
        self.assertEqual(found.nodes, {"vdd", "0", "pd", "out", "xdut.xcore_pdb", "xdut.net_1_2_3"})
        self.assertEqual(found.logic_nets(), {"pd"})

    def test_known_answer(self):
        # k dips to -0.35 V at 5 us while vdd, on the tail's gate, sits at 1.8 V
        figures, notes = self.figures(stress_run({"xdut.k": pulse(-0.35, 5 * U)}))
        self.assertAlmostEqual(figures["device_voltage"], 2.15, places=9)
        self.assertAlmostEqual(figures["excursion"], 0.35, places=9)
        self.assertIn("from gate to drain of xdut.xmtail", notes[0])
        self.assertIn("below VSS at xdut.k", notes[1])

    def test_same_time_only(self):
        # out at 1.9 V and k at -0.3 V never meet, so the output device sees 1.9 V at most
        figures, _ = self.figures(stress_run({"out": pulse(1.9, 2 * U), "xdut.k": pulse(-0.3, 6 * U)}))
        self.assertAlmostEqual(figures["device_voltage"], 2.1, places=9)
        together, _ = self.figures(stress_run({"out": pulse(1.9, 2 * U), "xdut.k": pulse(-0.3, 2 * U)}))
        self.assertAlmostEqual(together["device_voltage"], 2.2, places=9)

    def test_worst_in_both_orders(self):
        first, _ = self.figures(stress_run({"xdut.k": pulse(-0.35, 2 * U), "xdut.mid": pulse(2.0, 6 * U)}))
        second, _ = self.figures(stress_run({"xdut.k": pulse(-0.2, 6 * U), "xdut.mid": pulse(2.15, 2 * U)}))
        self.assertAlmostEqual(first["excursion"], 0.35, places=9)
        self.assertAlmostEqual(second["excursion"], 0.35, places=9)
        self.assertAlmostEqual(first["device_voltage"], 2.15, places=9)
        self.assertAlmostEqual(second["device_voltage"], 2.15, places=9)

    def test_against_the_moving_supply(self):
        # mid follows 0.2 V above a supply that ramps to 1.8 V, and ends 0.1 V above it
        ramp = [(0, 0), (1 * U, 1.8)]
        figures, _ = self.figures(stress_run({"vdd": ramp, "out": ramp, "xdut.mid": [(0, 0.2), (1 * U, 2.0), (2 * U, 1.9)]}))
        self.assertAlmostEqual(figures["excursion"], 0.2, places=9)

    def test_logic_input_above_the_supply(self):
        # PD from a 2.2 V logic supply counts across the input stage but not as an excursion
        high = pulse(2.2, 3 * U)
        figures, notes = self.figures(stress_run({"pd": high, "xdut.pdf": high}))
        self.assertAlmostEqual(figures["device_voltage"], 2.2, places=9)
        self.assertEqual(figures["excursion"], 0)
        self.assertIn("xdut.xinput", notes[0])

    def test_inside_the_rails(self):
        figures, notes = self.figures(stress_run({"xdut.mid": pulse(1.8, 3 * U)}))
        self.assertAlmostEqual(figures["device_voltage"], 1.8, places=9)
        self.assertEqual(figures["excursion"], 0)
        self.assertIn("within the rails", notes[1])

    def test_extracted_names(self):
        names = ["vdd", "pd", "out", "xdut.xcore_pdb", "xdut.net_1_2_3"]
        data = stress_run({"xdut.xcore_pdb": [(0, 1.8)], "out": pulse(2.05, 4 * U)}, names)
        figures, _ = self.figures(data, cells="stress_flat.spice")
        self.assertAlmostEqual(figures["device_voltage"], 2.05, places=9)
        self.assertAlmostEqual(figures["excursion"], 0.25, places=9)

    def test_repeated_scale(self):
        data = transient.read_waves(CASES / "stress_nodes.txt")
        self.assertEqual(data.names, ["time", "vdd", "xdut.k", "vsupply#branch"])
        self.assertEqual(data["xdut.k"][1], -0.25)

    def test_wrapped_names(self):
        data = stress_run({"xdut.k": pulse(-0.35, 5 * U)})
        data.names = ["time"] + [f"v({name})" for name in data.names[1:]]
        data.columns = {new: data.columns[old] for new, old in zip(data.names, ["time", *STRESS_NODES])}
        figures, _ = self.figures(data)
        self.assertAlmostEqual(figures["excursion"], 0.35, places=9)

    def test_missing_device_net(self):
        data = stress_run(names=[name for name in STRESS_NODES if name != "xdut.k"])
        with self.assertRaises(transient.WaveError) as raised:
            self.figures(data)
        self.assertIn("xdut.k", str(raised.exception))

    def test_bad_inputs(self):
        for files, words in (({"cells": None}, "cells.spice does not exist"),
                             ({"deck": None}, "run.sp does not exist"),
                             ({"cells": "stress_unknown.spice"}, "xdut.xmissing"),
                             ({"cells": "stress_terminals.spice"}, "3 terminals"),
                             ({"cells": "stress_open.spice"}, "no .ends"),
                             ({"cells": "small.txt"}, "does not define sugarbias"),
                             ({"deck": "stress_ports.sp"}, "3 nets to the 4 ports")):
            with self.subTest(files=files), self.assertRaises(transient.WaveError) as raised:
                self.figures(stress_run(), **files)
            self.assertIn(words, str(raised.exception))

    def test_missing_waves(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(transient.WaveError) as raised:
            transient.stress(stress_folder(folder, None))
        self.assertIn("nodes.txt does not exist", str(raised.exception))


class Command(unittest.TestCase):
    POST = ["ramp", "--event", "1u", "--early", "30u:34u", "--final", "36u:40u"]

    def run_script(self, arguments, folder=None):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), ramp_run({"src7": DIP}))
            done = self.run_script(self.POST, folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("settle = 4.75\n", done.stdout)
        self.assertIn("vbp_on = 1.45\n", done.stdout)
        self.assertEqual(done.stderr, "")

    def test_dead_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), ramp_run({name: [(0, 2e-11)] for name in OUTPUTS}))
            done = self.run_script(self.POST, folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("settle = 1000\n", done.stdout)

    def test_missing_column(self):
        data = ramp_run()
        data.names.remove("i(vsrc7)")
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), data)
            done = self.run_script(self.POST, folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("i(vsrc7)", done.stderr)
        self.assertNotIn("settle", done.stdout)

    def test_missing_start_up_node(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), ramp_run())
            done = self.run_script([*self.POST, "--startup"], folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("xcore.su", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_run_too_short(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), ramp_run(stop=38 * U))
            done = self.run_script(self.POST, folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("settle", done.stdout)

    def test_stress_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), ramp_run())
            stress_folder(folder, stress_run({"xdut.k": pulse(-0.35, 5 * U)}))
            done = self.run_script([*self.POST, "--device-voltage", "--excursion"], folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("device_voltage = 2.15\n", done.stdout)
        self.assertIn("excursion = 0.35\n", done.stdout)
        self.assertIn("device_voltage: 2.15 V from gate to drain of xdut.xmtail", done.stdout)
        self.assertNotRegex(done.stdout, r"(?m)^\S+: .*=")

    def test_stress_inputs_missing(self):
        for removed in (transient.NODES, transient.NETLIST, transient.DECK):
            with self.subTest(removed=removed), tempfile.TemporaryDirectory() as folder:
                write(Path(folder, "waves.txt"), ramp_run())
                stress_folder(folder, stress_run())
                Path(folder, removed).unlink()
                done = self.run_script([*self.POST, "--device-voltage"], folder)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn(removed, done.stderr)
                self.assertEqual(done.stdout, "")

    def test_stress_net_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), ramp_run())
            stress_folder(folder, stress_run(names=[name for name in STRESS_NODES if name != "xdut.mid"]))
            done = self.run_script([*self.POST, "--excursion"], folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("xdut.mid", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_bad_files(self):
        for case in ("truncated", "short_row", "garbled", "nan", "backwards", "no_header", "empty"):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                shutil.copy(CASES / f"{case}.txt", Path(folder, "waves.txt"))
                done = self.run_script(self.POST, folder)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(self.POST, folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("does not exist", done.stderr)

    def test_no_folder(self):
        done = self.run_script(self.POST)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR", done.stderr)

    def test_bad_arguments(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder, "waves.txt"), ramp_run())
            for arguments in (["ramp", "--event", "1u", "--early", "34u:30u", "--final", "36u:40u"],
                              ["ramp", "--event", "soon", "--early", "30u:34u", "--final", "36u:40u"],
                              ["ramp", "--event", "1u", "--final", "36u:40u"],
                              ["restart", "--running", "5u:10u", "--drop", "a-b", "20u:21u", "22u", "28u:33u"],
                              ["brownout", "--running", "5u:10u", "--dip", "deep", "22u"],
                              ["brownout", "--running", "5u:10u", "--dip", "a-b", "22u", "28u:33u"],
                              ["settle"]):
                with self.subTest(arguments=arguments):
                    done = self.run_script(arguments, folder)
                    self.assertNotEqual(done.returncode, 0)
                    self.assertEqual(done.stdout, "")


def deck_posts():
    configuration = tomllib.loads((ROOT / "signoff" / "sugarbias.toml").read_text())
    for bench in configuration["bench"]:
        if "benches/transient.py" in bench.get("post", ""):
            yield bench["name"], (ROOT / bench["deck"]).read_text(), shlex.split(bench["post"])


def times_of(options):
    found = []
    for value in vars(options).values():
        stack = [value]
        while stack:
            item = stack.pop()
            if isinstance(item, float):
                found.append(item)
            elif isinstance(item, (list, tuple)):
                stack.extend(item)
    return found


class Decks(unittest.TestCase):
    def test_every_moved_bench_has_a_post(self):
        names = {name for name, _, _ in deck_posts()}
        self.assertEqual(names, {"op", "vdd_sweep", "compliance", "ramp_1us", "ramp_1ms", "pd_release", "shunt", "restart", "brownout"})

    def test_decks_write_what_the_post_reads(self):
        for name, deck, post in deck_posts():
            with self.subTest(bench=name):
                self.assertEqual(post[:2], ["python3", "benches/transient.py"])
                options = transient.arguments(post[2:])
                control = re.search(r"(?ms)^\.control\n(.*?)^\.endc", deck)[1]
                written = re.search(r"(?m)^wrdata (\S+)(.*(?:\n\+.*)*)", control)
                self.assertEqual(written[1], transient.WAVES)
                vectors = written[2].replace("\n+", " ").split()
                self.assertLess(control.index("set wr_vecnames"), written.start())
                self.assertLess(control.index("set wr_singlescale"), written.start())
                self.assertLessEqual(set(transient.columns(options)), set(vectors))

                saved = " ".join(re.findall(r"(?m)^save (.*)", control)).split()
                if saved and "all" not in saved:
                    self.assertLessEqual(set(vectors), set(saved))

                stop = transient.seconds(re.search(r"(?m)^tran \S+ (\S+)", control)[1])
                self.assertLessEqual(max(times_of(options)), stop * (1 + 1e-9))

    def test_stress_decks_write_every_node(self):
        stressed = set()
        for name, deck, post in deck_posts():
            options = transient.arguments(post[2:])
            if not (getattr(options, "device_voltage", False) or getattr(options, "excursion", False)):
                continue
            stressed.add(name)
            with self.subTest(bench=name):
                control = re.search(r"(?ms)^\.control\n(.*?)^\.endc", deck)[1]
                self.assertRegex(control, r"(?m)^save all$")
                self.assertRegex(control, rf"(?m)^wrdata {re.escape(transient.NODES)} all$")
                self.assertRegex(deck, r"(?m)^xdut ")
        self.assertEqual(stressed, {"ramp_1us", "pd_release", "brownout"})

    def test_decks_print_none_of_the_moved_figures(self):
        for name, deck, _ in deck_posts():
            with self.subTest(bench=name):
                self.assertNotRegex(deck, r"(?m)^echo .*\b(settle|ripple|iout|_dev|change|_flat|vbp_on|peak)\b")


if __name__ == "__main__":
    unittest.main()
