#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TOKEN = re.compile(r"\\\S+|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|[A-Za-z_][\w$]*|\d+|\S")


class NetlistError(Exception):
    pass


def read_kit(path):
    """Port order of every subcircuit in the kit's SPICE file, and whether it holds any device."""
    text = Path(path).read_text().replace("\n+", " ")
    ports, devices = {}, {}
    cell = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            ports[cell] = [word for word in words[2:] if "=" not in word]
            devices[cell] = False
        elif keyword == ".ends":
            cell = None
        elif cell is not None and not keyword.startswith("."):
            devices[cell] = True
    return ports, devices


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def verilog_name(token, index=None):
    name = token[1:] if token.startswith("\\") else token
    return name if index is None else f"{name}[{index}]"


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("unexpected end of netlist")
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}', found '{token}'")
        self.position += 1
        return token

    def statement(self):
        """Tokens up to the next semicolon."""
        words = []
        while self.peek() != ";":
            words.append(self.take())
        self.take(";")
        return words

    def net(self):
        """A net reference: a name, optionally with one bit index."""
        token = self.take()
        if "'" in token or token[0].isdigit():
            raise NetlistError(f"constant '{token}' where a net was expected (run hilomap before writing the netlist)")
        if token in "{}()[],.;=":
            raise NetlistError(f"unsupported net expression at '{token}'")
        if self.peek() == "[":
            self.take("[")
            index = self.take()
            if self.take() != "]":
                raise NetlistError(f"bit range on '{token}' is not supported")
            return verilog_name(token, index)
        return verilog_name(token)


def parse(text):
    parser = Parser(tokenize(text))
    while parser.peek() not in (None, "module"):
        parser.take()
    parser.take("module")
    module = parser.take()
    parser.take("(")
    ports = []
    while parser.peek() != ")":
        token = parser.take()
        if token != ",":
            ports.append(verilog_name(token))
    parser.take(")")
    parser.take(";")

    vector_ports = set()
    aliases = []
    instances = []
    while parser.peek() != "endmodule":
        head = parser.peek()
        if head is None:
            raise NetlistError("missing endmodule")
        if head in ("input", "output", "inout"):
            words = parser.statement()
            if "[" in words:
                vector_ports.update(verilog_name(word) for word in words if verilog_name(word) in ports)
        elif head in ("wire", "reg"):
            parser.statement()
        elif head == "assign":
            parser.take("assign")
            left = parser.net()
            parser.take("=")
            right = parser.net()
            if parser.peek() != ";":
                raise NetlistError(f"assign to '{left}' is not a plain connection")
            parser.take(";")
            aliases.append((left, right))
        else:
            cell = parser.take()
            name = parser.take()
            if parser.peek() == "#":
                raise NetlistError(f"parameters on instance '{name}' are not supported")
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take()
                parser.take("(")
                pins[pin] = parser.net() if parser.peek() != ")" else None
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, verilog_name(name), pins))
    if vector_ports:
        raise NetlistError(f"vector ports are not supported: {', '.join(sorted(vector_ports))}")
    return module, ports, aliases, instances


def resolve_aliases(ports, aliases):
    """Map every assigned net onto one name, keeping port names."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"assign joins ports '{left}' and '{right}', which a subcircuit cannot express")
        if a in ports:
            parent[b] = a
        else:
            parent[a] = b
    return root


class Names:
    """SPICE names for Verilog names, refusing two that would merge in ngspice."""

    def __init__(self, reserved):
        self.taken = {name.lower(): name for name in reserved}
        self.given = {name: name for name in reserved}

    def __call__(self, name, prefix=""):
        if name not in self.given:
            spice = prefix + re.sub(r"\W", "_", name)
            if not spice[0].isalpha():
                spice = "n" + spice
            if spice.lower() in self.taken:
                raise NetlistError(f"'{name}' and '{self.taken[spice.lower()]}' both become '{spice}' in SPICE")
            self.taken[spice.lower()] = name
            self.given[name] = spice
        return self.given[name]


def supply_ports(ports):
    """VDD and VSS of a powered netlist, as a map onto the subcircuit's vdd and vss."""
    supplies = {port: port.lower() for port in ports if port.lower() in ("vdd", "vss")}
    if supplies and sorted(supplies.values()) != ["vdd", "vss"]:
        raise NetlistError(f"a powered netlist needs both VDD and VSS ports, found {', '.join(supplies)}")
    return supplies


