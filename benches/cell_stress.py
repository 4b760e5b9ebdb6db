#!/usr/bin/env python3
"""Terminal stress inside the kit cells of pump_ctrl, alone, through the pump's start-up sequence.

The start-up part (to SPLIT) has EN, bias_ok and the first opening of the clock gate as in the
startup bench, and the later part changes the over-voltage and range inputs once each. Kit cells
can be swapped by name to compare drive strengths and variants with the same pins.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import logic_spice  # noqa: E402
import netlist  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_SPICE = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
MODELS = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

CORNERS = {"tt": ("tt", 1.8, 27), "slow": ("ss", 1.71, -40), "fast": ("ff", 1.89, 85)}
STOP = 3e-6
# end of the start-up part, before the over-voltage and range changes
SPLIT = 1.7e-6


class StressError(Exception):
    pass


def swap_cells(text, swaps):
    """The pump_ctrl subcircuit with cells renamed, and the used kit cells appended with junctions."""
    match = re.search(r"^\.subckt pump_ctrl .*?^\.ends pump_ctrl", text, re.S | re.M)
    if not match:
        raise StressError("no pump_ctrl subcircuit")
    body = match.group(0)
    with open(CELL_SPICE) as handle:
        library = logic_spice.read_cell_library(handle.read())
    lines = []
    used = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = words[-1]
            for old, new in swaps.items():
                if cell == old or cell.endswith("__" + old):
                    cell = cell.replace(old, new)
            if cell not in library:
                raise StressError(f"{cell} is not a kit cell")
            ports = library[cell][0]
            nodes = words[1:-1]
            # extra outputs of a swapped cell (Q_N) are left open
            while len(nodes) < len(ports):
                nodes.append(f"{words[0]}_open{len(nodes)}")
            if len(nodes) != len(ports):
                raise StressError(f"{words[0]} has {len(nodes)} nodes for the {len(ports)} pins of {cell}")
            line = " ".join([words[0], *nodes, cell])
            if cell not in used:
                used.append(cell)
        lines.append(line)
    cells = [logic_spice.with_junctions(library[cell][1]) for cell in sorted(used)]
    return "\n".join(lines) + "\n\n" + "\n\n".join(cells) + "\n"


def deck(cells_text, corner, ok_time, clock=20e6):
    process, vdd, temp = CORNERS[corner]
    period = 1e9 / clock
    half = period / 2
    rise = " ".join(f"{step / 10:g}n {{{step / 10:g}*vdd}}" for step in range(1, 10))
    fall = " ".join(f"{half + step / 10:g}n {{{1 - step / 10:g}*vdd}}" for step in range(1, 10))
    devices = devices_of(cells_text)
    lines = [
        "* cell_stress: pump_ctrl kit cells through enable, gate opening, range and over-voltage changes",
        f".lib {MODELS} {process}",
        ".option method=gear klu",
        f".temp {temp}",
        f".param vdd={vdd}",
        cells_text,
        "xdut clk en range_sel ov bias_ok clk_pump range_hi vdd 0 pump_ctrl",
        "vsupply vdd_s 0 {vdd}",
        "rsupply vdd_s vdd 0.1",
        f"vclk clk_s 0 pwl(0 0 {rise} 1n {{vdd}} {half:g}n {{vdd}}\n+ {fall} {half + 1:g}n 0 {period:g}n 0) td=10n r=0",
        "rclk clk_s clk 50",
        "ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})",
        "ren en_s en 1k",
        "cen en 0 30f",
        "vrange range_s 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)",
        "rrange range_s range_sel 1k",
        f"vok ok_s 0 pwl(0 0 {ok_time:g} 0 {ok_time + 1e-9:g} {{vdd}})",
        "rok ok_s bias_ok 1k",
        "cok bias_ok 0 20f",
        "vov ov_s 0 pwl(0 0 1.8u 0 1.801u {vdd} 2.5u {vdd} 2.501u 0)",
        "rov ov_s ov 1k",
        "cclk_pump clk_pump 0 13f",
        "crange_hi range_hi 0 10f",
        f".tran 0.1n {STOP:g}",
        ".control",
        "run",
        f"let late = time ge {SPLIT:g}",
        "let early = 1 - late",
    ]
    for index, (path, nodes, rating) in enumerate(netlist.stress_list(devices)):
        terminals = sorted(set(nodes))
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                lines.append(f"let across = abs({voltage(terminals[first])} - {voltage(terminals[second])})")
                lines.append("let first = vecmax(across * early)")
                lines.append("let second = vecmax(across * late)")
                lines.append(f'echo "stress {index} $&first $&second"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines), devices


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def devices_of(cells_text):
    subcircuits = netlist.read_subcircuits(cells_text)
    nodes = ["clk", "en", "range_sel", "ov", "bias_ok", "clk_pump", "range_hi", "vdd", "0"]
    return netlist.flatten(subcircuits, "pump_ctrl", "xdut", nodes)


def parse_stress(output, devices):
    """Worst terminal voltage of each device over its rating, before and after SPLIT, from the echoed lines."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == "stress":
            if len(words) != 4:
                raise StressError(f"stress line not understood: {line!r}")
            index, early, late = int(words[1]), float(words[2]), float(words[3])
            old = values.get(index, (early, late))
            values[index] = (max(early, old[0]), max(late, old[1]))
    if sorted(values) != list(range(len(devices))):
        raise StressError(f"{len(values)} of {len(devices)} devices printed")
    ratios = {}
    for index, (path, _, rating) in enumerate(netlist.stress_list(devices)):
        ratios[path] = tuple(value / rating for value in values[index])
    return ratios


def run(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines() if re.search(r"\berror\b|timestep too small|singular matrix", line, re.I)]
    if result.returncode != 0 or bad:
        raise StressError(f"{name} failed: {'; '.join(bad[:3]) or f'exit {result.returncode}'}")
    return output


def worst_by_cell(ratios, part):
    """Worst ratio and device of each cell instance, in one part of the run (0 start-up, 1 later)."""
    cells = {}
    for path, pair in ratios.items():
        instance = path.rsplit(".", 1)[0]
        if instance not in cells or pair[part] > cells[instance][0]:
            cells[instance] = (pair[part], path)
    return cells


def parse_swaps(words):
    swaps = {}
    for word in words:
        old, separator, new = word.partition("=")
        if not separator or not old or not new:
            raise StressError(f"swap {word!r} is not OLD=NEW")
        swaps[old] = new
    return swaps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="pump_ctrl as flow/logic_spice.py writes it")
    parser.add_argument("--swap", nargs="*", default=[], help="cell renames, for example dlxtn_1=dlxtn_2")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--ok", type=float, default=1.33e-6, help="time bias_ok rises")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            cells_text = swap_cells(handle.read(), parse_swaps(args.swap))
        text, devices = deck(cells_text, args.corner, args.ok)
        output = run(args.out, "cell_stress", text)
        ratios = parse_stress(output, devices)
    except (OSError, StressError, netlist.NetlistError, logic_spice.NetlistError) as error:
        print(f"cell_stress: {error}", file=sys.stderr)
        return 1
    early, late = worst_by_cell(ratios, 0), worst_by_cell(ratios, 1)
    for instance in sorted(early, key=lambda name: -early[name][0]):
        print(f"{instance:24s} start-up {early[instance][0]:.4f} {early[instance][1]:28s}"
              f" later {late[instance][0]:.4f} {late[instance][1]}")
    for part, name in ((0, "startup_ratio"), (1, "later_ratio")):
        worst = max(ratios, key=lambda path: ratios[path][part])
        print(f"{name} = {ratios[worst][part]:.4f} {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
