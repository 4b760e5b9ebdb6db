"""Flatten SPICE subcircuits into devices with their hierarchical node names.

Only what the stress and junction checks need: MOSFETs of the kit with their
four terminals, named as ngspice names nodes inside subcircuit instances.
Passive devices and diodes carry no rating here and are passed over.
"""

import os
import re

RATINGS = {
    "sky130_fd_pr__nfet_01v8": 1.95,
    "sky130_fd_pr__nfet_01v8_lvt": 1.95,
    "sky130_fd_pr__pfet_01v8": 1.95,
    "sky130_fd_pr__pfet_01v8_lvt": 1.95,
    "sky130_fd_pr__pfet_01v8_hvt": 1.95,
    "sky130_fd_pr__special_nfet_01v8": 1.95,
    "sky130_fd_pr__nfet_g5v0d10v5": 5.5,
    "sky130_fd_pr__pfet_g5v0d10v5": 5.5,
}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        # ';' and a '$' after a blank start an inline comment, as in ngspice
        line = re.split(r";|\s\$(?=\s|$)", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_with_includes(path, depth=0):
    """A netlist file's text with its .include files read in."""
    if depth > 4:
        raise NetlistError(f"includes nest too deep at {path}")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    parts = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
        if match:
            included = os.path.join(os.path.dirname(path), match.group(1))
            parts.append(read_with_includes(included, depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


def read_subcircuits(text):
    """Map each subcircuit name to (ports, instance lines)."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            subcircuits[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def _instance(words):
    """Split an instance line into name, nodes and subcircuit."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no nodes")
    return words[0].lower(), [node.lower() for node in positional[:-1]], positional[-1].lower()


def _related(path, wanted):
    return path == wanted or path.startswith(wanted + ".") or wanted.startswith(path + ".")


def flatten(subcircuits, top, prefix, port_nodes, scope=None):
    """Devices below subcircuit top, placed as instance prefix (for example 'xdut').

    port_nodes maps the top's ports to the node names seen from outside.
    scope, when given, holds the instance paths whose devices are wanted
    (for example 'xdut.xsplit.xcore').
    Returns (device path, kit model, [d, g, s, b] node names).
    """
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, instances = subcircuits[top]
    if len(port_nodes) != len(ports):
        raise NetlistError(f"{prefix} of {top} has {len(port_nodes)} nodes for {len(ports)} ports")
    mapping = dict(zip(ports, port_nodes))

    def node_name(node):
        if node == "0" or node == "gnd":
            return "0"
        return mapping.get(node, f"{prefix}.{node}")

    devices = []
    for words in instances:
        name, nodes, model = _instance(words)
        path = f"{prefix}.{name}"
        if scope is not None and not any(_related(path, wanted) for wanted in scope):
            continue
        if model in RATINGS:
            if len(nodes) != 4:
                raise NetlistError(f"{path} has {len(nodes)} terminals")
            devices.append((path, model, [node_name(node) for node in nodes]))
        elif model in subcircuits:
            devices.extend(flatten(subcircuits, model, path, [node_name(node) for node in nodes], scope))
        elif "fet" in model:
            raise NetlistError(f"{path} is a {model}, whose voltage rating is not known")
        elif model.startswith("sky130_"):
            continue
        else:
            raise NetlistError(f"{path} uses {model}, which is not defined")
    return devices


def junctions(devices):
    """Bulk junctions as (anode, cathode) node pairs."""
    pairs = set()
    for _, model, (drain, _, source, bulk) in devices:
        if "nfet" in model:
            pairs.update({(bulk, drain), (bulk, source)})
        else:
            pairs.update({(drain, bulk), (source, bulk)})
    return sorted(pair for pair in pairs if pair[0] != pair[1])


def stress_list(devices):
    return [(path, nodes, RATINGS[model]) for path, model, nodes in devices]


def nodes_of(devices):
    return sorted({node for _, _, nodes in devices for node in nodes if node != "0"})
