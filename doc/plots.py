#!/usr/bin/env python3
import argparse
import io
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import transient  # noqa: E402
from spicerun import problems  # noqa: E402

CONFIG = "benches/plots.toml"
CROSSINGS = "benches/crossings.toml"
RESISTOR = "build/netlist/sugarbias_resistor.spice"
TOP = "sugarbias"
MAIN = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
PROCESS_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green", "sf": "tab:orange", "fs": "tab:purple"}
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
AT_TEMPERATURE = re.compile(r"^(?P<corner>.+)_temp_(?P<temp>-?\d+(?:\.\d*)?)$")
MICRO = 1e6
U = 1e-6

# supply plateaus of benches/plot_supply.sp, each averaged over its last microsecond
SUPPLY_ENDS = [26 * U + k * 6 * U for k in range(9)]
SUPPLY_NOMINAL = 1.8

# output ramps of benches/plot_compliance.sp
SINK_RAMP = (25 * U, 70 * U)
SOURCE_RAMP = (80 * U, 125 * U)

# res_high_po as the kit's continuous ngspice models give it: body sheet resistance and head scale
# by resistor corner, and the poly width shift in metres that the fet process corner sets
BODY_SHEET = {"nom": 325.0, "low": 325.0 - 48.0, "high": 325.0 + 45.0}
HEAD_SHEET = 345.8312
HEAD_SCALE = {"nom": 1.0, "low": 0.875, "high": 1.125}
POLY_SHIFT = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9, "sf": 0.0, "fs": 0.0}
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0
TYPICAL = {"process": "tt", "res": "nom", "temp": 27.0}


class PlotError(Exception):
    pass


# kit resistor

def segment_resistance(width, length, process, res, temp):
    """One res_high_po of W and L in um, as the kit's model computes it; only the body has a tempco."""
    if process not in POLY_SHIFT:
        raise PlotError(f"no process corner {process!r} for res_high_po")
    if res not in BODY_SHEET:
        raise PlotError(f"no resistor corner {res!r} for res_high_po")
    if not (width > 0 and length > 0 and math.isfinite(temp)):
        raise PlotError(f"no res_high_po of W {width} um, L {length} um at {temp} C")
    shift = POLY_SHIFT[process]

    # the model adds the shift to the width once in um and once unscaled, and so does this line
    body_width = width - 0.001 + 2e6 * shift + 2 * shift
    head = HEAD_SHEET * HEAD_SCALE[res] / (body_width + 0.1558)
    delta = temp - TNOM
    body = BODY_SHEET[res] * (length + 0.247) / body_width * (1 + TC1 * delta + TC2 * delta * delta)
    return head + body


def conductance_change(corner, width, length):
    """1/R at the corner's process, resistor corner and temperature against typical, in percent."""
    here = segment_resistance(width, length, corner["process"], corner.get("res", "nom"), float(corner["temp"]))
    typical = segment_resistance(width, length, TYPICAL["process"], TYPICAL["res"], TYPICAL["temp"])
    return 100 * (typical / here - 1)


def resistor_size(text, where="netlist"):
    """W and L of the main segments (XR1, XR2, ...) of the resistor netlist, which must all agree."""
    sizes = set(re.findall(r"(?im)^XR\d+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+W=(\S+)\s+L=(\S+)", text))
    if not sizes:
        raise PlotError(f"{where} holds no res_high_po segment XR1, XR2, ...")
    if len(sizes) > 1:
        raise PlotError(f"{where} has segments of {len(sizes)} sizes")
    try:
        width, length = map(float, sizes.pop())
    except ValueError:
        raise PlotError(f"{where}: a segment size is not a number") from None
    return width, length


# configurations and runs

def config_corners(path, seen=(), own=False):
    """Every [[corner]] of a configuration, and unless own of the files that it includes, by name."""
    path = Path(path)
    if path in seen:
        raise PlotError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    includes = [] if own else data.get("include", [])
    corners = {}
    for name in [includes] if isinstance(includes, str) else includes:
        corners.update(config_corners(ROOT / name, (*seen, path)))
    for corner in data.get("corner", []):
        if not {"name", "process", "temp", "vdd"} <= corner.keys():
            raise PlotError(f"{path}: a corner lacks its name, process, vdd or temp")
        corners[corner["name"]] = corner
    return corners


