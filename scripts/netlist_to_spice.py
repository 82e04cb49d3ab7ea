#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TOKEN = re.compile(r"\\\S+|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|[A-Za-z_][\w$]*|\d+|\S")


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Port order of every subcircuit in the kit's SPICE file."""
    text = Path(path).read_text().replace("\n+", " ")
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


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


def convert(netlist, kit_spice):
    module, ports, aliases, instances = parse(Path(netlist).read_text())
    kit = read_kit_ports(kit_spice)
    root = resolve_aliases(set(ports), aliases)
    for port in ports:
        if port.lower() in ("vdd", "vss") or re.search(r"\W", port):
            raise NetlistError(f"port name '{port}' cannot be used in the subcircuit")
    node = Names(ports + ["vdd", "vss"])
    instance_name = Names([])

    lines = [
        f"* Generated by scripts/netlist_to_spice.py from {netlist}; do not edit.",
        f".subckt {module} {' '.join(ports)} vdd vss",
    ]
    for cell, name, pins in instances:
        if cell not in kit:
            raise NetlistError(f"cell '{cell}' of instance '{name}' is not in {kit_spice}")
        order = kit[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance '{name}' ({cell}) has pins the kit does not know: {', '.join(sorted(unknown))}")
        # Kit subcircuits list their outputs after VPWR, and only outputs may stay open.
        outputs = order[order.index("VPWR") + 1:] if "VPWR" in order else []
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(root(pins[pin])))
            elif pin in outputs:
                nodes.append(node(f"{name}.{pin}", "nc_"))
            else:
                raise NetlistError(f"input pin {pin} of instance '{name}' ({cell}) is not connected")
        lines.append(f"{instance_name(name, 'X')} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    arguments = argparse.ArgumentParser(
        description="Turn a flat Yosys Verilog netlist of sky130_fd_sc_hd cells into a SPICE subcircuit.")
    arguments.add_argument("netlist", help="Yosys Verilog netlist (flat, kit cells only)")
    arguments.add_argument("kit_spice", help="the kit's sky130_fd_sc_hd.spice, for pin order")
    arguments.add_argument("output", help="SPICE subcircuit to write")
    options = arguments.parse_args()
    try:
        text = convert(options.netlist, options.kit_spice)
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist_to_spice: {options.netlist}: {error}")
    Path(options.output).write_text(text)


if __name__ == "__main__":
    main()
