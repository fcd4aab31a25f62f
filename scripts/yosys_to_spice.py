#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as one SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def read_kit_ports(path, names, optional=()):
    """Return {cell: [pins]} for the wanted cells, in the kit's own order."""
    required = set(names)
    wanted = required | set(optional)
    ports = {}
    with open(path) as kit:
        lines = iter(kit)
        for line in lines:
            fields = line.split()
            if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] not in wanted:
                continue
            pins = fields[2:]
            for more in lines:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            ports[fields[1]] = [pin for pin in pins if "=" not in pin]
    missing = required - set(ports)
    if missing:
        raise NetlistError("cells not in the kit netlist: " + ", ".join(sorted(missing)))
    return ports


def rtl_port_order(text, top):
    """Port names of an ANSI module header, in declaration order."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    match = re.search(r"\bmodule\s+(?:automatic\s+|static\s+)?" + re.escape(top) + r"\b", text)
    if not match:
        raise NetlistError(f"module {top} not in the RTL")
    position = match.end()

    def group(start):
        depth = 0
        for index in range(start, len(text)):
            if text[index] == "(":
                depth += 1
            elif text[index] == ")":
                depth -= 1
                if depth == 0:
                    return index
        raise NetlistError(f"unbalanced header of module {top}")

    header = re.compile(r"\s*(#\s*)?\(")
    step = header.match(text, position)
    if step and step.group(1):
        position = group(step.end() - 1) + 1
        step = header.match(text, position)
    if not step:
        raise NetlistError(f"module {top} has no port list")
    end = group(step.end() - 1)
    body = text[step.end():end]

    names = []
    depth = 0
    item = ""
    for char in body + ",":
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
        if char == "," and depth == 0:
            item = re.sub(r"\[[^\]]*\]|=.*", " ", item, flags=re.S)
            words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", item)
            if not words:
                raise NetlistError(f"empty port in module {top}")
            names.append(words[-1])
            item = ""
        else:
            item += char
    return names


def port_bits(port):
    """Bits of a port listed from bit 0 up, named name_i for buses."""
    bits = port["bits"]
    width = len(bits)
    offset = port.get("offset", 0)
    if port.get("upto", 0):
        indices = [offset + width - 1 - i for i in range(width)]
    else:
        indices = [offset + i for i in range(width)]
    return sorted(zip(indices, bits))


def sized_name(kind, size):
    return re.sub(r"_\d+$", f"_{size}", kind)


def upsize_drivers(module, requests, kit_ports):
    """Swap the cell driving each output port or named net for a stronger size of the same cell.

    A request is NAME or NAME:SIZE, the size being 4 unless given. A named net is one that the
    RTL keeps, such as a gated clock.
    """
    cells = module["cells"]
    for request in requests:
        name, _, size = request.partition(":")
        size = size or "4"
        if not size.isdigit():
            raise NetlistError(f"bad drive request {request}")
        port = module["ports"].get(name)
        net = module.get("netnames", {}).get(name)
        if port:
            if port.get("direction") != "output":
                raise NetlistError(f"{name} is not an output port")
            bits = port["bits"]
        elif net and not net.get("hide_name"):
            bits = net["bits"]
        else:
            raise NetlistError(f"{name} is neither an output port nor a named net")
        for bit in bits:
            drivers = [cell for cell in cells.values()
                       for pin, bits in cell.get("connections", {}).items()
                       if bit in bits and cell.get("port_directions", {}).get(pin) == "output"]
            if len(drivers) != 1:
                raise NetlistError(f"{name} has {len(drivers)} drivers")
            cell = drivers[0]
            strong = sized_name(cell["type"], size)
            if strong not in kit_ports or kit_ports[strong] != kit_ports.get(cell["type"]):
                raise NetlistError(f"no size-{size} variant of {cell['type']} with the same pins")
            cell["type"] = strong


def to_spice(design, top, kit_ports, order, source="yosys_to_spice.py"):
    modules = design.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    ports = module.get("ports")
    cells = module.get("cells")
    if not isinstance(ports, dict) or not ports or not isinstance(cells, dict):
        raise NetlistError(f"module {top} has no ports or no cells")

    # port nodes
    # read_slang does not keep the declaration order, so it comes from the RTL.
    if sorted(order) != sorted(ports):
        raise NetlistError(f"RTL ports {order} differ from netlist ports {sorted(ports)}")
    node = {}
    pins = []
    for name in order:
        port = ports[name]
        bits = port_bits(port)
        for index, bit in bits:
            pin = f"{name}_{index}" if len(bits) > 1 or port.get("offset", 0) else name
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
                raise NetlistError(f"port name {pin} is not a plain identifier")
            if pin.upper() in ("VDD", "VSS"):
                raise NetlistError(f"port {pin} clashes with a supply")
            if bit in CONSTANT:
                raise NetlistError(f"port {pin} is tied to a constant; map it to a tie cell")
            if bit in node:
                raise NetlistError(f"ports {node[bit]} and {pin} share a net; insert a buffer")
            node[bit] = pin
            pins.append(pin)

    def net(bit):
        if bit in CONSTANT:
            return CONSTANT[bit]
        if not isinstance(bit, int):
            raise NetlistError(f"unknown net {bit!r}")
        return node.setdefault(bit, f"n{bit}")

    # cell instances
    lines = []
    for number, (name, cell) in enumerate(sorted(cells.items())):
        kind = cell.get("type", "")
        if kind not in kit_ports:
            raise NetlistError(f"cell {name} is {kind}, not a kit cell")
        connections = cell.get("connections", {})
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {name} pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            else:
                raise NetlistError(f"cell {name} ({kind}) leaves pin {pin} open")
        extra = set(connections) - set(kit_ports[kind])
        if extra:
            raise NetlistError(f"cell {name} ({kind}) has unknown pins {sorted(extra)}")
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")

    out = [f"* generated by {source} from the Yosys netlist of {top}",
           f".subckt {top} " + " ".join(pins) + " VDD VSS"]
    out += lines
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--rtl", required=True, help="source holding the module header")
    parser.add_argument("--kit", required=True, help="sky130_fd_sc_hd.spice")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--drive", nargs="*", default=[],
                        help="output ports or named nets given stronger drivers, as NAME or NAME:SIZE")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            design = json.load(handle)
        modules = design.get("modules", {}) if isinstance(design, dict) else {}
        kinds = {cell.get("type", "") for cell in modules.get(args.top, {}).get("cells", {}).values()}
        with open(args.rtl) as handle:
            order = rtl_port_order(handle.read(), args.top)
        sizes = {request.partition(":")[2] or "4" for request in args.drive}
        kit_ports = read_kit_ports(args.kit, kinds,
                                   {sized_name(kind, size) for kind in kinds for size in sizes})
        if args.drive:
            upsize_drivers(modules[args.top], args.drive, kit_ports)
        text = to_spice(design, args.top, kit_ports, order, "scripts/yosys_to_spice.py")
    except (OSError, ValueError, NetlistError) as error:
        print(f"yosys_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
