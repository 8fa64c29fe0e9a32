# ----------------------------------------------------------------------------
# logic.py    band search testbench around the VCO model
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess

import modelfit
import spicerun

ROOT = spicerun.ROOT
SEARCH = ROOT / "rtl" / "lcvco_search.sv"
MODEL = ROOT / "model" / "lcvco_model.sv"
TESTBENCH = ROOT / "tests" / "logic" / "lcvco_search_tb.sv"
TOP = "lcvco_search_tb"
FIGURES = ("failures", "reset_unknowns")


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def run_tool(command, log):
    """Run one tool with its output in log; a missing tool or a non-zero exit fails."""
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise spicerun.RunError(f"missing tool: {command[0]}")
    if done.returncode != 0:
        raise spicerun.RunError(f"{command[0]} exited {done.returncode}; see {log}")
    return pathlib.Path(log).read_text(errors="replace")


def build(folder, top, sources):
    """Compile sources with top as the root module; return the vvp file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    if program.exists():
        program.unlink()
    missing = [str(source) for source in sources if not pathlib.Path(source).is_file()]
    if missing:
        raise spicerun.RunError("missing source " + ", ".join(missing))
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *map(str, sources)]
    run_tool(command, folder / f"{top}.compile.log")
    if not program.is_file():
        raise spicerun.RunError(f"iverilog wrote no {program}")
    return program


def simulate(program, log, params=None, plusargs=()):
    """Run a compiled testbench, with the model's parameter file when one is given."""
    command = ["vvp", "-n", str(program), *plusargs]
    if params is not None:
        if not pathlib.Path(params).is_file():
            raise spicerun.RunError(f"no model parameter file {params}")
        command.append(f"+lcvco_params={pathlib.Path(params).resolve()}")
    return run_tool(command, log)


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

def figures(text, names=FIGURES):
    """Each named figure, printed exactly once as 'name = N' with N a count.

    The failures figure must also agree with the FAIL lines, so that a run
    cut short or garbled cannot pass.
    """
    found = {name: [] for name in names}
    for line in text.splitlines():
        head = line.split("=")[0].strip()
        if head in found:
            match = re.fullmatch(rf"{head} = (\d+)", line.strip())
            if not match:
                raise spicerun.RunError(f"unreadable figure line: {line!r}")
            found[head].append(int(match.group(1)))
    for name, values in found.items():
        if len(values) != 1:
            raise spicerun.RunError(f"{name} printed {len(values)} times")
    values = {name: found[name][0] for name in names}
    if "failures" in values and values["failures"] != len(failed_cases(text)):
        raise spicerun.RunError(f"failures = {values['failures']} but {len(failed_cases(text))} FAIL lines")
    return values


def failed_cases(text):
    return [line[4:].strip() for line in text.splitlines() if line.startswith("FAIL ")]


def run_logic(folder, params=None):
    """Compile and run the testbench in folder; return its figures and missed cases."""
    folder = pathlib.Path(folder)
    program = build(folder, TOP, [SEARCH, MODEL, TESTBENCH])
    text = simulate(program, folder / "logic.log", params)
    return figures(text), failed_cases(text)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = spicerun.Corner()
    params, _ = modelfit.fit(corner)
    values, missed = run_logic(corner.folder / "logic", params)
    for name in missed:
        print(f"missed case: {name}")
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    spicerun.bench(main)
