#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from spicerun import SPICEINIT, BenchError, includes, problems, setting, simulate
from transient import SINKS, SOURCES, WaveError, average, held, read_waves, settle_time, value_at

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "sugarbias.spice"
LOGIC = ROOT / "benches" / "logic.sp"
MODEL = ROOT / "model" / "sugarbias.sv"
DRIVER = ROOT / "benches" / "model_points.sv"
PARAMETERS = "sugarbias.par"
POINTS = "points.txt"

SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
COLDEST, HOTTEST = -40.0, 85.0
BANKS = {"sink": SINKS, "source": SOURCES}
SETTLED = 0.9
DEAD = 100.0
U = 1e-6

# timeline of the plateau runs, in us
RAMP = 1.0
FIRST = 12.0
PD_ON, PD_OFF, RELEASED = 12.0, 16.0, 30.0
EDGE = 0.5
PLATEAU = 6.0
AVERAGED = 1.0
SLOW_RAMP, SLOW_HOLD = 200.0, 10.0

# A PD pulse of tens of ns empties VBN and VCN but leaves VBP half way, and the core then
# restarts more slowly than after a long power-down. The delays in the parameter file are
# therefore the longest after any of these PD pulses and supply drops (us).
GLITCHES = (0.01, 0.02, 0.03, 0.04, 0.06, 0.1, 0.3, 1.0)
DROPS = (0.0, 0.1, 1.0, 10.0)
DROP_EDGE = 0.1
RECOVERY = 12.0

# name and unit of every entry of the parameter file, in the order written
ENTRIES = {"v0": "V", "t0": "C",
           "sink_i0": "A", "sink_kv": "1/V", "sink_kt1": "1/K", "sink_kt2": "1/K^2",
           "source_i0": "A", "source_kv": "1/V", "source_kt1": "1/K", "source_kt2": "1/K^2",
           "vdd_start": "V", "delay_start": "s", "delay_release": "s"}

BENCH = """\
vsupply supply 0 pwl({supply})
rsupply supply vdd 1
vpd pd_in 0 pwl({powerdown})
.include "{logic}"
xpd pd_in 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

{holds}

.control
save v(vdd) {currents}
tran {step}u {stop:g}u
set wr_singlescale
set wr_vecnames
wrdata {waves} v(vdd) {currents}
.endc
.end
"""


class Plan:
    """Temperatures and supplies of the runs at one corner, and which of them the law is fitted on."""

    def __init__(self, vdd, temp):
        if not SUPPLIES[0] <= vdd <= SUPPLIES[-1]:
            raise BenchError(f"the corner's supply of {vdd} V is outside {SUPPLIES[0]} to {SUPPLIES[-1]} V")
        if not COLDEST <= temp <= HOTTEST:
            raise BenchError(f"the corner's temperature of {temp} C is outside {COLDEST} to {HOTTEST} C")
        self.vdd, self.temp = vdd, temp
        self.supplies = [vdd] + [supply for supply in SUPPLIES if not same(supply, vdd)]
        self.fitted_supplies = [vdd] + [supply for supply in (SUPPLIES[0], SUPPLIES[-1]) if not same(supply, vdd)]

        # a chip can run this process corner at any temperature, so the law is fitted at both ends
        fitted = {COLDEST, temp, HOTTEST}
        if len(fitted) < 3:
            fitted.add((COLDEST + HOTTEST) / 2)
        self.fitted_temps = sorted(fitted)
        self.checked_temps = [float(round((low + high) / 2)) for low, high in zip(self.fitted_temps, self.fitted_temps[1:])]

    def temps(self):
        return [self.temp] + [temp for temp in sorted(self.fitted_temps + self.checked_temps) if temp != self.temp]

    def fitted(self, vdd, temp):
        if temp == self.temp:
            return any(same(vdd, supply) for supply in self.fitted_supplies)
        return temp in self.fitted_temps and same(vdd, self.vdd)

    def checks(self, measured):
        """The corner's own point and every point that the fit did not use."""
        return [(vdd, temp) for vdd, temp in measured
                if same(vdd, self.vdd) and temp == self.temp or not self.fitted(vdd, temp)]


def same(a, b):
    return abs(a - b) < 1e-6


def timeline(supplies, powerdown):
    """Supply and PD corners (us), the averaging window (s) of each plateau and event, and the end (us)."""
    supply = [(0.0, 0.0), (RAMP, supplies[0])]
    pd = [(0.0, 0.0)]
    events = {"ramp": ((FIRST - AVERAGED) * U, FIRST * U)}
    end = FIRST
    if powerdown:
        pd += [(PD_ON, 0.0), (PD_ON + 0.001, 1.0), (PD_OFF, 1.0), (PD_OFF + 0.001, 0.0)]
        events["release"] = ((RELEASED - AVERAGED) * U, RELEASED * U)
        end = RELEASED
    supply.append((end, supplies[0]))
    windows = [(supplies[0], (end - AVERAGED) * U, end * U)]
    for level in supplies[1:]:
        supply += [(end + EDGE, level), (end + PLATEAU, level)]
        end += PLATEAU
        windows.append((level, (end - AVERAGED) * U, end * U))
    return supply, pd, windows, events, end


