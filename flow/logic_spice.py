#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells.

Instance pins follow the port order of each cell's own .subckt line in the
kit's SPICE library, and the used cell definitions are appended, so the file
simulates on its own with the kit's device models. Nets keep their RTL names
(run_sync_1, gate_latch), so testbenches can probe them.
"""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# a cell named after the net it drives, so a testbench can reach its inner nodes
OUTPUT_PINS = ("Q", "X", "Y")

# drain and source length of a cell transistor, for its junction areas
DIFFUSION_UM = 0.29


class NetlistError(Exception):
    pass


def read_cell_library(text):
    """Map each .subckt name to (port list, definition text)."""
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        match = re.match(r"\s*\.subckt\s+(\S+)\s*(.*)$", line, re.IGNORECASE)
        if not match:
            index += 1
            continue
        name = match.group(1)
        header = [match.group(2)]
        body = [line]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header.append(lines[index][1:])
            body.append(lines[index])
            index += 1
        while index < len(lines) and not re.match(r"\s*\.ends", lines[index], re.IGNORECASE):
            body.append(lines[index])
            index += 1
        if index >= len(lines):
            raise NetlistError(f"cell {name} has no .ends")
        body.append(lines[index])
        index += 1
        ports = [token for token in " ".join(header).split() if "=" not in token]
        cells[name] = (ports, "\n".join(body))
    return cells


def net_names(module):
    """Name every bit: a port name where the bit is a port, else its RTL net name."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for position, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}_{position}"
            if isinstance(bit, int):
                if bit in names:
                    raise NetlistError(f"ports {names[bit]} and {label} share one net")
                names[bit] = label
    taken = set(names.values())
    for netname, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", netname.lstrip("\\$"))
                label = clean if len(bits) == 1 else f"{clean}_{position}"
                # hidden or clashing names keep the bit number
                if info.get("hide_name", 0) or label in taken or not label[0].isalpha():
                    label = f"n{bit}_{label}"
                names[bit] = label
                taken.add(label)
    return names


def with_junctions(definition):
    """Give every transistor of a kit cell drain and source areas and perimeters, in um as the kit takes them."""
    lines = []
    for line in definition.splitlines():
        words = line.split()
        width = re.search(r"\bw=([0-9.e+-]+)(u?)", line)
        if words and words[0][0] in "Xx" and "fet" in line and width and " ad=" not in line:
            microns = float(width.group(1)) * (1e-6 if width.group(2) else 1e6)
            area = microns * DIFFUSION_UM
            perimeter = 2 * (microns + DIFFUSION_UM)
            line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        lines.append(line)
    return "\n".join(lines)


def bit_node(bit, names):
    if bit == "0":
        return "vss"
    if bit == "1":
        return "vdd"
    if isinstance(bit, int) and bit in names:
        return names[bit]
    raise NetlistError(f"unsupported net bit {bit!r}")


def write_spice(design, top, library):
    if "modules" not in design or top not in design["modules"]:
        raise NetlistError(f"module {top} not in the netlist")
    module = design["modules"][top]
    names = net_names(module)

    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        ports.extend(port if len(bits) == 1 else f"{port}_{position}" for position in range(len(bits)))

    out = [f".subckt {top} {' '.join(ports)} vdd vss"]
    used = []
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"cell {kind} of {instance} is not in the kit library")
        cell_ports, _ = library[kind]
        connections = cell["connections"]
        nodes = []
        for pin in cell_ports:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {instance} is {len(bits)} bits wide")
                nodes.append(bit_node(bits[0], names))
            else:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is unconnected")
        extra = set(connections) - set(cell_ports)
        if extra:
            raise NetlistError(f"{instance} connects pins {sorted(extra)} that {kind} lacks")
        outputs = [bit_node(connections[pin][0], names) for pin in OUTPUT_PINS if pin in connections]
        label = outputs[0] if len(outputs) == 1 else f"cell{len(out)}"
        out.append(f"x{label} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)
    out.append(f".ends {top}")
    out.append("")
    for kind in sorted(used):
        out.append(with_junctions(library[kind][1]))
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("library", help="kit SPICE library of the standard cells")
    parser.add_argument("--top", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            design = json.load(handle)
        with open(args.library) as handle:
            library = read_cell_library(handle.read())
        text = write_spice(design, args.top, library)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* generated by flow/logic_spice.py from {args.netlist}\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
