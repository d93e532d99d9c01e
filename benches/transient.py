#!/usr/bin/env python3
import argparse
import bisect
import decimal
import math
import os
import re
import sys
from pathlib import Path

WAVES = "waves.txt"
NODES = "nodes.txt"
NETLIST = "cells.spice"
DECK = "run.sp"
TOP = "sugarbias"
INSTANCE = "xdut"
SINKS = [f"snk{k}" for k in range(8)]
SOURCES = [f"src{k}" for k in range(8)]
OUTPUTS = SINKS + SOURCES
SU = "v(xdut.xcore.su)"

# the extracted top flattens the start-up node of the core into a net of its own
EXTRACTED_NAMES = {"v(xdut.xcore_su)": SU}

# pins driven from the logic supply, so judged against vlogic rather than the generator's rails
LOGIC_PINS = {"PD", "TRIM0", "TRIM1", "TRIM2", "TRIM3"}
GROUND = {"0", "gnd"}
TRANSISTOR = re.compile(r"sky130_fd_pr__(special_)?[np]fet\w*", re.I)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
TERMINALS = ("drain", "gate", "source", "bulk")

# a running output outside this window is a dead or a runaway generator
LOWEST = 3e-6
HIGHEST = 30e-6
SETTLED = 0.9
AGREE = 0.02
OFF = 0.1

FAILED_SETTLE = 1000
FAILED_PERCENT = 100

SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
TIME = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", re.I)


class WaveError(Exception):
    pass


class Waves:
    def __init__(self, names, rows, where="waves"):
        self.where = where
        self.names = names
        self.columns = {name: [row[k] for row in rows] for k, name in enumerate(names)}
        self.times = self.columns[names[0]]

    def __getitem__(self, name):
        if name not in self.columns:
            raise WaveError(f"{self.where} has no column {name}")
        return self.columns[name]

    @property
    def stop(self):
        return self.times[-1]


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveError(f"{path} is empty")

    # wrdata ends every row with a newline, so a file without one was cut off, perhaps inside a number
    if not text.endswith("\n"):
        raise WaveError(f"{path} ends inside a row")
    lines = [line for line in text.split("\n") if line.strip()]
    header = [EXTRACTED_NAMES.get(name.lower(), name.lower()) for name in lines[0].split()]

    # wrdata of every vector writes the time scale a second time
    kept = [k for k, name in enumerate(header) if k == 0 or name != "time"]
    names = [header[k] for k in kept]
    if len(set(names)) < len(names):
        raise WaveError(f"{path} names a vector twice")
    if len(names) < 2 or names[0] != "time":
        raise WaveError(f"{path} does not start with a header of time and vector names (wrdata needs wr_vecnames and wr_singlescale)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}, line {number}: {len(fields)} values for {len(header)} columns")
        try:
            row = [float(fields[k]) for k in kept]
        except ValueError:
            raise WaveError(f"{path}, line {number}: '{line.strip()[:60]}' is not a row of numbers") from None
        if not all(map(math.isfinite, row)):
            raise WaveError(f"{path}, line {number}: a value is not finite")
        if rows and row[0] < rows[-1][0]:
            raise WaveError(f"{path}, line {number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two time points")
    return Waves(names, rows, str(path))


def seconds(text):
    match = TIME.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a time")
    return float(decimal.Decimal(match[1]).scaleb(SCALE.get((match[2] or "").lower(), 0)))