def disturbances(vdd):
    """Supply and PD corners (us) of a run of short PD pulses and then supply drops, with the
    release and the start of the rise of each (s), its final window and its end, and the run's end (us)."""
    supply, pd = [(0.0, 0.0), (RAMP, vdd)], [(0.0, 0.0)]
    releases, rises = [], []
    start = FIRST
    for width in GLITCHES:
        pd += [(start, 0.0), (start + 0.001, 1.0), (start + width, 1.0), (start + width + 0.001, 0.0)]
        end = start + width + RECOVERY
        releases.append(((start + width) * U, ((end - AVERAGED) * U, end * U), end * U))
        start = end
    for off in DROPS:
        rise = start + DROP_EDGE + off
        supply += [(start, vdd), (start + DROP_EDGE, 0.0)] + ([(rise, 0.0)] if off > 0 else []) + [(rise + DROP_EDGE, vdd)]
        end = rise + DROP_EDGE + RECOVERY
        rises.append((rise * U, ((end - AVERAGED) * U, end * U), end * U))
        start = end
    supply.append((start, vdd))
    return supply, pd, releases, rises, start


def slowest(waves, releases, rises, vdd_start):
    """The longest delay after a PD release and after a supply rise through vdd_start, with the index of each."""
    after_release = [delay(waves, event, final, until) for event, final, until in releases]
    after_rise = [delay(waves, crossing(waves, waves["v(vdd)"], vdd_start, after=event), final, until)
                  for event, final, until in rises]
    if not after_release or not after_rise:
        raise BenchError("no PD pulse or no supply drop to time")
    release = max(range(len(after_release)), key=after_release.__getitem__)
    rise = max(range(len(after_rise)), key=after_rise.__getitem__)
    return after_release[release], release, after_rise[rise], rise


def pwl(points):
    return " ".join(f"{time:g}u {value:g}" for time, value in points)


def logic_pwl(points):
    """PD as a pwl of its logic levels, 0 and 1, with the high level on the logic supply."""
    if stray := [value for _, value in points if value not in (0, 1)]:
        raise BenchError(f"a PD level of {stray[0]:g} is neither 0 nor 1")
    return " ".join(f"{time:g}u {'{vlogic}' if value else 0}" for time, value in points)


def header_at(header_text, temp):
    """The corner's header with its temperature replaced."""
    lines = header_text.splitlines()
    found = [k for k, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if not found:
        raise BenchError("the header sets no .temp, so the runs at other temperatures cannot be placed")
    for k in found:
        lines[k] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, supply, powerdown, stop, waves, step=0.02):
    holds = [f"vsnk{k} isnk{k} 0 0.9" for k in range(8)] + [f"vsrc{k} isrc{k} 0 0.9" for k in range(8)]
    currents = " ".join(f"i(v{name})" for name in SINKS + SOURCES)
    body = BENCH.format(supply=pwl(supply), powerdown=logic_pwl(powerdown), logic=LOGIC, holds="\n".join(holds),
                        currents=currents, step=step, stop=stop, waves=waves)
    return "\n".join([title, f'.include "{header}"', *includes(netlist, TOP), "", body])


def currents_in(waves, windows):
    """The sixteen currents (A, positive in the direction of use) averaged over each plateau."""
    outputs = held(waves)
    return {level: {name: average(waves, values, start, stop) for name, values in outputs.items()}
            for level, start, stop in windows}


def bank_mean(currents, bank):
    values = [currents[name] for name in BANKS[bank]]
    mean = sum(values) / len(values)
    if not math.isfinite(mean) or mean <= 0:
        raise BenchError(f"the {bank} bank is not running: mean of {mean:.4g} A")
    return mean


def fit(plan, measured):
    """The law of each bank, from the bank's mean current at the fitted points."""
    parameters = {"v0": plan.vdd, "t0": plan.temp}
    for bank in BANKS:
        def mean(vdd, temp):
            if (vdd, temp) not in measured:
                raise BenchError(f"no run at {vdd:g} V and {temp:g} C")
            return bank_mean(measured[vdd, temp], bank)

        i0 = mean(plan.vdd, plan.temp)

        # supply slope by least squares through the corner's own point
        others = plan.fitted_supplies[1:]
        kv = sum((vdd - plan.vdd) * (mean(vdd, plan.temp) / i0 - 1) for vdd in others) / \
            sum((vdd - plan.vdd) ** 2 for vdd in others)

        # quadratic in temperature through the two other fitted temperatures
        (d1, r1), (d2, r2) = [(temp - plan.temp, mean(plan.vdd, temp) / i0 - 1)
                              for temp in plan.fitted_temps if temp != plan.temp]
        determinant = d1 * d2 * (d2 - d1)
        kt1 = (r1 * d2 * d2 - r2 * d1 * d1) / determinant
        kt2 = (r2 * d1 - r1 * d2) / determinant
        parameters.update({f"{bank}_i0": i0, f"{bank}_kv": kv, f"{bank}_kt1": kt1, f"{bank}_kt2": kt2})
    return parameters


