#!/usr/bin/env python3
import sys
from pathlib import Path

from make_banks import Sheet

BITS = 4
PORTS = ["VDD", "VSS"] + [f"TRIM{k}" for k in range(BITS)] + [f"TR{k}" for k in range(BITS)]

# first stage long, so a TRIM level 0.36 V below VDD draws picoamperes; the later stages at L 0.5
# because eight off devices of L 0.15 leak 0.2 uA at ff and 85 C with PD asserted
STAGES = [
    ({"W": 0.42, "L": 1, "nf": 1}, {"W": 0.42, "L": 1, "nf": 1}, "long channel, input from the logic supply"),
    ({"W": 1, "L": 0.5, "nf": 1}, {"W": 0.5, "L": 0.5, "nf": 1}, "inverter"),
    ({"W": 1, "L": 0.5, "nf": 1}, {"W": 0.5, "L": 0.5, "nf": 1}, "inverter, drives the switch gate"),
]

# 13 to 19 ohm over the corners, so the extra step where a carry closes a switch stays small
SWITCH = {"W": 60, "L": 0.15, "nf": 12}

# a buffer edge of 0.1 ns kicked the first inverter's output 0.4 V past a rail through its
# gate-drain capacitance, so the input is filtered to edges of tens of nanoseconds and the output
# carries a capacitor; both capacitors go to VSS, so a supply ramp cannot kick them
FILTER = "W=0.35 L=80"
INPUT_CAPACITOR = {"W": 8, "L": 4, "nf": 1}
OUTPUT_CAPACITOR = {"W": 4, "L": 4, "nf": 1}

PITCH_X = 240
PITCH_Y = 420


def bit(sheet, k):
    y = 100 + k * PITCH_Y
    nets = [f"TRIMF{k}", f"TRIMB{k}", f"TRIMD{k}", f"SW{k}"]

    # input filter
    x = 100 - PITCH_X
    sheet.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x - 60} {y + 50} 0 0 "
                       f"{{name=RIN_{k} {FILTER} model=res_high_po spiceprefix=X mult=1}}")
    sheet.label(f"TRIM{k}", x - 60, y + 20, right=False)
    sheet.label(f"TRIMF{k}", x - 60, y + 80, right=False)
    sheet.label("VSS", x - 80, y + 50, right=False)
    sheet.transistor("nfet_01v8", f"MFN_{k}", INPUT_CAPACITOR, x + 40, y + 50,
                     {"drain": "VSS", "gate": f"TRIMF{k}", "source": "VSS", "body": "VSS"})
    sheet.transistor("nfet_01v8", f"MQN_{k}", OUTPUT_CAPACITOR, 100 + PITCH_X // 2, y + 200,
                     {"drain": "VSS", "gate": f"TRIMB{k}", "source": "VSS", "body": "VSS"})
    if k == 0:
        sheet.text("filter and output capacitor to VSS, against overshoot from fast edges", x - 80, y - 80, 0.2)
    for stage, (pfet, nfet, note) in enumerate(STAGES):
        x = 100 + stage * PITCH_X
        gate, out = nets[stage], nets[stage + 1]
        sheet.transistor("pfet_01v8", f"MP{stage + 1}_{k}", pfet, x, y,
                         {"source": "VDD", "gate": gate, "drain": out, "body": "VDD"})
        sheet.transistor("nfet_01v8", f"MN{stage + 1}_{k}", nfet, x, y + 100,
                         {"drain": out, "gate": gate, "source": "VSS", "body": "VSS"})
        if k == 0:
            sheet.text(note, x - 40, y - 80, 0.2)

    # a high bit turns the switch off and puts its section in
    below = f"TR{k - 1}" if k else "VSS"
    sheet.transistor("nfet_01v8", f"MS{k}", SWITCH, 100 + len(STAGES) * PITCH_X, y + 50,
                     {"drain": f"TR{k}", "gate": f"SW{k}", "source": below, "body": "VSS"})
    if k == 0:
        sheet.text("switch across its section, under 20 ohm at every corner",
                   60 + len(STAGES) * PITCH_X, y - 80, 0.2)


def schematic():
    sheet = Sheet()
    sheet.text("written by make_trimswitch.py, edit the script and not this file", 0, -140, 0.4)
    for index, net in enumerate(PORTS, start=1):
        sheet.port(index, net, -200, index * 40)
    for k in range(BITS):
        bit(sheet, k)
    body = "\n".join(sheet.lines)
    return f"v {{xschem version=3.4.5 file_version=1.2\n}}\nG {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}\n{body}\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_trimswitch.py OUTPUT_DIRECTORY")
    folder = Path(sys.argv[1])
    if not folder.is_dir():
        sys.exit(f"make_trimswitch.py: no folder {folder}")
    (folder / "sugarbias_trimswitch.sch").write_text(schematic())


if __name__ == "__main__":
    main()
