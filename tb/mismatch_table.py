#!/usr/bin/env python3
"""Mismatch table of the fine offset bench"""

import argparse
import csv
import datetime
import math
import pathlib
import statistics
import sys

from records import figure_lines

SAMPLES = 30
BENCH = "offset_fine"
FIGURE = "offset_mv"
ROW = "offset_fine"
LIMIT_MV = 2.0
RESOLUTION = "resolution_mv"
FINE_MV = 0.2
DEFAULT_DRAW = "default"
CSV_HEADER = "corner,draw,seed,offset_mv"


class TableError(Exception):
    pass


def read_log(path):
    """Return the figures that one sample's log printed, by name."""
    if not path.is_file():
        raise TableError(f"missing sample log {path}")
    found = {}
    for name, text in figure_lines(path.read_text(errors="replace")):
        if name not in (FIGURE, RESOLUTION):
            continue
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"unreadable {name} in {path}: {text!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{name} is not finite in {path}")
        found.setdefault(name, []).append(value)
    for name, values in found.items():
        if len(values) > 1:
            raise TableError(f"{name} printed {len(values)} times in {path}")
    return {name: values[0] for name, values in found.items()}


def read_statistic(path, corner):
    """Return the two 3 sigma bounds that signoff wrote for the row, or None when it wrote none."""
    if not path.is_file():
        raise TableError(f"missing {path}")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise TableError(f"{path} has no header row, where, value")
    bounds = []
    for row in rows[1:]:
        if len(row) < 3:
            raise TableError(f"short line in {path}: {row}")
        if row[0] == ROW and row[1].startswith(f"{corner},"):
            try:
                bounds.append(float(row[2]))
            except ValueError:
                raise TableError(f"unreadable value in {path}: {row[2]!r}") from None
    if not bounds:
        return None
    if len(bounds) != 2:
        raise TableError(f"{path} holds {len(bounds)} values of {ROW} at {corner}, not two")
    return sorted(bounds)


def read_cpu(path):
    """Return the user and system seconds that /usr/bin/time wrote for one corner's run."""
    if not path.is_file():
        raise TableError(f"missing {path}")
    lines = path.read_text().split("\n")
    words = [line for line in lines if line.strip()][-1:]
    try:
        user, system = (float(word) for word in words[0].split())
    except (IndexError, ValueError):
        raise TableError(f"{path} holds no user and system seconds") from None
    return user + system


def first_seed(draw):
    """Return the seed of a draw's first sample: signoff numbers the samples of --seed S from S * 10000 + 1."""
    if draw == DEFAULT_DRAW:
        return 1
    if not draw.isdigit() or int(draw) < 1:
        raise TableError(f"a draw is {DEFAULT_DRAW!r} or a base seed of 1 or more, not {draw!r}")
    return int(draw) * 10000 + 1


def summarise(folder, corner, draw=DEFAULT_DRAW, samples=SAMPLES):
    """Read one draw's run folder at one corner and return its figures."""
    folder = pathlib.Path(folder)
    figures, missing, steps = {}, [], {}
    start = first_seed(draw)
    for seed in range(start, start + samples):
        found = read_log(folder / "spec" / BENCH / f"{corner}_sample_{seed}" / "run.log")
        if FIGURE not in found:
            missing.append(seed)
            continue
        if RESOLUTION not in found:
            raise TableError(f"sample {seed} at {corner} ({draw}) printed {FIGURE} without {RESOLUTION}")
        figures[seed] = found[FIGURE]
        steps[seed] = found[RESOLUTION]
    statistic = read_statistic(folder / "spec" / "values.csv", corner)
    cost = read_cpu(folder.with_name(folder.name + ".cpu")) / samples / 60
    result = {"corner": corner, "draw": draw, "samples": samples, "figures": figures,
              "missing": missing, "signoff": statistic, "cost": cost, "met": False,
              "coarse": sorted(seed for seed, step in steps.items() if step > FINE_MV)}
    if steps:
        result.update(resolution=statistics.fmean(steps.values()), coarsest=max(steps.values()))
    if len(figures) >= 2:
        values = list(figures.values())
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        worst = max(figures, key=lambda seed: abs(figures[seed]))
        result.update(mean=mean, sigma=sigma, low=mean - 3 * sigma, high=mean + 3 * sigma,
                      worst=figures[worst], worst_seed=worst)
        result["met"] = not missing and -LIMIT_MV <= result["low"] and result["high"] <= LIMIT_MV

    # Hold the table to the statistic that signoff printed
    if statistic is not None:
        if missing or "mean" not in result:
            raise TableError(f"signoff gave a statistic at {corner} ({draw}) although samples {missing} gave no figure")
        for mine, theirs in zip((result["low"], result["high"]), statistic):
            if abs(mine - theirs) > 1e-6 * max(1.0, abs(theirs)):
                raise TableError(f"3 sigma at {corner} ({draw}) reads {mine:.6g} here and {theirs:.6g} in values.csv")
    elif not missing:
        raise TableError(f"values.csv holds no {ROW} at {corner} ({draw}) although every sample gave a figure")
    return result


