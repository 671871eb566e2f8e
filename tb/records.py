#!/usr/bin/env python3
"""Recorded-run tables"""

import argparse
import datetime
import math
import pathlib
import re
import sys
import tomllib

# Figures kept from each bench at the crossings, with a short description
CROSSING_FIGURES = {
    "bias_check": [("ib_mix_ua", "mixer bias, uA"), ("ib_if_ua", "IF bias, uA"),
                   ("ib_comp_ua", "comparator bias, uA"), ("ib_dac_ua", "DAC bias, uA"),
                   ("idd_pd_ua", "power-down current, uA")],
    "mixer_gain": [("conversion_gain_db", "conversion gain, dB"),
                   ("out_cm_v", "output common mode, V")],
    "ifamp_gain": [("gain_db", "gain, dB"), ("gain_ratio_p300", "gain at +300 mV over gain at 0"),
                   ("gain_ratio_n300", "gain at -300 mV over gain at 0"),
                   ("tail_vsd_1", "first tail drop, V")],
    "lpf_ac": [("corner_mhz", "corner, MHz"), ("settle_ns", "settling, ns"),
               ("az_residual_ppm", "residual at the end of auto-zero, ppm")],
    "dac_steps": [("full_scale_mv", "full scale, mV"), ("min_step_mv", "least step, mV"),
                  ("dnl_max", "worst DNL, codes"), ("settle_ns", "MSB settling, ns")],
    "comp_decide": [("errors", "wrong or unheld decisions"), ("delay_ns", "decision delay, ns")],
    "az_loop": [("pm_deg", "phase margin, deg"), ("gain1", "first stage gain"),
                ("gain2", "second stage gain")],
    "conversion": [("code_m55", "code at -55 dBm"), ("code_m52", "code at -52 dBm"),
                   ("code_step_3db", "step, codes"), ("valid_time_us", "enable to valid, us")],
}

# Figures of the switched rail with the routed cells
RAIL_FIGURES = {
    "rail": [("rail_ns", "rail within 2% of vdd after en, ns"), ("ready_ns", "ready after en, ns"),
             ("start_ns", "pd falls after en, ns"), ("valid_time_us", "valid after en, us"),
             ("code_i", "signed code of I"), ("code_q", "signed code of Q"),
             ("seq_droop_pct", "worst sag from ready until valid, %"),
             ("active_ua", "mean current of the rail and eis_pgate from ready until valid, uA")],
}

# Decks of the reference phase sweep
PHASE_BENCHES = ["phase_a", "phase_b", "phase_c"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figure_lines(text):
    """Yield the name and the text of the value of every 'name = value' line, in order."""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            yield match.group(1), match.group(2)


def figures(text):
    """Collect every 'name = number' line of a run log, skipping values that are no finite number."""
    found = {}
    for name, value in figure_lines(text):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            found.setdefault(name, []).append(number)
    return found


def shown(values):
    """One value as it is, several as their range."""
    if not values:
        return "no figure"
    low, high = f"{min(values):.4g}", f"{max(values):.4g}"
    return low if low == high else f"{low} to {high}"


def corner_legend(config, corners):
    """List what each corner sets, from the configuration that defines it."""
    defined = {corner["name"]: corner for corner in tomllib.loads(config.read_text()).get("corner", [])}
    lines = [".. list-table:: corners", "   :header-rows: 1", "",
             "   * - Corner", "     - Process", "     - Supply, V", "     - Temperature, C",
             "     - Passives"]
    for name in corners:
        corner = defined[name]
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                  f"     - {corner['temp']}", f"     - {corner.get('res', 'typical')}"]
    return lines + [""]


