import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gm"
SCRIPT = ROOT / "benches" / "gm.py"

# the bench scripts import their neighbours, as they do when run from benches/
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("gm", SCRIPT)
gm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gm)


def case(name):
    return (CASES / f"{name}.log").read_text()


class KnownAnswer(unittest.TestCase):
    def test_higher_corner(self):
        figures = dict(gm.figures(case("high"), case("typical")))
        self.assertAlmostEqual(figures["gm"], 1.2e-4, delta=1e-10)
        self.assertAlmostEqual(figures["gm_typ"], 1.0e-4, delta=1e-10)
        self.assertAlmostEqual(figures["isink0"], 11.0, places=6)
        self.assertAlmostEqual(figures["vsink0"], 0.572458, places=6)
        self.assertAlmostEqual(figures["gm_dev"], 20.0, places=6)

    def test_lower_corner(self):
        figures = dict(gm.figures(case("typical"), case("high")))
        self.assertAlmostEqual(figures["gm_dev"], -16.6667, places=3)
        self.assertAlmostEqual(figures["isink0"], 10.0, places=6)

    def test_same_run(self):
        self.assertEqual(dict(gm.figures(case("typical"), case("typical")))["gm_dev"], 0)

    def test_gm_dev_printed_last(self):
        self.assertEqual(gm.figures(case("high"), case("typical"))[-1][0], "gm_dev")

    def test_deviation(self):
        self.assertAlmostEqual(gm.deviation(0.5, 1.0), -50.0)
        self.assertAlmostEqual(gm.deviation(2.0, 1.0), 100.0)
        with self.assertRaises(gm.BenchError):
            gm.deviation(1.0, 0.0)
        with self.assertRaises(gm.BenchError):
            gm.deviation(float("nan"), 1.0)


class BadInput(unittest.TestCase):
    def fails(self, corner, typical="typical"):
        with self.assertRaises(gm.BenchError) as raised:
            gm.figures(case(corner), case(typical))
        return str(raised.exception)

    def test_missing_value(self):
        self.assertIn("gm_half2 is missing", self.fails("missing"))
        self.assertIn("typical run", self.fails("typical", "missing"))

    def test_garbled_value(self):
        self.assertIn("not a number", self.fails("garbled"))

    def test_not_finite(self):
        self.assertIn("not finite", self.fails("nan"))

    def test_failed_measure(self):
        self.assertIn("ngspice reported", self.fails("failed"))

    def test_dead_generator(self):
        self.assertIn("did not start", self.fails("dead"))
        self.assertIn("typical run", self.fails("high", "dead"))

    def test_reversed_sink_current(self):
        self.assertIn("did not start", self.fails("reversed"))

    def test_empty_log(self):
        with self.assertRaises(gm.BenchError):
            gm.figures("", case("typical"))

    def test_error_line(self):
        text = case("high").replace("Doing analysis", "Error: no such vector as i(vsense).\nDoing analysis")
        with self.assertRaises(gm.BenchError):
            gm.figures(text, case("typical"))

    def test_model_range_warning(self):
        text = case("high").replace("Doing analysis", "Warning from checkvalid: xtest1: l = 6e-06 is out of range\nDoing analysis")
        with self.assertRaises(gm.BenchError):
            gm.figures(text, case("typical"))


class Decks(unittest.TestCase):
    def test_corner_and_typical_share_the_circuit(self):
        corner = gm.corner_deck("/run/header.spice", "/run/cells.spice").split("\n")
        typical = gm.typical_deck("/pdk", "/run/cells.spice").split("\n")
        self.assertIn('.include "/run/header.spice"', corner)
        self.assertNotIn(".temp 27", corner)
        self.assertIn('.lib "/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt', typical)
        self.assertIn(".temp 27", typical)
        self.assertIn(".param vdd=1.8", typical)
        self.assertEqual(corner[corner.index('.include "/run/cells.spice"'):], typical[typical.index('.include "/run/cells.spice"'):])

    def test_typical_takes_the_corner_options(self):
        header = ".include /pdk/corner.spice\n.option seed=1 method=gear\n.temp -40\n.param vdd=1.62\n"
        typical = gm.typical_deck("/pdk", "/run/cells.spice", header).split("\n")
        self.assertIn(".option seed=1 method=gear", typical)
        self.assertNotIn(".temp -40", typical)
        self.assertNotIn(".param vdd=1.62", typical)

    def test_test_device(self):
        beta = (ROOT / "xschem" / "sugarbias_beta.sch").read_text()
        reference = re.search(r"name=M1_1 W=(\S+) L=(\S+) nf=(\S+)", beta)
        text = gm.corner_deck("h", "n")
        halves = [line for line in text.split("\n") if line.startswith("xtest")]
        self.assertEqual(len(halves), 2)
        for line in halves:
            self.assertIn("vdd gate follower 0 sky130_fd_pr__nfet_01v8 L={1} W={0} nf={2}".format(*reference.groups()), line)
            self.assertIn("ad='int((nf+1)/2) * W/nf * 0.29'", line)
        self.assertIn("vsense follower isnk0 0", text)
        self.assertNotIn(".op", text)

    def test_top_netlist_only_where_the_top_is_not_drawn(self):
        with tempfile.TemporaryDirectory() as folder:
            leaves, whole = Path(folder) / "leaves.spice", Path(folder) / "whole.spice"
            leaves.write_text(".subckt sugarbias_core VDD VSS PD VBN VCN VBP\n.ends\n")
            whole.write_text(".subckt sugarbias_core VDD VSS PD VBN VCN VBP\n.ends\n.SUBCKT sugarbias VDD VSS PD\n.ends\n")
            top = f'.include "{gm.TOP}"'
            self.assertIn(top, gm.corner_deck("h", str(leaves)).split("\n"))
            self.assertNotIn(top, gm.corner_deck("h", str(whole)).split("\n"))
            self.assertIn(f'.include "{whole}"', gm.corner_deck("h", str(whole)).split("\n"))


class Command(unittest.TestCase):
    def run_script(self, **settings):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(settings)
        return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)

    def test_unset_header(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(SIGNOFF_DIR=folder, SIGNOFF_NETLIST=str(CASES / "typical.log"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertNotIn("gm_dev", done.stdout)

    def test_netlist_without_driver(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist, header = Path(folder, "cells.spice"), Path(folder, "header.spice")
            netlist.write_text(".subckt sugarbias_core VDD VSS PD VBN VCN VBP\n.ends\n")
            header.write_text(".temp 27\n")
            done = self.run_script(SIGNOFF_DIR=folder, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                                   PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sky130_fd_sc_hd__buf_1", done.stderr)
        self.assertNotIn("gm_dev", done.stdout)


if __name__ == "__main__":
    unittest.main()
