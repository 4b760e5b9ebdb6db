"""Trim code from one untrimmed measurement.

The output is VREF over the tap ratio, so a code changes the output by a
known factor. The untrimmed output (code 8) scales the nominal table, and the
code whose predicted output lies nearest the target is taken.
"""

import math

DEFAULT_CODE = 8
CODES = 16
TARGET_V = 3.000
STEP_V = 9.65e-3


def nominal_outputs(target=TARGET_V, step=STEP_V):
    """Design output of each code with 3.000 V midway between codes 7 and 8."""
    return [target + (code - 7.5) * step for code in range(CODES)]


def pick_code(untrimmed_v, target=TARGET_V, table=None):
    if isinstance(untrimmed_v, bool) or not isinstance(untrimmed_v, (int, float)):
        raise ValueError(f"untrimmed output {untrimmed_v!r} is not a number")
    if not math.isfinite(untrimmed_v) or not 2.0 < untrimmed_v < 4.0:
        raise ValueError(f"untrimmed output {untrimmed_v} V is not a plausible regulated output")
    table = nominal_outputs() if table is None else list(table)
    if len(table) != CODES or any(b <= a for a, b in zip(table, table[1:])):
        raise ValueError("the code table must hold 16 rising outputs")
    scale = untrimmed_v / table[DEFAULT_CODE]
    predicted = [value * scale for value in table]
    return min(range(CODES), key=lambda code: (abs(predicted[code] - target), code))


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("untrimmed_v", type=float)
    args = parser.parse_args(argv)
    print(pick_code(args.untrimmed_v))


if __name__ == "__main__":
    main()
