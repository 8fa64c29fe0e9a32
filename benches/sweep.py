# ----------------------------------------------------------------------------
# sweep.py    search targets over 0.95 to 1.35 GHz on the model
# ----------------------------------------------------------------------------
import math
import pathlib
import re
import sys

import logic
import spicerun

TESTBENCH = spicerun.ROOT / "tests" / "logic" / "lcvco_sweep_tb.sv"
TOP = "lcvco_sweep_tb"
USAGE = "usage: sweep.py OUT_FOLDER PARAMETER_FILE ..., one parameter file a corner"

# One count is 1/(128 ns). The search keeps the highest band whose count at
# 0.9 V reaches the target, so the target sits 3 counts under the count of
# the frequency that it serves, about half a band step.
COUNT_S = 128e-9
OFFSET = 3
LOW_HZ = 0.95e9
HIGH_HZ = 1.35e9

POINT = re.compile(r"point (\d+) ([01xz]{4}) ([01xz]) ([01xz]) (\d+) (\S+) (\S+) (\S+)")


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def target(frequency):
    return math.floor(frequency * COUNT_S + 0.5) - OFFSET


def targets():
    return list(range(target(LOW_HZ), target(HIGH_HZ) + 1))


def served(level):
    """Frequencies that take target level, clipped to the range of the IP, in Hz."""
    low = (level + OFFSET - 0.5) / COUNT_S
    high = (level + OFFSET + 0.5) / COUNT_S
    return max(low, LOW_HZ), min(high, HIGH_HZ)


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

def read_points(text, levels):
    """One point for each target in levels, in order; anything else fails."""
    points = []
    count = None
    for line in text.splitlines():
        if line.startswith("point "):
            match = POINT.fullmatch(line.strip())
            if not match:
                raise spicerun.RunError(f"unreadable point line: {line!r}")
            level, band, done, fail, cycles, low, search, high = match.groups()
            points.append({
                "target": int(level),
                "band": band,
                "done": done,
                "fail": fail,
                "cycles": int(cycles),
                "f_0v4": float(low),
                "f_0v9": float(search),
                "f_1v4": float(high),
            })
        elif line.startswith("points") or line.startswith("point"):
            match = re.fullmatch(r"points = (\d+)", line.strip())
            if not match or count is not None:
                raise spicerun.RunError(f"unreadable or repeated count line: {line!r}")
            count = int(match.group(1))
    if count is None:
        raise spicerun.RunError("the sweep printed no point count")
    if count != len(points) or [point["target"] for point in points] != list(levels):
        raise spicerun.RunError(f"the sweep printed {len(points)} points for targets {levels[0]} to {levels[-1]}")
    return points


def judge(point):
    """A point passes when the search ends cleanly and the band reaches both ends of its interval."""
    bottom, top = served(point["target"])
    return (point["done"] == "1" and point["fail"] == "0"
            and re.fullmatch("[01]{4}", point["band"]) is not None
            and point["f_0v4"] >= top and point["f_1v4"] <= bottom)


def margins(points):
    """Least margin at 0.4 V over the tops and at 1.4 V under the bottoms, in MHz."""
    low = min(point["f_0v4"] - served(point["target"])[1] for point in points)
    high = min(served(point["target"])[0] - point["f_1v4"] for point in points)
    return low / 1e6, high / 1e6


def table(points):
    lines = ["target  served (GHz)        band  f 0.4 V  f 0.9 V  f 1.4 V  result"]
    for point in points:
        bottom, top = served(point["target"])
        lines.append(f"{point['target']:>6}  {bottom / 1e9:.4f} to {top / 1e9:.4f}  {point['band']}"
                     f"  {point['f_0v4'] / 1e9:7.4f}  {point['f_0v9'] / 1e9:7.4f}  {point['f_1v4'] / 1e9:7.4f}"
                     f"  {'pass' if judge(point) else 'FAIL'}")
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sweep(folder, params):
    """Search every target on the model in folder; return the points."""
    levels = targets()
    program = logic.build(folder, TOP, [logic.SEARCH, logic.MODEL, TESTBENCH])
    plusargs = [f"+first_target={levels[0]}", f"+last_target={levels[-1]}"]
    text = logic.simulate(program, pathlib.Path(folder) / "sweep.log", params, plusargs)
    return read_points(text, levels)


def main(arguments):
    if not arguments or arguments[0].startswith("-"):
        raise spicerun.RunError(USAGE)
    out = pathlib.Path(arguments[0])
    runs = [(pathlib.Path(path).stem, path) for path in arguments[1:]]
    if not runs:
        raise spicerun.RunError(USAGE)
    names = [name for name, _ in runs]
    if len(set(names)) != len(names):
        raise spicerun.RunError("two parameter files share a name")

    total = 0
    for name, params in runs:
        folder = out / name
        points = sweep(folder, params)
        failures = sum(not judge(point) for point in points)
        low, high = margins(points)
        lines = [f"model parameters: {params}", *table(points),
                 f"least margin at 0.4 V: {low:.1f} MHz, at 1.4 V: {high:.1f} MHz",
                 f"failures = {failures}"]
        (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
        print(f"corner {name}")
        print("\n".join(lines))
        total += failures
    if len(runs) > 1:
        print(f"failures over {len(runs)} corners = {total}")


if __name__ == "__main__":
    spicerun.bench(main, sys.argv[1:])
