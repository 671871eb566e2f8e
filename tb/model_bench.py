#!/usr/bin/env python3
"""Model bench"""

import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Code and level grid of the search, in tenths of a dB
TARGET_CODE = 20
STEP_TENTHS = 1
FLOOR_TENTHS = -800
CEILING_TENTHS = -300

# Conversions each search may spend
# Five chain slots stay within the specification's 15 core-minutes with the block decks.
MODEL_CONVERSIONS = 12
CHAIN_CONVERSIONS = 5

# Step limit of the chain's conversions
# 0.125 ns read the same codes as 0.1 ns in the search at typical.
STEP_LIMIT = "0.125n"

# The specification's agreement of model and transistors, in dB
# A chain search still open after its count stands only if its readings already put the chain further away.
AGREEMENT_DB = 1.5

# Block decks and the model parameter that each figure sets
BLOCK_DECKS = {
    "mixer": ["mixer_gain_db", "mixer_lag_deg"],
    "ladder": ["ifamp_gain_db", "ladder_pole1_mhz", "ladder_pole2_mhz"],
    "dac": ["dac_full_scale_mv", "dac_code0_mv"],
}
PARAMETERS = {
    "MIXER_GAIN_DB": "mixer_gain_db",
    "MIXER_LAG_DEG": "mixer_lag_deg",
    "IFAMP_GAIN_DB": "ifamp_gain_db",
    "LADDER_POLE1_MHZ": "ladder_pole1_mhz",
    "LADDER_POLE2_MHZ": "ladder_pole2_mhz",
    "DAC_FULL_SCALE_MV": "dac_full_scale_mv",
    "DAC_CODE0_MV": "dac_code0_mv",
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
SEQUENCER_IMAGE = "build/seq/eis_seq.vvp"


class BenchError(Exception):
    pass


class Undecided(BenchError):
    """A search that spent its count of conversions, with the readings that it made."""

    def __init__(self, message, readings):
        super().__init__(message)
        self.readings = readings


def read_figures(text, names):
    """Take exactly one finite value for each name from a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is no number: '{value}'") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite: '{value}'")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    return found


def read_log(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing log {path}")
    return read_figures(path.read_text(errors="replace"), names)


def read_code(text):
    """Read the one code of a single-slot conversion."""
    if "gave no valid code" in text:
        raise BenchError("the conversion gave no valid code")
    codes = [match.group(2) for match in map(FIGURE_LINE.match, text.splitlines())
             if match and match.group(1) == "code"]
    if len(codes) != 1:
        raise BenchError(f"expected one code, read {len(codes)}")
    try:
        code = int(codes[0])
    except ValueError:
        raise BenchError(f"code is no integer: '{codes[0]}'") from None
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} is outside 0 to 63")
    return code


def dbm(tenths):
    return tenths / 10.0


def peak_v(tenths):
    """Peak at the pin for a level into 50 ohm."""
    return math.sqrt(0.1 * 10 ** (dbm(tenths) / 10.0))


def tenths_of(peak):
    return round(100.0 * math.log10(peak * peak / 0.1))


def bracket(readings):
    """Highest level below the target code and lowest level at or above it."""
    levels = sorted(readings)
    for lower, upper in zip(levels, levels[1:]):
        if readings[upper] < readings[lower]:
            raise BenchError(f"code falls from {readings[lower]} at {dbm(lower)} dBm "
                             f"to {readings[upper]} at {dbm(upper)} dBm")
    below = [level for level in levels if readings[level] < TARGET_CODE]
    above = [level for level in levels if readings[level] >= TARGET_CODE]
    return (max(below) if below else None), (min(above) if above else None)


def threshold_range(readings):
    """Levels where the target code can begin, if each code is proportional to the peak."""
    lowest, highest = -math.inf, math.inf
    for level, code in readings.items():
        if code < 63:
            lowest = max(lowest, level + 200.0 * math.log10(TARGET_CODE / (code + 1)))
        if code > 0:
            highest = min(highest, level + 200.0 * math.log10(TARGET_CODE / code))
    return lowest, highest


def next_level(readings, low, high):
    """Pick the next level from the readings that bound the target code."""
    lowest, highest = threshold_range(readings)
    if math.isfinite(lowest) and math.isfinite(highest) and lowest <= highest:
        guess = round((lowest + highest) / 2)
    else:
        # Scale the nearest reading's peak by its code, taken as the middle of its step
        # This covers a code of 0 or 63, and readings that no proportional chain gives.
        nearest = high if low is None else low
        guess = nearest + round(200.0 * math.log10(TARGET_CODE / (readings[nearest] + 0.5)))
    if low is not None:
        guess = max(guess, low + STEP_TENTHS)
    if high is not None:
        guess = min(guess, high - STEP_TENTHS)
    return min(max(guess, FLOOR_TENTHS), CEILING_TENTHS)


def find_p20(convert, seed_tenths, limit, model_tenths=None):
    """Least level on the grid that reads the target code or more, with every reading.

    Given the model's p20, the search stops as soon as its readings put the chain's p20 further
    from it than the agreement, since no further reading can bring it back inside.
    """
    readings = {}
    level = min(max(seed_tenths, FLOOR_TENTHS), CEILING_TENTHS)
    for _ in range(limit):
        if level in readings:
            raise BenchError(f"the search came back to {dbm(level)} dBm")
        readings[level] = convert(dbm(level))
        low, high = bracket(readings)
        if low is not None and high is not None and high - low <= STEP_TENTHS:
            return high, readings
        if high is None and low >= CEILING_TENTHS:
            raise BenchError(f"no level up to {dbm(CEILING_TENTHS)} dBm reads code {TARGET_CODE}")
        if low is None and high <= FLOOR_TENTHS:
            raise BenchError(f"every level down to {dbm(FLOOR_TENTHS)} dBm reads code {TARGET_CODE} or more")
        if model_tenths is not None and least_error(readings, model_tenths) > AGREEMENT_DB:
            raise Undecided(f"after {len(readings)} conversions the readings put p20 beyond "
                            f"{AGREEMENT_DB} dB of the model", readings)
        level = next_level(readings, low, high)
    raise Undecided(f"no p20 within {limit} conversions", readings)


def p20_span(readings):
    """First and last level on the grid where the target code can begin, from the readings alone."""
    low, high = bracket(readings)
    first = FLOOR_TENTHS if low is None else low + STEP_TENTHS
    last = CEILING_TENTHS if high is None else high
    return first, last


def least_error(readings, model_tenths):
    """Least distance in dB from the model's p20 to any level where the chain's can lie."""
    first, last = p20_span(readings)
    return max(0, first - model_tenths, model_tenths - last) / 10.0


def open_search(undecided, model_tenths):
    """Span and least error of a search that spent its count; an error within the agreement fails."""
    span = p20_span(undecided.readings)
    error_db = least_error(undecided.readings, model_tenths)
    if error_db <= AGREEMENT_DB:
        raise BenchError(f"{undecided}, and its readings allow an error of {error_db:.1f} dB")
    return span, error_db


def expand(path, root):
    """Inline the project's includes and give the run its own sequencer image."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if match:
            lines += expand(root / match.group(1), root)
        else:
            lines.append(line.replace(f"$ROOT/{SEQUENCER_IMAGE}", "./eis_seq.vvp").replace("$ROOT", str(root)))
    return lines


def ngspice(folder, deck):
    """Run one deck in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode})")
    return log


class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")

    def deck(self, title, body):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n"


def run_block(corner, name):
    body = (ROOT / "tb" / "model" / f"{name}.sp").read_text()
    title = body.splitlines()[0]
    folder = corner.folder / f"block_{name}"
    ngspice(folder, corner.deck(title, "\n".join(body.splitlines()[1:])))
    return read_log(folder / "run.log", BLOCK_DECKS[name])


def build_model(corner, figures):
    image = corner.folder / "model.vvp"
    settings = [f"-Peis_model_top.{parameter}={figures[figure]!r}" for parameter, figure in PARAMETERS.items()]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "eis_model_top", *settings,
                             str(ROOT / "rtl" / "eis_seq.sv"), str(ROOT / "model" / "eis_model.sv"),
                             str(ROOT / "tb" / "model_top.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return image


def model_converter(image):
    def convert(level):
        result = subprocess.run(["vvp", "-n", str(image), f"+level_dbm={level:.1f}"], capture_output=True,
                                text=True)
        if result.returncode != 0:
            raise BenchError(f"the model conversion at {level:.1f} dBm failed")
        code = read_code(result.stdout)
        print(f"model at {level:.1f} dBm: code {code}", flush=True)
        return code
    return convert


def chain_converter(corner):
    image = ROOT / SEQUENCER_IMAGE
    if not image.is_file():
        raise BenchError(f"missing {image} (make rtl)")
    chain = "\n".join(expand(ROOT / "tb" / "eis_chain.spice", ROOT))
    count = [0]

    def convert(level):
        count[0] += 1
        folder = corner.folder / f"chain_{count[0]}"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(image, folder / "eis_seq.vvp")
        body = f".control\nset slots = 1\nset step_limit = {STEP_LIMIT}\n.endc\n{chain}\n.param on1={level:.1f}\n.end"
        code = read_code(ngspice(folder, corner.deck(f"eisprobe conversion at {level:.1f} dBm", body)))
        print(f"chain at {level:.1f} dBm: code {code}", flush=True)
        return code
    return convert


def model_seed(figures):
    """Level where the model's parameters alone put the target code."""
    gain = 10 ** ((figures["mixer_gain_db"] + figures["ifamp_gain_db"]) / 20.0)
    return tenths_of(TARGET_CODE * figures["dac_full_scale_mv"] * 1e-3 / 64.0 / gain)


def block_workers(environ):
    text = environ.get("MODEL_BLOCK_JOBS", str(len(BLOCK_DECKS)))
    try:
        workers = int(text)
    except ValueError:
        raise BenchError(f"MODEL_BLOCK_JOBS is no whole number: '{text}'") from None
    if workers < 1:
        raise BenchError(f"MODEL_BLOCK_JOBS must be at least 1, not {workers}")
    return workers


def main():
    try:
        corner = Corner(os.environ)

        # Run the block decks side by side
        # MODEL_BLOCK_JOBS=1 runs them one at a time, for recorded runs on a shared machine.
        workers = block_workers(os.environ)
        print(f"model bench at {corner.name}: block decks, {workers} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda name: run_block(corner, name), BLOCK_DECKS))
        figures = {name: value for result in results for name, value in result.items()}

        # Search the model, then the chain from the model's p20
        print("model bench: model conversions in Icarus", flush=True)
        image = build_model(corner, figures)
        model_p20, model_readings = find_p20(model_converter(image), model_seed(figures), MODEL_CONVERSIONS)
        print("model bench: chain conversions in ngspice", flush=True)
        try:
            chain_p20, chain_readings = find_p20(chain_converter(corner), model_p20, CHAIN_CONVERSIONS,
                                                 model_p20)
            chain_span = (chain_p20, chain_p20)
            error_db = abs(dbm(chain_p20) - dbm(model_p20))
        except Undecided as undecided:
            # The readings bound the chain's p20; a bound further than the agreement decides the row.
            chain_readings = undecided.readings
            chain_span, error_db = open_search(undecided, model_p20)
            print(f"model bench: {undecided}; p20_error_db is the least error that the readings allow",
                  flush=True)
    except BenchError as error:
        print(f"model bench failed: {error}", flush=True)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_conversions = {len(model_readings)}")
    print(f"chain_conversions = {len(chain_readings)}")
    print(f"p20_model_dbm = {dbm(model_p20):.1f}")
    if chain_span[0] == chain_span[1]:
        print(f"p20_chain_dbm = {dbm(chain_span[0]):.1f}")
    else:
        print(f"p20_chain_first_dbm = {dbm(chain_span[0]):.1f}")
        print(f"p20_chain_last_dbm = {dbm(chain_span[1]):.1f}")
    print(f"p20_error_db = {error_db:.1f}")
    print(f"core_minutes = {(usage.ru_utime + usage.ru_stime) / 60.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
