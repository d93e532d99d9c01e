import cmath
import contextlib
import importlib.util
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
SCRIPT = ROOT / "benches" / "loop.py"

# the bench scripts import their neighbours, as they do when run from benches/
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("loop", SCRIPT)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def sweep(start=1.0, stop=1e9, per_decade=40):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def network(frequency, k0, load_conductance=5e-5):
    """Driver side: 100 uS and 1 pF, fed by a transconductance from the load side's voltage.
    Load side: a conductance and 4 pF. The loop gain is k0 at DC."""
    s = 2j * math.pi * frequency
    driver, load = 1e-4 + s * 1e-12, load_conductance + s * 4e-12
    transconductance = k0 * (1e-4 + load_conductance) / (1 + 1j * frequency / 1e6)
    return driver, load, transconductance


def injections(driver, load, transconductance):
    """Voltages either side of a 1 V series source, and the current across the break with 1 A into the driver side."""
    v_load = driver / (driver + load - transconductance)
    v_driver = v_load - 1
    through = load / (driver + load - transconductance)
    return v_driver, v_load, through


def three_poles(gain, pole=1e5):
    frequencies = sweep()
    return frequencies, [gain / (1 + 1j * f / pole) ** 3 for f in frequencies]


def delayed(magnitude, delay=1e-6):
    """|T| = magnitude(f * delay) with the phase of a pure delay, so the phase is 0 mod 360 at f = n / delay."""
    frequencies = [k * 1e3 for k in range(600, 2401)]
    return frequencies, [magnitude(f * delay) * cmath.exp(-2j * math.pi * f * delay) for f in frequencies]


