#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

from spicerun import SPICEINIT, BenchError, includes, problems, setting, simulate

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "sugarbias.spice"
LOGIC = ROOT / "benches" / "logic.sp"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
STOP = "30u"
SETTLED = "25u"
LEAST_SINK = 1e-6
READ = ("gm_half1", "gm_half2", "isink0", "vsink0")

MEASURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)(\s+(from|to|at)=.*)?$", re.I)

BENCH = """\
vsupply supply 0 pwl(0 0 1u {{vdd}})
rsupply supply vdd 1
.include "{logic}"
xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

{holds}

* test device, M1's two halves, as a follower on sink 0
vgate gate 0 1.5
xtest1 vdd gate follower 0 sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1 {junctions}
xtest2 vdd gate follower 0 sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1 {junctions}
vsense follower isnk0 0

.save v(follower) i(vsense)
.save @m.xtest1.msky130_fd_pr__nfet_01v8[gm] @m.xtest2.msky130_fd_pr__nfet_01v8[gm]
.tran 10n {stop}
.meas tran gm_half1 find @m.xtest1.msky130_fd_pr__nfet_01v8[gm] at={stop}
.meas tran gm_half2 find @m.xtest2.msky130_fd_pr__nfet_01v8[gm] at={stop}
* sink 0 is averaged because trapezoidal integration can leave a source's current ringing
.meas tran isink0 avg i(vsense) from={settled} to={stop}
.meas tran vsink0 find v(follower) at={stop}
"""

JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1")



def deck(title, setup, netlist, logic=LOGIC, control=()):
    holds = [f"vsnk{k} isnk{k} 0 0.9" for k in range(1, 8)] + [f"vsrc{k} isrc{k} 0 0.9" for k in range(8)]
    body = BENCH.format(holds="\n".join(holds), logic=logic, junctions=JUNCTIONS, stop=STOP, settled=SETTLED)
    return "\n".join([title, *setup, *includes(netlist, TOP), "", body + "\n".join([*control, ".end", ""])])


def corner_deck(header, netlist):
    return deck("gm test device at the corner", [f'.include "{header}"'], netlist)


def typical_deck(pdk_root, netlist, header_text=""):
    options = [line.strip() for line in header_text.splitlines() if line.strip().lower().startswith(".option")]
    setup = [f'.lib "{Path(pdk_root) / MODELS}" tt', *options, ".temp 27", ".param vdd=1.8", ".param vlogic=1.8"]
    return deck("gm test device at typical", setup, netlist)


def measures(text):
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    return found


def number(found, name, where):
    if name not in found:
        raise BenchError(f"{where}: {name} is missing")
    try:
        value = float(found[name])
    except ValueError:
        raise BenchError(f"{where}: {name} = {found[name]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {name} = {found[name]} is not finite")
    return value


def operating_point(text, where):
    if trouble := problems(text):
        raise BenchError(f"{where}: ngspice reported '{trouble[0]}'")
    found = measures(text)
    gm_half1, gm_half2, isink0, vsink0 = (number(found, name, where) for name in READ)
    if isink0 < LEAST_SINK:
        raise BenchError(f"{where}: sink 0 carries {isink0 * 1e6:.3g} uA, so the generator did not start")
    gm = gm_half1 + gm_half2
    if gm <= 0:
        raise BenchError(f"{where}: gm = {gm:.4g} S is not positive")
    return gm, isink0, vsink0


def deviation(gm, gm_typical):
    if not (math.isfinite(gm) and math.isfinite(gm_typical)) or gm_typical <= 0:
        raise BenchError(f"no deviation from a typical gm of {gm_typical}")
    return 100 * (gm - gm_typical) / gm_typical


def figures(corner_log, typical_log):
    gm, isink0, vsink0 = operating_point(corner_log, "corner run")
    gm_typical, *_ = operating_point(typical_log, "typical run")
    return [("gm", gm), ("gm_typ", gm_typical), ("isink0", isink0 * 1e6), ("vsink0", vsink0), ("gm_dev", deviation(gm, gm_typical))]


def surroundings():
    """The header, netlist, run folder and kit root that signoff gives a command bench."""
    header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
    folder, pdk_root = Path(setting("SIGNOFF_DIR")), setting("PDK_ROOT")
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if not re.search(r"(?im)^\.subckt\s+sky130_fd_sc_hd__buf_1\s", netlist.read_text(errors="replace")):
        raise BenchError(f"{netlist} holds no sky130_fd_sc_hd__buf_1, which drives PD")
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice reads .spiceinit from its working folder when signoff gives none
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
    return header, netlist, folder, pdk_root


def main():
    try:
        header, netlist, folder, pdk_root = surroundings()
        corner, typical = folder / "gm_corner.sp", folder / "gm_typical.sp"
        corner.write_text(corner_deck(header.resolve(), netlist.resolve()))
        # the typical run takes the corner's simulator options, so that only the corner differs
        typical.write_text(typical_deck(pdk_root, netlist.resolve(), header.read_text(errors="replace")))
        results = figures(simulate(corner, folder), simulate(typical, folder))
    except (BenchError, OSError) as error:
        print(f"gm: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
