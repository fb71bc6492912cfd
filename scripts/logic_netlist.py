#!/usr/bin/env python3
"""Routed adc_logic as a SPICE subcircuit of the kit's standard cells, with each net's routed
capacitance lumped to ground, and a stored sequence of comparator levels as its input sources."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "adc_logic" / "base"
OUTPUT = ROOT / "build" / "logic_current"
LEVELS = ROOT / "tests" / "cases" / "logic_levels.txt"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_FETS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
SUPPLY_PINS = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("dvdd", "vss")
SHARED_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
CELL_PREFIX = "sky130_fd_sc_hd__"


def fail(message):
    sys.exit(f"logic_netlist: {message}")


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def kit_cells(path):
    """Every kit cell's port list and body, by name."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", path.read_text(), re.S | re.M | re.I):
        cells[match.group(1)] = (match.group(2).split(), match.group(3))
    return cells


# The kit's nfet_01v8 and pfet_01v8_hvt subcircuits hold their 48 model bins inside, so ngspice
# copies the models for every transistor. The 5,900 transistors of the routed netlist then took
# 3.8 GB and a minute to read in ngspice's hsa mode, and without it were still being read after
# 10 minutes at 4.8 GB. We move the bins out to one set per device that every transistor shares.
# The only model parameter that depends on the instance is the sheet resistance rsh (swx_nrds,
# from w and nf), which BSIM4 only multiplies by nrd and nrs, so rsh becomes 1 and nrd and nrs
# carry the factor.
def shared_device(fets, device):
    match = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends[^\n]*", fets, re.S | re.M)
    if not match:
        fail(f"no subcircuit {device} in the kit's models")
    lines = logical_lines(match.group(0))
    name = f"logic_{device.removeprefix('sky130_fd_pr__')}"
    body, models = [], []
    for line in lines:
        if line.lower().startswith(".model"):
            models.append(line)
        elif not line.lower().startswith(".ends"):
            body.append(line)

    parameters = set()
    for line in body:
        if line.lower().startswith((".subckt", ".param")):
            parameters |= set(re.findall(r"(\w+)\s*=", line))
    model_name = models[0].split()[1].split(".")[0]
    shared_name = f"{name}__model"
    for index, card in enumerate(models):
        if card.count("{swx_nrds}") != 1:
            fail(f"{device}: a model card without exactly one rsh = {{swx_nrds}}")
        card = card.replace("{swx_nrds}", "1").replace(model_name, shared_name, 1)
        for expression in re.findall(r"\{([^}]*)\}", card):
            used = set(re.findall(r"[A-Za-z_]\w*", expression)) & parameters
            if used:
                fail(f"{device}: a model bin depends on the instance through {sorted(used)}")
        models[index] = card
    models = [part for card in models for part in wrapped(card)]

    wrapper = []
    for line in body:
        if line.lower().startswith(".subckt"):
            line = " ".join(line.replace(device, name, 1).split())
        elif line.lower().startswith("m"):
            if line.count("nrd = {nrd}") != 1 or line.count("nrs = {nrs}") != 1 or model_name not in line:
                fail(f"{device}: unexpected transistor line")
            line = line.replace(model_name, shared_name).replace("nrd = {nrd}", "nrd = {nrd*swx_nrds}")
            line = line.replace("nrs = {nrs}", "nrs = {nrs*swx_nrds}")
        wrapper += wrapped(line)
    wrapper.append(f".ends {name}")
    return name, models, wrapper


def wrapped(line, width=100):
    """A long card as continuation lines, never splitting a name = value pair."""
    head, rest = re.match(r"(\.model\s+\S+\s+\S+|\S+(?:\s+[^=\s]+)*(?=\s+\w+\s*=)|\S+)\s*(.*)", line).groups()
    pairs = re.findall(r"\w+\s*=\s*(?:\{[^}]*\}|\S+)", rest)
    if " ".join(pairs).replace(" ", "") != rest.replace(" ", ""):
        return [line]
    lines, current = [head], "+"
    for pair in (re.sub(r"\s*=\s*", "=", pair) for pair in pairs):
        if len(current) + len(pair) > width and current != "+":
            lines.append(current)
            current = "+"
        current += " " + pair
    if current != "+":
        lines.append(current)
    return lines


