#!/usr/bin/env python3
"""Sweep the kit's transistors in ngspice and write sizing tables.

gm/ID tables (current density, gm/gds, ft) at each corner, switch
on-resistance per width, and the delay of a unit inverter into a load.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "res_typical__cap_typical", "res": "nom", "cap": "nom"},
    "slow": {"process": "ss", "vdd": 1.71, "temp": -40, "rescap": "res_high__cap_low", "res": "high", "cap": "low"},
    "fast": {"process": "ff", "vdd": 1.89, "temp": 85, "rescap": "res_low__cap_high", "res": "low", "cap": "high"},
}

# device, polarity, lengths, supply of its domain
DEVICES = [
    ("nfet_01v8", "n", [0.15, 0.5, 1.0, 2.0], "vdd"),
    ("nfet_01v8_lvt", "n", [0.15, 0.5, 1.0, 2.0], "vdd"),
    ("pfet_01v8", "p", [0.15, 0.5, 1.0, 2.0], "vdd"),
    ("pfet_01v8_lvt", "p", [0.35, 0.5, 1.0, 2.0], "vdd"),
    ("nfet_g5v0d10v5", "n", [0.5, 1.0, 2.0], 3.0),
    ("pfet_g5v0d10v5", "p", [0.5, 1.0, 2.0], 3.0),
]

WIDTH = 10.0


def header(corner):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    values = CORNERS[corner]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{values['process']}.spice",
        f".include {kit}/continuous/parameters_res_{values['res']}.spice",
        f".include {kit}/continuous/parameters_cap_{values['cap']}.spice",
    ]
    for name in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {kit}/continuous/models_{name}.spice")
    lines += [
        f".include {kit}/corners/{values['process']}.spice",
        f".include {kit}/corners/{values['process']}/specialized_cells.spice",
        f".include {kit}/rescap/{values['rescap']}.spice",
        f".include {kit}/rescap/{values['rescap']}__lin.spice",
        f".temp {values['temp']}",
    ]
    return "\n".join(lines)


def run_ngspice(deck, folder):
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "Error" in result.stdout:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_table(path):
    """Read an ngspice wrdata file: columns of (x, y) pairs."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            rows.append([float(value) for value in fields])
    if not rows:
        raise RuntimeError(f"{path} is empty")
    return rows


def gmid_table(device, polarity, length, supply, corner, folder):
    vdd = CORNERS[corner]["vdd"]
    vds = vdd / 2 if supply == "vdd" else supply / 2
    vmax = vdd if supply == "vdd" else supply
    sign = 1 if polarity == "n" else -1
    inner = f"@m.xm1.msky130_fd_pr__{device}"
    ad = 0.29 * WIDTH
    pd = 2 * (WIDTH + 0.29)
    deck = f"""* gm/id sweep {device} L={length}
{header(corner)}
xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={ad} as={ad} pd={pd} ps={pd}
vd d 0 {sign * vds}
vg g 0 0
.control
save {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]
dc vg 0 {sign * vmax} {sign * 0.01}
wrdata table.txt {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]
.endc
.end
"""
    run_ngspice(deck, folder)
    out = []
    for row in read_table(os.path.join(folder, "table.txt")):
        vgs, current, gm, gds, cgg = row[0], abs(row[1]), abs(row[3]), abs(row[5]), abs(row[7])
        if current <= 0 or cgg <= 0:
            continue
        out.append({
            "vgs": abs(vgs),
            "id_per_um": current / WIDTH,
            "gm_id": gm / current,
            "gm_gds": gm / gds if gds > 0 else float("inf"),
            "ft_hz": gm / (2 * math.pi * cgg),
        })
    return out


def switch_table(device, polarity, length, supply, corner, folder):
    """On-resistance times width against gate drive, at 50 mV across the switch."""
    vdd = CORNERS[corner]["vdd"]
    vmax = vdd if supply == "vdd" else supply
    sign = 1 if polarity == "n" else -1
    ad = 0.29 * WIDTH
    pd = 2 * (WIDTH + 0.29)
    deck = f"""* on-resistance {device} L={length}
{header(corner)}
xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={ad} as={ad} pd={pd} ps={pd}
vd d 0 {sign * 0.05}
vg g 0 0
.control
dc vg {sign * 0.6} {sign * vmax} {sign * 0.05}
wrdata ron.txt i(vd)
.endc
.end
"""
    run_ngspice(deck, folder)
    out = []
    for row in read_table(os.path.join(folder, "ron.txt")):
        current = abs(row[1])
        if current > 0:
            out.append({"vgs": abs(row[0]), "ron_ohm_um": 0.05 / current * WIDTH})
    return out


def inverter_delay(corner, folder):
    """Delay of a unit inverter (nfet 1 um, pfet 2 um, L 0.15) into a load."""
    vdd = CORNERS[corner]["vdd"]
    rows = []
    for load_ff in [2, 5, 10, 20, 50, 100]:
        deck = f"""* inverter delay
{header(corner)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl y 0 {load_ff}f
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
rin in a 100
.control
tran 5p 12n
meas tran fall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran rise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
echo "delay $&fall $&rise" > delay.txt
.endc
.end
"""
        run_ngspice(deck, folder)
        with open(os.path.join(folder, "delay.txt")) as handle:
            fields = handle.read().split()
        if len(fields) != 3 or fields[0] != "delay":
            raise RuntimeError(f"inverter delay at {load_ff} fF gave {fields}")
        rows.append({"load_ff": load_ff, "fall_ps": float(fields[1]) * 1e12, "rise_ps": float(fields[2]) * 1e12})
    return rows


def write_csv(path, rows):
    if not rows:
        raise RuntimeError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    os.makedirs(args.output, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        for corner in args.corners:
            for device, polarity, lengths, supply in DEVICES:
                for length in lengths:
                    stem = os.path.join(args.output, f"{device}_L{length:g}_{corner}")
                    write_csv(f"{stem}_gmid.csv", gmid_table(device, polarity, length, supply, corner, folder))
                    write_csv(f"{stem}_ron.csv", switch_table(device, polarity, length, supply, corner, folder))
            write_csv(os.path.join(args.output, f"inverter_delay_{corner}.csv"), inverter_delay(corner, folder))
            print(f"sizing tables written for {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
