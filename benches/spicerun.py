import os
import re
import subprocess
from pathlib import Path

# lines of an ngspice log that void a run, whatever it printed after them
PROBLEM = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small|unable to open|"
                     r"singular matrix|undefined parameter|too (few|many) parameters|no such (vector|device|command)|"
                     r"could not find|^warning from checkvalid|^warning: (upper|lower) limit", re.I)

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def problems(text):
    return [line.strip() for line in text.splitlines() if PROBLEM.search(line)]


def simulate(path, folder):
    """Runs one deck in batch and returns its log, failing on a non-zero exit."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {path.name}; see {log}")
    return text


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def includes(netlist, top):
    """The .include lines for a sign-off netlist, adding the top netlist only where the top is not drawn."""
    path = Path(netlist)
    drawn = path.is_file() and re.search(r"(?im)^\.subckt\s+sugarbias\s", path.read_text(errors="replace"))
    return [f'.include "{netlist}"'] if drawn else [f'.include "{netlist}"', f'.include "{top}"']
