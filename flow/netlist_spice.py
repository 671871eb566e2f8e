#!/usr/bin/env python3
"""Sequencer netlist to SPICE"""

import argparse
import pathlib
import re
import sys

# Subcircuit pins, in the order of the testbench rig's sequencer
PORTS = (["vdd", "vss", "clk", "rst_n", "en", "cmp", "mode", "pd_n", "rf_short", "az1", "az2", "bypass",
          "strobe"]
         + ["row0_n"] + [f"row{bit}" for bit in range(1, 8)] + ["col0_n"] + [f"col{bit}" for bit in range(1, 8)]
         + ["swap", "ref_q"] + [f"code{bit}" for bit in range(6)] + [f"code_i{bit}" for bit in range(7)]
         + [f"code_q{bit}" for bit in range(7)] + ["valid"])
BUSES = {"row": 8, "col": 8, "code": 6, "code_i": 7, "code_q": 7}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
SCALARS = set(PORTS[2:13] + ["row0_n", "col0_n", "swap", "ref_q", "valid"])

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\d+\])?"
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(" + IDENTIFIER + r"|1'b[01])?\s*\)")


class NetlistError(Exception):
    pass


def spice_net(name):
    """Map a Verilog net or bus bit to a SPICE node name."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    bit = re.fullmatch(r"(.*?)\s*\[(\d+)\]", name)
    if bit and bit.group(1) in BUSES:
        return f"{bit.group(1)}{bit.group(2)}"
    if name in SCALARS:
        return name
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_cells(library):
    """Return each kit cell's pin order and its subcircuit text."""
    cells = {}
    text = library.read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        pins = match.group(2).split()
        cells[match.group(1)] = (pins, match.group(0))
    if not cells:
        raise NetlistError(f"no subcircuits in {library}")
    return cells


def read_instances(verilog):
    """Return (cell, name, {pin: net}) for every cell in the netlist."""
    text = re.sub(r"//[^\n]*", "", verilog.read_text())
    if not re.search(r"^\s*module\s+eis_seq\b", text, re.M):
        raise NetlistError(f"{verilog} holds no module eis_seq")
    if re.search(r"^\s*assign\b", text, re.M):
        raise NetlistError(f"{verilog} has assign statements, which this converter does not map")
    instances = []
    for match in INSTANCE.finditer(text):
        body = match.group(3)
        pins = {}
        for pin, net in CONNECTION.findall(body):
            pins[pin] = net
        if len(pins) != body.count("."):
            raise NetlistError(f"unread connection in {match.group(2)}: {body.strip()}")
        instances.append((match.group(1), match.group(2).lstrip("\\"), pins))
    if not instances:
        raise NetlistError(f"no kit cells in {verilog}")
    return instances


def convert(verilog, library, name):
    cells = read_cells(library)
    instances = read_instances(verilog)
    used = sorted({cell for cell, _, _ in instances})
    missing = [cell for cell in used if cell not in cells]
    if missing:
        raise NetlistError(f"cells not in the kit's SPICE: {' '.join(missing)}")

    lines = [f"* {name} from {verilog.name}, written by flow/netlist_spice.py", ""]
    lines.append(f".subckt {name} " + " ".join(PORTS))
    reached = set()
    for index, (cell, instance, pins) in enumerate(instances, start=1):
        nodes = []
        for pin in cells[cell][0]:
            net = pins.get(pin)
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif net is None:
                # Give an unconnected pin (a tie cell's spare side) a node of its own
                nodes.append(f"open{index}_{pin}")
            elif net.startswith("1'b"):
                raise NetlistError(f"{instance}.{pin} is tied to a constant without a tie cell")
            else:
                nodes.append(spice_net(net))
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"x{index}_{label} " + " ".join(nodes) + f" {cell}")
        reached.update(nodes)
    lines.append(".ends")

    # Check that every pin of the subcircuit reaches a cell
    unreached = [port for port in PORTS if port not in reached]
    if unreached:
        raise NetlistError(f"ports that reach no cell: {' '.join(unreached)}")
    lines.append("")
    for cell in used:
        lines.append(cells[cell][1])
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=pathlib.Path)
    parser.add_argument("library", type=pathlib.Path)
    parser.add_argument("--output", type=pathlib.Path, required=True)
    parser.add_argument("--name", default="eis_seq_cells")
    args = parser.parse_args(argv)
    try:
        text = convert(args.verilog, args.library, args.name)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
