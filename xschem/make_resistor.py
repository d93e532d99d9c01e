#!/usr/bin/env python3
import sys
from pathlib import Path

SEGMENTS = 24
SIZE = "W=1.41 L=0.6"
PITCH = 100

# the tempco-free heads of res_high_po are a fixed share of each segment, so many short
# segments take the corner spread of R from -17% to about -15%


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by make_resistor.py, edit the script and not this file} -300 -300 0 0 0.4 0.4 {}",
             "C {iopin.sym} -300 -200 0 0 {name=p1 lab=VR}",
             "C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}"]
    nets = ["VR"] + [f"R{k}" for k in range(1, SEGMENTS)] + ["VSS"]
    columns = [("RD1", "VSS", "VSS")]
    columns += [(f"R{k + 1}", nets[k], nets[k + 1]) for k in range(SEGMENTS)]
    columns += [("RD2", "VSS", "VSS")]
    labels = 0
    for column, (name, top, bottom) in enumerate(columns):
        x = -100 + column * PITCH
        lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} 0 0 0 {{name={name} {SIZE} model=res_high_po spiceprefix=X mult=1}}")
        for net, dx, dy in ((top, 0, -30), (bottom, 0, 30), ("VSS", -20, 0)):
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {dy} 0 0 {{name=l{labels} lab={net}}}")
    lines.append(f"T {{{SEGMENTS} equal segments in series between two end dummies, about 10 kOhm in all}} -100 60 0 0 0.2 0.2 {{}}")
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