def crossing_table(out, corners, command, config=None, benches=None, title="Corner crossings",
                   netlists="The drawn cells (eis_mixer and eis_ifamp) are simulated extracted "
                            "from their layouts, and the other cells as schematics.", commit=None):
    """Tabulate each bench's kept figures at each corner, from the run logs under out."""
    lines = [title, "=" * len(title), "", f"{generated(command, commit)}. {netlists}", ""]
    if config is not None:
        lines += corner_legend(pathlib.Path(config), corners)
    missing = 0
    for bench, kept in (benches or CROSSING_FIGURES).items():
        logs = {}
        for corner in corners:
            path = pathlib.Path(out) / "spec" / bench / corner / "run.log"
            logs[corner] = figures(path.read_text(errors="replace")) if path.is_file() else None
        lines += [f".. list-table:: {bench}", "   :header-rows: 1", "",
                  "   * - Figure"]
        lines += [f"     - {corner}" for corner in corners]
        for name, about in kept:
            lines.append(f"   * - {about}")
            for corner in corners:
                if logs[corner] is None:
                    lines.append("     - no run")
                    missing += 1
                    continue
                values = logs[corner].get(name, [])
                missing += not values
                lines.append(f"     - {shown(values)}")
        lines.append("")
    return "\n".join(lines), missing


def run_figures(out, bench, corner):
    """Read one run's figures, failing when its log is missing."""
    path = pathlib.Path(out) / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise ValueError(f"no run log for {bench} at {corner}: {path}")
    return figures(path.read_text(errors="replace"))


def one_figure(found, name, where):
    """Take a figure printed exactly once, failing when it is missing or repeated."""
    values = found.get(name, [])
    if len(values) != 1:
        raise ValueError(f"{where}: expected one {name}, found {len(values)}")
    return values[0]


# Noise sources ahead of the quad: the RF port, its switch and coupling, the transconductors,
# their tail and bias replicas and the fold sources
AHEAD_OF_QUAD = {"xsser", "xssha", "xsshb", "xcca1", "xccb1", "xrba", "xrbb", "xm1", "xm2",
                 "xmnt", "xmnd", "xmndc", "xmnc", "xmnf", "xmqr", "xmpd", "xmf1", "xmf2", "xpdm",
                 "xpdf", "xpdfp", "xpdfn"}
RF_PORT = {"onoise_rsource", "onoise_rterm"}

# Auto-zero's two samples lie about 1 us apart, and 398 MHz is the grid point nearest 400 MHz
SAMPLE_SPACING = 1e-6
REFERENCE_HZ = 400e6


def read_raw(path):
    """Read an ngspice ASCII raw file of real vectors into a dictionary of lists."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no raw file: {path}")
    text = path.read_text(errors="replace")
    if "Values:\n" not in text:
        raise ValueError(f"{path}: no values")
    head, body = text.split("Values:\n", 1)
    names, inside = [], False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            inside = True
        elif inside:
            fields = line.split("\t")
            if len(fields) < 3:
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(fields[2])
    try:
        values = [float(line.split("\t")[-1]) for line in body.splitlines() if line.strip()]
    except ValueError as error:
        raise ValueError(f"{path}: garbled value ({error})") from None
    if not names or len(values) % len(names):
        raise ValueError(f"{path}: {len(values)} values for {len(names)} vectors")
    points = len(values) // len(names)
    return {name: values[index::len(names)] for index, name in enumerate(names)}, points


def read_columns(path):
    """Read wrdata's scale and value columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no data file: {path}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (IndexError, ValueError):
            raise ValueError(f"{path}: garbled line {line!r}") from None
    return rows


def is_ahead_of_quad(name):
    parts = name.split(".")
    return name in RF_PORT or (len(parts) > 2 and parts[1] == "xmixer" and parts[2] in AHEAD_OF_QUAD)


