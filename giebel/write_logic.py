"""Write the SAR logic as a SPICE netlist of the kit's standard cells from Yosys JSON."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vddl", "VSS": "vss"}


class NetlistError(Exception):
    pass


def kit_ports(path):
    """Port order of every .subckt in a SPICE file, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell library")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def view_ports(path, name):
    """Port order of subcircuit name in an existing view, so that both views agree."""
    ports = kit_ports(path)
    if name not in ports:
        raise NetlistError(f"{path}: no .subckt {name}")
    return ports[name]


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def load_module(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    try:
        design = json.loads(path.read_text())
        module = design["modules"][top]
        module["ports"], module["cells"], module["netnames"]
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not JSON ({error})") from None
    except (KeyError, TypeError):
        raise NetlistError(f"{path}: no module {top} with ports, cells and netnames") from None
    return module


def net_names(module):
    """A SPICE node name for every bit number: port bits by port, others by their shortest public name."""
    names = {}
    for port, body in module["ports"].items():
        bits = body["bits"]
        for index, bit in enumerate(bits):
            names[bit] = spice_name(port) + (str(index) if len(bits) > 1 else "")
    taken = set(names.values())
    candidates = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 1), len(item[0]), item[0]))
    for net, body in candidates:
        bits = body["bits"]
        for index, bit in enumerate(bits):
            if bit in names or not isinstance(bit, int):
                continue
            base = spice_name(net) if not body.get("hide_name", 1) else f"n{bit}"
            name = base + (f"_{index}" if len(bits) > 1 else "")
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
    return names


def port_bits(module, names, order):
    """Subcircuit ports in the order of the other view, each checked against the design."""
    design = [names[bit] for body in module["ports"].values() for bit in body["bits"]]
    signals = [port for port in order if port not in SUPPLIES.values()]
    if sorted(signals) != sorted(design):
        missing = sorted(set(design) - set(signals))
        extra = sorted(set(signals) - set(design))
        raise NetlistError(f"ports differ from the other view: missing {missing}, extra {extra}")
    return order


def instances(module, names, library):
    lines = []
    for number, (cell, body) in enumerate(sorted(module["cells"].items()), start=1):
        kind = body.get("type", "")
        if kind not in library:
            raise NetlistError(f"cell {cell}: type {kind or '(none)'} is not in the kit's cell netlists")
        connections = body.get("connections", {})
        nodes = []
        for pin in library[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if not bits or len(bits) != 1:
                raise NetlistError(f"cell {cell} ({kind}): pin {pin} has {len(bits or [])} connections, one expected")
            if not isinstance(bits[0], int):
                raise NetlistError(f"cell {cell} ({kind}): pin {pin} tied to constant {bits[0]}; map constants to tie cells")
            nodes.append(names[bits[0]])
        unknown = sorted(set(connections) - set(library[kind]))
        if unknown:
            raise NetlistError(f"cell {cell} ({kind}): pins {unknown} are not in the kit's .subckt line")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    return lines


def undriven(module, names):
    """Nets that a cell input or an output port reads but no cell output or input port drives."""
    driven, read = set(), set()
    for body in module["ports"].values():
        (driven if body["direction"] == "input" else read).update(body["bits"])
    for cell, body in module["cells"].items():
        directions = body.get("port_directions", {})
        for pin, bits in body.get("connections", {}).items():
            if pin not in directions:
                raise NetlistError(f"cell {cell}: pin {pin} has no direction")
            (driven if directions[pin] == "output" else read).update(bits)
    return sorted(names.get(bit, str(bit)) for bit in read - driven)


def netlist(module, library, order, top, cells_path, source):
    names = net_names(module)
    ports = port_bits(module, names, order)
    floating = undriven(module, names)
    if floating:
        raise NetlistError(f"nets read but never driven: {', '.join(floating)}")
    # The kit's cells are left to the deck. signoff supplies them to a plain deck as well, and a second copy
    # would define every cell twice.
    lines = [
        f"* Generated by giebel/write_logic.py (make logic) from the Yosys netlist of {source}; do not edit.",
        f"* Cells from {cells_path.name} of the kit, which the deck includes.",
        "",
        f".subckt {top} " + " ".join(ports),
        *instances(module, names, library),
        f".ends {top}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giebel.write_logic")
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE file")
    parser.add_argument("--ports", required=True, help="SPICE file of the other view, whose port order is kept")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("--source", default="rtl/sar_ctrl.sv")
    args = parser.parse_args(argv)
    try:
        library = kit_ports(args.cells)
        order = view_ports(args.ports, args.top)
        module = load_module(args.json, args.top)
        text = netlist(module, library, order, args.top, Path(args.cells), args.source)
    except NetlistError as error:
        print(f"write_logic: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
