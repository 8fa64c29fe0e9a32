# ----------------------------------------------------------------------------
# plot_tuning.py    tuning-curve plot for the datasheet
# ----------------------------------------------------------------------------
"""Writes doc/tuning_CORNER.png from the tune bench log of a sign-off run.

Usage: python3 doc/plot_tuning.py build/signoff/lcvco/spec/tune/tt/command.log tt
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(log, corner):
    text = pathlib.Path(log).read_text()
    found = re.findall(r"(?m)^band(\d\d)_f(\d{3})_ghz = (\S+)$", text)
    if not found:
        sys.exit(f"{log}: no tuning figures")
    curves = {}
    for band, hundredths, value in found:
        curves.setdefault(int(band), []).append((int(hundredths) / 100, float(value)))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([v for v, _ in points], [f for _, f in points], color="tab:blue", linewidth=1)
        axes.annotate(str(band), points[0], fontsize=7, xytext=(-12, -3), textcoords="offset points")
    axes.axhspan(0.95, 1.35, color="tab:green", alpha=0.08)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves of bands 0 to 15, {corner}, schematic")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out = pathlib.Path(__file__).resolve().parent / f"tuning_{corner}.png"
    figure.savefig(out)
    print(out)


if __name__ == "__main__":
    main(*sys.argv[1:3])