def switched_noise(run):
    """Estimate the noise at the comparator from a frozen-quad run's per-source spectra.

    Sources after the quad are kept at baseband. Sources ahead of it are taken at the grid
    point nearest 400 MHz and brought to baseband through the transimpedance from the
    folded nodes to the ladder, as a hard-switched quad does. Both are weighted by
    auto-zero's difference of two samples and integrated.
    """
    spectra, points = read_raw(pathlib.Path(run) / "noise_spectra.raw")
    transfer = read_columns(pathlib.Path(run) / "h_ladder.txt")
    frequency = spectra.get("frequency")
    if frequency is None or len(transfer) != points:
        raise ValueError(f"{run}: {len(transfer)} transfer points for {points} noise points")
    if any(abs(row[0] / hz - 1) > 1e-6 for row, hz in zip(transfer, frequency)):
        raise ValueError(f"{run}: the transfer and the noise are on different grids")

    # Take each source's own total, not its parts
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    reference = min(range(points), key=lambda index: abs(frequency[index] - REFERENCE_HZ))
    ahead = [name for name in totals if is_ahead_of_quad(name)]
    if not ahead:
        raise ValueError(f"{run}: no source ahead of the quad")

    # Check that the sources add up to the total
    for index in range(points):
        added = sum(spectra[name][index] ** 2 for name in totals)
        if abs(added - spectra["onoise_spectrum"][index] ** 2) > 0.01 * added:
            raise ValueError(f"{run}: sources do not add up at {frequency[index]:.3g} Hz")

    # Refer the sources ahead of the quad to the folded nodes near 400 MHz
    folded = sum(spectra[name][reference] ** 2 for name in ahead) / transfer[reference][1] ** 2
    after_quad, moved = [], []
    for index in range(points):
        after_quad.append(sum(spectra[name][index] ** 2 for name in totals if name not in ahead))
        moved.append(transfer[index][1] ** 2 * folded)

    def integrated(density):
        weighted = [value * 4 * math.sin(math.pi * hz * SAMPLE_SPACING) ** 2
                    for value, hz in zip(density, frequency)]
        return sum((weighted[index] + weighted[index + 1]) / 2 * (frequency[index + 1] - frequency[index])
                   for index in range(points - 1))

    after, ahead_total = integrated(after_quad), integrated(moved)
    return {"code_noise": math.sqrt(after + ahead_total), "after_quad": math.sqrt(after),
            "ahead_of_quad": math.sqrt(ahead_total)}


def noise_estimate(out, corner):
    """Refer one corner's noise at the comparator to the code and to the input."""
    noise = run_figures(out, "noise", corner)
    where = f"noise at {corner}"
    ratio = one_figure(noise, "rppd_noise_ratio", where)

    # Refuse a run whose poly resistors are silent
    if not 0.9 <= ratio <= 1.1:
        raise ValueError(f"{where}: rppd gives {ratio:.3g} of its thermal noise")
    estimate = switched_noise(pathlib.Path(out) / "spec" / "noise" / corner)
    mixer_db = one_figure(run_figures(out, "mixer_gain", corner), "conversion_gain_db", f"mixer_gain at {corner}")
    ifamp_db = one_figure(run_figures(out, "ifamp_gain", corner), "gain_db", f"ifamp_gain at {corner}")
    full_scale = one_figure(run_figures(out, "dac_steps", corner), "full_scale_mv", f"dac_steps at {corner}")

    # Divide by the in-phase gain to the ladder, then express the peak as dBm into 50 ohm
    lsb = full_scale * 1e-3 / 64
    peak = estimate["code_noise"] / 10 ** ((mixer_db + ifamp_db) / 20)
    return {"code_noise_mv": estimate["code_noise"] * 1e3,
            "after_quad_mv": estimate["after_quad"] * 1e3,
            "ahead_of_quad_mv": estimate["ahead_of_quad"] * 1e3,
            "lsb_mv": lsb * 1e3,
            "codes_rms": estimate["code_noise"] / lsb,
            "input_dbm": 10 * math.log10(peak ** 2 / 0.1),
            "rppd_noise_ratio": ratio}


