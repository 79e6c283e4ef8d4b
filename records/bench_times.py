"""Run seconds of each bench of a whole signoff run, read from its run folders.

A run starts when signoff writes its command line (run.log.cmd, or command.log.cmd for a
command bench) and ends with the last write of its log. The table gives each bench's runs, its longest run at ss_hot (the corner the CPU
budget is set at) or, for a bench not run there, at any corner, and its run-seconds.
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# a corner, then any parameters that a row's "at" sets (vdd_2.625, vdd_logic_1.32), then a sample
FOLDER = re.compile(r"^(?P<corner>" + "|".join(CORNERS) + r")(_[a-z][a-z_]*?_[0-9.]+)*(_sample_[0-9]+)?$")


class TimesError(Exception):
    pass


def run_seconds(folder):
    for name in ("run.log", "command.log"):
        start, log = folder / f"{name}.cmd", folder / name
        if start.is_file() and log.is_file():
            break
    else:
        raise TimesError(f"{folder}: no run.log.cmd or run.log, nor command.log.cmd or command.log")
    seconds = log.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{folder}: the log is older than the run's command line")
    return seconds


def bench_times(spec):
    """{bench: [(corner, seconds), ...]} for every run folder under spec/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimesError(f"{spec}: no such folder")
    benches = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = []
        for folder in sorted(p for p in bench.iterdir() if p.is_dir()):
            match = FOLDER.match(folder.name)
            if not match:
                raise TimesError(f"{folder}: not a corner's run folder")
            runs.append((match["corner"], run_seconds(folder)))
        if not runs:
            raise TimesError(f"{bench}: no runs")
        benches[bench.name] = runs
    if not benches:
        raise TimesError(f"{spec}: no benches")
    return benches


def longest(runs):
    """The longest run at ss_hot, or at any corner when the bench has none there."""
    at_ss_hot = [seconds for corner, seconds in runs if corner == "ss_hot"]
    if at_ss_hot:
        return max(at_ss_hot), "ss_hot"
    seconds, corner = max((seconds, corner) for corner, seconds in runs)
    return seconds, corner


def table(benches):
    lines = ["| Bench | Runs | Longest run (s) | At | Run-seconds |", "|---|---|---|---|---|"]
    total = 0.0
    rows = sorted(benches.items(), key=lambda item: -sum(seconds for _, seconds in item[1]))
    for name, runs in rows:
        seconds, corner = longest(runs)
        spent = sum(seconds for _, seconds in runs)
        total += spent
        lines.append(f"| `{name}` | {len(runs)} | {seconds:.0f} | {corner} | {spent:.0f} |")
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | | | {total:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="a run's spec folder, e.g. build/signoff/rxfe/spec")
    args = parser.parse_args(argv)
    try:
        print(table(bench_times(args.spec)))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
