#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

from spicerun import SPICEINIT, BenchError, includes, problems, setting, simulate

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "sugarbias.spice"
LOGIC = ROOT / "benches" / "logic.sp"

BETA = "sugarbias_beta"
M2_UNIT = re.compile(r"xm2_\d+$", re.I)
BREAK_NODE = "vbn_m2"
DRIVER = "xdut.vbn"
LOAD = f"xdut.xcore.xbeta.{BREAK_NODE}"
RESISTOR_NODE = "xdut.xcore.vr"

SWEEP_START, SWEEP_STOP, PER_DECADE = 1.0, 1e9, 40
REPORTED = (2e-12, 30e-12)
SEARCH_LOW, SEARCH_HIGH, SEARCH_POINTS = 2e-12, 10e-9, 25
HALVINGS = 8
RUNNING = (5e-6, 20e-6)
CORNERS = ("tt", "slow", "fast")

# the first point of the sweep must lie this close to the real axis to stand for DC
DC_PHASE = math.radians(1)

PRINTED = re.compile(r"^\s*(i\(vsnk0\)|i\(vsrc0\))\s*=\s*(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)

BENCH = """\
vsupply vdd 0 {{vdd}}
.include "{logic}"
xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

{holds}

* loop break between VBN and the M2 gates
vinject {load} {driver} dc 0 ac 1
iinject 0 {driver} dc 0 ac 0
cshunt {resistor} 0 {capacitance}
"""



class CoreOff(BenchError):
    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(text):
    """The netlist with the gates of M2 moved from VBN to a node of their own, and the number of units moved."""
    lines, inside, found, moved = [], False, False, 0
    for line in joined(text):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", BETA]:
            inside = found = True
        elif inside and lowered[:1] == [".ends"]:
            inside = False
        elif inside and words and M2_UNIT.match(words[0]):
            if len(words) < 6 or lowered[2] != "vbn":
                gate = words[2] if len(words) > 2 else "nothing"
                raise BenchError(f"{words[0]} has its gate on {gate}, not on VBN")
            words[2] = BREAK_NODE
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if not found:
        raise BenchError(f"the netlist holds no {BETA}")
    if inside:
        raise BenchError(f"{BETA} has no .ends")
    if moved == 0:
        raise BenchError(f"{BETA} holds no M2 unit")
    return "\n".join(lines) + "\n", moved


def deck(header, netlist, capacitances, name="loop"):
    holds = [f"vsnk{k} isnk{k} 0 0.9" for k in range(8)] + [f"vsrc{k} isrc{k} 0 0.9" for k in range(8)]
    body = BENCH.format(holds="\n".join(holds), logic=LOGIC, load=LOAD, driver=DRIVER, resistor=RESISTOR_NODE,
                        capacitance=f"{capacitances[0]:.6e}")
    sweep = f"ac dec {PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}"
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op", "print i(vsnk0)", "print i(vsrc0)", "destroy all"]
    for index, capacitance in enumerate(capacitances):
        control += [f"alter cshunt = {capacitance:.6e}",
                    "alter @vinject[acmag] = 1", "alter @iinject[acmag] = 0", sweep,
                    f"wrdata {name}_voltage{index}.txt v({DRIVER}) v({LOAD})",
                    "alter @vinject[acmag] = 0", "alter @iinject[acmag] = 1", sweep,
                    f"wrdata {name}_current{index}.txt i(vinject)",
                    "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(["sugarbias core loop gain by double injection", f'.include "{header}"',
                      *includes(netlist, TOP), "", body, *control]) + "\n"


