# ----------------------------------------------------------------------------
# plot_kvco.py    tuning gain of every band for the datasheet
# ----------------------------------------------------------------------------
"""Writes doc/kvco_CORNER.png from the tune bench of a sign-off run.

Usage: python3 doc/plot_kvco.py build/signoff/lcvco/spec tt
"""
import datetime
import io
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import tune  # noqa: E402

WINDOW = (0.5, 1.3)
FIGURE = dict(figsize=(6.4, 4.0), dpi=100)


def run_label(folder):
    """Whether the drawn blocks were extracted in a bench's run, and its day."""
    cells, log = folder / "cells.spice", folder / "command.log"
    for path in (cells, log):
        if not path.is_file():
            sys.exit(f"{path}: missing")
    extracted = re.findall(r"(?m)^\* (\w+), extracted by the project$", cells.read_text(errors="replace"))
    kind = "drawn blocks extracted" if extracted else "schematic"
    day = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).date()
    return f"whole circuit, {kind}, signoff run of {day}"


# A palette of 64 colours keeps each picture near 20 kB
def save(figure, name):
    out = ROOT / "doc" / name
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)
    print(f"{out}: {out.stat().st_size / 1024:.0f} kB")


def curves(log):
    """Frequency in GHz at every point of tune.VTUNE, by band."""
    if not log.is_file():
        sys.exit(f"{log}: missing")
    found = {}
    for line in log.read_text().splitlines():
        match = re.match(r"band(\d+)_f(\d+)_ghz\b", line)
        if not match:
            continue
        value = re.fullmatch(r"band\d\d_f\d{3}_ghz = (\S+)", line)
        try:
            ghz = float(value.group(1)) if value else math.nan
        except ValueError:
            ghz = math.nan
        if not (math.isfinite(ghz) and ghz > 0):
            sys.exit(f"{log}: cannot read '{line}'")
        points = found.setdefault(int(match.group(1)), {})
        vtune = int(match.group(2)) / 100
        if vtune in points:
            sys.exit(f"{log}: '{line}' repeats a point")
        points[vtune] = ghz

    if sorted(found) != list(tune.BANDS):
        sys.exit(f"{log}: bands {sorted(found)}, expected {tune.BANDS[0]} to {tune.BANDS[-1]}")
    table = {}
    for band, points in found.items():
        if sorted(points) != tune.VTUNE:
            sys.exit(f"{log}: band {band} has points {sorted(points)}, expected {tune.VTUNE}")
        table[band] = [points[vtune] for vtune in tune.VTUNE]
    return table


def main(run, corner):
    folder = pathlib.Path(run) / "tune" / corner
    table = curves(folder / "command.log")
    label = run_label(folder)

    figure, axes = plt.subplots(**FIGURE)
    colours = plt.get_cmap("viridis", len(table))
    for band, freq in sorted(table.items()):
        points, gain = measure.kvco(tune.VTUNE, freq)
        magnitude = abs(gain) * 1e3
        axes.plot(points, magnitude, color=colours(band), linewidth=1, marker=".", markersize=3)
        inside = (points >= WINDOW[0] - 1e-6) & (points <= WINDOW[1] + 1e-6)
        middle = magnitude[list(points).index(0.9)]
        print(f"band {band:2d}: |Kvco| {middle:.0f} MHz/V at 0.9 V, "
              f"{magnitude[inside].min():.0f} to {magnitude[inside].max():.0f} MHz/V in the window, "
              f"ratio {magnitude[inside].max() / magnitude[inside].min():.3f}")

    axes.axvspan(*WINDOW, color="tab:green", alpha=0.08)
    axes.text(sum(WINDOW) / 2, 0.03, f"Kvco ratio window, {WINDOW[0]} to {WINDOW[1]} V",
              transform=axes.get_xaxis_transform(), ha="center", va="bottom", fontsize=8, color="tab:green")
    bar = figure.colorbar(plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(-0.5, len(table) - 0.5)),
                          ax=axes, ticks=range(0, len(table), 3), pad=0.02)
    bar.set_label("band")
    axes.set_xlim(tune.VTUNE[0], tune.VTUNE[-1])
    axes.set_ylim(bottom=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("|Kvco| (MHz/V)")
    axes.set_title(f"|Kvco| of bands 0 to 15 from neighbouring points, {corner}\n{label}", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, f"kvco_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(*sys.argv[1:])
