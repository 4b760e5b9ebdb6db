#!/usr/bin/env python3
"""startup: enable into a 15 kohm load (200 uA at 3.00 V) from the disabled state,
or (with 'reenable') disable a pump that regulates and enable it again, or (with
'cold') ramp the supply from 0 V with EN following it, or (with 'zero') hold EN
high from the start with the bias core at zero current, or (with 'dip') take the
supply of a regulating pump down to 0.5 V for 1 us with EN following it.

Junction and stress figures cover every MOSFET of every block, the kit cells
of the control logic included.
"""

import os
import sys

import measure
import netlist
import whole

ENABLE = 1e-6
STOP = 24e-6
# reenable: regulating from the operating point, low from DISABLE until REENABLE
DISABLE = 2e-6
REENABLE = 3e-6
WINDOW = 2e-6
# cold: supply and EN ramp together from 0 V over RAMP
RAMP = 5e-6
COLD_STOP = 30e-6
# dip: the supply falls to DIP_LEVEL from DIP_START for 1 us, 10 ns edges
DIP_START = 2e-6
DIP_END = 3.02e-6
DIP_LEVEL = 0.5
BAND = 0.030
BENCH_NODES = ["vdd", "0", "vout", "vref", "clk", "en", "range", "trim0", "trim1", "trim2", "trim3"]


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def deck(header, cells, devices, mode, vdd):
    pairs = netlist.junctions(devices)
    supply = None
    if mode == "reenable":
        enable = f"pwl(0 {{vdd}} {DISABLE:.4g} {{vdd}} {DISABLE + 1e-9:.4g} 0 {REENABLE:.4g} 0 {REENABLE + 1e-9:.4g} {{vdd}})"
    elif mode == "cold":
        enable = supply = f"pwl(0 0 {RAMP:.4g} {{vdd}})"
    elif mode == "dip":
        enable = supply = (f"pwl(0 {{vdd}} {DIP_START:.4g} {{vdd}} {DIP_START + 10e-9:.4g} {DIP_LEVEL}"
                           f" {DIP_END - 10e-9:.4g} {DIP_LEVEL} {DIP_END:.4g} {{vdd}})")
    elif mode == "zero":
        enable = "{vdd}"
    else:
        enable = f"pwl(0 0 {ENABLE:.4g} 0 {ENABLE + 1e-9:.4g} {{vdd}})"
    stop = COLD_STOP if mode == "cold" else STOP
    titles = {"reenable": "re-enabled", "cold": "from a supply ramp", "enable": "from enable",
              "zero": "with EN high and the bias core at zero current", "dip": "through a supply dip to 0.5 V"}
    lines = [
        f"* startup: whole pump {titles[mode]}, 15 kohm load",
        header,
        f".include {cells}",
        whole.harness(20e6, True, 8, "rload vout 0 15k", enable=enable, supply=supply),
    ]
    if mode in ("reenable", "dip"):
        lines.append(whole.regulation_ic(vdd))
        lines.append(whole.synchronizer_ic(True))
    if mode == "zero":
        # the operating point is solved with the bias core held at zero current
        lines.append(".ic v(xdut.xsplit.xbias.pgate)={vdd} v(xdut.xsplit.xbias.ngate)=0")
    lines += [f".tran 1n {stop:.4g}", ".control"]
    if mode in ("reenable", "dip"):
        lines += whole.balance_lines()
    lines += [
        "save v(vout) " + " ".join(voltage(node) for node in netlist.nodes_of(devices)),
        *whole.logic_lines(),
        "wrdata vout.txt v(vout)",
    ]
    for index, (anode, cathode) in enumerate(pairs):
        lines.append(f"let forward = vecmax({voltage(anode)} - {voltage(cathode)})")
        lines.append(f'echo "junction {index} $&forward"')
    for index, (path, nodes, rating) in enumerate(netlist.stress_list(devices)):
        terminals = sorted(set(nodes))
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                lines.append(f"let across = vecmax(abs({voltage(terminals[first])} - {voltage(terminals[second])}))")
                lines.append(f'echo "stress {index} $&across"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines), pairs


def parse_maxima(output, kind, count):
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == kind:
            index, value = int(words[1]), float(words[2])
            values[index] = max(value, values.get(index, value))
    if sorted(values) != list(range(count)):
        raise whole.SimulationError(f"{kind}: {len(values)} of {count} results printed")
    return values


def main(argv):
    if argv not in ([], ["reenable"], ["cold"], ["zero"], ["dip"]):
        print("usage: startup.py [reenable|cold|zero|dip]", file=sys.stderr)
        return 2
    mode = argv[0] if argv else "enable"
    try:
        header, cells, folder, supply = whole.environment()
        text = netlist.read_with_includes(cells)
        text += "\n" + netlist.read_with_includes(os.path.join(whole.ROOT, "blocks", "patina_pump.spice"))
        devices = netlist.flatten(netlist.read_subcircuits(text), "patina_pump", "xdut", BENCH_NODES)
        if not devices:
            raise whole.SimulationError("no devices found in the pump")
        text, pairs = deck(header, cells, devices, mode, supply)
        output = whole.run_deck(folder, "startup", text)
        if mode in ("reenable", "dip"):
            whole.balance(output)

        forward = parse_maxima(output, "junction", len(pairs))
        stress = parse_maxima(output, "stress", len(devices))
        ratings = netlist.stress_list(devices)
        worst_junction = max(forward, key=forward.get)
        worst_device = max(stress, key=lambda index: stress[index] / ratings[index][2])

        data = measure.read_wrdata(os.path.join(folder, "vout.txt"), ["v(vout)"])
        time, vout = data["time"], data["v(vout)"]
        stop = COLD_STOP if mode == "cold" else STOP
        final = measure.mean(time, vout, stop - WINDOW, stop)
        enabled = {"reenable": REENABLE, "cold": 0.0, "enable": ENABLE, "zero": 0.0, "dip": DIP_END}[mode]
        settle = measure.settle_time(time, vout, enabled, final, BAND)
        overshoot = measure.overshoot(time, vout, enabled, stop, final)
        upsets = whole.logic_upsets(folder, supply)
    except (whole.SimulationError, measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    anode, cathode = pairs[worst_junction]
    print(f"worst junction: {anode} to {cathode}")
    print(f"worst stress: {ratings[worst_device][0]}")
    figures = {
        "settle_us": settle * 1e6,
        "overshoot_mv": overshoot * 1e3,
        "vout_final_v": final,
        "junction_fwd_v": forward[worst_junction],
        "stress_ratio": stress[worst_device] / ratings[worst_device][2],
        "devices_checked": len(devices),
        "logic_upsets": upsets,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
