#!/usr/bin/env python3
"""Fold the parallel fingers of a Magic-extracted netlist into kit devices with m=."""

import argparse
import os
import re
import sys

JUNCTION_KEYS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(Exception):
    pass


def join_continuations(text):
    """Return (line number, logical line) pairs with '+' lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_number(text, where):
    if not NUMBER.match(text):
        raise NetlistError(f"{where}: '{text}' is not a plain number")
    return float(text)


def parse_device(tokens, where):
    """Split an X line into name, four nets, model and ordered parameters."""
    positional = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if len(positional) != 6 or tokens[:6] != positional:
        raise NetlistError(f"{where}: expected a name, four nets and a model before the parameters")
    parameters = {}
    for token in named:
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or key in parameters:
            raise NetlistError(f"{where}: bad or repeated parameter '{token}'")
        parameters[key] = parse_number(value, where)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: device has no {key}")
    name, drain, gate, source, bulk, model = positional
    return {"name": name, "nets": [drain, gate, source, bulk], "model": model,
            "parameters": parameters, "order": [token.partition("=")[0].lower() for token in named]}


def is_transistor(model):
    return re.search(r"__[np]fet_", model) is not None


def fold_key(device):
    drain, gate, source, bulk = device["nets"]
    parameters = device["parameters"]
    return (device["model"], gate, bulk, tuple(sorted((drain, source))), parameters["w"], parameters["l"])


def merge(fingers):
    """One device for a group of parallel fingers, junctions averaged per finger."""
    first = fingers[0]
    drain, _, source, _ = first["nets"]
    count = sum(finger["parameters"].get("m", 1.0) for finger in fingers)
    totals = {key: 0.0 for key in JUNCTION_KEYS}
    for finger in fingers:
        parameters = finger["parameters"]
        weight = parameters.get("m", 1.0)
        swapped = finger["nets"][0] != drain and drain != source
        for key in JUNCTION_KEYS:
            if key not in parameters:
                continue
            target = key
            if swapped:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            totals[target] += weight * parameters[key]
    parameters = dict(first["parameters"])
    for key in JUNCTION_KEYS:
        if key in parameters:
            parameters[key] = totals[key] / count
    order = [key for key in first["order"] if key != "m"]
    if count != 1:
        parameters["m"] = count
        order.append("m")
    return {"name": first["name"], "nets": first["nets"], "model": first["model"],
            "parameters": parameters, "order": order}


def format_number(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.6g}"


def format_device(device):
    parameters = " ".join(f"{key}={format_number(device['parameters'][key])}" for key in device["order"])
    return " ".join([device["name"], *device["nets"], device["model"], parameters])


def fold(text):
    """Return the folded netlist text and the device counts before and after."""
    lines = join_continuations(text)
    groups = {}
    entries = []
    before = 0
    for line_number, line in lines:
        where = f"line {line_number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            entries.append(line)
            continue
        tokens = stripped.split()
        letter = tokens[0][0].upper()
        if letter in "CR":
            if len(tokens) < 4:
                raise NetlistError(f"{where}: expected a name, two nets and a value")
            entries.append(line)
            continue
        if letter != "X":
            raise NetlistError(f"{where}: unexpected element '{tokens[0]}'")
        device = parse_device(tokens, where)
        before += 1
        if not is_transistor(device["model"]):
            entries.append(format_device(device))
            continue
        key = fold_key(device)
        if key in groups:
            groups[key].append(device)
            continue
        groups[key] = [device]
        entries.append(key)

    output = []
    for entry in entries:
        if isinstance(entry, tuple):
            output.append(format_device(merge(groups[entry])))
        else:
            output.append(entry)
    after = before - sum(len(fingers) - 1 for fingers in groups.values())
    return "\n".join(output) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    with open(args.netlist) as handle:
        text = handle.read()
    try:
        folded, before, after = fold(text)
    except NetlistError as error:
        sys.exit(f"{args.netlist}: {error}")
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(folded)
    print(f"{args.output}: {before} devices folded to {after}")


if __name__ == "__main__":
    main()
