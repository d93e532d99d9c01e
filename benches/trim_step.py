#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys
from pathlib import Path

from transient import (FAILED_SETTLE, OUTPUTS, WAVES, WaveError, agrees, average, extremes, loaded_levels,
                       metered, read_waves, running, seconds, span, stress)

BAND = 0.01
CODES = 16

# every step of this bench moves the current by a fifth or more, so a smaller move means the code never arrived
MOVE = 0.05

FAILED_LOWEST = 0


def band_settle(waves, values, final, event, until):
    """Time from event until values stay within BAND of final, judged on the samples up to until."""
    band = BAND * abs(final)
    line = waves.times
    first, end = bisect.bisect_right(line, event), bisect.bisect_right(line, until)
    last = next((k for k in range(end - 1, first - 1, -1) if abs(values[k] - final) > band), None)
    if last is None:
        return 0.0
    if last + 1 >= end:
        return until - event
    t0, t1, v0, v1 = line[last], line[last + 1], values[last], values[last + 1]
    edge = final + band if v0 > final else final - band
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - event


def moved(code, final, previous_code, previous):
    """Whether the current went the way that the code change asks: a lower code gives a smaller R and more current."""
    change = (final - previous) / previous
    if code < previous_code:
        return change >= MOVE
    if code > previous_code:
        return change <= -MOVE
    return agrees(final, previous)


def trim_step(waves, start, steps):
    start_code, start_window = start
    top = max(range(len(steps)), key=lambda n: steps[n][0])
    first_event, end = steps[0][1], steps[-1][2][1]
    fault = False
    settles = [0.0] * len(steps)
    changes = [[] for _ in steps]
    lowest = math.inf
    for current in metered(waves).values():
        before = average(waves, current, *start_window)
        finals = [average(waves, current, *window) for _, _, window in steps]
        if not all(map(running, [before, *finals])):
            fault = True
            continue

        seen = {start_code: before}
        previous_code, previous = start_code, before
        for n, ((code, event, window), final) in enumerate(zip(steps, finals)):
            if not moved(code, final, previous_code, previous) or code in seen and not agrees(final, seen[code]):
                fault = True
            settles[n] = max(settles[n], band_settle(waves, current, final, event, window[1]))
            changes[n].append(100 * (final - previous) / previous)
            seen.setdefault(code, final)
            previous_code, previous = code, final

        low, _ = extremes(waves, current, first_event, end)
        lowest = min(lowest, low / finals[top])

    figures = [("settle", FAILED_SETTLE if fault else 1e6 * max(settles)),
               ("lowest", FAILED_LOWEST if fault else lowest)]
    figures += [(f"settle_step{n + 1}", 1e6 * value) for n, value in enumerate(settles)]
    figures += [(f"change_step{n + 1}", sum(values) / len(values)) for n, values in enumerate(changes) if values]
    return figures + loaded_levels(waves)


def code(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a trim code") from None
    if not 0 <= value < CODES:
        raise argparse.ArgumentTypeError(f"{value} is not a trim code from 0 to {CODES - 1}")
    return value


def arguments(argv=None):
    commands = argparse.ArgumentParser(prog="trim_step.py")
    commands.add_argument("--start", nargs=2, required=True, metavar=("CODE", "SETTLED"))
    commands.add_argument("--step", nargs=3, action="append", required=True, metavar=("CODE", "EVENT", "SETTLED"))
    commands.add_argument("--device-voltage", action="store_true", help="the deck writes every node to nodes.txt")
    options = commands.parse_args(argv)
    try:
        start = code(options.start[0]), span(options.start[1])
        steps = [(code(value), seconds(event), span(window)) for value, event, window in options.step]
    except argparse.ArgumentTypeError as error:
        commands.error(str(error))

    # each settled window lies after its own step and ends by the next one
    limit = start[1][1]
    for value, event, (begin, finish) in steps:
        if not limit <= event < begin:
            commands.error(f"the step to code {value} at {event:.6g} s is out of order with its settled window")
        limit = finish
    return start, steps, options.device_voltage


def columns():
    return ([f"i(v{name})" for name in OUTPUTS] + [f"v(isnk{k})" for k in range(8)]
            + [f"v(isrc{k})" for k in range(8)])


def figures(waves, start, steps):
    if missing := [name for name in columns() if name not in waves.columns]:
        raise WaveError(f"{waves.where} has no column {', '.join(missing)}")
    return trim_step(waves, start, steps)


def main(argv=None):
    start, steps, voltages = arguments(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set")
        results, notes = figures(read_waves(Path(folder) / WAVES), start, steps), []
        if voltages:
            found, notes = stress(folder, excursions=False)
            results += found
    except WaveError as error:
        print(f"trim_step: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