def read_columns(path):
    """Frequencies, vector names and complex columns of a file from wrdata with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds no sweep")
    header, width = rows[0], len(rows[0])
    if width < 3 or width % 2 == 0 or header[0].lower() != "frequency" or header[1::2] != header[2::2]:
        raise BenchError(f"{path} does not begin with a frequency and complex columns")

    frequencies, columns = [], [[] for _ in range((width - 1) // 2)]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != width:
            raise BenchError(f"{path} line {number} has {len(row)} columns, not {width}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} is not finite")
        frequencies.append(values[0])
        for column, real, imaginary in zip(columns, values[1::2], values[2::2]):
            column.append(complex(real, imaginary))
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BenchError(f"{path} has frequencies that are not positive and rising")
    return frequencies, [name.lower() for name in header[1::2]], columns


def read_vectors(path, expected):
    frequencies, names, columns = read_columns(path)
    if names != expected:
        raise BenchError(f"{path} holds {', '.join(names)}, not {', '.join(expected)}")
    return frequencies, columns


def loop_gain(driver, load, through, injected=1.0):
    """Loop gain from the two injections, +1 where the loop would sustain itself.

    From the voltage run: driver and load are the voltages on either side of the series source.
    From the current run: through is the current from the driver side to the load side, and
    injected the current put into the driver side. 1/(1 - T) = 1/(1 - Tv) + 1/(1 - Ti)."""
    try:
        voltage_ratio = driver / load
        current_ratio = (through - injected) / through
        return 1 - 1 / (1 / (1 - voltage_ratio) + 1 / (1 - current_ratio))
    except ZeroDivisionError:
        raise BenchError("an injection gave no response, so the loop does not pass the break") from None


def dc_gain(frequencies, gains):
    first = gains[0]
    if first == 0 or abs(cmath.phase(first if first.real >= 0 else -first)) > DC_PHASE:
        raise BenchError(f"T at {frequencies[0]:g} Hz is {first:.4g}, which is not yet DC")
    return first.real


def zero_phase_points(frequencies, gains):
    """(frequency, |T|) wherever the phase of T is 0 modulo 360 degrees.

    The first point counts when T is positive there, since the phase of a positive DC gain is zero.
    Between points, a crossing is interpolated in log frequency."""
    points = []
    if gains[0].real > 0:
        points.append((frequencies[0], abs(gains[0])))
    for (f0, t0), (f1, t1) in zip(zip(frequencies, gains), zip(frequencies[1:], gains[1:])):
        if t1.imag == 0:
            if t1.real > 0:
                points.append((f1, t1.real))
            continue
        if t0.imag * t1.imag >= 0:
            continue
        share = t0.imag / (t0.imag - t1.imag)
        real = t0.real + share * (t1.real - t0.real)
        if real > 0:
            points.append((f0 * (f1 / f0) ** share, real))
    return points


def worst(points):
    if not points:
        raise BenchError("T never has zero phase, not even at DC")
    return max(points, key=lambda point: point[1])


def worst_gain(curve):
    return worst(zero_phase_points(*curve))[1]


def first_unity(gains):
    for index, gain in enumerate(gains):
        if gain >= 1:
            return index
    return None


def geometric_middle(low, high):
    return math.sqrt(low * high)


def search_points():
    ratio = (SEARCH_HIGH / SEARCH_LOW) ** (1 / (SEARCH_POINTS - 1))
    return [SEARCH_LOW * ratio ** k for k in range(SEARCH_POINTS)]


def label(capacitance):
    return f"{capacitance * 1e12:g}p"


def operating_point(text):
    """Sink 0 and source 0 currents in A, each positive when it flows the right way."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} = {match[2]} is not a number") from None
    for name in ("i(vsnk0)", "i(vsrc0)"):
        if name not in found or not math.isfinite(found[name]):
            raise BenchError(f"the operating point has no {name}")
    return -found["i(vsnk0)"], found["i(vsrc0)"]


def running(sink, source):
    return all(RUNNING[0] <= current <= RUNNING[1] for current in (sink, source))


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.runs = 0

    def run(self, capacitances):
        """The ngspice log and one loop-gain curve for each capacitance."""
        name = f"loop{self.runs}"
        self.runs += 1
        path = self.folder / f"{name}.sp"
        files = [(self.folder / f"{name}_voltage{index}.txt", self.folder / f"{name}_current{index}.txt")
                 for index in range(len(capacitances))]
        for file in (file for pair in files for file in pair):
            file.unlink(missing_ok=True)
        path.write_text(deck(self.header, self.netlist, capacitances, name))
        text = simulate(path, self.folder)
        if trouble := problems(text):
            raise BenchError(f"{path.name}: ngspice reported '{trouble[0]}'")
        return text, [read_curve(voltage, current) for voltage, current in files]


def read_curve(voltage_file, current_file):
    frequencies, (driver, load) = read_vectors(voltage_file, [f"v({DRIVER})", f"v({LOAD})"])
    swept, (current,) = read_vectors(current_file, ["i(vinject)"])
    if swept != frequencies:
        raise BenchError(f"{voltage_file} and {current_file} have different sweeps")
    # ngspice counts the current of vinject from the load side to the driver side
    return frequencies, [loop_gain(d, l, -i) for d, l, i in zip(driver, load, current)]


