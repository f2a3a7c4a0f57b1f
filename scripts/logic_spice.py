#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of kit cells as a SPICE subcircuit in the kit's pin order."""

import argparse
import re
import sys

POWER_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}


class NetlistError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")


def kit_subckts(text):
    # join continuation lines first
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt lines in the kit netlist")
    return pins


def liberty_outputs(text):
    outputs = {}
    cell = None
    pin = None
    for match in re.finditer(r'\b(cell|pin)\s*\(\s*"?([^")\s]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?', text):
        if match.group(1) == "cell":
            cell = match.group(2)
            outputs.setdefault(cell, set())
        elif match.group(1) == "pin":
            pin = match.group(2)
        elif cell and pin and match.group(3) == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError("no cells in the Liberty file")
    return outputs


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if "(*" in text:
        raise NetlistError("attributes in the netlist; write it with -noattr")
    pattern = re.compile(r"\\\S+|[A-Za-z_][\w$]*(?:\s*\[\s*\d+\s*\])?|\d+'[bdhoBDHO][0-9a-fA-FxXzZ_]+|\d+|[().,;=\[\]{}:]")
    position = 0
    result = []
    for match in pattern.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unexpected text {text[position:match.start()].strip()[:20]!r}")
        result.append(re.sub(r"\s+", "", match.group(0)))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:20]!r}")
    return result


SPICE_NAMES = {}


def net_name(token):
    if token.startswith("\\"):
        token = token[1:]
    if re.match(r"\d+'", token) or token[0].isdigit():
        raise NetlistError(f"constant {token} on a cell pin; tie it with a kit cell")
    name = re.sub(r"_+$", "", re.sub(r"[^A-Za-z0-9_]+", "_", token)) or "_"
    if SPICE_NAMES.setdefault(name, token) != token:
        raise NetlistError(f"{token} and {SPICE_NAMES[name]} both map to {name}")
    return name


def parse_module(text, top):
    words = tokens(text)
    modules = [i for i, word in enumerate(words) if word == "module"]
    if not modules:
        raise NetlistError("no module in the netlist")
    for start in modules:
        name = words[start + 1]
        if top is None or name.lstrip("\\") == top:
            break
    else:
        raise NetlistError(f"module {top} not in the netlist")
    try:
        end = words.index("endmodule", start)
    except ValueError:
        raise NetlistError(f"module {name} has no endmodule")

    body = words[start + 2:end]
    position = 0
    ports = []
    if body and body[0] == "(":
        close = body.index(")")
        ports = [net_name(word) for word in body[1:close] if word != ","]
        position = close + 1
    if position >= len(body) or body[position] != ";":
        raise NetlistError("garbled module header")
    position += 1

    directions = {}
    instances = []
    while position < len(body):
        statement_end = body.index(";", position) if ";" in body[position:] else None
        if statement_end is None:
            raise NetlistError("statement without ';'")
        statement = body[position:statement_end]
        position = statement_end + 1
        keyword = statement[0]
        if keyword in ("input", "output", "inout", "wire"):
            if "[" in statement:
                raise NetlistError(f"vector {keyword}; split the nets first")
            for word in statement[1:]:
                if word != ",":
                    if keyword != "wire":
                        directions[net_name(word)] = keyword
            continue
        if keyword == "assign":
            raise NetlistError("assign in the netlist; buffer it with a kit cell")
        if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
            raise NetlistError(f"garbled statement near {' '.join(statement[:4])}")
        cell, instance = statement[0], statement[1].lstrip("\\")
        connections = {}
        inner = statement[3:-1]
        index = 0
        while index < len(inner):
            if inner[index] == ",":
                index += 1
                continue
            if inner[index] != "." or index + 2 >= len(inner) or inner[index + 2] != "(":
                raise NetlistError(f"garbled pin list of {instance}")
            pin = inner[index + 1]
            if inner[index + 3] == ")":
                net = None
                index += 4
            else:
                if index + 4 >= len(inner) or inner[index + 4] != ")":
                    raise NetlistError(f"garbled connection {pin} of {instance}")
                net = net_name(inner[index + 3])
                index += 5
            if pin in connections:
                raise NetlistError(f"pin {pin} of {instance} connected twice")
            connections[pin] = net
        instances.append((cell, instance, connections))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    if not instances:
        raise NetlistError(f"module {name} has no cells")
    return name.lstrip("\\"), ports, instances


def convert(verilog, kit, liberty, top, supply, ground, expect_ports):
    SPICE_NAMES.clear()
    pins = kit_subckts(kit)
    outputs = liberty_outputs(liberty)
    name, ports, instances = parse_module(verilog, top)
    if expect_ports is not None and ports != expect_ports:
        raise NetlistError(f"ports {' '.join(ports)} differ from {' '.join(expect_ports)}")
    if supply in ports or ground in ports:
        raise NetlistError("a supply name is also a signal port")

    lines = [f".subckt {name} {' '.join(ports + [supply, ground])}"]
    names = set()
    for cell, instance, connections in instances:
        if cell not in pins:
            raise NetlistError(f"{cell} ({instance}) is not a kit cell")
        kit_pins = pins[cell]
        for pin in connections:
            if pin not in kit_pins:
                raise NetlistError(f"{cell} has no pin {pin} ({instance})")
        label = "X" + net_name(instance)
        if label in names:
            raise NetlistError(f"two instances map to {label}")
        names.add(label)
        nets = []
        for pin in kit_pins:
            if pin in POWER_PINS:
                if connections.get(pin) is not None:
                    raise NetlistError(f"power pin {pin} of {instance} is wired in the netlist")
                nets.append(supply if POWER_PINS[pin] == "supply" else ground)
            elif connections.get(pin) is not None:
                nets.append(connections[pin])
            elif pin in outputs.get(cell, ()):
                nets.append(f"unconnected_{net_name(instance)}_{pin}")
            else:
                raise NetlistError(f"input {pin} of {instance} is not connected")
        lines.append(f"{label} {' '.join(nets)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("--kit", required=True, help="kit cell SPICE library")
    parser.add_argument("--liberty", required=True, help="kit Liberty file, for pin directions")
    parser.add_argument("--output", required=True)
    parser.add_argument("--top")
    parser.add_argument("--supply", default="vccd")
    parser.add_argument("--ground", default="vssd")
    parser.add_argument("--ports", help="expected signal port order, space separated")
    arguments = parser.parse_args()

    try:
        text, count = convert(
            read_text(arguments.verilog),
            read_text(arguments.kit),
            read_text(arguments.liberty),
            arguments.top,
            arguments.supply,
            arguments.ground,
            arguments.ports.split() if arguments.ports else None,
        )
    except NetlistError as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write(f"* {arguments.verilog} as sky130_fd_sc_hd cells\n")
        handle.write(text)
    print(f"logic_spice: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
