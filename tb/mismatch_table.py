#!/usr/bin/env python3
"""Mismatch table of the offset bench"""

import argparse
import csv
import datetime
import math
import pathlib
import re
import statistics
import sys

SAMPLES = 30
FIGURE = "offset_mv"
ROW = "offset_az"
EXTRAS = ("chain_gain", "lag_mv", "resolution_mv")
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def read_log(path):
    """Return the figures that one sample's log printed, by name."""
    if not path.is_file():
        raise TableError(f"missing sample log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = NUMBER.match(line)
        if not match or match.group(1) not in (FIGURE, *EXTRAS):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"unreadable {match.group(1)} in {path}: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{match.group(1)} is not finite in {path}")
        found.setdefault(match.group(1), []).append(value)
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


def summarise(folder, corner, samples=SAMPLES):
    """Read one corner's run folder and return its figures."""
    folder = pathlib.Path(folder)
    figures, missing, extras = {}, [], {name: [] for name in EXTRAS}
    for seed in range(1, samples + 1):
        found = read_log(folder / "spec" / "offset" / f"{corner}_sample_{seed}" / "run.log")
        if FIGURE in found:
            figures[seed] = found[FIGURE]
            for name in EXTRAS:
                if name in found:
                    extras[name].append(found[name])
        else:
            missing.append(seed)
    statistic = read_statistic(folder / "spec" / "values.csv", corner)
    cost = read_cpu(folder.with_name(folder.name + ".cpu")) / samples / 60
    result = {"corner": corner, "samples": samples, "figures": figures, "missing": missing,
              "signoff": statistic, "cost": cost}
    if len(figures) >= 2:
        values = list(figures.values())
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        worst = max(figures, key=lambda seed: abs(figures[seed]))
        result.update(mean=mean, sigma=sigma, low=mean - 3 * sigma, high=mean + 3 * sigma,
                      worst=figures[worst], worst_seed=worst)
        result["extras"] = {name: statistics.fmean(values) for name, values in extras.items() if values}

    # Hold the table to the statistic that signoff printed
    if statistic is not None:
        if missing or "mean" not in result:
            raise TableError(f"signoff gave a statistic at {corner} although samples {missing} gave no figure")
        for mine, theirs in zip((result["low"], result["high"]), statistic):
            if abs(mine - theirs) > 1e-6 * max(1.0, abs(theirs)):
                raise TableError(f"3 sigma at {corner} reads {mine:.6g} here and {theirs:.6g} in values.csv")
    elif not missing:
        raise TableError(f"values.csv holds no {ROW} at {corner} although every sample gave a figure")
    return result


def number(value, digits=2):
    return f"{value:+.{digits}f}"


def render(results, command, date):
    lines = ["Offset mismatch runs", "====================", ""]
    lines += [f"Each corner below is one run of ``{command}`` on {date}, generated by",
              "``tb/mismatch_table.py``. The drawn cells (eis_mixer and eis_ifamp) are simulated",
              "extracted from their layouts, and the other cells as schematics. Every sample runs the",
              "offset bench on its own fixed mismatch seed, and the offset is referred to the",
              "comparator input in mV. The 3 sigma range is the mean plus",
              "and minus three sample standard deviations, as the specification's row takes it. A",
              "sample that gave no figure is counted and named, and it fails the row.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Figures", "     - Mean (mV)", "     - Sigma (mV)",
              "     - 3 sigma range (mV)", "     - Worst sample (mV)", "     - No figure"]
    for result in results:
        count = f"{len(result['figures'])} of {result['samples']}"
        missing = ", ".join(f"seed {seed}" for seed in result["missing"]) or "none"
        if "mean" in result:
            cells = [number(result["mean"]), f"{result['sigma']:.2f}",
                     f"{number(result['low'])} to {number(result['high'])}",
                     f"{number(result['worst'])} (seed {result['worst_seed']})"]
        else:
            cells = ["", "", "", ""]
        lines += [f"   * - {result['corner']}", f"     - {count}", *[f"     - {cell}" for cell in cells],
                  f"     - {missing}"]
    lines += ["", "The bench also prints, for each sample, the chain gain that it read from the ladder's",
              "slope, the lag of the trips and the step of one strobe, the last two referred to the",
              "comparator input. The table gives their means over the samples that gave a figure, and",
              "the user and system time of the run divided by its samples.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Chain gain", "     - Lag (mV)", "     - Resolution (mV)",
              "     - Cost (core-minutes a sample)"]
    for result in results:
        extras = result.get("extras", {})
        cells = ["" if name not in extras else f"{extras[name]:.1f}" if name == "chain_gain"
                 else f"{extras[name]:.2f}" for name in EXTRAS]
        lines += [f"   * - {result['corner']}", *[f"     - {cell}" for cell in cells],
                  f"     - {result['cost']:.2f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the offset mismatch table")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    parser.add_argument("--output", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    results = []
    try:
        for run in args.runs:
            corner, separator, folder = run.partition("=")
            if not separator:
                raise TableError(f"a run is CORNER=FOLDER, not {run!r}")
            print(f"reading {corner} from {folder}", flush=True)
            result = summarise(folder, corner, args.samples)
            print(f"  {len(result['figures'])} of {args.samples} samples gave a figure", flush=True)
            results.append(result)
    except TableError as error:
        print(f"mismatch table: {error}", file=sys.stderr)
        return 1
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    pathlib.Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.output).write_text(render(results, args.command, date))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