def spice_name(net):
    """A Verilog or SPEF net name as a SPICE node: bus bits lose their brackets."""
    name = re.sub(r"\[(\d+)\]$", r"\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# Verilog names: escaped identifiers end at white space
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def plain(identifier):
    return identifier[1:] if identifier.startswith("\\") else identifier


def read_verilog(path):
    text = re.sub(r"//.*", "", path.read_text())
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        fail(f"no module in {path}")
    name, header, body = module.groups()
    order = [port.strip() for port in header.split(",")]

    ports = {}
    for direction, msb, lsb, names in re.findall(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([\w\s,]+);", body, re.M):
        for port in names.split(","):
            ports[port.strip()] = (direction, msb, lsb)
    if set(ports) != set(order):
        fail(f"the port list of {name} disagrees with its declarations")
    if re.search(r"\bassign\b", body):
        fail(f"{path} has assign statements, which this conversion does not map")

    instances = []
    pattern = rf"^\s*({CELL_PREFIX}\w+)\s+({IDENTIFIER})\s*\((.*?)\)\s*;"
    for cell, instance, pins in re.findall(pattern, body, re.S | re.M):
        connections = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({IDENTIFIER}(?:\s*\[\d+\])?)?\s*\)", pins):
            if net:
                bit = re.match(rf"({IDENTIFIER})\s*(\[\d+\])?$", net)
                connections[pin] = plain(bit.group(1)) + (bit.group(2) or "")
        instances.append((cell, plain(instance), connections))

    cells_named = len(re.findall(r"^\s*sky130_\w+\s", body, re.M))
    if cells_named != len(instances):
        fail(f"read {len(instances)} of the {cells_named} cell instances in {path}")
    return name, order, ports, instances


def read_spef(path):
    """Total capacitance of every net in farads, coupling counted as to ground."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not unit:
        fail(f"no *C_UNIT in {path}")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "F": 1.0}[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)", text, re.S | re.M)
    if section:
        for index, name in re.findall(r"^(\*\d+)\s+(\S+)", section.group(1), re.M):
            names[index] = name.replace("\\", "")

    capacitance = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        capacitance[names.get(net, net.replace("\\", ""))] = float(total) * scale
    if not capacitance:
        fail(f"no *D_NET in {path}")
    return capacitance


# comparator timing against the benches' clock (falling at 2 ns + k Ts)
PERIOD_NS = 390.625
FIRST_EDGE_NS = 2.0
DECISION_NS = 20.0
EDGE_NS = 1.0
FIRST_CODE_EDGE = 3


def stimulus(levels_path):
    """PWL sources for therm[6:0]: each level is set 20 ns after the rising edge before the
    falling edge that samples it, as a thermometer code."""
    levels = [int(line.split()[0]) for line in levels_path.read_text().splitlines()
              if line.strip() and not line.startswith("#")]
    if not levels or not all(0 <= level <= 7 for level in levels):
        fail(f"{levels_path} holds no levels of 0 to 7")
    volts = ("0", "{dvdd}")
    lines = [f"* therm[6:0] from {levels_path.name}: {len(levels)} clocks from falling edge {FIRST_CODE_EDGE}"]
    for bit in range(6, -1, -1):
        values = [1 if bit < level else 0 for level in levels]
        points = [f"0 {volts[values[0]]}"]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                start = FIRST_EDGE_NS + (FIRST_CODE_EDGE + index - 0.5) * PERIOD_NS + DECISION_NS
                points += [f"{start:.3f}n {volts[values[index - 1]]}", f"{start + EDGE_NS:.3f}n {volts[values[index]]}"]
        lines.append(f"vtherm{bit} therm{bit}_s 0 pwl(")
        lines += [f"+ {' '.join(points[start:start + 6])}" for start in range(0, len(points), 6)]
        lines.append("+ )")
        lines.append(f"rtherm{bit} therm{bit}_s therm{bit} 50")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, nargs="?", default=OUTPUT, help="folder for adc_logic.spice and logic_levels.spice")
    parser.add_argument("--results", type=Path, default=RESULTS, help="the flow's results folder")
    parser.add_argument("--levels", type=Path, default=LEVELS, help="comparator levels, one a clock")
    arguments = parser.parse_args()

    pdk_root = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    verilog = arguments.results / "6_final.v"
    spef = arguments.results / "6_final.spef"
    for path in (pdk_root / KIT_CELLS, pdk_root / KIT_FETS, verilog, spef, arguments.levels):
        if not path.is_file():
            fail(f"no {path}; the routed netlist comes from scripts/flow_bench.sh")

    library = kit_cells(pdk_root / KIT_CELLS)
    name, order, ports, instances = read_verilog(verilog)
    capacitance = read_spef(spef)

    # ports, buses from MSB to LSB
    port_nodes = []
    for port in order:
        _, msb, lsb = ports[port]
        if msb:
            step = -1 if int(msb) >= int(lsb) else 1
            port_nodes += [f"{port}[{bit}]" for bit in range(int(msb), int(lsb) + step, step)]
        else:
            port_nodes.append(port)

    # every net gets one SPICE node, and no two nets may share one
    nodes = {}
    pin_count = {}

    def node(net):
        if net not in nodes:
            nodes[net] = spice_name(net)
        pin_count[net] = pin_count.get(net, 0) + 1
        return nodes[net]

    for net in port_nodes:
        node(net)
    lines = []
    open_pins = 0
    for cell, instance, connections in instances:
        if cell not in library:
            fail(f"{cell} ({instance}) is not in the kit's SPICE")
        cell_ports = library[cell][0]
        unknown = set(connections) - set(cell_ports)
        if unknown:
            fail(f"{instance} connects pins {sorted(unknown)} that {cell} lacks")
        pins = []
        for pin in cell_ports:
            if pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
            elif pin in connections:
                pins.append(node(connections[pin]))
            else:
                # unused outputs (clock load inverters, the tie cell's LO)
                open_pins += 1
                pins.append(f"open_{open_pins}")
        lines.append(f"x{spice_name(instance)} {' '.join(pins)} logic__{cell.removeprefix(CELL_PREFIX)}")

    if len(set(nodes.values())) != len(nodes) or set(nodes.values()) & set(SUPPLIES):
        fail("two nets map to one SPICE node")

    # routed wire capacitance, lumped
    missing = sorted(set(capacitance) - set(nodes))
    if missing:
        fail(f"SPEF nets not in the netlist: {missing[:5]}")
    unrouted = [net for net in nodes if net not in capacitance]
    wired = [net for net in unrouted if pin_count[net] > 1 or net in port_nodes]
    if wired:
        fail(f"nets with no SPEF capacitance: {wired[:5]}")
    wires = [f"cw_{nodes[net]} {nodes[net]} vss {capacitance[net]:.4e}" for net in sorted(capacitance)]

    # the kit's cells, on shared transistor models
    fets = (pdk_root / KIT_FETS).read_text()
    models, wrappers, renamed = [], [], {}
    for device in SHARED_DEVICES:
        renamed[device], device_models, wrapper = shared_device(fets, device)
        models += device_models
        wrappers += wrapper
    cells = []
    for cell in sorted({cell for cell, _, _ in instances}):
        cell_ports, body = library[cell]
        body = "\n".join(line for line in body.splitlines() if line.strip() and not line.startswith("*"))
        for device, shared in renamed.items():
            body = re.sub(rf"(?<=\s){device}(?=\s)", shared, body)
        cells += [f".subckt logic__{cell.removeprefix(CELL_PREFIX)} {' '.join(cell_ports)}", body, ".ends"]

    total = sum(capacitance.values())
    output = [
        f"* {name} from {verilog.name} and {spef.name}: {len(instances)} cells, {total * 1e12:.3f} pF of wire",
        *models,
        *wrappers,
        *cells,
        f".subckt {name} {' '.join(nodes[net] for net in port_nodes)} dvdd vss",
        *lines,
        *wires,
        f".ends {name}",
    ]
    arguments.output.mkdir(parents=True, exist_ok=True)
    (arguments.output / f"{name}.spice").write_text("\n".join(output) + "\n")
    (arguments.output / "logic_levels.spice").write_text("\n".join(stimulus(arguments.levels)) + "\n")
    transistors = sum(len(re.findall(r"^X", library[cell][1], re.M)) for cell, _, _ in instances)
    print(f"logic_netlist: {len(instances)} cells, {transistors} devices, {len(wires)} nets with "
          f"{total * 1e12:.3f} pF of wire, {len(unrouted)} unused outputs -> {arguments.output}/", file=sys.stderr)


if __name__ == "__main__":
    main()
