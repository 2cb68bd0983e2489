#!/usr/bin/env python3
# ==============================================================================
# decoder_netlist.py  trim decoder gate netlist to SPICE subcircuit
# ==============================================================================

import argparse
import json
import os
import sys

MODULE = "nq_trim_decode"

# bus name, direction, width, SPICE port prefix
PORTS = (
    ("code", "input", 5, "code"),
    ("therm", "output", 7, "th"),
    ("bin", "output", 2, "b"),
)

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# kit cell pin order
# ------------------------------------------------------------------------------

def read_kit_pins(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read kit cell file {path}: {error.strerror}")

    # join continuation lines
    statements = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    pins = {}
    for statement in statements:
        fields = statement.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt definitions found in {path}")
    return pins


# ------------------------------------------------------------------------------
# Yosys JSON netlist
# ------------------------------------------------------------------------------

def read_module(path):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    module = modules.get(MODULE) if isinstance(modules, dict) else None
    if not isinstance(module, dict) or not all(
            isinstance(module.get(key), dict) for key in ("ports", "cells")):
        raise NetlistError(f"netlist {path} has no module {MODULE} with ports and cells")
    return module


def port_names(module):
    names = {}
    inputs = []
    outputs = []
    for bus, direction, width, prefix in PORTS:
        port = module["ports"].get(bus)
        if port is None:
            raise NetlistError(f"port {bus} is missing")
        if port.get("direction") != direction or len(port.get("bits", ())) != width:
            raise NetlistError(f"port {bus} must be an {direction} of {width} bits")
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {bus}[{index}] is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"port {bus}[{index}] shorts to {names[bit]}")
            names[bit] = f"{prefix}{index}"
            (inputs if direction == "input" else outputs).append(bit)

    extra = set(module["ports"]) - {bus for bus, *_ in PORTS}
    if extra:
        raise NetlistError(f"unexpected ports: {', '.join(sorted(extra))}")
    return names, inputs, outputs


# ------------------------------------------------------------------------------
# instances and connectivity checks
# ------------------------------------------------------------------------------

def build_instances(module, kit_pins, names, inputs, outputs):
    instances = []
    drivers = {}
    loads = set()

    for cell_name, cell in module["cells"].items():
        kind = cell.get("type")
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} has type {kind}, which is not a kit cell")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        signal_pins = [pin for pin in kit_pins[kind] if pin not in SUPPLIES]

        for pin in connections:
            if pin not in signal_pins:
                raise NetlistError(f"cell {cell_name} ({kind}) has unknown pin {pin}")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                raise NetlistError(f"cell {cell_name} ({kind}) leaves pin {pin} open")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is {len(bits)} bits wide")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is tied to constant {bit}")
            direction = directions.get(pin)
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {names.get(bit, bit)} has two drivers, "
                                       f"{drivers[bit]} and {cell_name}")
                drivers[bit] = cell_name
            elif direction == "input":
                loads.add(bit)
            else:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has no direction")
            nodes.append(names.get(bit, f"n{bit}"))

        instances.append((kind, nodes))

    for bit in outputs:
        if bit not in drivers:
            raise NetlistError(f"output {names[bit]} is not driven by a kit cell")
    for bit in inputs:
        if bit in drivers:
            raise NetlistError(f"input {names[bit]} is driven by cell {drivers[bit]}")
        if bit not in loads:
            raise NetlistError(f"input {names[bit]} is not used")
    for bit in sorted(loads):
        if bit not in drivers and bit not in inputs:
            raise NetlistError(f"net {names.get(bit, f'n{bit}')} has no driver")
    return instances


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

def source_file(module):
    source = module.get("attributes", {}).get("src", "")
    return source.split(":")[0] or "unknown source"


def render(module, instances, netlist_path):
    ports = [f"{prefix}{index}" for _, _, width, prefix in PORTS for index in range(width)]
    generator = "python/nq/decoder_netlist.py"
    rule = "* " + "=" * 78
    lines = [
        rule,
        f"* {MODULE}.spice  generated trim decoder gate netlist",
        rule,
        f"* Generated by {generator} from {netlist_path},",
        f"* synthesised from {source_file(module)}. Do not edit this file,",
        "* change the RTL and rebuild it with make decoder.",
        "",
        f".subckt {MODULE} {' '.join(ports + ['vdd', 'vss'])}",
    ]

    labels = [f"x{number}" for number in range(1, len(instances) + 1)]
    pin_lists = [" ".join(nodes) for _, nodes in instances]
    label_width = max(map(len, labels), default=0)
    pin_width = max(map(len, pin_lists), default=0)
    for label, pins, (kind, _) in zip(labels, pin_lists, instances):
        lines.append(f"{label.ljust(label_width)}  {pins.ljust(pin_width)}  {kind}")

    lines += [f".ends {MODULE}", ""]
    return "\n".join(lines)


def kit_spice_default():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --kit-spice was given")
    return os.path.join(root, KIT_SPICE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the trim decoder SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--kit-spice", help="kit cell SPICE file (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        kit_pins = read_kit_pins(args.kit_spice or kit_spice_default())
        module = read_module(args.netlist)
        names, inputs, outputs = port_names(module)
        instances = build_instances(module, kit_pins, names, inputs, outputs)
        text = render(module, instances, args.netlist)
    except NetlistError as error:
        print(f"decoder_netlist: error: {error}", file=sys.stderr)
        return 1
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        print(f"decoder_netlist: error: malformed netlist {args.netlist}: {error!r}",
              file=sys.stderr)
        return 1

    # Write through a temporary file so that a failed run leaves no partial netlist.
    partial = args.output + ".partial"
    try:
        with open(partial, "w", encoding="utf-8") as handle:
            handle.write(text)
        os.replace(partial, args.output)
    except OSError as error:
        print(f"decoder_netlist: error: cannot write {args.output}: {error.strerror}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
