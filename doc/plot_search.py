# ----------------------------------------------------------------------------
# plot_search.py    band search trace for the datasheet
# ----------------------------------------------------------------------------
"""Writes doc/search_CORNER.png from the cal bench's search run of a sign-off run.

Usage: python3 doc/plot_search.py build/signoff/lcvco/spec tt
"""
import pathlib
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_kvco import FIGURE, ROOT, run_label, save  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402

AVERAGE = 4e-9
SETTLED = 50e-9
BITS = ["band3", "band2", "band1", "band0"]


def read_search(path):
    """Columns of the search run by node name, with time under "time"."""
    nodes = cal.search_control(cal.STOP).splitlines()[0].split()[1:]
    columns = measure.read_columns(path, 1 + len(nodes))
    return dict(zip(["time", *nodes], columns))


def tank_frequency(time, differential):
    """Mean frequency over consecutive windows of AVERAGE: (window middles, Hz)."""
    edges = measure.crossings(time, differential)
    middles, values = [], []
    for start in numpy.arange(time[0], time[-1] - AVERAGE / 2, AVERAGE):
        inside = edges[(edges >= start) & (edges < start + AVERAGE)]
        if inside.size >= 2:
            middles.append(start + AVERAGE / 2)
            values.append((inside.size - 1) / (inside[-1] - inside[0]))
    if len(values) < 2:
        raise measure.MeasureError("the tank makes too few periods to show")
    return numpy.array(middles), numpy.array(values)


def main(run, corner):
    folder = pathlib.Path(run) / "cal" / corner
    label = run_label(folder)
    try:
        trace = read_search(folder / "search" / "search.txt")
        time = trace["time"]
        half = trace["rst_n"][-1] / 2
        released = measure.first_rise(time, trace["rst_n"], half)
        finished = measure.first_rise(time, trace["done"], half)
        differential = trace["tank_p"] - trace["tank_n"]
        middles, freq = tank_frequency(time, differential)
        after = time >= finished + SETTLED
        settled = measure.frequency(time[after], differential[after])
    except measure.MeasureError as error:
        sys.exit(f"plot_search: {error}")

    band = sum(int(trace[name][-1] > half) << (3 - index) for index, name in enumerate(BITS))
    print(f"{corner}: release {released * 1e9:.1f} ns, done {finished * 1e9:.1f} ns "
          f"({(finished - released) * 1e9:.1f} ns), band {band}, "
          f"{settled / 1e9:.4f} GHz from {SETTLED * 1e9:g} ns after done")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]}, **FIGURE)
    upper.plot(middles * 1e9, freq / 1e9, color="tab:blue", linewidth=1)
    upper.set_ylabel("tank (GHz)")
    upper.set_title(f"Band search at vtune 0.9 V, {corner}, tank frequency over {AVERAGE * 1e9:g} ns\n{label}",
                    fontsize=10)
    upper.text(0.99, 0.95, f"band {band:04b}, {settled / 1e9:.3f} GHz", transform=upper.transAxes,
               ha="right", va="top", fontsize=8)

    # band bits, every 10th sample, which still resolves their 50 ps edges
    for index, name in enumerate(BITS):
        level = len(BITS) - 1 - index
        lower.plot(time[::10] * 1e9, level * 1.5 + trace[name][::10] / (2 * half), color="tab:purple", linewidth=1)
    lower.set_yticks([1.5 * level + 0.5 for level in range(len(BITS))], BITS[::-1])
    lower.set_xlabel("time (ns)")

    # reset release and done
    for moment, text, side in ((released, " rst_n released", "left"), (finished, "done ", "right")):
        for axes in (upper, lower):
            axes.axvline(moment * 1e9, color="tab:red", linestyle="--", linewidth=1)
        upper.text(moment * 1e9, 0.03, text, transform=upper.get_xaxis_transform(), fontsize=8, color="tab:red",
                   ha=side)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    lower.set_xlim(0, time[-1] * 1e9)
    figure.tight_layout()
    save(figure, f"search_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(*sys.argv[1:])
