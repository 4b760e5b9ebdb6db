#!/usr/bin/env python3
"""Wall time of each bench run of a sign-off run folder, read from its file times.

Each run is one single-threaded ngspice job (or a few in a row), so on a machine
with no more runs than cores its wall time is an upper bound of its CPU time.
A run starts when signoff writes its first file and ends with its last one.

    python3 flow/bench_times.py build/signoff/patina_pump/spec
"""

import os
import sys


class TimesError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the first to the last file written in one run folder."""
    times = [os.stat(os.path.join(folder, name)).st_mtime for name in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, name))]
    if len(times) < 2:
        raise TimesError(f"{folder} holds {len(times)} files, too few to time")
    return max(times) - min(times)


def bench_times(spec):
    """Map each bench to the seconds of its runs, one run folder per corner and sample."""
    if not os.path.isdir(spec):
        raise TimesError(f"no run folder {spec}")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = sorted(name for name in os.listdir(path) if os.path.isdir(os.path.join(path, name)))
        if not runs:
            raise TimesError(f"bench {bench} has no run folders")
        benches[bench] = [run_seconds(os.path.join(path, run)) for run in runs]
    if not benches:
        raise TimesError(f"no benches in {spec}")
    return benches


def main(argv):
    if len(argv) != 1:
        print("usage: bench_times.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        benches = bench_times(argv[0])
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':16} {'runs':>4} {'shortest':>9} {'longest':>9} {'total':>9}  (minutes)")
    for bench, seconds in sorted(benches.items(), key=lambda item: -sum(item[1])):
        print(f"{bench:16} {len(seconds):4d} {min(seconds) / 60:9.2f} {max(seconds) / 60:9.2f} {sum(seconds) / 60:9.2f}")
    total = sum(sum(seconds) for seconds in benches.values())
    print(f"{'all':16} {sum(len(s) for s in benches.values()):4d} {'':9} {'':9} {total / 60:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
