"""Turns a Yosys JSON gate netlist on the kit's hd cells into an ngspice subcircuit.

Cell pins are mapped by name from the kit's .subckt lines, the power pins by POWER. Inputs that
the bench does not drive are held inside the subcircuit by 0 V sources, and an input that is
neither driven nor given a level stops the conversion, so that a new port is never left floating.
"""

import argparse
import json
import pathlib
import re
import sys

POWER = {"VPWR": "VDD_AO", "VPB": "VDD_AO", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"0": "VSS", "1": "VDD_AO"}


class ConvertError(Exception):
    pass


def kit_subcircuits(text):
    """Each .subckt of a SPICE file: its ports, its lines and the subcircuits that it uses."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise ConvertError(f"subcircuit {current['name']} has no .ends")
            ports = [word for word in words[2:] if "=" not in word]
            current = {"name": words[1], "ports": ports, "lines": [line], "uses": []}
        elif current is None:
            continue
        else:
            current["lines"].append(line)
            if keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                current["uses"].append(nodes[-1])
            if keyword == ".ends":
                found[current["name"]] = current
                current = None
    if current:
        raise ConvertError(f"subcircuit {current['name']} has no .ends")
    return found


def bit_names(name, bits):
    return [(bit, name if len(bits) == 1 else f"{name}{index}") for index, bit in enumerate(bits)]


def node_names(module):
    """A SPICE node name for every net: the port's name, else a plain register or wire name, else n<bit>.

    Bus bits take their index as a suffix (TM3). Node names are not case-sensitive, so a name that
    is taken in any case is refused for a port and skipped for an inner net.
    """
    names = {}
    seen = {name.lower() for name in POWER.values()}
    for port, entry in module["ports"].items():
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", port):
            raise ConvertError(f"port name {port} is not a plain identifier")
        for bit, name in bit_names(port, entry["bits"]):
            if name.lower() in seen or re.fullmatch(r"n\d+", name.lower()):
                raise ConvertError(f"port {port} would have a node {name}, which is taken")
            seen.add(name.lower())
            if isinstance(bit, int):
                names.setdefault(bit, name)
    for net, entry in sorted(module.get("netnames", {}).items()):
        if entry.get("hide_name") or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", net):
            continue
        pairs = bit_names(net, entry["bits"])
        if any(name.lower() in seen or re.fullmatch(r"n\d+", name.lower()) for _, name in pairs):
            continue
        for bit, name in pairs:
            if isinstance(bit, int) and bit not in names:
                names[bit] = name
                seen.add(name.lower())
    return names


def bit_node(bit, names):
    if isinstance(bit, int):
        return names.get(bit, f"n{bit}")
    if bit in CONSTANT:
        return CONSTANT[bit]
    raise ConvertError(f"bit {bit!r} is neither a net nor a 0 or 1")


def instance_name(cell, used):
    name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", cell.lstrip("\\"))
    if name.lower() in used:
        raise ConvertError(f"cell {cell} would be instance {name}, which is taken")
    used.add(name.lower())
    return name


def convert(netlist, kit_text, top, subckt, drive, low=(), high=(), source="the gate netlist"):
    """The subcircuit's text, with the kit's cells that it uses after it."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise ConvertError(f"{source} has no module {top}")
    module = modules[top]
    kit = kit_subcircuits(kit_text)
    names = node_names(module)

    # ports: driven from the bench, held low or high, or outputs
    ports = module["ports"]
    for port in drive:
        if port not in ports:
            raise ConvertError(f"{top} has no port {port} for the bench to drive")
        if ports[port]["direction"] != "input":
            raise ConvertError(f"port {port} of {top} is not an input")
    level = {port: "VSS" for port in low} | {port: "VDD_AO" for port in high}
    if both := set(low) & set(high):
        raise ConvertError(f"ports {', '.join(sorted(both))} are given both levels")
    if both := set(drive) & set(level):
        raise ConvertError(f"ports {', '.join(sorted(both))} are driven and held at once")
    holds = []
    driven = set()
    for port, entry in ports.items():
        direction = entry["direction"]
        if direction == "output":
            continue
        if direction != "input":
            raise ConvertError(f"port {port} of {top} is an {direction}, which the bench cannot hold")
        bits = [bit_node(bit, names) for bit in entry["bits"]]
        if port in drive:
            driven.update(bit for bit in entry["bits"] if isinstance(bit, int))
        elif port in level:
            holds += [f"vhold_{node.lower()} {node} {level[port]} 0" for node in bits]
            driven.update(bit for bit in entry["bits"] if isinstance(bit, int))
        else:
            raise ConvertError(f"input {port} of {top} is neither driven nor held; give it a level")
    external = ["VDD_AO", "VSS"] + [bit_node(bit, names) for port in drive for bit in ports[port]["bits"]]

    # cells, pins by name
    instances = []
    used = set()
    inputs = {}
    for cell, entry in sorted(module["cells"].items()):
        kind = entry["type"]
        if kind not in kit:
            raise ConvertError(f"cell {cell} is a {kind}, which the kit's SPICE does not hold")
        connections = entry["connections"]
        nodes = []
        for pin in kit[kind]["ports"]:
            if pin in POWER:
                if pin in connections:
                    raise ConvertError(f"cell {cell} connects its power pin {pin} in the netlist")
                nodes.append(POWER[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise ConvertError(f"pin {pin} of cell {cell} carries {len(bits)} bits")
                nodes.append(bit_node(bits[0], names))
            else:
                raise ConvertError(f"pin {pin} of {kind} (cell {cell}) has no connection and is no power pin")
        if extra := set(connections) - set(kit[kind]["ports"]):
            raise ConvertError(f"cell {cell} connects {', '.join(sorted(extra))}, which {kind} does not have")
        for pin, bits in connections.items():
            direction = entry.get("port_directions", {}).get(pin)
            if direction == "output":
                driven.update(bit for bit in bits if isinstance(bit, int))
            elif direction == "input":
                inputs.setdefault(bits[0], f"pin {pin} of cell {cell}")
            else:
                raise ConvertError(f"pin {pin} of cell {cell} has no direction in the netlist")
        instances.append(f"{instance_name(cell, used)} {' '.join(nodes)} {kind}")
    for bit, where in inputs.items():
        if isinstance(bit, int) and bit not in driven:
            raise ConvertError(f"{where} is on net {bit_node(bit, names)}, which nothing drives")

    # the kit's cells that the instances use, and the ones that those use
    needed = []
    pending = sorted({entry["type"] for entry in module["cells"].values()})
    while pending:
        kind = pending.pop(0)
        if kind in needed:
            continue
        needed.append(kind)
        pending += [use for use in kit[kind]["uses"] if use in kit and use not in needed]

    lines = [f"* {subckt}: {top} on the kit's hd cells",
             f"* Generated by benches/gates_to_spice.py from {source}; rebuild it, do not edit it.",
             f".subckt {subckt} {' '.join(external)}"]
    if holds:
        lines += ["* held inputs"] + holds
    lines += ["* cells"] + instances + [f".ends {subckt}", "", "* the kit's cells"]
    for kind in sorted(needed):
        lines += kit[kind]["lines"] + [""]
    return "\n".join(lines)


def port_list(text):
    return [name for name in text.split(",") if name] if text else []


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path, help="Yosys write_json output")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--cells", type=pathlib.Path, required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("--subckt", required=True, help="name of the written subcircuit")
    parser.add_argument("--drive", default="", help="inputs that become ports, in this order")
    parser.add_argument("--low", default="", help="inputs held at VSS; a name not in the netlist is skipped")
    parser.add_argument("--high", default="", help="inputs held at VDD_AO; a name not in the netlist is skipped")
    args = parser.parse_args(argv[1:])
    try:
        for path in (args.netlist, args.cells):
            if not path.is_file():
                raise ConvertError(f"{path} is missing")
        try:
            netlist = json.loads(args.netlist.read_text())
        except json.JSONDecodeError as error:
            raise ConvertError(f"{args.netlist}: {error}") from error
        ports = netlist.get("modules", {}).get(args.top, {}).get("ports", {})
        low = [port for port in port_list(args.low) if port in ports]
        high = [port for port in port_list(args.high) if port in ports]
        for port in sorted(set(port_list(args.low) + port_list(args.high)) - set(low + high)):
            print(f"note: {args.top} has no port {port} to hold", file=sys.stderr)
        text = convert(netlist, args.cells.read_text(), args.top, args.subckt, port_list(args.drive),
                       low, high, source=args.netlist.name)
    except ConvertError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