def noise_table(out, corners, command):
    """Tabulate the noise estimate at each corner and name the noisiest."""
    estimates = {corner: noise_estimate(out, corner) for corner in corners}
    noisiest = max(corners, key=lambda corner: estimates[corner]["codes_rms"])
    rows = [("code_noise_mv", "noise at the comparator, mV rms", "{:.2f}"),
            ("ahead_of_quad_mv", "from ahead of the quad, mV rms", "{:.2f}"),
            ("after_quad_mv", "from the quad onwards, mV rms", "{:.2f}"),
            ("lsb_mv", "one code, mV", "{:.3f}"),
            ("codes_rms", "code noise, codes rms", "{:.2f}"),
            ("input_dbm", "referred to the input, dBm", "{:.1f}"),
            ("rppd_noise_ratio", "rppd noise over 4kTR", "{:.3f}")]
    lines = ["Noise estimate", "==============", "",
             f"Generated by ``tb/records.py`` from ``{command}`` on "
             f"{datetime.date.today().isoformat()}, on the schematics of every cell. ngspice has no "
             "periodic noise analysis, so these figures are an estimate from ``.noise`` with the "
             "quad frozen in one switched state (``tb/noise.sp``). Sources from the quad onwards "
             "count at baseband, and sources ahead of the quad count at 400 MHz, from where the "
             "switching quad brings them down. Both are weighted by auto-zero's difference of two "
             f"samples 1 us apart. The noisiest corner is {noisiest}.", "",
             ".. list-table:: noise", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for key, about, style in rows:
        lines.append(f"   * - {about}")
        lines += [f"     - {style.format(estimates[corner][key])}" for corner in corners]
    return "\n".join(lines + [""]), noisiest


def phase_points(out, benches, corner):
    """Pair every slot's phase with its code, in the order of the runs."""
    points = []
    for bench in benches:
        found = run_figures(out, bench, corner)
        phases, codes = found.get("phase_deg", []), found.get("code", [])
        if not phases or len(phases) != len(codes):
            raise ValueError(f"{bench} at {corner}: {len(phases)} phases against {len(codes)} codes")
        points += zip(phases, codes)
    return sorted(points)


def phase_peak(points):
    """Fit code = a cos(phase) + b sin(phase) + c to the codes off the floor, and give the peak's phase."""
    kept = [(phase, code) for phase, code in points if code > 0]
    if len(kept) < 3:
        raise ValueError(f"only {len(kept)} codes above zero to fit")

    # Solve the three normal equations by Cramer's rule
    basis = [[math.cos(math.radians(phase)), math.sin(math.radians(phase)), 1.0] for phase, _ in kept]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * code for row, (_, code) in zip(basis, kept)) for i in range(3)]

    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = determinant(normal)
    if abs(whole) < 1e-9:
        raise ValueError("the phases do not fix a cosine")
    solved = []
    for column in range(3):
        swapped = [row[:column] + [right[index]] + row[column + 1:] for index, row in enumerate(normal)]
        solved.append(determinant(swapped) / whole)
    cosine, sine, _ = solved
    return math.degrees(math.atan2(sine, cosine)), math.hypot(cosine, sine)


def phase_table(out, benches, corner, command):
    """Tabulate code against phase and the fitted peak."""
    points = phase_points(out, benches, corner)
    peak, amplitude = phase_peak(points)
    best = max(points, key=lambda point: point[1])
    lines = ["Reference phase sweep", "=====================", "",
             f"Generated by ``tb/records.py`` from ``{command}`` on "
             f"{datetime.date.today().isoformat()}, at {corner}, with eis_mixer and eis_ifamp "
             "extracted and the other cells as schematics. The spur is -49 dBm, and a positive phase "
             f"means that it leads the reference. A cosine fitted to the codes above zero peaks at "
             f"{peak:.1f} degrees with an amplitude of {amplitude:.1f} codes, and the highest code "
             f"read is {best[1]:.0f} at {best[0]:.0f} degrees.", "",
             ".. list-table:: code against phase", "   :header-rows: 1", "",
             "   * - Phase, degrees", "     - Code"]
    for phase, code in points:
        lines += [f"   * - {phase:.0f}", f"     - {code:.0f}"]
    return "\n".join(lines + [""]), peak