def corner_label(corner, temperature=True, supply=True):
    parts = [] if corner["name"] == corner["process"] else [corner["process"]]
    if supply:
        parts.append(f"{corner['vdd']:g} V")
    if temperature:
        parts.append(f"{corner['temp']:g} C")
    if "res" in corner:
        parts.append(f"{corner['res']} R")
    return f"{corner['name']} ({', '.join(parts)})"


def read_figures(text, where="log"):
    """The 'name = number' lines of a bench's output, each name with all of its values in order."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{where}, line {number}: '{line.strip()[:60]}' is not 'name = number'")
        found.setdefault(match[1].lower(), []).append(value)
    if not found:
        raise PlotError(f"{where} holds no figure")
    return found


def value_of(found, name, where="log"):
    if name not in found:
        raise PlotError(f"{where} has no figure {name}")
    return found[name][0]


def netlist_kind(run):
    """Which of the generator's cells a run simulated as extracted layout and which as schematic."""
    folder = Path(run) / "netlists"
    kinds = {}
    for path in sorted(folder.glob("sugarbias*.spice")):
        cell, _, rest = path.name.partition(".")
        kinds[cell] = "schematic" if rest == "schematic.spice" else "extracted"
    if not kinds:
        raise PlotError(f"{folder} holds no netlist of the generator")
    groups = {kind: [cell for cell in kinds if kinds[cell] == kind] for kind in ("extracted", "schematic")}
    words = {"extracted": "extracted layout of", "schematic": "schematic of"}
    text = "; ".join(f"{words[kind]} {', '.join(cells)}" for kind, cells in groups.items() if cells)
    if kinds.get(TOP) != "extracted" and groups["extracted"]:
        text += "; estimated routes between them"
    return text[0].upper() + text[1:]


def checked_log(path):
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if trouble := problems(text):
        raise PlotError(f"{path}: ngspice reported '{trouble[0]}'")
    return text


def main_runs(spec, bench):
    """Runs of one bench at tt, slow and fast, in that order."""
    runs = bench_runs(spec, bench)
    return {name: runs[name] for name in MAIN if name in runs}