def span(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not a window FROM:TO")
    start, stop = map(seconds, parts)
    if not start < stop:
        raise argparse.ArgumentTypeError(f"the window '{text}' is empty")
    return start, stop


def times(text):
    return [seconds(part) for part in text.split(",")]


def covered(waves, at):
    # wrdata rounds the time to ten digits, so an end of run given as 1.04m may lie just past the last point
    first, last = waves.times[0], waves.stop
    slack = 1e-9 * max(abs(first), abs(last))
    if not first - slack <= at <= last + slack:
        raise WaveError(f"{waves.where} runs from {first:.6g} to {last:.6g} s, so it misses {at:.6g} s")
    return min(max(at, first), last)


def value_at(waves, values, at):
    at = covered(waves, at)
    line = waves.times
    right = bisect.bisect_left(line, at)
    if line[right] == at or right == 0:
        return values[right]
    left = right - 1
    return values[left] + (values[right] - values[left]) * (at - line[left]) / (line[right] - line[left])


def window(waves, values, start, stop):
    start, stop = covered(waves, start), covered(waves, stop)
    first, last = bisect.bisect_right(waves.times, start), bisect.bisect_left(waves.times, stop)
    inside = list(zip(waves.times[first:last], values[first:last]))
    return [(start, value_at(waves, values, start)), *inside, (stop, value_at(waves, values, stop))]


def average(waves, values, start, stop):
    points = window(waves, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def extremes(waves, values, start, stop):
    found = [value for _, value in window(waves, values, start, stop)]
    return min(found), max(found)


def settle_time(waves, values, level, event, until=None):
    """Time from event until values stay at or above level, judged on the samples up to until."""
    line = waves.times
    end = len(line) if until is None else bisect.bisect_right(line, until)
    last = next((k for k in range(end - 1, -1, -1) if values[k] < level), None)
    if last is None:
        return 0.0
    if last + 1 < end:
        t0, t1, v0, v1 = line[last], line[last + 1], values[last], values[last + 1]
        crossing = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    else:
        crossing = line[last] if until is None else until
    return max(0.0, crossing - event)


def metered(waves):
    """The sixteen output currents through their load meters, positive into each load."""
    return {name: waves[f"i(v{name})"] for name in OUTPUTS}


def held(waves):
    """The sixteen output currents through the sources that hold them, sinks turned positive."""
    currents = {}
    for name in OUTPUTS:
        found = waves[f"i(v{name})"]
        currents[name] = [-value for value in found] if name in SINKS else found
    return currents


def running(current):
    return LOWEST <= current <= HIGHEST


def agrees(value, reference):
    return abs(value - reference) <= AGREE * abs(reference)


def turn_on(waves, start):
    """First time after start that VBP is below the threshold reference, so M3 draws 1 uA."""
    gate, threshold = waves["v(xdut.vbp)"], waves["v(threshold)"]
    for time, vbp, level in zip(waves.times, gate, threshold):
        if time > start and level > 0.05 and vbp < level:
            return time - start
    return waves.stop - start


def loaded_levels(waves):
    sinks = [waves[f"v(isnk{k})"][-1] for k in range(8)]
    sources = [waves[f"v(isrc{k})"][-1] for k in range(8)]
    return [("sink_low", min(sinks)), ("sink_high", max(sinks)), ("source_low", min(sources)), ("source_high", max(sources))]


def threshold_figures(waves, start):
    return [("vbp_on", 1e6 * turn_on(waves, start)), ("vtp", waves["v(vdd)"][-1] - waves["v(threshold)"][-1])]


def ramp(waves, event, early, final):
    settle, peak, fault, finals = 0.0, 0.0, False, {}
    for name, current in metered(waves).items():
        end = average(waves, current, *final)
        earlier = average(waves, current, *early)

        # a dead generator settles at once to its leakage, so the end value must be a running one
        if not running(end) or not agrees(earlier, end):
            fault = True
        settle = max(settle, settle_time(waves, current, SETTLED * end, event))
        peak = max(peak, max(current))
        finals[name] = end

    figures = [("settle", FAILED_SETTLE if fault else 1e6 * settle)]
    figures += threshold_figures(waves, 0.0)
    figures += [("peak", 1e6 * peak), *loaded_levels(waves)]
    return figures + [(f"current_{name}", 1e6 * value) for name, value in finals.items()]


def powerdown(waves, before, off, final, release, ramp_until=None, ripples=(), threshold=False):
    fault, worst_off, ripple, finals = False, -math.inf, 0.0, {}
    release_settle = ramp_settle = peak = 0.0
    for name, current in metered(waves).items():
        reference = average(waves, current, *before)
        _, down = extremes(waves, current, *off)
        end = average(waves, current, *final)
        if not running(reference) or not agrees(end, reference) or down > OFF * reference:
            fault = True
        worst_off = max(worst_off, down)
        finals[name] = end

        level = SETTLED * reference
        release_settle = max(release_settle, settle_time(waves, current, level, release))
        if ramp_until:
            ramp_settle = max(ramp_settle, settle_time(waves, current, level, *ramp_until))
        if running(reference):
            for start, stop in ripples:
                low, high = extremes(waves, current, start, stop)
                ripple = max(ripple, (high - low) / reference)

        # with a ramp judged, the peak covers the start-up as well
        after = 0 if ramp_until else bisect.bisect_right(waves.times, release)
        peak = max(peak, max(current[after:], default=-math.inf))

    settle = max(ramp_settle, release_settle)
    figures = [("settle", FAILED_SETTLE if fault else 1e6 * settle)]
    if ripples:
        figures.append(("ripple", FAILED_PERCENT if fault else 100 * ripple))
    if ramp_until:
        figures.append(("ramp_settle", 1e6 * ramp_settle))
    figures.append(("release_settle", 1e6 * release_settle))
    if threshold:
        figures += threshold_figures(waves, release)
    figures += [("peak", 1e6 * peak), ("off", 1e9 * worst_off), *loaded_levels(waves)]
    return figures + [(f"current_{name}", 1e6 * value) for name, value in finals.items()]


def restart(waves, before, drops):
    fault, worst_off = False, -math.inf
    settles = {label: 0.0 for label, *_ in drops}
    for current in metered(waves).values():
        reference = average(waves, current, *before)
        if not running(reference):
            fault = True
        for label, off, event, back in drops:
            _, down = extremes(waves, current, *off)
            if down > OFF * reference or not agrees(average(waves, current, *back), reference):
                fault = True
            worst_off = max(worst_off, down)
            settles[label] = max(settles[label], settle_time(waves, current, SETTLED * reference, event, back[1]))

    figures = [("settle", FAILED_SETTLE if fault else 1e6 * max(settles.values()))]
    figures += [(f"settle_{label}", 1e6 * value) for label, value in settles.items()]
    figures.append(("off", 1e9 * worst_off))
    return figures + [(f"vcn_{label}", value_at(waves, waves["v(xdut.vcn)"], off[1])) for label, off, *_ in drops]


def brownout(waves, before, dips):
    fault = False
    settles = {label: 0.0 for label, *_ in dips}
    for current in metered(waves).values():
        reference = average(waves, current, *before)
        if not running(reference):
            fault = True
        for label, event, back in dips:
            if not agrees(average(waves, current, *back), reference):
                fault = True
            settles[label] = max(settles[label], settle_time(waves, current, SETTLED * reference, event, back[1]))

    figures = [("settle", FAILED_SETTLE if fault else 1e6 * max(settles.values()))]
    return figures + [(f"settle_{label}", 1e6 * value) for label, value in settles.items()]


def excursion(waves):
    """How far the start-up node SU goes beyond either rail, zero while it stays inside."""
    node, supply = waves[SU], waves["v(vdd)"]
    high = max(su - vdd for su, vdd in zip(node, supply))
    low = max(-su for su in node)
    return [("su_high", max(0.0, high)), ("su_low", max(0.0, low))]


def spice_lines(path):
    """The statements of a SPICE file in lower case, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    statements = []
    for line in path.read_text(errors="replace").lower().split("\n"):
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise WaveError(f"{path} starts with a continuation line")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line.strip())
    return statements


def connections(statement):
    """Name, nodes and the model or subcircuit of an element line, with its parameters left off."""
    # quoted and braced expressions may hold spaces, so they go before the line is split
    bare = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "", statement))
    words = bare.split()
    words = words[:next((k for k, word in enumerate(words) if "=" in word), len(words))]
    return words[0], words[1:-1], words[-1] if len(words) > 1 else ""


def read_subcircuits(path):
    subcircuits, current = {}, None
    for statement in spice_lines(path):
        words = statement.split()
        if words[0] == ".subckt":
            if current is not None:
                raise WaveError(f"{path}: .subckt {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise WaveError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None and not statement.startswith("."):
            subcircuits[current][1].append(statement)
    if current is not None:
        raise WaveError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def instance_nets(path, instance, top):
    """The deck's nets on the instance line of the generator."""
    for statement in spice_lines(path):
        name, nets, cell = connections(statement)
        if name == instance:
            if cell != top:
                raise WaveError(f"{path}: {instance} is a {cell}, not a {top}")
            return nets
    raise WaveError(f"{path} has no instance {instance}")


class Generator:
    """Transistors, nets and resistor links of the generator, flattened to the names that ngspice gives them."""

    def __init__(self):
        self.transistors = {}
        self.nodes = set()
        self.links = []
        self.ports = {}

    def logic_nets(self):
        """The logic pins' nets and every net that they reach through resistors alone, short of the rails."""
        rails = {self.ports["VDD"], self.ports["VSS"]}
        found = {self.ports[pin] for pin in LOGIC_PINS if pin in self.ports}
        grown = True
        while grown:
            grown = False
            for ends in self.links:
                new = set(ends) - found - rails
                if new and found & set(ends):
                    found |= new
                    grown = True
        return found


def flatten(subcircuits, cell, nets, prefix, generator):
    ports, statements = subcircuits[cell]
    if len(nets) != len(ports):
        raise WaveError(f"{prefix} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    local = dict(zip(ports, nets))

    def net(name):
        return "0" if name in GROUND else local.get(name, f"{prefix}.{name}")

    for statement in statements:
        name, pins, model = connections(statement)
        kind = name[0]
        if kind == "x" and model in subcircuits:
            flatten(subcircuits, model, [net(pin) for pin in pins], f"{prefix}.{name}", generator)
            continue
        if kind in "xm" and TRANSISTOR.fullmatch(model):
            if len(pins) != 4:
                raise WaveError(f"transistor {prefix}.{name} has {len(pins)} terminals, not 4")
            generator.transistors[f"{prefix}.{name}"] = [net(pin) for pin in pins]
        elif kind == "x" and KIT_DEVICE.fullmatch(model) or kind in "rcd":
            pins = pins if kind == "x" else [*pins, model][:2]
            if kind == "r" or kind == "x" and "__res" in model:
                generator.links.append((net(pins[0]), net(pins[1])))
        else:
            raise WaveError(f"{prefix}.{name} is neither a kit device nor a subcircuit of the netlist ({model or 'no model'})")
        generator.nodes.update(net(pin) for pin in pins)


def read_generator(folder):
    """The generator as simulated, from the run's netlist and the instance line of its deck."""
    subcircuits = read_subcircuits(Path(folder) / NETLIST)
    if TOP not in subcircuits:
        raise WaveError(f"{Path(folder) / NETLIST} does not define {TOP}")
    nets = instance_nets(Path(folder) / DECK, INSTANCE, TOP)
    generator = Generator()
    flatten(subcircuits, TOP, nets, INSTANCE, generator)
    if not generator.transistors:
        raise WaveError(f"{TOP} holds no transistor")
    generator.ports = dict(zip((port.upper() for port in subcircuits[TOP][0]), nets))
    return generator


def node_voltages(waves, nets):
    """Each net's voltage over the run, ground as zeros; a net that the waves lack stops the figure."""
    bare = {re.sub(r"^v\((.*)\)$", r"\1", name): name for name in waves.names}
    missing = sorted(net for net in nets if net not in GROUND and net not in bare)
    if missing:
        raise WaveError(f"{waves.where} has no voltage of {', '.join(missing[:5])}" + " and more" * (len(missing) > 5))
    zeros = [0.0] * len(waves.times)
    return {net: zeros if net in GROUND else waves[bare[net]] for net in nets}


def device_voltage(waves, transistors):
    """Largest voltage between any two terminals of any transistor, with where and when it occurs."""
    voltages = node_voltages(waves, {net for nets in transistors.values() for net in nets})
    worst, where, checked = -math.inf, None, set()
    for name, nets in sorted(transistors.items()):
        key = tuple(sorted(set(nets)))
        if key in checked:
            continue
        checked.add(key)
        if len(key) == 1:
            found = (0.0, 0)
        else:
            found = max((max(values) - min(values), k) for k, values in enumerate(zip(*(voltages[net] for net in key))))
        if found[0] > worst:
            worst, where = found[0], (name, nets, found[1])
    name, nets, k = where
    levels = [voltages[net][k] for net in nets]
    high, low = TERMINALS[levels.index(max(levels))], TERMINALS[levels.index(min(levels))]
    return worst, f"{worst:.4g} V from {high} to {low} of {name} ({' '.join(nets)}) at {1e6 * waves.times[k]:.6g} us"


def node_excursion(waves, generator):
    """Largest excursion of any node below the generator's VSS or above its VDD, zero while all stay inside."""
    supply, ground = generator.ports["VDD"], generator.ports["VSS"]
    judged = sorted(generator.nodes - {supply, ground} - generator.logic_nets())
    voltages = node_voltages(waves, [supply, ground, *judged])
    worst, where = 0.0, "every node stays within the rails"
    for net in judged:
        values = voltages[net]
        above = max((value - vdd, k) for k, (value, vdd) in enumerate(zip(values, voltages[supply])))
        below = max((vss - value, k) for k, (value, vss) in enumerate(zip(values, voltages[ground])))
        for (value, k), side in ((above, "above VDD"), (below, "below VSS")):
            if value > worst:
                worst, where = value, f"{value:.4g} V {side} at {net} at {1e6 * waves.times[k]:.6g} us"
    return worst, where


def stress(folder, voltages=True, excursions=True):
    """Figures of overstress from every node of the run, and a line on where each worst lies."""
    generator = read_generator(folder)
    waves = read_waves(Path(folder) / NODES)
    figures, notes = [], []
    if voltages:
        worst, where = device_voltage(waves, generator.transistors)
        figures.append(("device_voltage", worst))
        notes.append(f"device_voltage: {where}")
    if excursions:
        worst, where = node_excursion(waves, generator)
        figures.append(("excursion", worst))
        notes.append(f"excursion: {where}")
    return figures, notes


def banks(waves, start, stop):
    currents = {name: average(waves, values, start, stop) for name, values in held(waves).items()}

    # a sample whose generator is dead or reversed must void the run, because printing a failing
    # deviation for every output would leave the sigma of the mismatch rows at zero
    if stray := [name for name, current in currents.items() if not running(current)]:
        raise WaveError(f"{stray[0]} carries {1e6 * currents[stray[0]]:.4g} uA, so the generator is not running")
    currents = {name: 1e6 * current for name, current in currents.items()}
    means = {bank: sum(currents[name] for name in names) / len(names) for bank, names in (("sink", SINKS), ("source", SOURCES))}
    figures = []
    for k in range(8):
        for bank, name in (("sink", SINKS[k]), ("source", SOURCES[k])):
            figures.append(("iout", currents[name]))
            figures.append((f"{bank}_dev{k}", 100 * (currents[name] - means[bank]) / means[bank]))
    return figures


def supply(waves, plateaus, nominal):
    figures, change, fault = [], 0.0, False
    for name, values in held(waves).items():
        levels = [value_at(waves, values, at) for at in plateaus]
        middle = value_at(waves, values, nominal)
        if not all(map(running, [*levels, middle])):
            fault = True
            spread = FAILED_PERCENT
        else:
            spread = 100 * (max(levels) - min(levels)) / middle
        change = max(change, spread)
        figures += [(f"change_v{name}", spread), (f"iout_v{name}", 1e6 * middle)]
    return figures + [("change", FAILED_PERCENT if fault else change)]


def flatness(waves, names, reference_time, steps):
    worst, currents = 0.0, held(waves)
    for name in names:
        values = currents[name]
        reference = value_at(waves, values, reference_time)
        if not running(reference):
            return FAILED_PERCENT
        for at in steps:
            worst = max(worst, 100 * abs((value_at(waves, values, at) - reference) / reference))
    return worst


def compliance(waves, sinks, sources):
    return [("sink_flat", flatness(waves, SINKS, *sinks)), ("source_flat", flatness(waves, SOURCES, *sources))]


def reference_and_steps(text):
    reference, _, steps = text.partition("/")
    if not steps:
        raise argparse.ArgumentTypeError(f"'{text}' is not REFERENCE/STEP,STEP,...")
    return seconds(reference), times(steps)


def dip(words):
    label, event, back = words
    if not re.fullmatch(r"\w+", label):
        raise argparse.ArgumentTypeError(f"'{label}' is not a label for a figure name")
    return label, seconds(event), span(back)


def drop(words):
    label, off, event, back = words
    if not re.fullmatch(r"\w+", label):
        raise argparse.ArgumentTypeError(f"'{label}' is not a label for a figure name")
    return label, span(off), seconds(event), span(back)


def parser():
    commands = argparse.ArgumentParser(prog="transient.py")
    kinds = commands.add_subparsers(dest="kind", required=True)

    kind = kinds.add_parser("ramp")
    kind.add_argument("--event", type=seconds, required=True)
    kind.add_argument("--early", type=span, required=True)
    kind.add_argument("--final", type=span, required=True)
    kind.add_argument("--startup", action="store_true", help="the deck saves the start-up node for su_high and su_low")
    kind.add_argument("--device-voltage", action="store_true", help=f"the deck writes every node to {NODES}")
    kind.add_argument("--excursion", action="store_true", help=f"the deck writes every node to {NODES}")

    kind = kinds.add_parser("powerdown")
    kind.add_argument("--running", type=span, required=True)
    kind.add_argument("--off", type=span, required=True)
    kind.add_argument("--final", type=span, required=True)
    kind.add_argument("--release", type=seconds, required=True)
    kind.add_argument("--ramp", type=span, help="end of the supply ramp and last time judged after it")
    kind.add_argument("--ripple", type=span, action="append", default=[])
    kind.add_argument("--threshold", action="store_true", help="the deck has the threshold reference for vbp_on")
    kind.add_argument("--startup", action="store_true", help="the deck saves the start-up node for su_high and su_low")
    kind.add_argument("--device-voltage", action="store_true", help=f"the deck writes every node to {NODES}")
    kind.add_argument("--excursion", action="store_true", help=f"the deck writes every node to {NODES}")

    kind = kinds.add_parser("restart")
    kind.add_argument("--running", type=span, required=True)
    kind.add_argument("--drop", nargs=4, action="append", required=True, metavar=("LABEL", "OFF", "RETURN", "BACK"))

    kind = kinds.add_parser("brownout")
    kind.add_argument("--running", type=span, required=True)
    kind.add_argument("--dip", nargs=3, action="append", required=True, metavar=("LABEL", "RETURN", "BACK"))
    kind.add_argument("--device-voltage", action="store_true", help=f"the deck writes every node to {NODES}")

    kind = kinds.add_parser("banks")
    kind.add_argument("--window", type=span, required=True)

    kind = kinds.add_parser("supply")
    kind.add_argument("--plateaus", type=times, required=True)
    kind.add_argument("--nominal", type=seconds, required=True)

    kind = kinds.add_parser("compliance")
    kind.add_argument("--sinks", type=reference_and_steps, required=True)
    kind.add_argument("--sources", type=reference_and_steps, required=True)
    return commands


def columns(options):
    """The vectors that a kind reads from the waves file."""
    needed = [f"i(v{name})" for name in OUTPUTS]
    levels = [f"v(isnk{k})" for k in range(8)] + [f"v(isrc{k})" for k in range(8)]
    if options.kind == "ramp" or options.kind == "powerdown" and options.threshold:
        needed += ["v(vdd)", "v(xdut.vbp)", "v(threshold)"]
    if options.kind in ("ramp", "powerdown"):
        needed += levels
    if options.kind == "restart":
        needed.append("v(xdut.vcn)")
    if getattr(options, "startup", False):
        needed += [SU, "v(vdd)"]
    return needed


def figures(options, waves):
    if missing := [name for name in columns(options) if name not in waves.columns]:
        raise WaveError(f"{waves.where} has no column {', '.join(missing)}")
    extra = excursion(waves) if getattr(options, "startup", False) else []
    if options.kind == "ramp":
        return ramp(waves, options.event, options.early, options.final) + extra
    if options.kind == "powerdown":
        return powerdown(waves, options.running, options.off, options.final, options.release,
                         options.ramp, options.ripple, options.threshold) + extra
    if options.kind == "brownout":
        return brownout(waves, options.running, options.dip)
    if options.kind == "restart":
        return restart(waves, options.running, options.drop)
    if options.kind == "banks":
        return banks(waves, *options.window)
    if options.kind == "supply":
        return supply(waves, options.plateaus, options.nominal)
    return compliance(waves, options.sinks, options.sources)


def arguments(argv=None):
    commands = parser()
    options = commands.parse_args(argv)
    events = {"restart": ("drop", drop), "brownout": ("dip", dip)}
    if options.kind in events:
        flag, parse = events[options.kind]
        try:
            setattr(options, flag, [parse(words) for words in getattr(options, flag)])
        except argparse.ArgumentTypeError as error:
            commands.error(f"argument --{flag}: {error}")
    return options


def main(argv=None):
    options = arguments(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set")
        results, notes = figures(options, read_waves(Path(folder) / WAVES)), []
        voltages, excursions = getattr(options, "device_voltage", False), getattr(options, "excursion", False)
        if voltages or excursions:
            found, notes = stress(folder, voltages, excursions)
            results += found
    except WaveError as error:
        print(f"transient: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
