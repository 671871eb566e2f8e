#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from tables import TableError, mismatch_offsets, offset_summary, phase_codes, transfer_codes  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

# Gain plan at typical: full scale, 64 codes, at -45 dBm
FULL_SCALE_DBM = -45.0


def planned_code(level_dbm):
    return 64 * 10 ** ((level_dbm - FULL_SCALE_DBM) / 20)


def corner_order(names):
    return [name for name in CORNERS if name in names] + sorted(set(names) - set(CORNERS))


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def plot_transfer(table, target):
    """Code against input power at every corner, with the gain plan."""
    codes = transfer_codes(table)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    levels = [-66 + 0.25 * step for step in range(81)]
    axes.plot(levels, [planned_code(level) for level in levels], "--", color="black", linewidth=0.8,
              label="gain plan, typical")
    for corner in corner_order(codes):
        read = [(level, code) for level, code in codes[corner] if code is not None]
        colour = COLOURS.get(corner, "tab:gray")
        axes.plot([level for level, _ in read], [code for _, code in read], "o-", color=colour,
                  linewidth=0.8, markersize=4, label=corner)

        # Mark slots without a code on the axis, so a failure is not hidden
        lost = [level for level, code in codes[corner] if code is None]
        if lost:
            axes.plot(lost, [1.1] * len(lost), "x", color=colour, label=f"{corner}, no code")
    axes.set_yscale("log")
    axes.set_yticks([1, 2, 5, 10, 20, 40, 63], labels=["1", "2", "5", "10", "20", "40", "63"])
    axes.set_ylim(1, 70)
    axes.set_xticks([-65, -62, -58, -55, -52, -49, -46])
    axes.set_xlabel("spur power at rf_in, dBm")
    axes.set_ylabel("code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, target)


def plot_phase(table, target):
    """Code against the spur's phase at -49 dBm."""
    points = phase_codes(table)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot([phase for phase, _ in points], [code for _, code in points], "o-", color="tab:blue",
              linewidth=0.8, markersize=4, label="typical, -49 dBm")
    axes.set_xlabel("spur phase against the reference, degrees")
    axes.set_ylabel("code")
    axes.set_xticks(range(-90, 91, 30))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, target)


def plot_offsets(table, target):
    """Histogram of the offset after auto-zero at every corner."""
    offsets, empty = mismatch_offsets(table)
    corners = corner_order(offsets)
    figure, rows = plt.subplots(len(corners), 1, figsize=(6, 1.4 + 1.3 * len(corners)), dpi=100,
                                sharex=True, squeeze=False)
    widest = max(abs(value) for values in offsets.values() for value in values) if any(offsets.values()) else 1
    edges = [-widest * 1.05 + step * widest * 2.1 / 24 for step in range(25)]
    for axes, corner in zip(rows[:, 0], corners):
        values = offsets[corner]
        label = f"{corner}, {len(values)} samples"
        if len(values) >= 2:
            mean, sigma = offset_summary(values)
            label += f", mean {mean:+.2f} mV, sigma {sigma:.2f} mV"
        if empty[corner]:
            label += f", {empty[corner]} without a figure"
        axes.hist(values, bins=edges, color=COLOURS.get(corner, "tab:gray"))
        axes.set_title(label, fontsize=8, loc="left")
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.grid(True, linewidth=0.3)
    rows[-1, 0].set_xlabel("offset at the comparator input after auto-zero, mV")
    save(figure, target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", required=True, help="folder of the committed tables")
    parser.add_argument("--into", required=True, help="folder for the PNGs")
    args = parser.parse_args()
    results, into = pathlib.Path(args.results), pathlib.Path(args.into)
    into.mkdir(parents=True, exist_ok=True)

    # Draw every plot whose table reads, then fail if any did not
    plots = [("code against input power", plot_transfer, "transfer.csv", "code_vs_power.png"),
             ("code against phase", plot_phase, "phase.rst", "code_vs_phase.png"),
             ("offset histogram", plot_offsets, "mismatch.csv", "offset_histogram.png")]
    failed = 0
    for about, plot, table, image in plots:
        print(f"plotting {about} from {results / table}")
        try:
            plot(results / table, into / image)
        except TableError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"{failed} of {len(plots)} plots not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