def crossing(waves, values, level, after=0.0):
    """First time after a given one that a waveform rises through a level."""
    line = waves.times
    for k in range(1, len(line)):
        if line[k] > after and values[k - 1] < level <= values[k]:
            return line[k - 1] + (line[k] - line[k - 1]) * (level - values[k - 1]) / (values[k] - values[k - 1])
    raise BenchError(f"{waves.where} never rises through {level:.4g} after {after * 1e6:g} us")


def start_supply(waves, final):
    """Supply at which the last output comes to stay above 90% of its final current."""
    supply, worst = waves["v(vdd)"], -math.inf
    for values in held(waves).values():
        level = SETTLED * average(waves, values, *final)
        if not level > 0:
            raise BenchError(f"{waves.where}: an output ends at {level / SETTLED:.4g} A, so the generator did not start")
        worst = max(worst, value_at(waves, supply, settle_time(waves, values, level, 0.0)))
    return worst


def delay(waves, event, final, until):
    """Time from an event until every output stays above 90% of its final current."""
    worst = -math.inf
    for values in held(waves).values():
        level = SETTLED * average(waves, values, *final)
        if not level > 0:
            raise BenchError(f"{waves.where}: an output ends at {level / SETTLED:.4g} A, so the generator did not start")
        worst = max(worst, settle_time(waves, values, level, event, until))
    return worst


def write_parameters(path, parameters, corner):
    lines = [f"# sugarbias model parameters, corner {corner}"]
    for name, unit in ENTRIES.items():
        if name not in parameters or not math.isfinite(parameters[name]):
            raise BenchError(f"no value for {name}")
        lines.append(f"{name} {parameters[name]:.9e}  # {unit}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_points(text, count):
    """The sixteen model outputs at each point, from the lines that the driver prints."""
    if stop := re.search(r"(?im)^.*\b(fatal|error)\b.*$", text):
        raise BenchError(f"the model run stopped: {stop[0].strip()}")
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 18:
            raise BenchError(f"model output '{line.strip()}' has {len(fields) - 2} values for 16 outputs")
        try:
            index = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise BenchError(f"model output '{line.strip()}' is not a row of numbers") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"model output '{line.strip()}' holds a value that is not a number")
        if index in rows:
            raise BenchError(f"the model printed point {index} twice")
        rows[index] = dict(zip(SINKS + SOURCES, values))
    if sorted(rows) != list(range(count)):
        raise BenchError(f"the model printed {len(rows)} points of {count}")
    return [rows[k] for k in range(count)]


def worst_error(model, transistors):
    """Largest difference in percent of the transistors' current, over every output and point, and where it is."""
    if not transistors or len(model) != len(transistors):
        raise BenchError(f"{len(model)} model points for {len(transistors)} transistor points")
    worst = (-math.inf, None, None)
    for k, (expected, found) in enumerate(zip(transistors, model)):
        for name, current in expected.items():
            difference = 100 * abs(found[name] - current) / current if current > 0 else DEAD
            if difference > worst[0]:
                worst = (difference, k, name)
    return worst


def run_model(folder, parameters, points):
    """The model's outputs at each (supply, temperature) point, from Icarus."""
    folder = Path(folder)
    (folder / POINTS).write_text("".join(f"{vdd:.6g} {temp:.6g}\n" for vdd, temp in points))
    program = folder / "model_points.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL), str(DRIVER)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    done = subprocess.run(["vvp", "-n", str(program), f"+sugarbias_parameters={parameters}", f"+points={POINTS}"],
                          cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "model_points.log").write_text(text)
    if done.returncode != 0:
        last = text.strip().splitlines()[-2:] if text.strip() else ["no output"]
        raise BenchError(f"the model run exited with {done.returncode}: {' '.join(line.strip() for line in last)}")
    return read_points(text, len(points))