def number(value, digits=2):
    return f"{value:+.{digits}f}"


def render(results, command, date):
    lines = ["Offset mismatch runs", "====================", ""]
    lines += [f"Each line below is one draw of samples at one corner, from one run of ``{command}``",
              f"on {date}, generated by ``tb/mismatch_table.py``. A draw is signoff's default set of",
              "seeds or the set of ``--seed N``. The drawn cells (eis_mixer and eis_ifamp) are simulated",
              "extracted from their layouts, and the other cells as schematics. Every sample runs the",
              f"``{BENCH}`` bench of ``tb/recorded.toml`` on its own fixed mismatch seed, and the offset",
              "is referred to the comparator input in mV. The 3 sigma range is the mean plus",
              "and minus three sample standard deviations, as the specification's row takes it. A draw",
              f"fails when that range leaves ±{LIMIT_MV:g} mV or a sample gave no figure, and a failed",
              "draw is listed like the others. ``doc/results/mismatch.csv`` holds every sample.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Draw", "     - Figures", "     - Mean (mV)", "     - Sigma (mV)",
              "     - 3 sigma range (mV)", "     - Worst sample (mV)", "     - No figure", "     - Row"]
    for result in results:
        count = f"{len(result['figures'])} of {result['samples']}"
        missing = ", ".join(f"seed {seed}" for seed in result["missing"]) or "none"
        if "mean" in result:
            cells = [number(result["mean"]), f"{result['sigma']:.2f}",
                     f"{number(result['low'])} to {number(result['high'])}",
                     f"{number(result['worst'])} (seed {result['worst_seed']})"]
        else:
            cells = ["", "", "", ""]
        lines += [f"   * - {result['corner']}", f"     - {result['draw']}", f"     - {count}",
                  *[f"     - {cell}" for cell in cells], f"     - {missing}",
                  f"     - {'met' if result['met'] else 'failed'}"]
    lines += ["", "Each sample also prints its resolution, the larger of the ladder's steps between the",
              "strobe that tripped and the one before, on either leg. The readout rounds the offset by",
              "less than half that step. A sample more than about 1 mV off trips where the sweep is fast",
              f"and reads coarser, so the samples whose resolution exceeds {FINE_MV:g} mV are named below.",
              "The table also gives the user and system time of the run divided by its samples.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Draw", "     - Resolution, mean (mV)", "     - Resolution, largest (mV)",
              f"     - Coarser than {FINE_MV:g} mV", "     - Cost (core-minutes a sample)"]
    for result in results:
        if "resolution" in result:
            cells = [f"{result['resolution']:.3f}", f"{result['coarsest']:.3f}"]
        else:
            cells = ["", ""]
        coarse = ", ".join(f"seed {seed}" for seed in result["coarse"]) or "none"
        lines += [f"   * - {result['corner']}", f"     - {result['draw']}", *[f"     - {cell}" for cell in cells],
                  f"     - {coarse}", f"     - {result['cost']:.2f}"]
    return "\n".join(lines) + "\n"


def render_csv(results, command):
    lines = [f"# Generated by {command} through tb/mismatch_table.py", CSV_HEADER]
    for result in results:
        start = first_seed(result["draw"])
        for seed in range(start, start + result["samples"]):
            value = result["figures"].get(seed)
            lines.append(f"{result['corner']},{result['draw']},{seed},{'' if value is None else f'{value:.6g}'}")
    return "\n".join(lines) + "\n"


def parse_run(run):
    """Split CORNER:DRAW=FOLDER."""
    where, separator, folder = run.partition("=")
    corner, colon, draw = where.partition(":")
    if not separator or not colon or not corner or not draw or not folder:
        raise TableError(f"a run is CORNER:DRAW=FOLDER, not {run!r}")
    first_seed(draw)
    return corner, draw, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the offset mismatch table")
    parser.add_argument("runs", nargs="+", metavar="CORNER:DRAW=FOLDER")
    parser.add_argument("--output", required=True)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    results = []
    try:
        for run in args.runs:
            corner, draw, folder = parse_run(run)
            if any(result["corner"] == corner and result["draw"] == draw for result in results):
                raise TableError(f"{corner} draw {draw} is given twice")
            print(f"reading {corner}, draw {draw}, from {folder}", flush=True)
            result = summarise(folder, corner, draw, args.samples)
            print(f"  {len(result['figures'])} of {args.samples} samples gave a figure", flush=True)
            results.append(result)
    except TableError as error:
        print(f"mismatch table: {error}", file=sys.stderr)
        return 1
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    pathlib.Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.output).write_text(render(results, args.command, date))
    print(f"wrote {args.output}")
    pathlib.Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.csv).write_text(render_csv(results, args.command))
    print(f"wrote {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
