#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import gm
from spicerun import BenchError, problems, simulate

CODE_LOGIC = Path(__file__).resolve().parent / "trim_code.sp"
CODES = 16
DEFAULT = 7
TITLE = "trim search at the corner"

# a corner run whose gm at 27 C differs more than this from the sweep is another part
SAME_PART = 1e-6

MARK = re.compile(r"^trim_(bits|run) = (\S+)[ \t]*$", re.M)

# reset brings back the header's .temp, so the temperature is set again after every reset
NOMINAL = """\
alterparam vdd=1.8
alterparam vlogic=1.8"""

SWEEP = f"""\
.control
{NOMINAL}
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        alterparam trim_bit0=$bit0
        alterparam trim_bit1=$bit1
        alterparam trim_bit2=$bit2
        alterparam trim_bit3=$bit3
        reset
        option temp=27
        echo "trim_bits = $bit3$bit2$bit1$bit0"
        run
      end
    end
  end
end
quit
.endc"""

# the corner's own supply, vlogic and temperature come from the header, then the part is read again at 27 C
CORNER = """\
.control
alterparam trim_bit0={bits[3]}
alterparam trim_bit1={bits[2]}
alterparam trim_bit2={bits[1]}
alterparam trim_bit3={bits[0]}
reset
echo "trim_run = corner"
run
{nominal}
reset
option temp=27
echo "trim_run = check"
run
quit
.endc"""


def bits(code):
    return format(code, "04b")


def sweep_deck(header, netlist):
    return gm.deck(TITLE, [f'.include "{header}"'], netlist, CODE_LOGIC, SWEEP.split("\n"))


def corner_deck(header, netlist, code):
    control = CORNER.format(bits=bits(code), nominal=NOMINAL)
    return gm.deck(TITLE, [f'.include "{header}"'], netlist, CODE_LOGIC, control.split("\n"))


def sections(text, where):
    """The log after each marker that the control loop echoes, by the marker's value."""
    if trouble := problems(text):
        raise BenchError(f"{where}: ngspice reported '{trouble[0]}'")
    marks = list(MARK.finditer(text))
    found = {}
    for mark, following in zip(marks, [*marks[1:], None]):
        if mark[2] in found:
            raise BenchError(f"{where}: the log holds {mark[0].strip()} twice")
        found[mark[2]] = text[mark.end():following.start() if following else len(text)]
    return found


def sweep(text):
    parts = sections(text, "sweep")
    expected = {bits(code) for code in range(CODES)}
    if stray := sorted(set(parts) - expected):
        raise BenchError(f"sweep: the log holds an unknown code {stray[0]}")
    gms = {}
    for code in range(CODES):
        if bits(code) not in parts:
            raise BenchError(f"sweep: code {code} gave no figure")
        gms[code], _, _ = gm.operating_point(parts[bits(code)], f"sweep, code {code}")
    return gms


def nearest(gms, target):
    """The code whose gm lies nearest the target; a tie goes to the lower code."""
    if not gms:
        raise BenchError("no code to choose from")
    return min(sorted(gms), key=lambda code: abs(gms[code] - target))


def steps(gms):
    """Fall of gm from each code to the next, in percent of gm at the lower code."""
    return [100 * (gms[code] - gms[code + 1]) / gms[code] for code in range(CODES - 1)]


def corner(text, code, gm_swept):
    parts = sections(text, "corner run")
    for name in ("corner", "check"):
        if name not in parts:
            raise BenchError(f"corner run: the {name} run gave no figure")
    gm_corner, isink0, vsink0 = gm.operating_point(parts["corner"], "corner run")
    gm_check, *_ = gm.operating_point(parts["check"], "corner run at 27 C")
    if abs(gm_check - gm_swept) > SAME_PART * gm_swept:
        raise BenchError(f"corner run: gm at code {code} and 27 C reads {gm_check:.7g} S against {gm_swept:.7g} S "
                         "in the sweep, so it simulated another part")
    return gm_corner, isink0, vsink0


def figures(typical_log, sweep_log, corner_log, code):
    gm_typical, *_ = gm.operating_point(typical_log, "typical run")
    gms = sweep(sweep_log)
    gm_corner, isink0, vsink0 = corner(corner_log, code, gms[code])
    falls = steps(gms)
    results = [("gm_typ", gm_typical), ("code", code),
               ("gm_trimmed_27", gm.deviation(gms[code], gm_typical)),
               ("gm_trimmed", gm.deviation(gm_corner, gm_typical)),
               ("step_min", min(falls)), ("step_max", max(falls)),
               ("gm_untrimmed_27", gm.deviation(gms[DEFAULT], gm_typical)),
               ("isink0", isink0 * 1e6), ("vsink0", vsink0)]
    return results + [(f"gm_code{k}", gm.deviation(gms[k], gm_typical)) for k in range(CODES)]


def main():
    try:
        header, netlist, folder, pdk_root = gm.surroundings()
        typical, swept, trimmed = folder / "trim_typical.sp", folder / "trim_sweep.sp", folder / "trim_corner.sp"
        typical.write_text(gm.typical_deck(pdk_root, netlist.resolve(), header.read_text(errors="replace")))
        typical_log = simulate(typical, folder)
        gm_typical, *_ = gm.operating_point(typical_log, "typical run")

        swept.write_text(sweep_deck(header.resolve(), netlist.resolve()))
        sweep_log = simulate(swept, folder)
        code = nearest(sweep(sweep_log), gm_typical)

        # the same header and netlist give the same seed and the same draws in a second run
        trimmed.write_text(corner_deck(header.resolve(), netlist.resolve(), code))
        results = figures(typical_log, sweep_log, simulate(trimmed, folder), code)
    except (BenchError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
