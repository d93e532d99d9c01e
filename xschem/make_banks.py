#!/usr/bin/env python3
import sys
from pathlib import Path

OUTPUTS = 8

# sizes of one half unit and of one cascode
SINK_UNIT = {"W": 4.5, "L": 6, "nf": 1}
SINK_CASCODE = {"W": 20, "L": 2, "nf": 2}
SOURCE_UNIT = {"W": 50, "L": 2.5, "nf": 5}
SOURCE_CASCODE = {"W": 50, "L": 2.5, "nf": 5}

# pin offsets from the symbol origin
PINS = {
    "nfet_01v8": {"drain": (20, -30), "gate": (-20, 0), "source": (20, 30), "body": (20, 0)},
    "pfet_01v8": {"source": (20, -30), "gate": (-20, 0), "drain": (20, 30), "body": (20, 0)},
}

JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

SINKS = {
    "cell": "sugarbias_sinks",
    "model": "nfet_01v8",
    "rail": "VSS",
    "ports": ["VBN", "VCN", "VSS"] + [f"ISNK{k}" for k in range(OUTPUTS)],
    "unit": SINK_UNIT,
    "cascode": SINK_CASCODE,
    "unit_gate": "VBN",
    "cascode_gate": "VCN",
    "output": "ISNK",
    "cascode_on_top": True,
    "notes": {
        "unit": "half of M1, {area} um2 a unit for matching",
        "cascode": "as M1C, so each sink copies M1 at its Vds",
        "dummy": "unit half, all pins on VSS",
        "cascode dummy": "cascode size, all pins on VSS",
    },
}

SOURCES = {
    "cell": "sugarbias_sources",
    "model": "pfet_01v8",
    "rail": "VDD",
    "ports": ["VDD", "VBP", "VSS"] + [f"ISRC{k}" for k in range(OUTPUTS)],
    "unit": SOURCE_UNIT,
    "cascode": SOURCE_CASCODE,
    "unit_gate": "VBP",
    "cascode_gate": "VSS",
    "output": "ISRC",
    "cascode_on_top": False,
    "notes": {
        "unit": "half of M3, {area} um2 a unit for matching",
        "cascode": "as M3C, gate on VSS so each source copies M3 at its Vsd",
        "dummy": "unit half, all pins on VDD",
        "cascode dummy": "cascode size, all pins on VDD",
    },
}

PITCH_X = 280
PITCH_Y = 240


def number(value):
    return f"{value:g}"


def floorplan():
    # six dummies a bank: a unit half at each end of both unit rows, a cascode at each end
    # of the cascode row
    dummy = ("dummy", None, "")
    cascode_dummy = ("cascode dummy", None, "")

    # halves a and b of each output mirrored through the centre of the array
    upper = [dummy] + [("unit", k, "a") for k in range(OUTPUTS)] + [dummy]
    lower = [dummy] + [("unit", k, "b") for k in reversed(range(OUTPUTS))] + [dummy]
    cascodes = [cascode_dummy] + [("cascode", k, "") for k in range(OUTPUTS)] + [cascode_dummy]
    return upper, lower, cascodes


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, text, x, y, size=0.3):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def port(self, index, net, x, y):
        self.lines.append(f"C {{iopin.sym}} {x} {y} 0 1 {{name=p{index} lab={net}}}")

    def transistor(self, model, name, size, x, y, nets):
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={number(size['W'])}\nL={number(size['L'])}\nnf={size['nf']}\nmult=1\n"
            f"{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n}}"
        )
        for terminal, (dx, dy) in PINS[model].items():
            self.label(nets[terminal], x + dx, y + dy, right=terminal != "gate")


def terminals(bank, kind, k):
    rail = bank["rail"]
    if kind == "unit":
        return {"drain": f"inner{k}", "gate": bank["unit_gate"], "source": rail, "body": rail}
    if kind == "cascode":
        return {"drain": f"{bank['output']}{k}", "gate": bank["cascode_gate"], "source": f"inner{k}", "body": rail}
    return {"drain": rail, "gate": rail, "source": rail, "body": rail}


def schematic(bank):
    sheet = Sheet()
    sheet.text("written by make_banks.py, edit the script and not this file", 0, -140, 0.4)

    for index, net in enumerate(bank["ports"], start=1):
        sheet.port(index, net, -200, index * 40)

    upper, lower, cascodes = floorplan()
    rows = [cascodes, upper, lower] if bank["cascode_on_top"] else [upper, lower, cascodes]
    dummies = 0
    for row_index, row in enumerate(rows):
        y = 60 + row_index * PITCH_Y
        for column, (kind, k, half) in enumerate(row):
            if k is None:
                name = f"Mdummy{dummies}"
                dummies += 1
            else:
                name = f"M{kind}{k}{half}"
            size = bank["cascode"] if kind.startswith("cascode") else bank["unit"]
            sheet.transistor(bank["model"], name, size, 120 + column * PITCH_X, y, terminals(bank, kind, k))
        kinds = list(dict.fromkeys(kind for kind, _, _ in row))
        area = number(2 * bank["unit"]["W"] * bank["unit"]["L"])
        notes = "\n".join(f"{kind}: " + bank["notes"][kind].format(area=area) for kind in kinds)
        sheet.text(notes, 120 + len(row) * PITCH_X, y - 30)

    body = "\n".join(sheet.lines)
    return f"v {{xschem version=3.4.5 file_version=1.2\n}}\nG {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}\n{body}\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_banks.py OUTPUT_DIRECTORY")
    folder = Path(sys.argv[1])
    if not folder.is_dir():
        sys.exit(f"make_banks.py: no folder {folder}")
    for bank in (SINKS, SOURCES):
        (folder / f"{bank['cell']}.sch").write_text(schematic(bank))


if __name__ == "__main__":
    main()
