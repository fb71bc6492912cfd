#!/usr/bin/env python3
"""Turn the flow's final adc_logic netlist into a SPICE subcircuit of kit standard cells.

The subcircuit adc_logic_cells has the ports
    clk rst_n therm6..therm0 code4..code0 fast6..fast0 main27..main0 dvdd vss
and each routed net carries its extracted wire capacitance to vss. The file includes the
kit's sky130_fd_sc_hd.spice itself.
"""
import argparse
import os
import re
import sys
from pathlib import Path

RESULTS = "build/flow/results/sky130hd/adc_logic/base"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PORTS = {"therm": 7, "code": 5, "fast_sel": 7, "main_sel": 28}
PORT_NODE = {"therm": "therm", "code": "code", "fast_sel": "fast", "main_sel": "main"}
SUPPLY = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "vss", "VNB": "vss"}


def plain(name):
    """Verilog or SPEF net name without escapes."""
    return name.replace("\\", "").strip()


def node(name, nodes):
    """SPICE node for a net, with port bits under their short names."""
    name = plain(name)
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bit and bit.group(1) in PORTS:
        return f"{PORT_NODE[bit.group(1)]}{bit.group(2)}"
    if name in ("clk", "rst_n"):
        return name
    spice = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)
    if nodes.setdefault(spice, name) != name:
        sys.exit(f"logic_netlist: nets {name} and {nodes[spice]} map to one node {spice}")
    return spice


def cell_pins(path):
    pins = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


def net_caps(path):
    """Total capacitance of each net in the SPEF, in pF."""
    text = path.read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text, re.M))
    caps = {}
    for key, cap in re.findall(r"^\*D_NET \*?(\S+) (\S+)$", text, re.M):
        caps[plain(names.get(key, key))] = float(cap)
    return caps


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", default=RESULTS)
    parser.add_argument("--out", default="build/logic/adc_logic_cells.spice")
    args = parser.parse_args()

    results = Path(args.results)
    verilog = (results / "6_final.v").read_text()
    pins = cell_pins(Path(os.environ["PDK_ROOT"]) / CELLS)
    caps = net_caps(results / "6_final.spef")

    body = re.search(r"\);\s*(.*)endmodule", verilog, re.S).group(1)
    if re.search(r"^\s*assign\b", body, re.M):
        sys.exit("logic_netlist: the netlist has assign statements, which this script does not map")

    nodes = {}
    lines = []
    open_pins = 0
    for cell, instance, connections in re.findall(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", body, re.S):
        if cell not in pins:
            sys.exit(f"logic_netlist: no SPICE for {cell}")
        nets = {pin: net for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", connections)}
        order = []
        for pin in pins[cell]:
            if pin in SUPPLY:
                order.append(SUPPLY[pin])
            elif nets.get(pin, "").strip():
                order.append(node(nets[pin], nodes))
            else:
                open_pins += 1
                order.append(f"open{open_pins}")
        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", plain(instance))
        lines.append(f"{name} {' '.join(order)} {cell}")

    # wiring
    wired = 0
    for net, cap in sorted(caps.items()):
        if cap > 0:
            wired += 1
            lines.append(f"cw{wired} {node(net, nodes)} vss {cap:.6g}p")

    ports = ["clk", "rst_n"]
    for bus in PORTS:
        ports += [f"{PORT_NODE[bus]}{bit}" for bit in reversed(range(PORTS[bus]))]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(
        f"* adc_logic from {results / '6_final.v'}, wire capacitance from 6_final.spef\n"
        f'.include "{Path(os.environ["PDK_ROOT"]) / CELLS}"\n'
        f".subckt adc_logic_cells {' '.join(ports)} dvdd vss\n" + "\n".join(lines) + "\n.ends\n"
    )
    print(f"logic_netlist: {len(lines) - wired} cells, {wired} wire capacitors in {out}")


if __name__ == "__main__":
    main()
