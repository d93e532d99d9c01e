import importlib.util
import statistics
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "doc" / "plots.py"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
transient = sys.modules["transient"]

U = 1e-6
SEGMENTS = 24

# the device bench of the design notes reads the whole 24-segment resistor in ngspice
# as 9.99 kOhm at tt, 8.46 kOhm at slow and 11.56 kOhm at fast
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
SLOW = {"name": "slow", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low"}
FAST = {"name": "fast", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high"}


class Resistor(unittest.TestCase):
    def test_typical_value(self):
        total = SEGMENTS * plots.segment_resistance(1.41, 0.6, "tt", "nom", 27)
        self.assertAlmostEqual(total / 1e3, 9.99, delta=0.03)

    def test_corner_values(self):
        self.assertAlmostEqual(SEGMENTS * plots.segment_resistance(1.41, 0.6, "ss", "low", -40) / 1e3, 8.46, delta=0.03)
        self.assertAlmostEqual(SEGMENTS * plots.segment_resistance(1.41, 0.6, "ff", "high", 85) / 1e3, 11.56, delta=0.03)

    def test_conductance_change(self):
        self.assertAlmostEqual(plots.conductance_change(TT, 1.41, 0.6), 0.0, places=9)
        self.assertAlmostEqual(plots.conductance_change(SLOW, 1.41, 0.6), 100 * (9.99 / 8.46 - 1), delta=0.4)
        self.assertAlmostEqual(plots.conductance_change(FAST, 1.41, 0.6), 100 * (9.99 / 11.56 - 1), delta=0.4)

    def test_hot_lowers_conductance(self):
        # only the body has a tempco, about half of a short segment, so 58 K above typical takes 1.5% off
        hot = plots.conductance_change({**TT, "temp": 85}, 1.41, 0.6)
        self.assertLess(hot, -1.0)
        self.assertGreater(hot, -2.5)

    def test_unknown_corners_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.segment_resistance(1.41, 0.6, "tt", "typical", 27)
        with self.assertRaises(plots.PlotError):
            plots.segment_resistance(1.41, 0.6, "tf", "nom", 27)
        with self.assertRaises(plots.PlotError):
            plots.segment_resistance(0, 0.6, "tt", "nom", 27)

    def test_size_from_netlist(self):
        self.assertEqual(plots.resistor_size((CASES / "resistor.spice").read_text()), (1.41, 0.6))

    def test_mixed_or_missing_size_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.resistor_size((CASES / "resistor_mixed.spice").read_text())
        with self.assertRaises(plots.PlotError):
            plots.resistor_size("* no resistor here\n")


class Figures(unittest.TestCase):
    def test_repeated_names_keep_order(self):
        found = plots.read_figures((CASES / "post.log").read_text())
        self.assertEqual(found["iout"], [10.0843, 10.192])
        self.assertEqual(plots.value_of(found, "source_dev0"), -0.18938)

    def test_garbled_fails(self):
        for name in ("garbled_post.log", "nan_post.log"):
            with self.subTest(name), self.assertRaises(plots.PlotError):
                plots.read_figures((CASES / name).read_text())
        with self.assertRaises(plots.PlotError):
            plots.read_figures("")

    def test_missing_figure_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.value_of({"iout": [10.0]}, "settle")


class Corners(unittest.TestCase):
    def test_includes_add_up(self):
        corners = plots.config_corners(CASES / "top.toml")
        self.assertEqual(sorted(corners), ["fs_1v98_p85", "slow", "tt"])
        self.assertEqual(corners["slow"]["res"], "low")
        self.assertEqual(plots.corner_label(corners["slow"]), "slow (ss, 1.62 V, -40 C, low R)")
        self.assertEqual(plots.corner_label(corners["tt"], temperature=False), "tt (1.8 V)")
        self.assertEqual(plots.corner_label(corners["slow"], supply=False), "slow (ss, -40 C, low R)")

    def test_incomplete_or_missing_fails(self):
        for name in ("no_temperature.toml", "missing_include.toml", "nowhere.toml"):
            with self.subTest(name), self.assertRaises(plots.PlotError):
                plots.config_corners(CASES / name)


class Measures(unittest.TestCase):
    def test_worst_sigma_either_order(self):
        narrow, wide = [0.0, 1.0, 0.0, 1.0], [0.0, 2.0, 0.0, 2.0]
        for deviations in ({0: narrow, 1: wide}, {1: wide, 0: narrow}):
            name, sigma = plots.worst_sigma(deviations)
            self.assertEqual(name, 1)
            self.assertAlmostEqual(sigma, statistics.stdev(wide))
            self.assertAlmostEqual(sigma, 1.1547, places=4)

    def test_one_sample_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.worst_sigma({0: [0.3]})
        with self.assertRaises(plots.PlotError):
            plots.worst_sigma({})

    def test_change_from_nominal(self):
        rows = [(1.62, {"sink": 9.9}), (1.8, {"sink": 10.0}), (1.98, {"sink": 10.2})]
        changes = plots.change_from(rows, 1.8, "sink")
        for found, expected in zip(changes, [-1.0, 0.0, 2.0]):
            self.assertAlmostEqual(found, expected)

    def test_change_without_nominal_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.change_from([(1.62, {"sink": 9.9}), (1.98, {"sink": 10.2})], 1.8, "sink")
        with self.assertRaises(plots.PlotError):
            plots.change_from([(1.8, {"sink": 0.0})], 1.8, "sink")

    def test_plateau_means(self):
        # two plateaus, 1.62 V to 10 us and 1.98 V after; sinks read negative through their sources
        times = [k * 0.1 * U for k in range(201)]
        supply = [1.62 if time < 10 * U else 1.98 for time in times]
        names = ["time", "v(vdd)"] + [f"i(v{name})" for name in transient.OUTPUTS]
        rows = []
        for time, vdd in zip(times, supply):
            scale = 1.0 if vdd < 1.8 else 1.01
            sinks = [-scale * (10 + 0.1 * k) * U for k in range(8)]
            sources = [scale * (9 + 0.1 * k) * U for k in range(8)]
            rows.append([time, vdd, *sinks, *sources])
        waves = transient.Waves(names, rows, "synthetic")

        found = plots.plateau_means(waves, [9 * U, 20 * U], 1 * U)
        self.assertAlmostEqual(found[0][0], 1.62)
        self.assertAlmostEqual(found[1][0], 1.98)
        self.assertAlmostEqual(found[0][1]["sink"], 10.35)
        self.assertAlmostEqual(found[0][1]["source"], 9.35)
        self.assertAlmostEqual(found[1][1]["sink"], 10.35 * 1.01)
        with self.assertRaises(transient.WaveError):
            plots.plateau_means(waves, [25 * U], 1 * U)


class Netlists(unittest.TestCase):
    def kind(self, names):
        with tempfile.TemporaryDirectory() as where:
            folder = Path(where) / "netlists"
            folder.mkdir()
            for name in names:
                (folder / name).write_text("* netlist\n")
            return plots.netlist_kind(where)

    def test_drawn_top(self):
        self.assertEqual(self.kind(["sugarbias.spice", "sky130_fd_sc_hd__buf_1.schematic.spice"]), "Extracted layout of sugarbias")

    def test_drawn_blocks(self):
        found = self.kind(["sugarbias_core.spice", "sugarbias_sinks.spice", "sugarbias_sources.spice"])
        self.assertEqual(found, "Extracted layout of sugarbias_core, sugarbias_sinks, sugarbias_sources; estimated routes between them")

    def test_schematic_and_mixed(self):
        self.assertEqual(self.kind(["sugarbias_core.schematic.spice"]), "Schematic of sugarbias_core")
        self.assertEqual(self.kind(["sugarbias_core.spice", "sugarbias_sinks.schematic.spice"]),
                         "Extracted layout of sugarbias_core; schematic of sugarbias_sinks; estimated routes between them")

    def test_no_netlist_fails(self):
        with self.assertRaises(plots.PlotError):
            self.kind(["sky130_fd_sc_hd__buf_1.schematic.spice"])


if __name__ == "__main__":
    unittest.main()
