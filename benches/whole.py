"""Whole-pump decks for the command benches (trim, startup).

The testbench around patina_pump is the one of the plain decks: supply through
0.1 ohm, clock through 50 ohm with 1 ns edges, VREF through 10 kohm and the
logic pins through 1 kohm.
"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# plate voltages of a pump regulating at full load at the start of a clock period
PLATES = {"ctop1": 1.75, "ctop2": 3.05, "cbot1": 0.0, "cbot2": 1.3}


# The servo's output stays within 0.1 V of 3.0 V, so it cannot hold VOUT at a false balance far off
# regulation (with the amplifier's input pair cut off and vctrl at its hold level). A steeper slope
# than 0.1 V/V left the low range's operating point at slow without convergence.
SERVO = "bservo 0 vout i=servo*(3.0 - 0.1*tanh(v(xdut.xsplit.vctrl) - vctrl_set) - v(vout))/10"


def full_load_vctrl(vdd):
    """Full-load vctrl of the three corners in the high range, fitted to their supply."""
    offset = vdd - 1.8
    return round(0.868 + 3.566 * offset - 0.94 * offset ** 2, 3)


def regulation_ic(vdd, vctrl=None):
    """Operating point of a pump regulating at full load, as .ic lines and the balance servo.

    VOUT, vctrl, the PI network, the reference follower, the soft start and the plates are set by
    .ic. VOUT and the follower's level come from balance_lines, the rest from presets.
    """
    vctrl = full_load_vctrl(vdd) if vctrl is None else vctrl
    presets = " ".join(f"{node}_set={value:g}" for node, value in PLATES.items())
    plates = " ".join(f"v(xdut.xsplit.{node})={{{node}_set}}" for node in PLATES)
    return "\n".join([
        f".param servo=1 vctrl_set={vctrl:g} vout_set=3.0 buffer_set=1.1975 {presets}",
        ".ic v(vout)={vout_set} v(xdut.xsplit.vctrl)={vctrl_set} v(xdut.xsplit.xota.vref_ss)=1.2",
        "+ v(xdut.xsplit.xota.vref_buf)={buffer_set} v(xdut.xsplit.xota.inn)={buffer_set}"
        " v(xdut.xsplit.xota.pi_mid)={buffer_set}",
        f"+ {plates}",
        SERVO,
        bias_nodeset(vdd),
    ])


def balance_lines():
    """Control lines that find the sample's own VOUT and follower level before any transient.

    An operating point (which ignores .ic) is solved with the servo holding VOUT through 10 ohm where
    the amplifier puts vctrl at its preset, so the output carries the sample's offsets. Its VOUT and
    follower level become the .ic presets, and the servo is switched off for every transient. With
    the PI node and the amplifier's input at the follower's level, Ci holds its steady charge.
    """
    return ["op",
            "let vout_balance = v(vout)",
            "let buffer_balance = v(xdut.xsplit.xota.vref_buf)",
            "print vout_balance buffer_balance",
            "alterparam vout_set = $&vout_balance",
            "alterparam buffer_set = $&buffer_balance",
            "alterparam servo = 0",
            "reset"]


def balance(output):
    """VOUT and the follower level that balance_lines found, as ngspice printed them.

    A balance at the servo's bound, or with the follower away from the reference, is an operating
    point that failed to converge, and fails the run.
    """
    found = {name: printed_value(output, f"{name}_balance") for name in ("vout", "buffer")}
    if abs(found["vout"] - 3.0) > 0.09 or abs(found["buffer"] - 1.2) > 0.03:
        raise SimulationError(f"false balance: VOUT {found['vout']:.4f} V, follower {found['buffer']:.4f} V")
    return found


def settle_lines(step, first, stop, period, saves, *, carry_output):
    """Control lines of a run made twice from the balanced presets.

    The first run's mean vctrl over its last five periods and its plate voltages at its end, a period
    boundary, become the presets of the second. With carry_output, so does its output at that
    boundary, and the second run goes on from where the first stopped; without it the output starts
    again from the operating point's balance. Which is nearer regulation depends on the run (design
    notes, "Trim bench restarted away from regulation"), so every caller says which it wants. The PI
    network's charge follows from vctrl and the follower level. reset drops the save list, so the
    bench's saves and the logic's are given after it.
    """
    if abs(first / period - round(first / period)) > 1e-6:
        raise ValueError(f"the first run ({first:g} s) is not a whole number of periods")
    lines = ["save v(vout) " + " ".join(f"v(xdut.xsplit.{node})" for node in ["vctrl", *PLATES]),
             f"tran {step:g} {first:g}",
             f"meas tran vctrl_found avg v(xdut.xsplit.vctrl) from={first - 5 * period:g} to={first:g}",
             f"meas tran vout_found find v(vout) at={first:g}"]
    lines += [f"meas tran {node}_found find v(xdut.xsplit.{node}) at={first:g}" for node in PLATES]
    carried = ["vctrl", "vout", *PLATES] if carry_output else ["vctrl", *PLATES]
    lines += [f"alterparam {node}_set = $&{node}_found" for node in carried]
    lines += ["reset", *saves, *logic_lines(f"tran {step:g} {stop:g}")]
    return lines


def settled_presets(output):
    """The presets the first run of settle_lines found, as ngspice printed them."""
    return {node: printed_value(output, f"{node}_found") for node in ["vctrl", "vout", *PLATES]}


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


def logic_lines(run="run"):
    """Control lines that save the synchronizers and the clock gate, run, and write them to logic.txt."""
    import post
    nodes = " ".join(column.replace("xdut", "xdut.xsplit", 1) for column in post.LOGIC_COLUMNS)
    return [f"save {nodes}", run, "set wr_singlescale", "set wr_vecnames", f"wrdata logic.txt {nodes}"]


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


def run_deck(folder, name, text):
    """Run one deck in the bench folder and return its output.

    No time-out in seconds: each deck's transient has a fixed length, and the run's wall time is
    bounded only by signoff's own limit for the bench.
    """
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    # an .ic or .nodeset on a node that is gone is only a warning in ngspice, and it leaves the run unset
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|non-existent node", line, re.I)]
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