def demo_summary(out, corner):
    """Say in one sentence what the demonstration conversion read."""
    found = run_figures(out, "conversion", corner)
    where = f"conversion at {corner}"
    low = one_figure(found, "code_m55", where)
    high = one_figure(found, "code_m52", where)
    step = one_figure(found, "code_step_3db", where)
    if step != high - low:
        raise ValueError(f"{where}: step {step:g} is not {high:g} less {low:g}")
    return (f"At the {corner} corner a -55 dBm spur reads code {low:.0f} and a -52 dBm spur "
            f"reads code {high:.0f}, a step of {step:.0f} codes for 3 dB.")


# Spur levels of the chain decks' slots, in dBm
CHAIN_LEVELS = {"transfer": [-58, -55, -52, -49, -46], "faint": [-65, -62]}
NO_CODE = re.compile(r"^\s*slot (\d+) gave no valid code\s*$")


def slot_codes(text, slots):
    """Read each slot's code in slot order, with None where a slot gave no valid code."""
    codes = []
    for line in text.splitlines():
        failed = NO_CODE.match(line)
        if failed:
            slot = int(failed.group(1))
            if slot != len(codes) + 1:
                raise ValueError(f"slot {slot} reported after {len(codes)} slots")
            codes.append(None)
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != "code":
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"code is no number: {match.group(2)!r}") from None
        if value != int(value) or not 0 <= value <= 63:
            raise ValueError(f"code {match.group(2)} is no whole number from 0 to 63")
        codes.append(int(value))
    if len(codes) > slots:
        raise ValueError(f"{len(codes)} slots reported for {slots}")
    return codes


def chain_readings(out, corners):
    """Give every corner's level, deck, code and note, lowest level first."""
    readings = {}
    for corner in corners:
        rows = []
        for deck, levels in CHAIN_LEVELS.items():
            path = pathlib.Path(out) / "spec" / deck / corner / "run.log"
            if not path.is_file():
                rows += [(level, deck, None, "no run") for level in levels]
                continue
            try:
                codes = slot_codes(path.read_text(errors="replace"), len(levels))
            except ValueError as error:
                raise ValueError(f"{deck} at {corner}: {error}") from None
            for index, level in enumerate(levels):
                if index >= len(codes):
                    rows.append((level, deck, None, "run ended"))
                elif codes[index] is None:
                    rows.append((level, deck, None, "no valid code"))
                else:
                    rows.append((level, deck, codes[index], ""))
        readings[corner] = sorted(rows)
    return readings


# Decks of the quadrature sweep and their spur phases, in slot order
QUADRATURE_DECKS = {"quad_a": [0, 45, 90], "quad_b": [135, 180, 225], "quad_c": [270, 315]}
QUADRATURE_POWER = "quad_power"

# Mixer lag at 400 MHz from the model bench, in degrees, and the one the chip reads against
CORNER_LAG = {"typical": 17.81, "slow_cold": 19.31, "fast_hot": 17.40}
READ_LAG = CORNER_LAG["typical"]
NO_READING = re.compile(r"^\s*slot (\d+) gave no quadrature reading\s*$")


