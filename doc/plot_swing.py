# ----------------------------------------------------------------------------
# plot_swing.py    tank swing of every band for the datasheet
# ----------------------------------------------------------------------------
"""Writes doc/swing.png from the tune bench's tank waveforms of a sign-off run.

Usage: python3 doc/plot_swing.py build/signoff/lcvco/spec tt slow_cold fast_hot
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_kvco import FIGURE, ROOT, run_label, save  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import tune  # noqa: E402

VTUNE = 0.9
LIMIT = 0.8
STYLES = {"tt": ("tab:blue", "o"), "slow_cold": ("tab:cyan", "v"), "fast_hot": ("tab:red", "^")}


def swings(folder):
    """Differential peak-to-peak swing in V at VTUNE, by band."""
    index = tune.VTUNE.index(VTUNE)
    result = []
    for band in tune.BANDS:
        path = folder / f"band{band:02d}" / f"point{index:02d}.txt"
        try:
            time, tank_p, tank_n = measure.read_columns(path, 3)
            result.append(measure.peak_to_peak(time, tank_p - tank_n, start=tune.MEASURE_FROM))
        except measure.MeasureError as error:
            sys.exit(f"plot_swing: {error}")
    return result


def main(run, corners):
    figure, axes = plt.subplots(**FIGURE)
    labels = set()
    for corner in corners:
        folder = pathlib.Path(run) / "tune" / corner
        labels.add(run_label(folder))
        values = swings(folder)
        colour, marker = STYLES.get(corner, ("tab:gray", "s"))
        axes.plot(list(tune.BANDS), values, color=colour, marker=marker, markersize=4, linewidth=1, label=corner)
        print(f"{corner}: {values[0]:.3f} Vpp in band 0, {values[-1]:.3f} Vpp in band 15, least {min(values):.3f} Vpp")
    if len(labels) != 1:
        sys.exit(f"plot_swing: the corners come from different runs: {sorted(labels)}")

    axes.axhline(LIMIT, color="tab:red", linestyle="--", linewidth=1)
    axes.text(tune.BANDS[0], LIMIT, f"least swing, {LIMIT} Vpp", ha="left", va="bottom", fontsize=8, color="tab:red")
    axes.set_xticks(list(tune.BANDS))
    axes.set_ylim(0, None)
    axes.set_xlabel("band")
    axes.set_ylabel("tank_p - tank_n (Vpp)")
    axes.set_title(f"Differential swing at vtune {VTUNE} V, {tune.MEASURE_FROM * 1e9:g} ns on\n{labels.pop()}",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    save(figure, "swing.png")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2:])
