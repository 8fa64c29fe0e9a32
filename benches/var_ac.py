# ----------------------------------------------------------------------------
# var_ac.py    slice tuning gain and supply coupling, small signal
# ----------------------------------------------------------------------------

import numpy

import measure
import spicerun

BANDS = (0, 15)
VTUNE = (0.5, 0.9, 1.3)
REFERENCE = 1e3
MODULATION = (1e6, 3e6, 10e6)
SUPPLY_PROBE = 50e6


# One .ac point a frequency, so every figure is read at its own frequency
# rather than interpolated. The gain of a slice is its gate-to-well voltage
# over the tuning voltage at the pin; the supply run drives vdd alone.
def control(gates):
    probes = " ".join(f"v(xdut.xvar.{gate})" for gate in gates)
    lines = ["save vtune vdd " + probes]
    for index, vtune in enumerate(VTUNE):
        lines += [f"alterparam tune_level={vtune}", "reset"]
        for frequency in (REFERENCE,) + MODULATION:
            lines += [f"ac lin 1 {frequency:g} {frequency:g}"]
            lines += [f"let gain{k} = mag(1 - v(xdut.xvar.{gate}) / v(vtune))" for k, gate in enumerate(gates)]
            lines += [f"echo tuning {index} {frequency:g} " + " ".join(f"$&gain{k}" for k in range(len(gates))),
                      "destroy all"]
        lines += ["alter v_tune_source acmag=0", "alter vsupply acmag=1", f"ac lin 1 {SUPPLY_PROBE:g} {SUPPLY_PROBE:g}"]
        lines += [f"let supply{k} = mag(v(xdut.xvar.{gate}) / v(vdd))" for k, gate in enumerate(gates)]
        lines += [f"echo supply {index} " + " ".join(f"$&supply{k}" for k in range(len(gates))),
                  "destroy all", "alter v_tune_source acmag=1", "alter vsupply acmag=0"]
    return "\n".join(lines)


def parse(log, gates):
    """Gains by (vtune index, frequency) and supply couplings by vtune index, from the echo lines."""
    tuning, supply = {}, {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("tuning", "supply"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise measure.MeasureError(f"unparsed line: {line.strip()[:60]}")
        if words[0] == "tuning" and len(values) == 2 + len(gates):
            tuning[(int(values[0]), values[1])] = values[2:]
        elif words[0] == "supply" and len(values) == 1 + len(gates):
            supply[int(values[0])] = values[1:]
        else:
            raise measure.MeasureError(f"unparsed line: {line.strip()[:60]}")
    for index in range(len(VTUNE)):
        for frequency in (REFERENCE,) + MODULATION:
            if (index, frequency) not in tuning:
                raise measure.MeasureError(f"no gain at {VTUNE[index]} V and {frequency:g} Hz")
        if index not in supply:
            raise measure.MeasureError(f"no supply coupling at {VTUNE[index]} V")
    return tuning, supply


def main():
    corner = spicerun.Corner()
    gates = measure.slice_gates(corner.netlist.read_text(errors="replace"))
    jobs = []
    for band in BANDS:
        folder = corner.folder / f"band{band:02d}"
        folder.mkdir(exist_ok=True)
        body = spicerun.pins(band) + "\n.param tune_level=0.9\nv_tune_source vtune_in 0 dc {tune_level} ac 1"
        (folder / "var_ac.sp").write_text(spicerun.deck(corner, f"slice gains band {band}", body, control(gates)))
        jobs.append((folder / "var_ac.sp", []))

    cpu = spicerun.run_all(jobs)

    worst_error, worst_supply = 0.0, 0.0
    for band in BANDS:
        tuning, supply = parse((corner.folder / f"band{band:02d}" / "var_ac.log").read_text(errors="replace"), gates)
        for k, gate in enumerate(gates):
            errors = [abs(tuning[(index, frequency)][k] / tuning[(index, REFERENCE)][k] - 1)
                      for index in range(len(VTUNE)) for frequency in MODULATION]
            coupling = max(supply[index][k] for index in range(len(VTUNE)))
            spicerun.figure(f"band{band:02d}_slice{k + 1}_error_pct", 100 * max(errors))
            spicerun.figure(f"band{band:02d}_slice{k + 1}_supply_db", 20 * numpy.log10(coupling))
            worst_error = max(worst_error, max(errors))
            worst_supply = max(worst_supply, coupling)
    spicerun.figure("gain_error_pct", 100 * worst_error)
    spicerun.figure("supply_gate_db", 20 * numpy.log10(worst_supply))
    spicerun.figure("cpu_s", cpu)


if __name__ == "__main__":
    spicerun.bench(main)