def signed_code(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {name} is no number: {text!r}") from None
    if value != int(value) or not -63 <= value <= 63:
        raise ValueError(f"{where}: {name} {text} is no whole number from -63 to 63")
    return int(value)


def quadrature_slots(text, phases, where):
    """Read each slot's spur phase and signed codes, with None for a slot without a reading."""
    slots = []
    for line in text.splitlines():
        failed = NO_READING.match(line)
        if failed:
            if not slots or int(failed.group(1)) != len(slots) or slots[-1][1] is not None:
                raise ValueError(f"{where}: misplaced line {line.strip()!r}")
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name == "spur_deg":
            try:
                slots.append([float(value), None, None])
            except ValueError:
                raise ValueError(f"{where}: spur_deg is no number: {value!r}") from None
        elif name in ("code_i", "code_q"):
            column = 1 if name == "code_i" else 2
            if not slots or slots[-1][column] is not None:
                raise ValueError(f"{where}: {name} outside a slot or given twice")
            slots[-1][column] = signed_code(value, name, where)
    if [phase for phase, _, _ in slots] != [float(phase) for phase in phases]:
        raise ValueError(f"{where}: spur phases {[phase for phase, _, _ in slots]} for {phases}")
    for phase, code_i, code_q in slots:
        if (code_i is None) != (code_q is None):
            raise ValueError(f"{where}: only one code at {phase:g} degrees")
    return [(phase, None if code_i is None else (code_i, code_q)) for phase, code_i, code_q in slots]


def wrapped(angle):
    """Wrap an angle in degrees into -180 to 180."""
    return angle - 360 * math.floor((angle + 180) / 360)


def quadrature_point(phase, code_i, code_q, lag):
    """Read phase, its error against the spur's, and the magnitude, for one measurement."""
    read = (math.degrees(math.atan2(code_q, code_i)) + lag) % 360
    return read, wrapped(read - phase), math.hypot(code_i, code_q)


def quadrature_readings(out, corners):
    """Give every corner's power-mode code and its sweep, phase by phase."""
    readings = {}
    for corner in corners:
        power = pathlib.Path(out) / "spec" / QUADRATURE_POWER / corner / "run.log"
        codes = slot_codes(power.read_text(errors="replace"), 1) if power.is_file() else []
        points = []
        for deck, phases in QUADRATURE_DECKS.items():
            path = pathlib.Path(out) / "spec" / deck / corner / "run.log"
            if not path.is_file():
                points += [(phase, None) for phase in phases]
                continue
            points += quadrature_slots(path.read_text(errors="replace"), phases, f"{deck} at {corner}")
        readings[corner] = (codes[0] if codes else None, points)
    return readings


def quadrature_table(out, corners, command, commit=None):
    """Tabulate the sweep at each corner against the power mode's code."""
    readings = quadrature_readings(out, corners)
    missing = 0
    summary, tables = [], []
    for corner in corners:
        if corner not in CORNER_LAG:
            raise ValueError(f"no mixer lag for corner {corner}")
        power, points = readings[corner]
        missing += power is None
        own, typical = [], []
        rows = [f".. list-table:: quadrature at {corner}", "   :header-rows: 1", "",
                "   * - Spur, degrees", "     - I", "     - Q", "     - Read, degrees",
                "     - Error, degrees", "     - Error with 17.81, degrees", "     - Magnitude",
                "     - Against power mode"]
        for phase, codes in points:
            rows.append(f"   * - {phase:.0f}")
            if codes is None:
                missing += 1
                rows += ["     - no reading"] + ["     - none"] * 6
                continue
            read, error, magnitude = quadrature_point(phase, *codes, CORNER_LAG[corner])
            _, error_typical, _ = quadrature_point(phase, *codes, READ_LAG)
            own.append(error)
            typical.append(error_typical)
            against = "no code" if power is None else f"{magnitude - power:+.1f}"
            rows += [f"     - {codes[0]}", f"     - {codes[1]}", f"     - {read:.1f}", f"     - {error:+.1f}",
                     f"     - {error_typical:+.1f}", f"     - {magnitude:.1f}", f"     - {against}"]
        tables += rows + [""]
        worst = (f"worst phase error {max(map(abs, own)):.1f} degrees with its own lag of "
                 f"{CORNER_LAG[corner]:.2f} and {max(map(abs, typical)):.1f} with 17.81" if own else "no reading")
        code = "no power-mode code" if power is None else f"power-mode code {power}"
        summary.append(f"At {corner} the sweep gives a {worst}, against a {code}.")
    lines = ["Quadrature sweep", "================", "",
             f"{generated(command, commit)}, with eis_mixer and eis_ifamp extracted and the other cells as "
             "schematics. Each measurement is one quadrature slot (mode 1, mode dropped 20 ns after en) "
             "with a -49 dBm spur at the given phase, leading the reference. The read phase is "
             "atan2(Q, I) plus the corner's mixer lag from the model bench, and the error is wrapped "
             "to 180 degrees. The magnitude sqrt(I^2 + Q^2) is given against the power mode's code for "
             "the same spur in phase, from one power-mode slot at each corner.", "", " ".join(summary), ""]
    return "\n".join(lines + tables), missing


def generated(command, commit):
    where = f" at commit {commit}" if commit else ""
    return f"Generated by ``tb/records.py`` from ``{command}`` on {datetime.date.today().isoformat()}{where}"


def transfer_table(out, corners, command, commit=None, config=None):
    """Tabulate the chain's codes against input power, and give the same rows as CSV."""
    readings = chain_readings(out, corners)
    failed = sum(code is None for rows in readings.values() for _, _, code, _ in rows)
    outcome = ("Every slot gave a code." if not failed else
               f"{failed} of {sum(map(len, readings.values()))} slots gave no code.")
    lines = ["Codes against input power", "=========================", "",
             f"{generated(command, commit)}. The drawn cells (eis_mixer and eis_ifamp) are "
             "simulated extracted from their layouts, and the other cells as schematics. The spur "
             "is in phase with the reference, one slot a level, from the ``transfer`` deck (-58 to "
             f"-46 dBm) and the ``faint`` deck (-65 and -62 dBm). {outcome}", ""]
    if config is not None:
        lines += corner_legend(pathlib.Path(config), corners)
    lines += [".. list-table:: code against input power", "   :header-rows: 1", "",
              "   * - Input, dBm", "     - Deck"]
    lines += [f"     - {corner}" for corner in corners]
    first = readings[corners[0]]
    for index, (level, deck, _, _) in enumerate(first):
        lines += [f"   * - {level}", f"     - {deck}"]
        for corner in corners:
            _, _, code, note = readings[corner][index]
            lines.append(f"     - {note if code is None else code}")

    # Write the CSV for the plots
    rows = [f"# {generated(command, commit).replace('``', '')}. Code is empty where a slot gave no code.",
            "corner,deck,level_dbm,code"]
    for corner in corners:
        rows += [f"{corner},{deck},{level},{'' if code is None else code}"
                 for level, deck, code, _ in readings[corner]]
    return "\n".join(lines + [""]), "\n".join(rows + [""]), failed


# Model bench figures: parameter or row name, figure, format
MODEL_FIGURES = [("MIXER_GAIN_DB", "mixer_gain_db", "{:.2f}"),
                 ("MIXER_LAG_DEG", "mixer_lag_deg", "{:.2f}"),
                 ("IFAMP_GAIN_DB", "ifamp_gain_db", "{:.2f}"),
                 ("LADDER_POLE1_MHZ", "ladder_pole1_mhz", "{:.2f}"),
                 ("LADDER_POLE2_MHZ", "ladder_pole2_mhz", "{:.3f}"),
                 ("DAC_FULL_SCALE_MV", "dac_full_scale_mv", "{:.2f}"),
                 ("DAC_CODE0_MV", "dac_code0_mv", "{:.3g}"),
                 ("p20, model, dBm", "p20_model_dbm", "{:.1f}"),
                 ("p20, transistors, dBm", "p20_chain_dbm", "{:.1f}"),
                 ("p20 difference, dB", "p20_error_db", "{:.1f}"),
                 ("model conversions", "model_conversions", "{:.0f}"),
                 ("chain conversions", "chain_conversions", "{:.0f}"),
                 ("cost, core-minutes", "core_minutes", "{:.1f}")]
MODEL_FAILED = re.compile(r"^model bench failed: (.*)$", re.MULTILINE)


def model_results(out, corner):
    """Read one corner's model bench log into its figures and its failure, if any."""
    path = pathlib.Path(out) / "spec" / "model" / corner / "command.log"
    if not path.is_file():
        return None, "no run"
    text = path.read_text(errors="replace")
    found = figures(text)
    values = {}
    for _, name, _ in MODEL_FIGURES:
        numbers = found.get(name, [])
        if len(numbers) > 1:
            raise ValueError(f"model at {corner}: {name} printed {len(numbers)} times")
        if numbers:
            values[name] = numbers[0]
    failure = MODEL_FAILED.search(text)
    return values, failure.group(1).strip() if failure else ""


def model_table(out, corners, command, commit=None):
    """Tabulate the model bench's parameters and p20 at each corner."""
    results = {corner: model_results(out, corner) for corner in corners}
    missing = 0
    lines = [".. list-table:: model bench", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for about, name, style in MODEL_FIGURES:
        lines.append(f"   * - {about}")
        for corner in corners:
            values, _ = results[corner]
            if values is None or name not in values:
                missing += 1
                lines.append("     - no figure")
            else:
                lines.append(f"     - {style.format(values[name])}")
    failures = []
    for corner, (values, failure) in results.items():
        if values is None:
            failures.append(f"At {corner} the bench left no log.")
        elif failure:
            failures.append(f"At {corner} the bench failed: {failure}.")
    head = ["Model bench", "===========", "",
            f"{generated(command, commit)}. The bench (``tb/model_bench.py``) sets the model's "
            "parameters from short block decks on the corner's netlist, with eis_mixer and eis_ifamp "
            "extracted, and then finds the least input power that reads code 20 or more, to "
            "0.1 dB, in the model and in the transistor chain.", ""]
    if failures:
        head += [" ".join(failures), ""]
    return "\n".join(head + lines + [""]), missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="signoff sim output folder")
    parser.add_argument("corners", help="corners, with commas between them")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--config", help="the configuration that defines the corners")
    parser.add_argument("--table", choices=["crossings", "noise", "phase", "demo", "transfer", "model",
                                            "rail", "quadrature"],
                        default="crossings")
    parser.add_argument("--commit", help="the commit that the runs were made at")
    parser.add_argument("--csv", help="where the transfer table's CSV goes")
    args = parser.parse_args()
    corners = args.corners.split(",")

    # Write failed slots and missing figures into the table, then fail
    if args.table in ("transfer", "model", "quadrature"):
        try:
            if args.table == "quadrature":
                print(f"tabulating the quadrature sweep at {len(corners)} corners", file=sys.stderr)
                table, missing = quadrature_table(args.out, corners, args.command, args.commit)
            elif args.table == "transfer":
                if args.csv is None:
                    parser.error("the transfer table needs --csv")
                print(f"tabulating the transfer at {len(corners)} corners", file=sys.stderr)
                table, rows, missing = transfer_table(args.out, corners, args.command, args.commit,
                                                      args.config)
                pathlib.Path(args.csv).write_text(rows)
            else:
                print(f"tabulating the model bench at {len(corners)} corners", file=sys.stderr)
                table, missing = model_table(args.out, corners, args.command, args.commit)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(table)
        if missing:
            print(f"{missing} codes or figures missing", file=sys.stderr)
            return 1
        return 0

    # Fail on any missing or garbled figure of the noise and phase runs
    if args.table not in ("crossings", "rail"):
        try:
            if args.table == "demo":
                print(demo_summary(args.out, corners[0]))
                return 0
            if args.table == "noise":
                print(f"tabulating noise at {len(corners)} corners", file=sys.stderr)
                table, _ = noise_table(args.out, corners, args.command)
            else:
                print(f"tabulating the phase sweep at {corners[0]}", file=sys.stderr)
                table, _ = phase_table(args.out, PHASE_BENCHES, corners[0], args.command)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(table)
        return 0
    if args.config is None:
        parser.error(f"the {args.table} table needs --config")
    if args.table == "rail":
        print(f"tabulating the switched rail at {len(corners)} corners", file=sys.stderr)
        table, missing = crossing_table(
            args.out, corners, args.command, args.config, RAIL_FIGURES, "Switched rail",
            "The routed sequencer's kit cells run at transistor level behind eis_pgate, both as "
            "schematics, in quadrature mode from en until valid, with 20 fF on each output in place "
            "of the macro and an ideal comparator that settles I on +42 and Q on -21.", args.commit)
    else:
        print(f"tabulating {len(CROSSING_FIGURES)} benches at {len(corners)} corners", file=sys.stderr)
        table, missing = crossing_table(args.out, corners, args.command, args.config)
    print(table)
    if missing:
        print(f"{missing} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
