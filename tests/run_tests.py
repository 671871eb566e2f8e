#!/usr/bin/env python3
"""Bench readout tests"""

import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from records import CROSSING_FIGURES, corner_legend, crossing_table, figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOT = 1.84e-6
VDD = 1.2

# Cases whose failure is known and listed in the pending list
KNOWN_MISSES = set()


def pwl_levels(values, start=0.0, period=SLOT, edge=0.1e-9):
    """Write a PWL that holds one value a slot and steps at each slot's start."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        when = start + index * period
        points.append((when - edge, values[index - 1]))
        points.append((when, values[index]))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def synthetic_chain(codes, valid_times, load_ohm=12e3, ladder=None):
    """A stand-in for the chain with the real readout and known codes, times and supply."""
    lines = ["* synthetic chain with known answers", ""]
    lines.append(f"vdd vdd 0 {VDD}")
    lines.append(f"rload vdd 0 {load_ohm}")

    # Enable like the real clock rig: high 25 ns into each slot for 1.78 us
    lines.append(f"ven en 0 pulse(0 {VDD} 25n 100p 100p {SLOT - 60e-9 - 1e-10:.6g} {SLOT:.6g})")

    # Valid rises at the given time in each slot and falls with enable
    points = ["0 0"]
    for index, rise in enumerate(valid_times):
        base = index * SLOT
        fall = base + 25e-9 + SLOT - 60e-9
        if rise is not None:
            points.append(f"{base + rise:.6g} 0 {base + rise + 1e-10:.6g} {VDD}")
            points.append(f"{fall:.6g} {VDD} {fall + 1e-10:.6g} 0")
    lines.append("vvalid valid 0 pwl(" + " ".join(points) + ")")

    # Code bits held for a whole slot
    for bit in range(6):
        levels = [VDD if (code >> bit) & 1 else 0.0 for code in codes]
        lines.append(f"vcode{bit} code{bit} 0 pwl({pwl_levels(levels)})")

    # Six strobes a slot, 60 ns apart, from 1.42 us into the slot
    points = ["0 0"]
    for index in range(len(codes)):
        for step in range(6):
            rise = index * SLOT + 1.42e-6 + step * 60e-9
            points.append(f"{rise:.6g} 0 {rise + 1e-10:.6g} {VDD} {rise + 20e-9:.6g} {VDD} {rise + 20.1e-9:.6g} 0")
    lines.append("vstrobe strobe 0 pwl(" + " ".join(points) + ")")

    # Ladder nodes, constant unless a drift pattern is given
    lines.append(".subckt stub_core ground")
    if ladder is None:
        lines.append("vp lpf_p ground 0.25")
    else:
        points = []
        for index, value in ladder:
            points.append(f"{index:.6g} {0.25 + value:.6g}")
        lines.append("vp lpf_p ground pwl(" + " ".join(points) + ")")
    lines.append("vn lpf_n ground 0.25")
    lines.append(".ends")
    lines.append("xcore 0 stub_core")
    lines.append("")
    lines.append(".include $ROOT/tb/eis_measure.spice")
    return "\n".join(lines) + "\n"


def ngspice(path, text):
    """Write a deck and run it in its own folder."""
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True,
                            text=True, timeout=300)
    return result.stdout + result.stderr


def run_deck(deck_name, chain_text, work):
    """Run one bench deck with the chain replaced by a synthetic one."""
    chain = work / "chain.spice"
    chain.write_text(chain_text.replace("$ROOT", str(ROOT)))
    deck = (ROOT / "tb" / deck_name).read_text()
    deck = deck.replace("$ROOT/tb/eis_chain.spice", str(chain)).replace("$ROOT", str(ROOT))
    return ngspice(work / deck_name, deck)


def run_plain(case_name, work, replacements):
    """Run a deck from tests/cases with parameters replaced."""
    text = (CASES / case_name).read_text().replace("$ROOT", str(ROOT))
    for old, new in replacements.items():
        text = text.replace(old, new)
    return ngspice(work / case_name, text)


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def test_conversion_codes(work):
    """Codes 37 and 41 differ only in bit order, so a swapped bus reads 41 and 37."""
    log = run_deck("conversion.sp", synthetic_chain([37, 41], [1.762e-6, 1.762e-6]), work)
    found = figures(log)
    assert found.get("code") == [37, 41], found.get("code")
    assert found.get("code_step_3db") == [4], found.get("code_step_3db")


def test_conversion_step_sign(work):
    log = run_deck("conversion.sp", synthetic_chain([41, 37], [1.762e-6, 1.762e-6]), work)
    assert figures(log).get("code_step_3db") == [-4]


def test_valid_time_and_power(work):
    """Enable rises at 25 ns, so valid at 1.5 us in the second slot reads 1.475 us."""
    log = run_deck("conversion.sp", synthetic_chain([20, 28], [1.762e-6, 1.5e-6], 6e3), work)
    found = figures(log)
    times = found.get("valid_time_us", [])
    assert len(times) == 2 and close(times[0], 1.737, 0.002) and close(times[1], 1.475, 0.002), times
    power = found.get("active_mw", [])
    assert len(power) == 2 and all(close(value, VDD * VDD / 6e3 * 1e3, 0.002) for value in power), power


def test_missing_valid(work):
    """A slot whose valid never rises gives no code and no step."""
    log = run_deck("conversion.sp", synthetic_chain([20, 28], [1.762e-6, None]), work)
    found = figures(log)
    assert "code_step_3db" not in found, found
    assert found.get("code") == [20], found.get("code")


def test_late_valid(work):
    """Valid after the reading time leaves the slot without a code."""
    log = run_deck("conversion.sp", synthetic_chain([20, 28], [1.762e-6, 1.795e-6]), work)
    assert "code_step_3db" not in figures(log)


def test_transfer_least_step(work):
    """The least step is found wherever it lies, first or last."""
    log = run_deck("transfer.sp", synthetic_chain([10, 16, 21, 30, 33], [1.762e-6] * 5), work)
    assert figures(log).get("min_step_codes") == [3]
    log = run_deck("transfer.sp", synthetic_chain([10, 12, 21, 30, 39], [1.762e-6] * 5), work)
    assert figures(log).get("min_step_codes") == [2]


def test_transfer_ladder_drift(work):
    """A 0.7 mV drift between the first and last strobe of slot 3 is reported."""
    start = 2 * SLOT + 1.42e-6
    ladder = [(0.0, 0.0), (start - 5e-9, 0.0), (start, 0.7e-3), (start + 5e-9, 0.7e-3),
              (start + 100e-9, 0.0), (5 * SLOT, 0.0)]
    log = run_deck("transfer.sp", synthetic_chain([10, 16, 21, 30, 33], [1.762e-6] * 5,
                                                  ladder=ladder), work)
    drift = figures(log).get("ladder_drift_mv", [])
    assert len(drift) == 1 and close(drift[0], 0.7, 0.02), drift


def test_faint_step(work):
    log = run_deck("faint.sp", synthetic_chain([6, 9], [1.762e-6] * 2), work)
    assert figures(log).get("code_step_m62") == [3]


def test_offtone_margin(work):
    """Shifts of 11 on tone and 2 off tone leave 9, whichever way the off-tone moves."""
    log = run_deck("offtone.sp", synthetic_chain([2, 13, 30, 32], [1.762e-6] * 4), work)
    found = figures(log)
    assert found.get("margin_codes") == [9], found.get("margin_codes")
    assert found.get("pedestal_code") == [30], found.get("pedestal_code")
    assert found.get("shift_off_codes") == [2], found.get("shift_off_codes")
    log = run_deck("offtone.sp", synthetic_chain([4, 15, 30, 28], [1.762e-6] * 4), work)
    found = figures(log)
    assert found.get("margin_codes") == [9], found.get("margin_codes")
    assert found.get("shift_off_codes") == [-2], found.get("shift_off_codes")
    log = run_deck("offtone.sp", synthetic_chain([4, 5, 30, 22], [1.762e-6] * 4), work)
    assert figures(log).get("margin_codes") == [-7]


def test_offtone_missing_slot(work):
    """No margin comes out when the pedestal with the off-tone gives no code."""
    log = run_deck("offtone.sp", synthetic_chain([2, 13, 30, 32], [1.762e-6] * 3 + [None]), work)
    assert "margin_codes" not in figures(log)


def test_offset_trip_points(work):
    """A planted comparator offset is read back with its sign, through a lagging chain."""
    for offset in (0.8, -1.3):
        log = run_plain("offset_known.sp", work, {"{planted}": f"{offset}m"})
        value = figures(log).get("offset_mv", [])
        assert len(value) == 1 and close(value[0], offset, 0.1), (offset, value)


def test_offset_out_of_range(work):
    """An offset beyond the ramp never trips, and no figure may come out."""
    log = run_plain("offset_known.sp", work, {"{planted}": "5m"})
    assert "offset_mv" not in figures(log), figures(log).get("offset_mv")


def test_powerdown_current(work):
    log = run_plain("powerdown_known.sp", work, {"{pd_fall}": "2u", "{pd_end}": "2.001u"})
    value = figures(log).get("idd_ua", [])
    assert len(value) == 1 and close(value[0], VDD / 400e3 * 1e6, 0.01), value


def test_powerdown_pd_falls(work):
    """The reading is void when pd falls during it."""
    log = run_plain("powerdown_known.sp", work, {"{pd_fall}": "0.5u", "{pd_end}": "0.501u"})
    assert "idd_ua" not in figures(log)


def write_log(work, bench, corner, text):
    path = work / "spec" / bench / corner / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_crossing_table(work):
    """Known logs land in their own columns, and a range shows both ends."""
    write_log(work, "conversion", "cold", "code_m55 = 22\ncode_m52 = 31\ncode_step_3db = 9\n"
              "valid_time_us = 1.737\n")
    write_log(work, "conversion", "hot", "code_m55 = 18\ncode_m52 = 25\ncode_step_3db = 7\n"
              "valid_time_us = 1.737\n")
    write_log(work, "az_loop", "cold", "pm_deg = 93.8\ngain1 = 9\npm_deg = 101.2\ngain2 = 8\n")
    table, missing = crossing_table(work, ["cold", "hot"], "test")
    rows = table.splitlines()
    step = rows.index("   * - step, codes")
    assert rows[step + 1:step + 3] == ["     - 9", "     - 7"], rows[step:step + 3]
    margin = rows.index("   * - phase margin, deg")
    assert rows[margin + 1:margin + 3] == ["     - 93.8 to 101.2", "     - no run"], rows[margin:margin + 3]
    assert missing > 0, missing


def test_crossing_garbled(work):
    """A figure that is not a number counts as missing."""
    write_log(work, "conversion", "cold", "code_m55 = 22\ncode_m52 = x31\ncode_step_3db = 9\n"
              "valid_time_us = 1.737\n")
    table, missing = crossing_table(work, ["cold"], "test")
    rows = table.splitlines()
    code = rows.index("   * - code at -52 dBm")
    assert rows[code + 1] == "     - no figure", rows[code + 1]
    others = sum(len(kept) for bench, kept in CROSSING_FIGURES.items() if bench != "conversion")
    assert missing == 1 + others, missing


def test_crossing_legend(work):
    """Each corner's settings come from its configuration, and an unknown corner fails."""
    config = work / "corners.toml"
    config.write_text('[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n'
                      '[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 1.32\ntemp = 125\nres = "wcs"\n')
    rows = corner_legend(config, ["hot", "cold"])
    hot = rows.index("   * - hot")
    assert rows[hot + 1:hot + 5] == ["     - ff", "     - 1.32", "     - 125", "     - wcs"], rows
    cold = rows.index("   * - cold")
    assert rows[cold + 4] == "     - typical", rows[cold + 4]
    try:
        corner_legend(config, ["warm"])
    except KeyError:
        return
    raise AssertionError("an unknown corner gave a legend")


def main():
    if shutil.which("ngspice") is None:
        print("ngspice is not on PATH")
        return 1
    tests = [(name, item) for name, item in globals().items()
             if name.startswith("test_") and callable(item)]
    passed = failed = missed = 0
    for name, test in tests:
        with tempfile.TemporaryDirectory() as folder:
            print(f"running {name}", flush=True)
            try:
                test(pathlib.Path(folder))
            except AssertionError as error:
                if name in KNOWN_MISSES:
                    print(f"  listed miss: {name} {error}")
                    missed += 1
                    continue
                print(f"  FAILED: {error}")
                failed += 1
                continue
            except subprocess.TimeoutExpired:
                print("  FAILED: ngspice timed out")
                failed += 1
                continue
            passed += 1
    if missed:
        print(f"{missed} listed misses")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