def transient(folder, name, text):
    """Runs one deck and reads the waves that it writes to NAME.txt."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = simulate(path, folder)
    if trouble := problems(log):
        raise BenchError(f"{path.name}: ngspice reported '{trouble[0]}'")
    return read_waves(folder / f"{name}.txt")


def measure(folder, header_text, netlist, plan):
    """Plateau currents at every temperature, and the corner's start-up supply and delays."""
    measured = {}
    for temp in plan.temps():
        header = folder / f"header_{temp:g}.spice"
        header.write_text(header_at(header_text, temp))
        own = temp == plan.temp
        supply, pd, windows, events, end = timeline(plan.supplies, powerdown=own)
        name = f"plateaus_{temp:g}"
        waves = transient(folder, name, deck(f"sugarbias supply plateaus at {temp:g} C", header, netlist,
                                             supply, pd, end, f"{name}.txt"))
        for level, currents in currents_in(waves, windows).items():
            measured[level, temp] = currents
        if own:
            corner_waves, corner_events = waves, events

    header = folder / f"header_{plan.temp:g}.spice"
    supply = [(0.0, 0.0), (SLOW_RAMP, plan.vdd), (SLOW_RAMP + SLOW_HOLD, plan.vdd)]
    slow = transient(folder, "slow_ramp", deck(f"sugarbias {SLOW_RAMP:g} us supply ramp", header, netlist,
                                               supply, [(0.0, 0.0)], SLOW_RAMP + SLOW_HOLD, "slow_ramp.txt", step=0.2))
    end = (SLOW_RAMP + SLOW_HOLD) * U
    vdd_start = start_supply(slow, (end - 2 * U, end))

    crossed = crossing(corner_waves, corner_waves["v(vdd)"], vdd_start)
    ramp_delay = delay(corner_waves, crossed, corner_events["ramp"], PD_ON * U)
    release_delay = delay(corner_waves, PD_OFF * U, corner_events["release"], RELEASED * U)

    supply, pd, releases, rises, end = disturbances(plan.vdd)
    disturbed = transient(folder, "disturbances", deck("sugarbias short PD pulses and supply drops", header,
                                                       netlist, supply, pd, end, "disturbances.txt", step=0.01))
    glitch_delay, glitch, drop_delay, drop = slowest(disturbed, releases, rises, vdd_start)
    timing = {"vdd_start": vdd_start,
              "delay_start": max(ramp_delay, drop_delay),
              "delay_release": max(release_delay, glitch_delay)}
    record = {"ramp_delay": ramp_delay, "release_delay": release_delay,
              "glitch_width": GLITCHES[glitch], "glitch_delay": glitch_delay,
              "drop_time": DROPS[drop], "drop_delay": drop_delay}
    return measured, timing, record


def main():
    try:
        header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
        folder = Path(setting("SIGNOFF_DIR"))
        try:
            vdd, temp = float(setting("SIGNOFF_VDD")), float(setting("SIGNOFF_TEMP"))
        except ValueError:
            raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        for path in (header, netlist, TOP, MODEL, DRIVER):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        if not re.search(r"(?im)^\.subckt\s+sky130_fd_sc_hd__buf_1\s", netlist.read_text(errors="replace")):
            raise BenchError(f"{netlist} holds no sky130_fd_sc_hd__buf_1, which drives PD")
        plan = Plan(vdd, temp)
        folder.mkdir(parents=True, exist_ok=True)

        # ngspice reads .spiceinit from its working folder when signoff gives none
        if not os.environ.get("SPICE_USERINIT_DIR"):
            (folder / ".spiceinit").write_text(SPICEINIT)

        measured, timing, record = measure(folder, header.read_text(errors="replace"), netlist.resolve(), plan)
        parameters = {**fit(plan, measured), **timing}
        write_parameters(folder / PARAMETERS, parameters, os.environ.get("SIGNOFF_CORNER", "unnamed"))

        points = plan.checks(sorted(measured))
        model = run_model(folder, PARAMETERS, points)
        error, where, output = worst_error(model, [measured[point] for point in points])
    except (BenchError, WaveError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    worst_vdd, worst_temp = points[where]
    for name in ("sink_i0", "source_i0"):
        print(f"{name} = {1e6 * parameters[name]:.6g}")
    print(f"vdd_start = {parameters['vdd_start']:.4g}")
    print(f"delay_start = {1e6 * parameters['delay_start']:.4g}")
    print(f"delay_release = {1e6 * parameters['delay_release']:.4g}")
    print(f"ramp_delay = {1e6 * record['ramp_delay']:.4g}")
    print(f"release_delay = {1e6 * record['release_delay']:.4g}")
    print(f"glitch_width = {1e3 * record['glitch_width']:.4g}")
    print(f"glitch_delay = {1e6 * record['glitch_delay']:.4g}")
    print(f"drop_time = {record['drop_time']:.4g}")
    print(f"drop_delay = {1e6 * record['drop_delay']:.4g}")
    print(f"points = {len(points)}")
    print(f"worst_vdd = {worst_vdd:g}")
    print(f"worst_temp = {worst_temp:g}")
    print(f"worst_output = {(SINKS + SOURCES).index(output)}")
    print(f"error = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
