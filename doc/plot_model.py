# ----------------------------------------------------------------------------
# plot_model.py    model against transistors for the datasheet
# ----------------------------------------------------------------------------
"""Writes doc/model_agreement.png from the model bench of a sign-off run.

Usage: python3 doc/plot_model.py build/signoff/lcvco/spec tt slow_cold fast_hot
"""
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_kvco import FIGURE, run_label, save  # noqa: E402

BANDS = range(16)
LEVELS = (40, 90, 140)
LIMIT = 1.5
STYLES = {40: ":", 90: "-", 140: "--"}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}


def errors(log):
    """Model over transistor frequency less one, in percent, by (band, vtune in hundredths)."""
    if not log.is_file():
        sys.exit(f"{log}: missing")
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"band(\d\d)_f(\d{3})_(model|transistor)_ghz = (\S+)", line.strip())
        if not match:
            continue
        try:
            ghz = float(match.group(4))
        except ValueError:
            ghz = math.nan
        key = (int(match.group(1)), int(match.group(2)), match.group(3))
        if not (math.isfinite(ghz) and ghz > 0) or key in values:
            sys.exit(f"{log}: cannot read '{line}'")
        values[key] = ghz
    table = {}
    for band in BANDS:
        for level in LEVELS:
            if (band, level, "model") not in values or (band, level, "transistor") not in values:
                sys.exit(f"{log}: no model or transistor figure for band {band} at {level / 100} V")
            table[(band, level)] = 100 * (values[(band, level, "model")] / values[(band, level, "transistor")] - 1)
    return table


def main(run, corners):
    figure, axes = plt.subplots(**FIGURE)
    label = None
    for corner in corners:
        folder = pathlib.Path(run) / "model" / corner
        table = errors(folder / "command.log")
        label = label or run_label(folder)
        for level in LEVELS:
            line = [table[(band, level)] for band in BANDS]
            axes.plot(list(BANDS), line, STYLES[level], color=COLOURS.get(corner, "black"), linewidth=1,
                      marker=".", markersize=3, label=f"{corner}, {level / 100:.1f} V")
            print(f"{corner} {level / 100:.1f} V: worst {max(map(abs, line)):.2f} %")
    for bound in (-LIMIT, LIMIT):
        axes.axhline(bound, color="black", linewidth=0.8)
    axes.set_xlabel("band")
    axes.set_ylabel("model / transistors - 1 (%)")
    axes.set_ylim(-2, 2)
    axes.set_xticks(list(BANDS)[::3])
    axes.set_title(f"Model frequency against the whole circuit\n{label}", fontsize=10)
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "model_agreement.png")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2:])
