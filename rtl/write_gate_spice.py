#!/usr/bin/env python3
import argparse
import json
import re
import sys

REGISTERS = {"sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2"}
INVERTERS = {"sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4"}


def kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def rtl_ports(path, top):
    text = open(path).read()
    header = re.search(r"module\s+%s\s*\((.*?)\);" % re.escape(top), text, re.S)
    if not header:
        sys.exit("no module %s in %s" % (top, path))
    return re.findall(r"\b(input|output)\s+(?:logic\s+|wire\s+)?(\w+)", header.group(1))


def net_names(module):
    # SPICE node names are case-insensitive, so an internal net such as dclk
    # would merge with the port DCLK: a clashing name falls back to n<bit>
    names = {}
    used = set()
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            names[bit] = name
            used.add(name.lower())
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        plain = re.sub(r"\W", "_", name).strip("_")
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = plain if len(net["bits"]) == 1 else "%s_%d" % (plain, index)
            if candidate.lower() not in used:
                names[bit] = candidate
                used.add(candidate.lower())
    for bits in [net["bits"] for net in module["netnames"].values()] + \
            [bits for cell in module["cells"].values() for bits in cell["connections"].values()]:
        for bit in bits:
            if isinstance(bit, int) and bit not in names:
                candidate = "n%d" % bit
                while candidate.lower() in used:
                    candidate += "_"
                names[bit] = candidate
                used.add(candidate.lower())
    return names.__getitem__


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist_json")
    parser.add_argument("kit_spice")
    parser.add_argument("rtl")
    parser.add_argument("output")
    parser.add_argument("--top", default="sequencer")
    args = parser.parse_args()

    pins = kit_pins(args.kit_spice)
    module = json.load(open(args.netlist_json))["modules"][args.top]
    ports = rtl_ports(args.rtl, args.top)
    name = net_names(module)

    if sorted(p for _, p in ports) != sorted(module["ports"]):
        sys.exit("ports of the netlist differ from %s" % args.rtl)
    for direction, port in ports:
        if len(module["ports"][port]["bits"]) != 1 or module["ports"][port]["direction"] != direction:
            sys.exit("port %s is not a scalar %s" % (port, direction))

    drivers = {}
    lines = []
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            sys.exit("cell %s (%s) is not in %s" % (cell_name, kind, args.kit_spice))
        nodes = []
        for pin in pins[kind]:
            if pin == "VDD":
                nodes.append("DVDD")
            elif pin == "VSS":
                nodes.append("DVSS")
            else:
                bits = cell["connections"].get(pin)
                if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                    sys.exit("pin %s of %s (%s) is open or constant" % (pin, cell_name, kind))
                nodes.append(name(bits[0]))
                if cell["port_directions"][pin] == "output":
                    drivers[bits[0]] = cell
        lines.append("x%d %s %s" % (index, " ".join(nodes), kind))

    # every output must come from a register, or an inverter right after one
    for direction, port in ports:
        if direction != "output":
            continue
        bit = module["ports"][port]["bits"][0]
        cell = drivers.get(bit)
        if cell and cell["type"] in INVERTERS:
            cell = drivers.get(cell["connections"]["A"][0])
        if not cell or cell["type"] not in REGISTERS:
            sys.exit("output %s is not driven by a register" % port)

    with open(args.output, "w") as out:
        out.write(".subckt %s DVDD DVSS %s\n" % (args.top, " ".join(p for _, p in ports)))
        out.write("\n".join(lines) + "\n")
        out.write(".ends %s\n" % args.top)


if __name__ == "__main__":
    main()