def write_wrdata(path, frequencies, names, columns):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for k, frequency in enumerate(frequencies):
        values = [frequency] + [part for column in columns for part in (column[k].real, column[k].imag)]
        lines.append(" " + " ".join(f"{value: .10e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


class Formula(unittest.TestCase):
    def test_known_loop(self):
        for frequency in sweep(1, 1e9, 5):
            driver, load, transconductance = network(frequency, 0.6)
            gain = loop.loop_gain(*injections(driver, load, transconductance))
            expected = transconductance / (driver + load)
            self.assertLess(abs(gain - expected), 1e-9 * abs(expected), frequency)
        self.assertAlmostEqual(loop.loop_gain(*injections(*network(1.0, 0.6))).real, 0.6, places=6)

    def test_negative_loop(self):
        self.assertAlmostEqual(loop.loop_gain(*injections(*network(1.0, -0.6))).real, -0.6, places=6)

    def test_loading_needs_both_injections(self):
        v_driver, v_load, through = injections(*network(1.0, 0.6))
        self.assertAlmostEqual((v_driver / v_load).real, 0.4, places=6)
        self.assertAlmostEqual(loop.loop_gain(v_driver, v_load, through).real, 0.6, places=6)

    def test_no_response(self):
        with self.assertRaises(loop.BenchError):
            loop.loop_gain(1.0, 1.0, 0.5)
        with self.assertRaises(loop.BenchError):
            loop.loop_gain(0.5, 1.0, 0.0)


class ZeroPhase(unittest.TestCase):
    def test_three_poles_in_negative_feedback(self):
        points = loop.zero_phase_points(*three_poles(-10.0))
        self.assertEqual(len(points), 1)
        frequency, gain = points[0]
        self.assertAlmostEqual(gain, 1.25, delta=0.005)
        self.assertAlmostEqual(frequency / (math.sqrt(3) * 1e5), 1, delta=0.005)

    def test_three_poles_in_positive_feedback(self):
        (frequency, gain), = loop.zero_phase_points(*three_poles(10.0))
        self.assertEqual(frequency, 1.0)
        self.assertAlmostEqual(gain, 10.0, places=6)

    def test_worst_of_two_crossings(self):
        rising = loop.zero_phase_points(*delayed(lambda x: 0.3 + 0.5 * x))
        falling = loop.zero_phase_points(*delayed(lambda x: 1.8 - 0.5 * x))
        self.assertEqual(len(rising), 2)
        self.assertEqual(len(falling), 2)
        frequency, gain = loop.worst(rising)
        self.assertAlmostEqual(gain, 1.3, delta=0.005)
        self.assertAlmostEqual(frequency, 2e6, delta=2e3)
        frequency, gain = loop.worst(falling)
        self.assertAlmostEqual(gain, 1.3, delta=0.005)
        self.assertAlmostEqual(frequency, 1e6, delta=2e3)

    def test_point_on_the_axis(self):
        points = loop.zero_phase_points([1.0, 2.0, 3.0, 4.0], [0.5j, 0.7 + 0j, -0.5j, -0.9 + 0j])
        self.assertEqual(points, [(2.0, 0.7)])

    def test_never_zero_phase(self):
        frequencies = sweep(1, 1e3)
        with self.assertRaises(loop.BenchError):
            loop.worst(loop.zero_phase_points(frequencies, [-0.5 + 0.01j] * len(frequencies)))

    def test_dc_gain_keeps_its_sign(self):
        self.assertAlmostEqual(loop.dc_gain(*three_poles(-10.0)), -10.0, places=6)
        self.assertAlmostEqual(loop.dc_gain(*three_poles(0.6)), 0.6, places=6)

    def test_sweep_that_starts_too_high(self):
        with self.assertRaises(loop.BenchError):
            loop.dc_gain([1e5, 1e6], [0.5 + 0.5j, 0.3j])


class Stub:
    """Stands in for ngspice: T is flat and real, of size gain(C)."""

    def __init__(self, gain, logs=("running.log",)):
        self.gain, self.logs, self.calls = gain, list(logs), []

    def run(self, capacitances):
        self.calls.append(list(capacitances))
        log = self.logs[min(len(self.calls), len(self.logs)) - 1]
        frequencies = [1.0, 10.0, 100.0]
        return (CASES / log).read_text(), [(frequencies, [complex(self.gain(c))] * 3) for c in capacitances]


class Search(unittest.TestCase):
    def test_unity_capacitance(self):
        stub = Stub(lambda c: 0.5 * math.sqrt(c / 10e-12))
        figures = dict(loop.measure(stub))
        self.assertAlmostEqual(figures["c_unity"] / 40, 1, delta=0.005)
        self.assertAlmostEqual(figures["dc_gain_2p"], 0.5 * math.sqrt(0.2), places=9)
        self.assertAlmostEqual(figures["worst_gain_30p"], 0.5 * math.sqrt(3), places=9)
        self.assertEqual(figures["worst_freq_30p"], 1.0)
        self.assertAlmostEqual(figures["isink0"], 10.11272638, places=6)
        self.assertEqual(figures["running"], 1)
        self.assertEqual(len(stub.calls), 1 + loop.HALVINGS)

    def test_never_reaches_unity(self):
        figures = dict(loop.measure(Stub(lambda c: 0.9)))
        self.assertAlmostEqual(figures["c_unity_above"], 10000, places=6)
        self.assertNotIn("c_unity", figures)

    def test_unity_at_the_start(self):
        figures = dict(loop.measure(Stub(lambda c: 1.1)))
        self.assertAlmostEqual(figures["c_unity_below"], 2, places=9)

    def test_core_off(self):
        with self.assertRaises(loop.CoreOff) as raised:
            loop.measure(Stub(lambda c: 0.6, logs=["off.log"]))
        figures = dict(raised.exception.figures)
        self.assertEqual(figures["running"], 0)
        self.assertAlmostEqual(figures["isink0"], 2.31506e-6, places=9)
        self.assertNotIn("dc_gain_2p", figures)

    def test_core_off_during_the_search(self):
        with self.assertRaises(loop.CoreOff):
            loop.measure(Stub(lambda c: 0.5 * math.sqrt(c / 10e-12), logs=["running.log", "off.log"]))

    def test_first_unity(self):
        self.assertEqual(loop.first_unity([0.5, 0.9, 1.0, 0.8, 1.2]), 2)
        self.assertIsNone(loop.first_unity([0.5, 0.99]))


class Files(unittest.TestCase):
    def test_ngspice_excerpt(self):
        frequencies, gains = loop.read_curve(CASES / "voltage0.txt", CASES / "current0.txt")
        self.assertEqual(len(frequencies), 10)
        self.assertAlmostEqual(loop.dc_gain(frequencies, gains), 0.628578, places=6)

    def test_current_sign(self):
        frequencies = sweep(1, 1e9, 10)
        runs = [injections(*network(f, 0.6)) for f in frequencies]
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(Path(folder, "voltage0.txt"), frequencies, [f"v({loop.DRIVER})", f"v({loop.LOAD})"],
                         [[run[0] for run in runs], [run[1] for run in runs]])
            # ngspice's i(vinject) runs from the load side to the driver side
            write_wrdata(Path(folder, "current0.txt"), frequencies, ["i(vinject)"], [[-run[2] for run in runs]])
            _, gains = loop.read_curve(Path(folder, "voltage0.txt"), Path(folder, "current0.txt"))
        for frequency, gain in zip(frequencies, gains):
            driver, load, transconductance = network(frequency, 0.6)
            self.assertLess(abs(gain - transconductance / (driver + load)), 1e-6, frequency)

    def test_bad_files(self):
        for name in ("garbled.txt", "truncated.txt", "swapped.txt", "nan.txt", "absent.txt"):
            with self.subTest(name), self.assertRaises(loop.BenchError):
                loop.read_vectors(CASES / name, [f"v({loop.DRIVER})", f"v({loop.LOAD})"])

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "voltage0.txt").write_text("")
            with self.assertRaises(loop.BenchError):
                loop.read_columns(Path(folder, "voltage0.txt"))

    def test_missing_current_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(loop.BenchError):
                loop.read_curve(CASES / "voltage0.txt", Path(folder, "current0.txt"))


class OperatingPoint(unittest.TestCase):
    def test_running(self):
        sink, source = loop.operating_point((CASES / "running.log").read_text())
        self.assertAlmostEqual(sink, 10.11272638e-6, delta=1e-14)
        self.assertAlmostEqual(source, 10.242078724e-6, delta=1e-14)
        self.assertTrue(loop.running(sink, source))

    def test_off(self):
        self.assertFalse(loop.running(*loop.operating_point((CASES / "off.log").read_text())))

    def test_bad_logs(self):
        for name in ("missing.log", "garbled.log"):
            with self.subTest(name), self.assertRaises(loop.BenchError):
                loop.operating_point((CASES / name).read_text())
        with self.assertRaises(loop.BenchError):
            loop.operating_point("")

    def test_ngspice_error(self):
        self.assertTrue(loop.problems((CASES / "failed.log").read_text()))
        self.assertFalse(loop.problems((CASES / "running.log").read_text()))


class Netlist(unittest.TestCase):
    def test_break(self):
        text, moved = loop.open_loop((CASES / "beta.spice").read_text())
        self.assertEqual(moved, 8)
        lines = text.splitlines()
        self.assertFalse([line for line in lines if line.startswith("+")])
        units = [line.split() for line in lines[:lines.index(".ends sugarbias_beta")] if line.startswith("XM2_")]
        self.assertEqual(len(units), 8)
        self.assertTrue(all(words[2] == loop.BREAK_NODE and words[3] == "VR" for words in units))
        self.assertIn("XM1_1 N1 VBN VSS VSS", text)
        self.assertIn("XM1C VBN VCN N1 VSS", text)
        self.assertIn("XM2_1 inner0 VBN VSS VSS", text)

    def test_no_beta(self):
        with self.assertRaises(loop.BenchError):
            loop.open_loop(".subckt sugarbias_sinks A B\nXM2_1 a VBN b b nfet\n.ends\n")

    def test_gate_elsewhere(self):
        text = (CASES / "beta.spice").read_text().replace("XM2_3 N2 VBN VR", "XM2_3 N2 VBP VR")
        with self.assertRaises(loop.BenchError):
            loop.open_loop(text)

    def test_deck(self):
        text = loop.deck("/run/header.spice", "/run/open.spice", [2e-12, 3e-11])
        self.assertIn(f"vinject {loop.LOAD} {loop.DRIVER} dc 0 ac 1", text)
        self.assertIn(f"iinject 0 {loop.DRIVER} dc 0 ac 0", text)
        self.assertIn("cshunt xdut.xcore.vr 0 2.000000e-12", text)
        self.assertIn("alter cshunt = 3.000000e-11", text)
        self.assertEqual(text.count("ac dec 40 1 1e+09"), 4)
        self.assertIn("wrdata loop_current1.txt i(vinject)", text)
        self.assertIn('.include "/run/open.spice"', text)


def quiet_main(arguments):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return loop.main(arguments)


class Table(unittest.TestCase):
    def copy(self, folder):
        shutil.copytree(CASES / "table", folder, dirs_exist_ok=True)
        return Path(folder)

    def test_table(self):
        text, every_running = loop.table(CASES / "table", loop.CORNERS)
        self.assertTrue(every_running)
        rows = text.splitlines()
        self.assertEqual(len(rows), 2 + 2 * len(loop.CORNERS))
        self.assertIn("| tt | 2 | +0.6286 | 0.6286 | DC | 68.35 | 10.11 |", rows)
        self.assertIn("| slow | 30 | +0.6183 | 0.6183 | DC | 74.59 | 10.24 |", rows)

    def test_missing_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.rmtree(self.copy(folder) / "fast")
            with self.assertRaises(loop.BenchError):
                loop.table(folder, loop.CORNERS)
            self.assertEqual(quiet_main(["table", folder]), 1)

    def test_garbled_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.copy(folder) / "tt" / "command.log"
            path.write_text(path.read_text().replace("c_unity = 68.3505", "c_unity = 68.3.505"))
            with self.assertRaises(loop.BenchError):
                loop.table(folder, loop.CORNERS)

    def test_missing_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.copy(folder) / "slow" / "command.log"
            path.write_text(path.read_text().replace("worst_gain_30p", "worst_gain_31p"))
            with self.assertRaises(loop.BenchError):
                loop.table(folder, loop.CORNERS)

    def test_core_off(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.copy(folder) / "slow" / "command.log"
            path.write_text("m2_units = 8\nisink0 = 2.31506e-06\nisrc0 = 4.18034e-06\nrunning = 0\nloop: the core is off\n")
            text, every_running = loop.table(folder, loop.CORNERS)
            self.assertFalse(every_running)
            self.assertIn("| slow | | core off | | | | 2.315e-06 |", text)
            self.assertEqual(quiet_main(["table", folder]), 1)


class Command(unittest.TestCase):
    def run_script(self, *arguments, **settings):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(settings)
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)

    def test_unset_header(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(SIGNOFF_DIR=folder, SIGNOFF_NETLIST=str(CASES / "beta.spice"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_netlist_without_beta(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist, header = Path(folder, "cells.spice"), Path(folder, "header.spice")
            netlist.write_text(".subckt sugarbias_core VDD VSS PD VBN VCN VBP\n.ends\n")
            header.write_text(".temp 27\n")
            done = self.run_script(SIGNOFF_DIR=folder, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sugarbias_beta", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_table_of_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script("table", str(Path(folder, "absent")))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
