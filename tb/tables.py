"""Readers of the committed result tables"""

import csv
import io
import math
import pathlib
import re
import statistics

import mismatch_table

TRANSFER_HEADER = ["corner", "deck", "level_dbm", "code"]
MISMATCH_HEADER = mismatch_table.CSV_HEADER.split(",")
PHASE_TITLE = "code against phase"
PHASE_HEADER = ["Phase, degrees", "Code"]
QUADRATURE_HEADER = ["Spur, degrees", "I", "Q", "Read, degrees"]


class TableError(Exception):
    pass


def read_text(path, remedy):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"missing table: {path} ({remedy})")
    return path.read_text(errors="replace")


def csv_rows(text, header, where):
    """Check the leading comment and the header, and give every row as a dictionary."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise TableError(f"{where}: the first line is no comment")
    rows = list(csv.reader(io.StringIO("\n".join(lines[1:]))))
    if not rows or rows[0] != header:
        raise TableError(f"{where}: expected the header {','.join(header)}")
    found = []
    for number, row in enumerate(rows[1:], start=3):
        if not row:
            continue
        if len(row) != len(header):
            raise TableError(f"{where}, line {number}: {len(row)} fields for {len(header)}")
        found.append(dict(zip(header, row)))
    if not found:
        raise TableError(f"{where}: no rows")
    return found


def number(text, where, whole=False):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value) or (whole and value != int(value)):
        raise TableError(f"{where}: {text!r} is no {'whole ' if whole else ''}finite number")
    return int(value) if whole else value


def transfer_codes(path):
    """Read the codes against input power, as level and code pairs for each corner.

    A code of None marks a slot that gave no code.
    """
    text = read_text(path, "make transfer")
    codes, seen = {}, set()
    for index, row in enumerate(csv_rows(text, TRANSFER_HEADER, path)):
        where = f"{path}, row {index + 1}"
        level = number(row["level_dbm"], where)
        code = None if row["code"] == "" else number(row["code"], where, whole=True)
        if code is not None and not 0 <= code <= 63:
            raise TableError(f"{where}: code {code} is outside 0 to 63")
        if (row["corner"], level) in seen:
            raise TableError(f"{where}: {row['corner']} at {level:g} dBm is listed twice")
        seen.add((row["corner"], level))
        codes.setdefault(row["corner"], []).append((level, code))
    return {corner: sorted(points) for corner, points in codes.items()}


def mismatch_offsets(path):
    """Read the offset of every sample for each corner, and count the samples without one."""
    text = read_text(path, "make mismatch")
    offsets, empty, seen = {}, {}, set()
    for index, row in enumerate(csv_rows(text, MISMATCH_HEADER, path)):
        where = f"{path}, row {index + 1}"
        corner, draw = row["corner"], row["draw"]
        # A draw is named as make mismatch names it.
        try:
            mismatch_table.first_seed(draw)
        except mismatch_table.TableError as error:
            raise TableError(f"{where}: {error}") from None
        seed = number(row["seed"], where, whole=True)
        if (corner, draw, seed) in seen:
            raise TableError(f"{where}: seed {seed} of draw {draw} at {corner} is listed twice")
        seen.add((corner, draw, seed))
        offsets.setdefault(corner, [])
        empty.setdefault(corner, 0)
        if row["offset_mv"] == "":
            empty[corner] += 1
        else:
            offsets[corner].append(number(row["offset_mv"], where))
    return offsets, empty


def offset_summary(offsets):
    """Mean and sample standard deviation of one corner's offsets, in mV."""
    if len(offsets) < 2:
        raise TableError(f"{len(offsets)} offsets are too few for a sigma")
    return statistics.fmean(offsets), statistics.stdev(offsets)


def list_table(text, title, where):
    """Give the rows of the reST list-table with this title, header row first."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f".. list-table:: {title}"]
    if len(starts) != 1:
        raise TableError(f"{where}: {len(starts)} list-tables titled '{title}'")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.strip() or line.strip().startswith(":"):
            continue
        item = re.match(r"^   ([* ]) - (.*)$", line)
        if not item:
            break
        if item.group(1) == "*":
            rows.append([])
        elif not rows:
            raise TableError(f"{where}: a cell before the first row")
        rows[-1].append(item.group(2).strip())
    if len(rows) < 2:
        raise TableError(f"{where}: the table '{title}' has no rows")
    width = len(rows[0])
    for row in rows:
        if len(row) != width:
            raise TableError(f"{where}: a row of {len(row)} cells in a table of {width}")
    return rows


def phase_codes(path):
    """Read the code against reference phase, in order of phase."""
    text = read_text(path, "make phase")
    rows = list_table(text, PHASE_TITLE, path)
    if rows[0] != PHASE_HEADER:
        raise TableError(f"{path}: expected the columns {', '.join(PHASE_HEADER)}")
    points = [(number(phase, path), number(code, path, whole=True)) for phase, code in rows[1:]]
    if len({phase for phase, _ in points}) != len(points):
        raise TableError(f"{path}: a phase is listed twice")
    return sorted(points)


def quadrature_phases(path, corners):
    """Read the spur and read phases of the quadrature sweep at each corner, None where unread."""
    text = read_text(path, "make quadrature")
    found = {}
    for corner in corners:
        where = f"{path}, {corner}"
        rows = list_table(text, f"quadrature at {corner}", where)
        if rows[0][:len(QUADRATURE_HEADER)] != QUADRATURE_HEADER:
            raise TableError(f"{where}: expected the columns {', '.join(QUADRATURE_HEADER)} first")
        points = []
        for row in rows[1:]:
            spur = number(row[0], where)
            points.append((spur, None if row[1] == "no reading" else number(row[3], where)))
        if len({spur for spur, _ in points}) != len(points):
            raise TableError(f"{where}: a phase is listed twice")
        found[corner] = sorted(points)
    return found