def measure(simulator):
    searched = search_points()
    text, curves = simulator.run([*REPORTED, *searched])
    sink, source = operating_point(text)
    figures = [("isink0", sink * 1e6), ("isrc0", source * 1e6)]
    if not running(sink, source):
        raise CoreOff(f"the core is off: sink 0 carries {sink * 1e6:.3g} uA and source 0 {source * 1e6:.3g} uA",
                      figures + [("running", 0)])
    figures.append(("running", 1))

    for capacitance, curve in zip(REPORTED, curves):
        frequency, gain = worst(zero_phase_points(*curve))
        figures += [(f"dc_gain_{label(capacitance)}", dc_gain(*curve)),
                    (f"worst_gain_{label(capacitance)}", gain), (f"worst_freq_{label(capacitance)}", frequency)]

    # the sweep finds the first step that reaches +1, and halvings of its log width narrow it down
    index = first_unity([worst_gain(curve) for curve in curves[len(REPORTED):]])
    if index is None:
        return figures + [("c_unity_above", searched[-1] * 1e12)]
    if index == 0:
        return figures + [("c_unity_below", searched[0] * 1e12)]
    low, high = searched[index - 1], searched[index]
    for _ in range(HALVINGS):
        middle = geometric_middle(low, high)
        text, (curve,) = simulator.run([middle])
        if not running(*operating_point(text)):
            raise CoreOff(f"the core is off in the run with {middle * 1e12:.4g} pF", figures[:2] + [("running", 0)])
        if worst_gain(curve) >= 1:
            high = middle
        else:
            low = middle
    return figures + [("c_unity", geometric_middle(low, high) * 1e12)]


def bench():
    try:
        header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
        folder = Path(setting("SIGNOFF_DIR"))
        for path in (header, netlist, TOP):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        folder.mkdir(parents=True, exist_ok=True)
        if not os.environ.get("SPICE_USERINIT_DIR"):
            (folder / ".spiceinit").write_text(SPICEINIT)

        text, moved = open_loop(netlist.read_text(errors="replace"))
        opened = folder / "cells_open.spice"
        opened.write_text(text)
        figures = [("m2_units", moved), *measure(Simulator(folder, header.resolve(), opened.resolve()))]
    except (BenchError, OSError) as error:
        # an idle core still prints its currents, so that the run shows the failing figure
        for name, value in getattr(error, "figures", []):
            print(f"{name} = {value:.6g}")
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{path}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}: {match[1]} = {match[2]} is not finite")
            found[match[1]] = value
    return found


def needed(found, names, path):
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"{path} has no {missing[0]}")
    return [found[name] for name in names]


def unity_text(found, path):
    if "c_unity" in found:
        return f"{found['c_unity']:.4g}"
    if "c_unity_above" in found:
        return f"> {found['c_unity_above']:.4g}"
    if "c_unity_below" in found:
        return f"< {found['c_unity_below']:.4g}"
    raise BenchError(f"{path} has no capacitance at +1")


def table(folder, corners):
    """The summary table, and whether the core ran at every corner."""
    rows = ["| Corner | C across R (pF) | DC gain | Worst zero-phase gain | at (Hz) | C at +1 (pF) | Sink 0 (uA) |",
            "|---|---|---|---|---|---|---|"]
    every_running = True
    for corner in corners:
        path = Path(folder) / corner / "command.log"
        found = read_figures(path)
        sink, state = needed(found, ["isink0", "running"], path)
        if state != 1:
            every_running = False
            rows.append(f"| {corner} | | core off | | | | {sink:.4g} |")
            continue
        unity = unity_text(found, path)
        for capacitance in REPORTED:
            names = [f"{kind}_{label(capacitance)}" for kind in ("dc_gain", "worst_gain", "worst_freq")]
            dc, gain, frequency = needed(found, names, path)
            where = "DC" if frequency <= SWEEP_START else f"{frequency:.4g}"
            rows.append(f"| {corner} | {capacitance * 1e12:g} | {dc:+.4f} | {gain:.4f} | {where} | {unity} | {sink:.4g} |")
    return "\n".join(rows), every_running


def main(arguments=None):
    parser = argparse.ArgumentParser(description="loop gain of the beta multiplier by double injection; "
                                                 "with no command it is the signoff bench")
    commands = parser.add_subparsers(dest="command")
    summary = commands.add_parser("table", help="tabulate the figures of a signoff sim run")
    summary.add_argument("folder", help="the bench's folder, holding CORNER/command.log")
    summary.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)
    if options.command != "table":
        return bench()
    try:
        text, every_running = table(options.folder, options.corners.split(","))
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(text)
    if not every_running:
        print("loop: the core is off at some corner", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
