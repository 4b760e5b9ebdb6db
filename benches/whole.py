"""Whole-pump decks for the command benches (trim, startup).

The testbench around patina_pump is the one of the plain decks: supply through
0.1 ohm, clock through 50 ohm with 1 ns edges, VREF through 10 kohm and the
logic pins through 1 kohm.
"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

def regulation_ic(vdd, vout=2.995):
    """Operating point of a pump regulating at full load, as .ic lines."""
    # full-load vctrl of the three corners, fitted to their supply
    offset = vdd - 1.8
    vctrl = round(0.868 + 3.566 * offset - 0.94 * offset ** 2, 3)
    return (
        f".ic v(vout)={vout} v(xdut.xsplit.vctrl)={vctrl} v(xdut.xsplit.xota.vref_ss)=1.2 v(xdut.xsplit.xota.vref_buf)=1.1975\n"
        "+ v(xdut.xsplit.xota.inn)=1.1975 v(xdut.xsplit.xota.pi_mid)=1.1975\n"
        "+ v(xdut.xsplit.ctop1)=1.75 v(xdut.xsplit.ctop2)=3.05 v(xdut.xsplit.cbot1)=0 v(xdut.xsplit.cbot2)=1.3\n"
        + bias_nodeset(vdd)
    )


def synchronizer_ic(range_high):
    """The synchronizer flops as a running pump has them, on each kit flop's slave node and its inverse."""
    states = {"run_sync_0": 1, "run_sync_1": 1, "ov_sync_0": 0, "ov_sync_1": 0,
              "range_sync_0": int(range_high), "range_hi": int(range_high)}
    parts = []
    for flop, high in states.items():
        parts.append(f"v(xdut.xsplit.xlogic.x{flop}.a_1108_47#)={'{vdd}' if high else '0'}")
        parts.append(f"v(xdut.xsplit.xlogic.x{flop}.a_1283_21#)={'0' if high else '{vdd}'}")
    return ".ic " + " ".join(parts)


def bias_nodeset(vdd):
    """Start the bias core from its running operating point, not its zero-current one."""
    return f".nodeset v(xdut.xsplit.xbias.pgate)={vdd - 1.05:.3f} v(xdut.xsplit.xbias.ngate)=0.59"


def logic_lines():
    """Control lines that save the synchronizers and the clock gate and write them to logic.txt."""
    import post
    nodes = " ".join(column.replace("xdut", "xdut.xsplit", 1) for column in post.LOGIC_COLUMNS)
    return [f"save {nodes}", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata logic.txt {nodes}"]


def logic_upsets(folder, vdd):
    import post
    return post.logic_figures(folder, vdd, prefix="xdut.xsplit")["logic_upsets"]


# a mismatch draw that every run of one sample must share
MISMATCH_MARKER = "@m.xdut.xsplit.xota.xamp.xinput_p.msky130_fd_pr__nfet_01v8[delvto]"


class SimulationError(Exception):
    pass


def header_at(text, temp=None, vdd=None):
    """The corner header with its temperature and supply replaced."""
    for keyword, value, pattern in (("temp", temp, r"^\.temp[ \t]+\S+[ \t]*$"), ("vdd", vdd, r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$")):
        if value is None:
            continue
        lines = re.findall(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
        if len(lines) != 1:
            raise SimulationError(f"the header holds {len(lines)} {keyword} lines")
        replacement = f".temp {value}" if keyword == "temp" else f".param vdd={value}"
        text = re.sub(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
    return text


def clock_source(frequency):
    """Clock pin source with 1 ns edges written point by point, so the solver steps through each edge."""
    period = 1e9 / frequency
    half = period / 2
    rise = " ".join(f"{step / 10:g}n {{{step / 10:g}*vdd}}" for step in range(1, 10))
    fall = " ".join(f"{half + step / 10:g}n {{{1 - step / 10:g}*vdd}}" for step in range(1, 10))
    return (f"vclk clk_s 0 pwl(0 0 {rise} 1n {{vdd}} {half:g}n {{vdd}}\n"
            f"+ {fall} {half + 1:g}n 0 {period:g}n 0) td=10n r=0")


def code_pins(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code}")
    return ["high" if code >> bit & 1 else "low" for bit in range(4)]


def harness(frequency, range_high, code, load, enable=None, supply=None):
    """Testbench lines around one patina_pump instance."""
    trims = code_pins(code)
    enable_source = enable or "{vdd}"
    lines = [
        f".include {ROOT}/blocks/patina_pump.spice",
        "xdut vdd 0 vout vref clk en range trim0 trim1 trim2 trim3 patina_pump",
        f"vsupply vdd_s 0 {supply or '{vdd}'}",
        "rsupply vdd_s vdd 0.1",
    ]
    if supply:
        # the pins come from circuits on the same rail, so they rise with it
        lines += [
            clock_source(frequency).replace("vclk clk_s", "vclk clk_u"),
            "bclk clk_s 0 v=v(clk_u)*v(vdd_s)/{vdd}",
            "bref vref_s 0 v=1.2*v(vdd_s)/{vdd}",
            "ehigh high 0 vdd_s 0 1",
        ]
    else:
        lines += [clock_source(frequency), "vref vref_s 0 1.2", "vhigh high 0 {vdd}"]
    lines += [
        "rclk clk_s clk 50",
        "rref vref_s vref 10k",
        "vlow low 0 0",
        f"ven en_s 0 {enable_source}",
        "ren en_s en 1k",
        f"rrange {'high' if range_high else 'low'} range 1k",
    ]
    lines += [f"rtrim{bit} {pin} trim{bit} 1k" for bit, pin in enumerate(trims)]
    lines.append(f"{load}")
    return "\n".join(lines)


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_deck(folder, name, text, minutes=30):
    """Run one deck in the bench folder and return its output."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} ran past {minutes} minutes") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines() if re.search(r"\berror\b|timestep too small|singular matrix", line, re.I)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name} failed: {'; '.join(bad[:3]) or f'exit {result.returncode}'}")
    return output


def printed_value(output, name):
    """A value ngspice printed as 'name = value'."""
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, flags=re.MULTILINE | re.IGNORECASE)
    if len(matches) != 1:
        raise SimulationError(f"{len(matches)} values printed for {name}")
    return float(matches[0])


def environment():
    """Header text, netlist path, run folder and corner supply of a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {error}") from error
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], supply
