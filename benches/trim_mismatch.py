#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sugarbias.toml"
BENCH = "trim"
FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$")

# the rows whose limits a trimmed part must meet; the step rows are reported beside them
TRIMMED = ("trim_gm_27", "trim_gm", "trim_code")
STEPS = ("trim_monotonic", "trim_step_max")


class SummaryError(Exception):
    pass


def limits(config=CONFIG):
    """Figure, least and greatest value of each trim row, from the sign-off configuration."""
    rows = {row["name"]: row for row in tomllib.loads(Path(config).read_text())["spec"]}
    found = {}
    for name in TRIMMED + STEPS:
        if name not in rows:
            raise SummaryError(f"{config} has no row {name}")
        bench, _, figure = rows[name]["figure"].partition(".")
        if bench != BENCH:
            raise SummaryError(f"the row {name} judges {rows[name]['figure']}, not a figure of the {BENCH} bench")
        found[name] = (figure, rows[name].get("min", -math.inf), rows[name].get("max", math.inf))
    return found


def figures(path):
    """The figures that one run of the trim bench printed, or the reason that it printed none."""
    if not path.is_file():
        raise SummaryError(f"{path} does not exist")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise SummaryError(f"{path}: '{line.strip()[:80]}' is not a figure")
        try:
            value = float(match[2])
        except ValueError:
            raise SummaryError(f"{path}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path}: {match[1]} is not finite")
        found[match[1]] = value
    return found


def netlist(out):
    """Whether the run simulated the schematic or the extraction, from signoff's values.csv."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise SummaryError(f"{path} does not exist, so the run did not finish")
    with open(path, newline="") as table:
        kinds = {row["netlist"] for row in csv.DictReader(table) if row.get("row") in TRIMMED}
    if len(kinds) != 1:
        raise SummaryError(f"{path} gives the trim rows on {' and '.join(sorted(kinds)) or 'no netlist'}")
    return kinds.pop()


def worst(parts, figure):
    """The part whose figure lies farthest from zero; a tie goes to the earlier sample."""
    return max(parts, key=lambda part: (abs(part[1][figure]), -part[0]))


def outside(value, least, greatest):
    return not least <= value <= greatest


def corner_summary(out, corner, samples, rows):
    parts, failed, misses = [], [], []
    for sample in range(1, samples + 1):
        log = Path(out) / "spec" / BENCH / f"{corner}_sample_{sample}" / "command.log"
        try:
            found = figures(log)
            for name, (figure, _, _) in rows.items():
                if figure not in found:
                    raise SummaryError(f"{log} has no {figure}")
        except SummaryError as error:
            failed.append((sample, str(error)))
            continue
        parts.append((sample, found))
        missed = [f"{rows[name][0]} = {found[rows[name][0]]:.4g}" for name in TRIMMED if outside(found[rows[name][0]], *rows[name][1:])]
        if missed:
            misses.append((sample, missed))

    lines = [f"{corner}: {len(parts) - len(misses)} of {samples} parts trim within every trim row"]
    if not parts:
        return lines + [f"  sample {sample} failed: {reason}" for sample, reason in failed], failed, misses

    gm_27, gm_corner, code = (rows[name][0] for name in TRIMMED)
    within = sum(not outside(found[gm_27], *rows["trim_gm_27"][1:]) for _, found in parts)
    lines.append(f"  {within} of {samples} within {rows['trim_gm_27'][1]:g} to {rows['trim_gm_27'][2]:g} % at 27 C")
    histogram = Counter(int(found[code]) for _, found in parts)
    lines.append("  codes: " + ", ".join(f"{value} x{histogram[value]}" for value in sorted(histogram)))
    for figure in (gm_27, gm_corner):
        sample, found = worst(parts, figure)
        lines.append(f"  worst {figure}: {found[figure]:.4g} % (sample {sample}, code {int(found[code])})")

    low, high = (rows[name][0] for name in STEPS)
    least = min(parts, key=lambda part: part[1][low])
    most = max(parts, key=lambda part: part[1][high])
    beyond = sum(outside(found[rows[name][0]], *rows[name][1:]) for _, found in parts for name in STEPS)
    lines.append(f"  {low} from {least[1][low]:.4g} % (sample {least[0]}), {high} up to {most[1][high]:.4g} % "
                 f"(sample {most[0]}); {beyond} step figures beyond their rows, which judge the corner without mismatch")
    lines += [f"  sample {sample} misses: {', '.join(missed)}" for sample, missed in misses]
    lines += [f"  sample {sample} failed: {reason}" for sample, reason in failed]
    return lines, failed, misses


def summary(out, corners, samples, config=CONFIG):
    rows = limits(config)
    lines = [f"trim search on {samples} mismatch samples, {netlist(out)}"]
    failed = missed = 0
    for corner in corners:
        text, failures, misses = corner_summary(out, corner, samples, rows)
        lines += text
        failed += len(failures)
        missed += len(misses)
    return lines, failed, missed


def main(argv=None):
    commands = argparse.ArgumentParser(prog="trim_mismatch.py")
    commands.add_argument("out", help="the --out folder of the signoff sim run")
    commands.add_argument("--corners", required=True, type=lambda text: text.split(","))
    commands.add_argument("--samples", required=True, type=int)
    options = commands.parse_args(argv)
    if options.samples < 1:
        commands.error("--samples must be 1 or more")
    try:
        lines, failed, missed = summary(options.out, options.corners, options.samples)
    except SummaryError as error:
        print(f"trim_mismatch: {error}", file=sys.stderr)
        return 1

    text = "\n".join(lines) + "\n"
    print(text, end="")
    (Path(options.out) / "summary.txt").write_text(text)
    if failed or missed:
        print(f"trim_mismatch: {failed} runs failed and {missed} parts missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
