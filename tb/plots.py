#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from records import PHASE_BENCHES, figures, phase_points, run_figures  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

# Spur levels of each chain deck's slots, in dBm
LEVELS = {"transfer": [-58, -55, -52, -49, -46], "conversion": [-55, -52], "faint": [-65, -62]}

# Model parameters and the model bench figures that carry them
PARAMETERS = {"MIXER_GAIN_DB": "mixer_gain_db", "MIXER_LAG_DEG": "mixer_lag_deg",
              "IFAMP_GAIN_DB": "ifamp_gain_db", "LADDER_POLE1_MHZ": "ladder_pole1_mhz",
              "LADDER_POLE2_MHZ": "ladder_pole2_mhz", "DAC_FULL_SCALE_MV": "dac_full_scale_mv",
              "DAC_CODE0_MV": "dac_code0_mv"}


def chain_codes(out, corner):
    """Collect the transistor chain's codes at one corner, as level and code pairs."""
    points = []
    for bench, levels in LEVELS.items():
        path = pathlib.Path(out) / "spec" / bench / corner / "run.log"
        if not path.is_file():
            continue
        codes = run_figures(out, bench, corner).get("code", [])
        if len(codes) != len(levels):
            raise ValueError(f"{bench} at {corner}: {len(codes)} codes for {len(levels)} slots")
        points += zip(levels, codes)
    if not points:
        raise ValueError(f"no chain codes at {corner} under {out}")
    return sorted(set(points))


def model_parameters(out, corner):
    """Read the parameters that the model bench set at one corner, from its command log."""
    path = pathlib.Path(out) / "spec" / "model" / corner / "command.log"
    if not path.is_file():
        raise ValueError(f"no model bench log at {path}")
    found = figures(path.read_text(errors="replace"))
    values = {}
    for parameter, figure in PARAMETERS.items():
        numbers = found.get(figure, [])
        if len(numbers) != 1:
            raise ValueError(f"model at {corner}: expected one {figure}, found {len(numbers)}")
        values[parameter] = numbers[0]
    return values


class Model:
    """The sequencer and the real-number model, compiled once a corner."""

    def __init__(self, work, corner, parameters):
        self.image = pathlib.Path(work) / f"model_{corner}.vvp"
        self.image.parent.mkdir(parents=True, exist_ok=True)
        overrides = [f"-Peis_model_top.{name}={value!r}" for name, value in parameters.items()]
        subprocess.run(["iverilog", "-g2012", "-o", str(self.image), *overrides,
                        str(ROOT / "rtl" / "eis_seq.sv"), str(ROOT / "model" / "eis_model.sv"),
                        str(ROOT / "tb" / "model_top.sv")], check=True)

    def code(self, level_dbm, phase_deg=0.0):
        result = subprocess.run(["vvp", "-n", str(self.image), f"+level_dbm={level_dbm}",
                                 f"+phase_deg={phase_deg}"],
                                capture_output=True, text=True, check=True, timeout=60)
        for line in result.stdout.splitlines():
            if line.startswith("code = "):
                return int(line.split("=")[1])
        raise ValueError(f"the model printed no code at {level_dbm} dBm")


def plot_transfer(signoff_out, model_out, work, target):
    """Code against input power at the three corners."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    levels = [-70 + 0.25 * step for step in range(121)]
    for corner in CORNERS:
        print(f"model curve at {corner}")
        source = signoff_out if corner == "typical" else model_out
        model = Model(work, corner, model_parameters(source, corner))
        axes.step(levels, [model.code(level) for level in levels], where="post",
                  color=COLOURS[corner], linewidth=1, label=f"model, {corner}")
        points = chain_codes(signoff_out, corner)
        axes.plot([level for level, _ in points], [code for _, code in points], "o",
                  color=COLOURS[corner], label=f"transistors, {corner}")
    axes.set_xlabel("spur power at rf_in, dBm")
    axes.set_ylabel("code")
    axes.set_ylim(0, 64)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_phase(signoff_out, phase_out, work, target):
    """Code against the phase between spur and reference at typical."""
    points = phase_points(phase_out, PHASE_BENCHES, "typical")
    model = Model(work, "typical", model_parameters(signoff_out, "typical"))
    phases = list(range(-90, 91, 3))
    print("model phase curve at typical")
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.step(phases, [model.code(-49, phase) for phase in phases], where="mid",
              color="tab:blue", linewidth=1, label="model")
    axes.plot([phase for phase, _ in points], [code for _, code in points], "o", color="tab:blue",
              label="transistors")
    axes.set_xlabel("spur phase against the reference, degrees")
    axes.set_ylabel("code at -49 dBm")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_waveform(waveform_out, target):
    """Ladder, threshold and controls through one conversion."""
    path = pathlib.Path(waveform_out) / "spec" / "waveform" / "typical" / "waveform.txt"
    if not path.is_file():
        raise ValueError(f"no waveform at {path}")
    names = ["ladder", "threshold", "en", "pd", "rf_short", "az1", "az2", "bypass", "strobe",
             "valid", "cmp"]
    columns = {name: ([], []) for name in names}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise ValueError(f"garbled waveform line: {line[:60]}")
        for index, name in enumerate(names):
            columns[name][0].append(float(fields[2 * index]) * 1e6)
            columns[name][1].append(float(fields[2 * index + 1]))
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    analog.plot(*columns["ladder"], color="tab:blue", linewidth=0.8, label="ladder, lpf_p - lpf_n")
    analog.plot(*columns["threshold"], color="tab:orange", linewidth=0.8, label="threshold, dac - zero")
    analog.set_ylabel("mV")
    analog.grid(True, linewidth=0.3)
    analog.legend(fontsize=7)
    supply = max(columns["en"][1])
    for offset, name in enumerate(["en", "pd", "rf_short", "az1", "az2", "bypass", "strobe", "cmp", "valid"]):
        times, values = columns[name]
        logic.plot(times, [offset * 1.5 + value / supply for value in values], linewidth=0.8)
        logic.text(-0.02, offset * 1.5 + 0.3, name, fontsize=7, ha="right",
                   transform=logic.get_yaxis_transform())
    logic.set_yticks([])
    logic.set_xlabel("time, us")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="output of signoff run on the chain")
    parser.add_argument("--model", required=True, help="output of the model bench at the other corners")
    parser.add_argument("--phase", required=True, help="output of make phase")
    parser.add_argument("--waveform", required=True, help="output of the waveform bench")
    parser.add_argument("--work", required=True, help="scratch folder")
    parser.add_argument("--into", required=True, help="folder for the PNGs")
    args = parser.parse_args()
    into = pathlib.Path(args.into)
    into.mkdir(parents=True, exist_ok=True)
    try:
        print("plotting code against input power")
        plot_transfer(args.signoff, args.model, args.work, into / "code_vs_power.png")
        print("plotting code against phase")
        plot_phase(args.signoff, args.phase, args.work, into / "code_vs_phase.png")
        print("plotting the conversion waveform")
        plot_waveform(args.waveform, into / "conversion_waveform.png")
    except (ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
