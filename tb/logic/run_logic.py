#!/usr/bin/env python3
"""Sequencer logic bench and reset test"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DESIGN = ["rtl/eis_seq.sv", "model/eis_model.sv"]

# Each bench and the count that it prints last
BENCHES = [("tb/logic/eis_seq_tb.sv", "failures"),
           ("tb/logic/eis_seq_reset.sv", "reset_unknowns")]

# Each bench bounds itself by a cycle count. This limit only catches a simulator that
# stops advancing time, which no cycle count can see.
PROCESS_LIMIT_S = 600


class BenchError(Exception):
    """A bench that could not be compiled, run or read."""


def read_count(text, name):
    """Return the one count printed as 'name = N' by a bench that reached its end."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line, so the bench did not reach its end")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines give {name}, expected one")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unreadable count: {lines[0].strip()!r}")
    return int(match.group(1))


def run_bench(bench, name, sources, work, limit=PROCESS_LIMIT_S):
    """Compile and run one bench in Icarus and return its count and its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    work.mkdir(parents=True, exist_ok=True)
    image = work / (pathlib.Path(bench).stem + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench} did not compile:\n{compiled.stdout}{compiled.stderr}")
    try:
        ran = subprocess.run(["vvp", "-N", str(image)], capture_output=True, text=True,
                             timeout=limit, cwd=work)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{bench} still ran after {limit} s") from error
    output = ran.stdout + ran.stderr
    if ran.returncode != 0:
        raise BenchError(f"{bench} stopped with status {ran.returncode}:\n{output}")
    return read_count(output, name), output


def relay(bench, output, name):
    """Print a bench's own lines, none of them in the form of a figure."""
    for line in output.splitlines():
        if line.strip() and not re.match(rf"^\s*{name}\s*=", line):
            print(f"  {pathlib.Path(bench).stem}: {line.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default="rtl/eis_seq.sv", help="the sequencer to run")
    parser.add_argument("--work", help="folder for the compiled benches")
    args = parser.parse_args(argv)

    default_work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic"
    work = pathlib.Path(args.work) if args.work else default_work
    sources = [ROOT / args.rtl if not pathlib.Path(args.rtl).is_absolute() else args.rtl,
               ROOT / DESIGN[1]]

    counts, status = [], 0
    for bench, name in BENCHES:
        print(f"running {bench}", flush=True)
        try:
            count, output = run_bench(ROOT / bench, name, sources, work)
        except BenchError as error:
            print(f"  {bench} failed to run: {error}")
            status = 1
            continue
        relay(bench, output, name)
        counts.append((name, count))

    # Print the figures only once every bench has given its count
    if status == 0:
        for name, count in counts:
            print(f"{name} = {count}")
    return status


if __name__ == "__main__":
    sys.exit(main())