def bench_runs(spec, bench, pattern=None):
    """Run folders of one bench, keyed by folder name, or by the groups of pattern where it matches."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} does not exist; run make plots")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        if pattern is None:
            runs[run.name] = run
        elif match := pattern.fullmatch(run.name):
            runs[tuple(match.groups())] = run
    if not runs:
        raise PlotError(f"{folder} holds no run")
    return runs


def waves_of(run):
    checked_log(run / "run.log")
    return transient.read_waves(run / transient.WAVES)


def post_figures(run):
    return read_figures(checked_log(run / "post.log"), str(run / "post.log"))


# measures

def bank_means(waves, start, stop):
    """Mean sink and source currents over a window, in uA, both positive."""
    held = transient.held(waves)
    means = {}
    for bank, names in (("sink", transient.SINKS), ("source", transient.SOURCES)):
        means[bank] = MICRO * statistics.fmean(transient.average(waves, held[name], start, stop) for name in names)
    return means


def plateau_means(waves, ends, width):
    """Supply and bank means averaged over the last width of each plateau."""
    rows = []
    for end in ends:
        supply = transient.average(waves, waves["v(vdd)"], end - width, end)
        rows.append((supply, bank_means(waves, end - width, end)))
    return rows


def change_from(rows, level, bank):
    """Percent change of a bank against its value at the plateau nearest to level."""
    reference = min(rows, key=lambda row: abs(row[0] - level))
    if abs(reference[0] - level) > 0.01:
        raise PlotError(f"no plateau near {level} V")
    base = reference[1][bank]
    if not base > 0:
        raise PlotError(f"the {bank} bank carries {base} uA at {level} V")
    return [100 * (means[bank] / base - 1) for _, means in rows]


def worst_sigma(deviations):
    """The output whose deviations have the largest sample sigma, and that sigma."""
    sigmas = {}
    for name, values in deviations.items():
        if len(values) < 2:
            raise PlotError(f"{name} has {len(values)} samples, too few for a sigma")
        sigmas[name] = statistics.stdev(values)
    if not sigmas:
        raise PlotError("no output to judge")
    name = max(sigmas, key=sigmas.get)
    return name, sigmas[name]


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def new_figure(columns=1):
    figure, axes = pyplot().subplots(1, columns, figsize=(8, 5), dpi=100, squeeze=False)
    return figure, list(axes[0])


def finish(figure, axes, title, note, path):
    for ax in axes:
        ax.grid(True, alpha=0.3)
    figure.suptitle(title, fontsize=12)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.3", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 0.97))
    path.parent.mkdir(parents=True, exist_ok=True)
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png")
    pyplot().close(figure)

    # a palette image keeps each file at a few tens of kB; the octree method keeps the colours of small markers
    from PIL import Image
    Image.open(drawn).convert("RGB").quantize(256, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    print(f"wrote {path}")


def run_note(spec, command):
    run = Path(spec).parent
    return f"{netlist_kind(run)}. signoff sim {CONFIG} {command} --out {run}"


def plot_supply(spec, corners, path):
    figure, (ax,) = new_figure()
    found = []
    for name, run in main_runs(spec, "plot_supply").items():
        rows = plateau_means(waves_of(run), SUPPLY_ENDS, 1 * U)
        supplies = [supply for supply, _ in rows]
        for bank, style in (("sink", "-"), ("source", "--")):
            nominal = min(rows, key=lambda row: abs(row[0] - SUPPLY_NOMINAL))[1][bank]
            ax.plot(supplies, change_from(rows, SUPPLY_NOMINAL, bank), style, marker="o", markersize=3,
                    color=COLOURS[name], label=f"{corner_label(corners[name], supply=False)}, {bank}s, {nominal:.2f} uA at 1.8 V")
        found.append(name)
    ax.set_xlabel("Supply VDD (V)")
    ax.set_ylabel("Output current change from 1.8 V (%)")
    ax.legend(fontsize=7)
    note = (run_note(spec, f"plot_supply --corner {','.join(found)}")
            + ". Bank means, outputs held at 0.9 V. The specification allows 2% over the range.")
    finish(figure, [ax], "Output current against supply", note, path)


def plot_temperature(spec, corners, path):
    figure, (ax,) = new_figure()
    runs = bench_runs(spec, "plot_op", AT_TEMPERATURE)
    names = [name for name in MAIN if any(corner == name for corner, _ in runs)]
    temperatures = sorted({float(temp) for _, temp in runs})
    for name in names:
        points = sorted((float(temp), run) for (corner, temp), run in runs.items() if corner == name)
        means = [bank_means(waves_of(run), 28 * U, 30 * U) for _, run in points]
        label = corner_label(corners[name], temperature=False)
        for bank, style in (("sink", "-"), ("source", "--")):
            ax.plot([temp for temp, _ in points], [mean[bank] for mean in means], style, marker="o", markersize=3,
                    color=COLOURS[name], label=f"{label}, {bank}s")
    ax.vlines(27, 9.2, 10.8, color="0.6", linewidth=6, zorder=0, label="9.2 to 10.8 uA, required at tt, 1.8 V, 27 C")
    ax.set_xlabel("Temperature (C)")
    ax.set_ylabel("Output current (uA)")
    ax.legend(fontsize=7)
    temps = ",".join(f"{temp:g}" for temp in temperatures)
    note = run_note(spec, f"plot_op --corner {','.join(names)} --at temp={temps} --samples 0") + ". Bank means, outputs held at 0.9 V."
    finish(figure, [ax], "Output current against temperature", note, path)


def plot_startup(spec, corners, path):
    figure, axes = new_figure(2)
    panels = (("plot_ramp", 1 * U, "After a 1 us supply ramp", "Time from the end of the ramp (us)"),
              ("plot_release", 30 * U, "After power-down release", "Time from PD release (us)"))
    found = []
    for ax, (bench, event, title, label) in zip(axes, panels):
        for name, run in main_runs(spec, bench).items():
            waves = waves_of(run)
            settle = value_of(post_figures(run), "settle", str(run / "post.log"))
            metered = transient.metered(waves)
            start = max(0.0, event - 2 * U)
            stop = min(waves.stop, event + 12 * U)
            inside = [k for k, time in enumerate(waves.times) if start <= time <= stop]
            times = [MICRO * (waves.times[k] - event) for k in inside]
            for bank, names, style in (("sinks", transient.SINKS, "-"), ("sources", transient.SOURCES, "--")):
                mean = [MICRO * statistics.fmean(metered[output][k] for output in names) for k in inside]
                ax.plot(times, mean, style, color=COLOURS[name],
                        label=f"{name} {bank}" + (f", all settled at {settle:.2f} us" if bank == "sources" else ""))
            if bench == "plot_ramp":
                found.append(name)
        ax.axvline(0, color="0.5", linewidth=0.8)
        ax.set_title(title, fontsize=10)
        ax.set_xlabel(label)
        ax.set_ylabel("Output current, bank mean (uA)")
        ax.legend(fontsize=7)
    note = (run_note(spec, f"plot_ramp plot_release --corner {','.join(found)}")
            + ". Outputs into their bench loads. Settling is to 90% of the final value, worst output.")
    finish(figure, axes, "Start-up after a supply ramp and after power-down", note, path)


def plot_compliance(spec, corners, path):
    figure, axes = new_figure(2)
    panels = (("sink", "v(sink_level)", SINK_RAMP, (0.5, 1.3)), ("source", "v(source_level)", SOURCE_RAMP, (0.3, 1.0)))
    found = []
    for name, run in main_runs(spec, "plot_compliance").items():
        waves = waves_of(run)
        held = transient.held(waves)
        for ax, (bank, level, (start, stop), _) in zip(axes, panels):
            names = transient.SINKS if bank == "sink" else transient.SOURCES
            transient.covered(waves, stop)
            # a source pin above VDD reverses its cascode, which the plot leaves out
            top = corners[name]["vdd"] if bank == "source" else math.inf
            inside = [k for k, time in enumerate(waves.times) if start <= time <= stop and waves[level][k] <= top]
            ax.plot([waves[level][k] for k in inside],
                    [MICRO * statistics.fmean(held[output][k] for output in names) for k in inside],
                    color=COLOURS[name], label=corner_label(corners[name]))
        found.append(name)
    for ax, (bank, _, _, (low, high)) in zip(axes, panels):
        ax.axvspan(low, high, color="0.9", zorder=0, label=f"{low:g} to {high:g} V, required within 2% at slow")
        ax.set_title(f"{bank.capitalize()}s", fontsize=10)
        ax.set_xlabel(f"{bank.capitalize()} output voltage (V)")
        ax.set_ylabel("Output current, bank mean (uA)")
        ax.set_ylim(bottom=0)
        ax.legend(fontsize=7, loc="lower center")
    note = run_note(spec, f"plot_compliance --corner {','.join(found)}") + ". Every output of a bank ramped together at 40 mV/us."
    finish(figure, axes, "Output compliance", note, path)


def plot_gm(spec, corners, size, path):
    figure, (ax,) = new_figure()
    points = []
    for name, run in bench_runs(spec, "plot_gm").items():
        if name not in corners:
            raise PlotError(f"{run} is at corner {name}, which {CONFIG} does not define")
        log = run / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} does not exist")
        gm = value_of(read_figures(log.read_text(errors="replace"), str(log)), "gm_dev", str(log))
        points.append((name, conductance_change(corners[name], *size), gm))
    for (process, colour), marker in zip(PROCESS_COLOURS.items(), "osD^v"):
        chosen = [(resistor, gm) for name, resistor, gm in points if corners[name]["process"] == process]
        if chosen:
            plural = "corner" if len(chosen) == 1 else "corners"
            ax.scatter(*zip(*chosen), color=colour, marker=marker, s=22, label=f"{process} process, {len(chosen)} {plural}")
    for name, resistor, gm in points:
        if name in MAIN:
            ax.annotate(f"{name} {gm:+.1f}%", (resistor, gm), textcoords="offset points", xytext=(6, -3), fontsize=8)
    low = min(min(resistor, gm) for _, resistor, gm in points) - 3
    high = max(max(resistor, gm) for _, resistor, gm in points) + 3
    ax.plot([low, high], [low, high], ":", color="0.4", label="gm follows 1/R exactly")
    for limit in (-25, 25):
        ax.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    ax.text(high, 25.5, "limit 25%", color="tab:red", fontsize=7, ha="right")
    ax.set_xlabel("1/R change from typical, resistor alone (%)")
    ax.set_ylabel("Test device gm change from typical (%)")
    ax.legend(fontsize=7, loc="upper left")
    simulated = {name for name, _, _ in points}
    crossings = [name for name in config_corners(ROOT / CROSSINGS, own=True) if name in simulated]
    names = [name for name in corners if name in simulated and name not in crossings]
    if crossings:
        names.append(f"<the {len(crossings)} corners of {CROSSINGS}>")
    note = (run_note(spec, f"plot_gm --corner {','.join(names)} --samples 0")
            + f". 1/R from the kit's res_high_po model at W {size[0]:g} um, L {size[1]:g} um, for each corner's"
            " process, resistor corner and temperature.")
    finish(figure, [ax], "gm of the test device against the resistor alone", note, path)


def plot_mismatch(spec, corners, path):
    figure, axes = new_figure(2)
    runs = bench_runs(spec, "plot_op", SAMPLE)
    names = [name for name in MAIN if any(corner == name for corner, _ in runs)]
    counts = {name: sum(corner == name for corner, _ in runs) for name in names}
    found = {key: post_figures(run) for key, run in runs.items() if key[0] in names}
    for ax, bank in zip(axes, ("sink", "source")):
        deviations = {name: {k: [] for k in range(8)} for name in names}
        for key, figures in found.items():
            for k in range(8):
                deviations[key[0]][k].append(value_of(figures, f"{bank}_dev{k}", f"{runs[key]}/post.log"))
        pooled = {name: [value for values in outputs.values() for value in values] for name, outputs in deviations.items()}
        low = min(min(values) for values in pooled.values())
        high = max(max(values) for values in pooled.values())
        edges = [low + (high - low) * k / 16 for k in range(17)]
        for name in names:
            worst, sigma = worst_sigma(deviations[name])
            ax.hist(pooled[name], bins=edges, histtype="step", linewidth=1.5, color=COLOURS[name],
                    label=f"{name}, worst sigma {sigma:.2f}% ({bank} {worst})")
        ax.set_title(f"{bank.capitalize()}s, 8 outputs", fontsize=10)
        ax.set_xlabel("Deviation from the bank mean (%)")
        ax.set_ylabel("Outputs and samples (count)")
        ax.set_ylim(0, 1.3 * ax.get_ylim()[1])
        ax.legend(fontsize=7, loc="upper left")
    samples = ",".join(sorted({str(count) for count in counts.values()}))
    note = (run_note(spec, f"plot_op --corner {','.join(names)} --samples {samples}")
            + ". Fixed seeds, outputs held at 0.9 V, limit 1.0% sigma for each output.")
    finish(figure, axes, f"Output mismatch over {samples} samples", note, path)


PLOTS = {
    "supply": ("corners", plot_supply),
    "temperature": ("temperature", plot_temperature),
    "startup": ("corners", plot_startup),
    "compliance": ("corners", plot_compliance),
    "gm": ("gm", plot_gm),
    "mismatch": ("mismatch", plot_mismatch),
}


def main(argv=None):
    options = argparse.ArgumentParser(prog="plots.py")
    options.add_argument("runs", type=Path, help="folder holding the --out folders of make plots")
    options.add_argument("output", type=Path)
    options.add_argument("--only", choices=PLOTS, action="append")
    options = options.parse_args(argv)
    try:
        corners = config_corners(ROOT / CONFIG)
        for name in options.only or PLOTS:
            folder, draw = PLOTS[name]
            spec = options.runs / folder / "spec"
            path = options.output / f"{name}.png"
            if name == "gm":
                netlist = ROOT / RESISTOR
                if not netlist.is_file():
                    raise PlotError(f"{RESISTOR} does not exist; run make netlists")
                draw(spec, corners, resistor_size(netlist.read_text(errors="replace"), RESISTOR), path)
            else:
                draw(spec, corners, path)
    except (PlotError, transient.WaveError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
