#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "pump_ctrl.mk"
STAGE = Path("sky130hd") / "pump_ctrl" / "base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATES = {"early": 0.95, "late": 1.05}

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
DERATE = re.compile(r"set_timing_derate\s+-(early|late)\s+(\S+)")


class FlowError(Exception):
    pass


def route_violations(text):
    """Violations left after the last iteration of detailed routing."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the routing log has no DRT-0199 line")
    return int(counts[-1])


def worst_slacks(text):
    """Setup and hold slack in ns from one OpenSTA session."""
    found = {}
    for line in text.splitlines():
        match = WORST_SLACK.fullmatch(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"the session reported worst {kind} slack twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack {value!r} is not a number") from None
        # OpenSTA prints INF where no path is timed
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"worst {kind} slack {value} means that no path was timed")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the session reported no worst {kind} slack")
    return found["max"], found["min"]


def check_derates(text):
    """The final SDC must carry the 5% derate on both sides."""
    seen = {}
    for kind, value in DERATE.findall(text):
        try:
            seen[kind] = float(value)
        except ValueError:
            raise FlowError(f"derate {kind} {value!r} is not a number") from None
    for kind, value in DERATES.items():
        if kind not in seen:
            raise FlowError(f"the final SDC has no {kind} derate")
        if abs(seen[kind] - value) > 1e-6:
            raise FlowError(f"the final SDC derates {kind} by {seen[kind]}, not {value}")


def run(command, log, **options):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, **options)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited {result.returncode}, see {log}")
    return result.stdout


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def existing(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path


def corner_slacks(folder, results, library, corner):
    script = folder / f"sta_{corner}.tcl"
    script.write_text("\n".join([
        f"read_db {existing(results / '6_final.odb')}",
        f"read_liberty {existing(library)}",
        f"read_sdc {existing(results / '6_final.sdc')}",
        f"read_spef {existing(results / '6_final.spef')}",
        "set_propagated_clock [all_clocks]",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ]))
    text = run([tool("openroad"), "-no_init", "-threads", "1", "-exit", str(script)],
               folder / f"sta_{corner}.log")
    return worst_slacks(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name the OpenROAD flow")
        pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        library_folder = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        for name in ("make", "openroad", "yosys"):
            tool(name)

        # a stale run would be taken as up to date by make
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        environment = dict(os.environ, PDK_ROOT=str(pdk_root))
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"],
            folder / "flow.log", env=environment)

        results = work / "results" / STAGE
        violations = route_violations(existing(work / "logs" / STAGE / "5_2_route.log").read_text())
        existing(work / "reports" / STAGE / "5_route_drc.rpt")
        check_derates(existing(results / "6_final.sdc").read_text())
        slacks = {corner: corner_slacks(folder, results, library_folder / name, corner)
                  for corner, name in CORNERS.items()}
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
