# ----------------------------------------------------------------------------
# spicerun.py    ngspice runs for the command benches
# ----------------------------------------------------------------------------
"""Writes whole-circuit decks around the harness and runs them in parallel.

A run fails on any ngspice error, on a missing output file, and on the
transient fallback of a failed operating point, because a bench started
from such a point measures a circuit that never settled.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
# At most four ngspice runs at once; LCVCO_WORKERS lowers it while other work
# shares the machine
WORKERS = min(4, int(os.environ.get("LCVCO_WORKERS", "4")))

FAILURES = re.compile(
    r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
    r"transient op|"
    r"no such vector|unable to open|could not find a valid modelname|"
    r"too (few|many) parameters for subcircuit|unknown subckt",
    re.IGNORECASE | re.MULTILINE,
)


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

class Corner:
    """The corner and files that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise RunError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ["SIGNOFF_CORNER"]
        self.seed = environ.get("SIGNOFF_SEED", "")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pins(band, tail=(1, 0, 0), rst_n=1):
    """Static control pins through 1 kOhm; tail is (tail2, tail1, tail0)."""
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels |= {f"tail{2 - index}": level for index, level in enumerate(tail)}
    levels["rst_n"] = rst_n
    lines = []
    for node, level in levels.items():
        lines.append(f"v_{node} {node}_src 0 {{{level}*supply}}")
        lines.append(f"r_{node} {node}_src {node} 1k")
    return "\n".join(lines)


def schematic_leaves(names):
    """Include lines for leaves that a bench takes from their schematic netlists."""
    paths = [ROOT / "build" / "xschem" / f"{name}.spice" for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RunError("no schematic netlist " + ", ".join(missing) + "; run make netlists")
    return [f'.include "{path}"' for path in paths]


def deck(corner, title, body, control, ramp=None, leaves=()):
    """A whole-circuit deck: models, cells, top level, inductor and harness.

    With ramp (a time such as "1u"), the supply rises from 0 V over that time.
    leaves names cells that come from their schematic netlists, not from
    signoff's cell list.
    """
    return "\n".join([
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        *schematic_leaves(leaves),
        f'.include "{ROOT / "spice" / "lcvco.spice"}"',
        f'.include "{ROOT / "spice" / "lcvco_ind.spice"}"',
        ".param supply={vdd}",
        f".param supply_start=0 ramp_time={ramp}" if ramp else ".param supply_start={supply} ramp_time=1p",
        f'.include "{ROOT / "benches" / "harness.spice"}"',
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        control,
        "quit",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_one(path, outputs=()):
    """Run one deck in batch mode, and check its log and outputs."""
    path = pathlib.Path(path)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise RunError(f"{path.name}: ngspice exited {done.returncode}; see {log}")
    bad = FAILURES.search(text)
    if bad:
        raise RunError(f"{path.name}: '{bad.group(0).strip()}' in {log}")
    for name in outputs:
        if not (path.parent / name).is_file():
            raise RunError(f"{path.name}: wrote no {name}; see {log}")


def run_all(jobs, workers=WORKERS):
    """Run (deck path, outputs) pairs, at most workers at once; return their CPU seconds."""
    before = os.times()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_one(*job), jobs))
    after = os.times()
    return (after.children_user + after.children_system) - (before.children_user + before.children_system)


def figure(name, value):
    """Print one figure in the form signoff reads."""
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def bench(main, *arguments):
    """Run a bench's main function; a failed run or measurement fails the bench."""
    try:
        main(*arguments)
    except (measure.MeasureError, RunError) as error:
        fail(str(error))
