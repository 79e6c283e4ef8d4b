"""The logic bench: the loss-of-signal logic's testbench and its reset test, in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
RTL = "rtl/los_ctrl.sv"

# figure: (testbench, the count that the figure is taken out of)
TESTBENCHES = {
    "failures": ("los_ctrl_tb.sv", "checks"),
    "unknowns": ("los_ctrl_reset_tb.sv", "samples"),
}


class BenchError(Exception):
    pass


def summary(text, figure, total):
    """The figure from a testbench's one line 'SUMMARY total=N figure=N'. A testbench that
    checked nothing, or that reported a problem and counted none, is refused."""
    lines = re.findall(r"(?m)^SUMMARY\b(.*)$", text)
    if not lines:
        raise BenchError("no summary line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} summary lines")
    values = {}
    for field in lines[0].split():
        match = re.fullmatch(r"([a-z]+)=(\d+)", field)
        if not match or match[1] in values:
            raise BenchError(f"garbled summary: {lines[0].strip()!r}")
        values[match[1]] = int(match[2])
    if set(values) != {figure, total}:
        raise BenchError(f"summary holds {sorted(values)}, not {sorted([figure, total])}")
    if values[total] == 0:
        raise BenchError(f"summary counts no {total}")
    if values[figure] > values[total]:
        raise BenchError(f"summary counts {values[figure]} {figure} in {values[total]} {total}")
    if values[figure] == 0 and re.search(r"(?m)^(FAIL|UNKNOWN)\b", text):
        raise BenchError(f"a problem is reported but the summary counts no {figure}")
    return values[figure]


def simulate(folder, rtl, testbench):
    """Compiles and runs one testbench in folder; its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    name = Path(testbench).stem
    binary = folder / name
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(HERE / testbench)],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench}, see {folder / (name + '.compile.log')}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {testbench}, see {folder / (name + '.log')}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL, help="the logic's source")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(args.rtl).resolve()
    figures = {}
    try:
        if not rtl.is_file():
            raise BenchError(f"no file {rtl}")
        for figure, (testbench, total) in TESTBENCHES.items():
            try:
                figures[figure] = summary(simulate(folder, rtl, testbench), figure, total)
            except BenchError as error:
                raise BenchError(f"{testbench}: {error}") from None
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