def supply_node(cell, name, pin, net, supplies):
    """The rail of a supply pin, checked against its net in a powered netlist."""
    rail = SUPPLIES[pin]
    if supplies and net is None:
        raise NetlistError(f"{pin} of instance '{name}' ({cell}) is open in a netlist with supply ports")
    if supplies and supplies.get(net) != rail:
        raise NetlistError(f"{pin} of instance '{name}' ({cell}) is on '{net}', not on the {rail} port")
    if not supplies and net is not None:
        raise NetlistError(f"{pin} of instance '{name}' ({cell}) is connected in a netlist without supply ports")
    return rail


def convert(netlist, kit_spice, port_order=None):
    module, ports, aliases, instances = parse(Path(netlist).read_text())
    kit, has_devices = read_kit(kit_spice)
    supplies = supply_ports(ports)
    ports = [port for port in ports if port not in supplies]
    if port_order is not None:
        if sorted(port_order) != sorted(ports) or len(set(port_order)) != len(port_order):
            raise NetlistError(f"port order '{' '.join(port_order)}' does not match the netlist's ports "
                               f"'{' '.join(ports)}'")
        ports = list(port_order)
    root = resolve_aliases(set(ports), aliases)
    for port in ports:
        if re.search(r"\W", port):
            raise NetlistError(f"port name '{port}' cannot be used in the subcircuit")
    node = Names(ports + ["vdd", "vss"])
    instance_name = Names([])

    elements = []
    left_out = {}
    for cell, name, pins in instances:
        if cell not in kit:
            raise NetlistError(f"cell '{cell}' of instance '{name}' is not in {kit_spice}")
        order = kit[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance '{name}' ({cell}) has pins the kit does not know: {', '.join(sorted(unknown))}")

        supply_nodes = {pin: supply_node(cell, name, pin, pins.get(pin), supplies) for pin in order if pin in SUPPLIES}

        # Fill and tap cells are empty subcircuits. Decap cells hold devices and stay,
        # since they leak.
        if not has_devices[cell]:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue

        # Kit subcircuits list their outputs after VPWR, and only outputs may stay open.
        outputs = order[order.index("VPWR") + 1:] if "VPWR" in order else []
        nodes = []
        for pin in order:
            if pin in supply_nodes:
                nodes.append(supply_nodes[pin])
            elif pins.get(pin) is not None:
                net = root(pins[pin])
                nodes.append(supplies[net] if net in supplies else node(net))
            elif pin in outputs:
                nodes.append(node(f"{name}.{pin}", "nc_"))
            else:
                raise NetlistError(f"input pin {pin} of instance '{name}' ({cell}) is not connected")
        elements.append(f"{instance_name(name, 'X')} {' '.join(nodes)} {cell}")

    lines = [f"* Generated by scripts/netlist_to_spice.py from {netlist}; do not edit."]
    if left_out:
        counts = ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items()))
        lines.append(f"* Left out as they hold no devices: {counts}")
    lines.append(f".subckt {module} {' '.join(ports)} vdd vss")
    lines += elements
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    arguments = argparse.ArgumentParser(
        description="Turn a flat Verilog netlist of sky130_fd_sc_hd cells into a SPICE subcircuit.")
    arguments.add_argument("netlist", help="flat Verilog netlist of kit cells, with or without supply ports")
    arguments.add_argument("kit_spice", help="the kit's sky130_fd_sc_hd.spice, for pin order")
    arguments.add_argument("output", help="SPICE subcircuit to write")
    arguments.add_argument("--ports", help="signal ports of the subcircuit in this order (space separated), "
                                           "in place of the netlist's order")
    options = arguments.parse_args()
    try:
        text = convert(options.netlist, options.kit_spice, options.ports.split() if options.ports else None)
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist_to_spice: {options.netlist}: {error}")
    Path(options.output).write_text(text)


if __name__ == "__main__":
    main()
