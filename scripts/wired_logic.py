#!/usr/bin/env python3
"""Write a logic block's netlist with every kit cell as its extracted layout and an estimated
wire on every net, so the block carries its junctions and wiring in a simulation."""

import argparse
import re
import sys
from pathlib import Path

from scripts.yosys_to_spice import NetlistError, read_kit_ports

SUPPLIES = {"VDD", "VSS"}
CELL_SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}

# Routing estimate per sink: the stock flow's routed extraction of both blocks (the flow bench's
# OpenROAD run, 6_final.spef) holds 949 fF of wire on 386 nets with 626 sinks.
WIRE_PER_SINK_FF = 1.5


class WiringError(Exception):
    pass


def joined_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_block(text):
    """(name, ports, [(instance, nodes, cell)]) of the one subcircuit in a logic netlist."""
    name, ports, instances, ended = None, None, [], False
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise WiringError("more than one subcircuit in the logic netlist")
            if len(fields) < 3:
                raise WiringError("a subcircuit without ports")
            name, ports = fields[1], fields[2:]
        elif keyword == ".ends":
            if name is None:
                raise WiringError(".ends before .subckt")
            ended = True
        elif keyword.startswith("x") and name is not None and not ended:
            if len(fields) < 3 or "=" in line:
                raise WiringError(f"not a plain cell instance: {line}")
            instances.append((fields[0], fields[1:-1], fields[-1]))
        else:
            raise WiringError(f"unexpected line in the logic netlist: {line}")
    if name is None or not ended:
        raise WiringError("no complete subcircuit in the logic netlist")
    if not instances:
        raise WiringError(f"subcircuit {name} holds no cells")
    missing = SUPPLIES - set(ports)
    if missing:
        raise WiringError(f"subcircuit {name} lacks the supply ports {sorted(missing)}")
    return name, ports, instances


def read_extracted(text, cell):
    """(ports, body lines) of one extracted cell."""
    ports, body, inside = None, [], False
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1:2] != [cell]:
                raise WiringError(f"extracted netlist of {cell} holds {fields[1:2]}")
            ports, inside = fields[2:], True
        elif keyword == ".ends":
            if not inside:
                raise WiringError(f".ends before .subckt in the extracted {cell}")
            inside = False
        elif inside:
            body.append(line)
        else:
            raise WiringError(f"line outside the extracted {cell}: {line}")
    if ports is None or inside:
        raise WiringError(f"no complete subcircuit for {cell}")
    if not any(line[0].lower() == "x" for line in body):
        raise WiringError(f"extracted {cell} holds no devices")
    return ports, body


def wire_loads(ports, instances, kit_ports, per_sink_ff=WIRE_PER_SINK_FF):
    """{net: fF}, the estimate per sink times the net's sinks.

    Every cell pin on a net counts as one connection, and a port as one more for the wire
    that leaves the block; one connection drives and the rest are sinks.
    """
    connections = {}
    for port in ports:
        if port not in SUPPLIES:
            connections[port] = 1
    for instance, nodes, cell in instances:
        pins = kit_ports[cell]
        if len(pins) != len(nodes):
            raise WiringError(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(pins)} pins")
        for pin, node in zip(pins, nodes):
            if pin in CELL_SUPPLY_PINS:
                if node not in SUPPLIES:
                    raise WiringError(f"{instance} ties supply pin {pin} to {node}")
                continue
            if node in SUPPLIES:
                continue
            connections[node] = connections.get(node, 0) + 1
    return {net: per_sink_ff * (count - 1) for net, count in connections.items() if count > 1}


KIT_PREFIX = "sky130_fd_sc_hd__"


def view_name(block, cell):
    """The block's own name for a cell's extracted view. A kit cell's name would be taken for
    the kit's netlist, and each block keeps its views apart so that both can be included."""
    return f"{block}_{cell.removeprefix(KIT_PREFIX)}"


def wired(block_text, extracted, kit_ports, source="scripts/wired_logic.py"):
    """The wired netlist: subcircuit NAME_wired, its cells' extracted views and the wire estimates."""
    name, ports, instances = read_block(block_text)
    cells = sorted({cell for _, _, cell in instances})
    for cell in cells:
        if cell not in extracted:
            raise WiringError(f"no extracted netlist of {cell}")
        if cell not in kit_ports:
            raise WiringError(f"{cell} is not in the kit netlist")
    loads = wire_loads(ports, instances, kit_ports)

    out = [f"* generated by {source}: {name} with each kit cell as its extracted layout and a wire",
           f"* estimate of {WIRE_PER_SINK_FF:g} fF per sink on every net"]
    for cell in cells:
        cell_ports, body = read_extracted(extracted[cell], cell)
        if cell_ports != kit_ports[cell]:
            raise WiringError(f"extracted {cell} has ports {cell_ports}, the kit {kit_ports[cell]}")
        out += [f".subckt {view_name(name, cell)} " + " ".join(cell_ports), *body, f".ends {view_name(name, cell)}", ""]
    out.append(f".subckt {name}_wired " + " ".join(ports))
    out += [f"{instance} " + " ".join(nodes) + f" {view_name(name, cell)}" for instance, nodes, cell in instances]
    out += [f"Cwire_{net} {net} VSS {loads[net]:.4g}f" for net in sorted(loads, key=natural)]
    out.append(f".ends {name}_wired")
    return "\n".join(out) + "\n"


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="the logic block's netlist of kit cells")
    parser.add_argument("--cells", required=True, help="folder of the extracted cells, CELL.spice each")
    parser.add_argument("--kit", required=True, help="the kit's cell netlist, for the pin order")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = Path(args.block).read_text()
        _, _, instances = read_block(text)
        cells = sorted({cell for _, _, cell in instances})
        extracted = {}
        for cell in cells:
            path = Path(args.cells) / f"{cell}.spice"
            if not path.is_file():
                raise WiringError(f"no extracted netlist {path}")
            extracted[cell] = path.read_text()
        result = wired(text, extracted, read_kit_ports(args.kit, cells))
    except (WiringError, NetlistError, OSError) as error:
        print(f"wired_logic: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
