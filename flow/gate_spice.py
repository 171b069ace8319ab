#!/usr/bin/env python3
"""Gate netlist to SPICE"""
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
# Output pins of the cells, which may be left open (the flow's clock tree load cells)
OUTPUTS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO"}
PORT = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*(\\\S+\s|[^()\s]+)\s*\)")
RTL_PORT = re.compile(r"^\s*(input|output)\s+logic\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*[,)]?\s*$", re.M)


class NetlistError(Exception):
    pass


def cell_pins(library):
    """Pin order of every subcircuit in the PDK's cell netlist"""
    pins = {}
    for line in Path(library).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def spice_name(net, names):
    """A SPICE node name for a Verilog net, bus bits as name plus index as in pll_top"""
    net = net.strip().lstrip("\\")
    if net not in names:
        bit = re.fullmatch(r"([A-Za-z_]\w*)\[(\d+)\]", net)
        name = f"{bit.group(1)}{bit.group(2)}" if bit else re.sub(r"\W", "_", net)
        while name in names.values():
            name += "_"
        names[net] = name
    return names[net]


def bits(declarations):
    """Port bits in declaration order, each bus lowest bit first"""
    result = []
    for _, high, low, name in declarations:
        if high:
            result += [f"{name}[{bit}]" for bit in range(min(int(low), int(high)), max(int(low), int(high)) + 1)]
        else:
            result.append(name)
    return result


def convert(verilog, library, module, rtl):
    text = Path(verilog).read_text()
    header = re.search(rf"^module\s+{module}\s*\(", text, re.M)
    if not header:
        raise NetlistError(f"{verilog} has no module {module}")
    pins = cell_pins(library)
    names = {}

    # Ports in the order of the RTL module's declaration
    ports = bits(PORT.findall(text))
    order = bits(RTL_PORT.findall(Path(rtl).read_text()))
    if sorted(ports) != sorted(order):
        raise NetlistError(f"the ports of {verilog} differ from those of {rtl}")
    ports = [spice_name(port, names) for port in order]

    # Instances, power pins from the module's supplies
    lines = [f".subckt {module} " + " ".join(ports) + " vdd vss"]
    count = 0
    for cell, instance, connections in INSTANCE.findall(text):
        if cell not in pins:
            raise NetlistError(f"{cell} is not in {library}")
        wired = {pin: spice_name(net, names) for pin, net in PIN.findall(connections)}
        label = f"x{re.sub(r'[^A-Za-z0-9_]', '_', instance.lstrip(chr(92)))}_{count}"
        missing = [pin for pin in pins[cell] if pin not in wired and pin not in SUPPLIES and pin not in OUTPUTS]
        if missing:
            raise NetlistError(f"{instance}: inputs {', '.join(missing)} of {cell} are not connected")
        nodes = [SUPPLIES.get(pin) or wired.get(pin) or f"{label}_{pin.lower()}_open" for pin in pins[cell]]
        lines.append(f"{label} " + " ".join(nodes) + f" {cell}")
        count += 1
    if count == 0:
        raise NetlistError(f"{verilog}: no cell instances found")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", count


def subckt_ports(text, name):
    """Port list of one subcircuit, continuation lines joined"""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.M | re.I)
    if not match:
        raise NetlistError(f"no subcircuit {name}")
    return match.group(1).split()


def instance_nodes(text, cell):
    """Nodes of the one instance of cell, continuation lines joined"""
    joined = re.sub(r"\n\+", " ", text)
    found = [line.split()[1:-1] for line in joined.splitlines() if line.split() and line.split()[-1] == cell]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances of {cell}, one expected")
    return found[0]


def check_top(top, analog, gates):
    """Each block of the top gets its ports in order, and the logic's pins meet the analog pins of the same name"""
    top_text = Path(top).read_text()
    for cell, text in (("pll_top", Path(analog).read_text()), ("pll_ctrl", gates)):
        ports, nodes = subckt_ports(text, cell), instance_nodes(top_text, cell)
        if len(ports) != len(nodes):
            raise NetlistError(f"the top gives {cell} {len(nodes)} nodes for its {len(ports)} ports")
        renamed = {"force_on": "force"}
        wrong = [f"{port}={node}" for port, node in zip(ports, nodes) if renamed.get(port, port) != node]
        if wrong:
            raise NetlistError(f"the top wires {cell} by other names: {', '.join(wrong[:5])}")
    return len(subckt_ports(top_text, "sneck_phase"))


def main():
    parser = argparse.ArgumentParser(description="SPICE subcircuit of a routed sky130hd gate netlist")
    parser.add_argument("verilog", help="the flow's final netlist, 6_final.v")
    parser.add_argument("library", help="the PDK's sky130_fd_sc_hd.spice")
    parser.add_argument("out", help="SPICE file to write")
    parser.add_argument("rtl", help="the RTL top, whose port order the subcircuit keeps")
    parser.add_argument("--module", default="pll_ctrl")
    parser.add_argument("--top", help="check this top against the written subcircuit and --analog")
    parser.add_argument("--analog", help="the analog top's netlist, cells/pll_top.spice")
    args = parser.parse_args()
    try:
        text, count = convert(args.verilog, args.library, args.module, args.rtl)
        if args.top:
            pins = check_top(args.top, args.analog, text)
            print(f"gate_spice: {args.top} joins pll_top and {args.module} pin for pin, {pins} pins")
    except (NetlistError, OSError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(f"* {args.module} from {Path(args.verilog).name}, written by flow/gate_spice.py\n" + text)
    print(f"gate_spice: {count} cells of {args.module} into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
