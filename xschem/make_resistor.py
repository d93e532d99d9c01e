#!/usr/bin/env python3
import sys
from pathlib import Path

FIXED = 19
FIXED_SIZE = "W=1.41 L=0.6"
SECTION_SIZE = "W=1.41 L=1.48"
PITCH = 100

# the tempco-free heads of res_high_po are a fixed share of each segment, so many short
# segments take the corner spread of R from -17% to about -15%

# trim sections at the vss end, from the top: bit 3 is four segments in series, bit 2 two,
# bit 1 one and bit 0 two in parallel, so half a section segment (3.1% of R) is the step of one code
SECTIONS = [
    ("RT3A", "TR3", "T3A"), ("RT3B", "T3A", "T3B"), ("RT3C", "T3B", "T3C"), ("RT3D", "T3C", "TR2"),
    ("RT2A", "TR2", "T2A"), ("RT2B", "T2A", "TR1"),
    ("RT1", "TR1", "TR0"),
    ("RT0A", "TR0", "VSS"), ("RT0B", "TR0", "VSS"),
]


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by make_resistor.py, edit the script and not this file} -300 -300 0 0 0.4 0.4 {}"]
    for index, port in enumerate(["VR", "VSS", "TR0", "TR1", "TR2", "TR3"], start=1):
        lines.append(f"C {{iopin.sym}} -300 {-220 + 20 * index} 0 0 {{name=p{index} lab={port}}}")
    nets = ["VR"] + [f"R{k}" for k in range(1, FIXED)] + ["TR3"]
    columns = [("RD1", "VSS", "VSS", FIXED_SIZE)]
    columns += [(f"R{k + 1}", nets[k], nets[k + 1], FIXED_SIZE) for k in range(FIXED)]
    columns += [(name, top, bottom, SECTION_SIZE) for name, top, bottom in SECTIONS]
    columns += [("RD2", "VSS", "VSS", SECTION_SIZE)]
    labels = 0
    for column, (name, top, bottom, size) in enumerate(columns):
        x = -100 + column * PITCH
        lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} 0 0 0 {{name={name} {size} model=res_high_po spiceprefix=X mult=1}}")
        for net, dx, dy in ((top, 0, -30), (bottom, 0, 30), ("VSS", -20, 0)):
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {dy} 0 0 {{name=l{labels} lab={net}}}")
    lines.append(f"T {{{FIXED} fixed segments and four binary trim sections in one row between two end dummies, "
                 f"about 10 kOhm at code 7}} -100 60 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_resistor.py OUTPUT_DIRECTORY")
    folder = Path(sys.argv[1])
    if not folder.is_dir():
        sys.exit(f"make_resistor.py: no folder {folder}")
    (folder / "sugarbias_resistor.sch").write_text(schematic())


if __name__ == "__main__":
    main()
