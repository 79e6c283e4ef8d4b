"""ngspice runs in folders of their own, the figures they print, and the TOML reader."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(ure)?\s.*failed|^\s*error: measure", re.I | re.M)


class SpiceError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read {path}: {error}") from None


def start_up(init_text):
    """ngspice start-up lines, always one thread per run."""
    lines = [line for line in init_text.splitlines() if not re.match(r"\s*set\s+num_threads\b", line)]
    return "\n".join(["set num_threads=1", *lines]) + "\n"


def locate(including, name, search=()):
    """An included file: absolute, beside the including file, or in a search folder (ngspice's sourcepath)."""
    target = Path(name)
    if target.is_absolute():
        return target
    for folder in (Path(including).parent, *search):
        if (folder / target).is_file():
            return folder / target
    return Path(including).parent / target


def absolute_includes(text, folder, search=()):
    def fix(match):
        keyword, name, rest = match[1], match[2], match[3]
        bare = name.strip("\"'")
        if Path(bare).is_absolute():
            return match[0]
        return f"{keyword} {locate(Path(folder) / 'deck', bare, search).resolve()}{rest}"

    return re.sub(r"(?im)^(\s*\.(?:include|inc|lib))\s+(\S+)(.*)$", fix, text)


def figure_of(text, figure, where):
    problems = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if problems:
        raise SpiceError(f"ngspice failed in {where}: {problems[0][:160]}")
    if FAILED_MEASURE.search(text):
        raise SpiceError(f"a measure failed in {where}: {FAILED_MEASURE.search(text)[0].strip()[:160]}")
    found = re.findall(rf"(?im)^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise SpiceError(f"{where} printed no '{figure} = number'")
    try:
        value = float(found[-1])
    except ValueError:
        raise SpiceError(f"{where} printed {figure} = {found[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where} printed {figure} = {value}")
    return value


def missing_cosim_models(text, folder):
    """Files named by d_cosim models' sim_args that are not there, as ngspice would look for them."""
    missing = []
    for model in re.finditer(r"(?im)^\s*\.model\s+\S+\s+d_cosim\b.*$", text):
        names = re.search(r"sim_args\s*=\s*\[\s*\"([^\"]*)\"", model[0])
        if not names or not (Path(folder) / names[1]).is_file():
            missing.append(names[1] if names else model[0].strip())
    return missing


def run_deck(folder, text, init_folder):
    """One ngspice run of the deck in its own folder, with the start-up file of init_folder; its output.

    A d_cosim model whose compiled file is missing stops the run before ngspice starts: ngspice
    then only warns, and about one run in two deadlocks (see doc/failures.rst)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = missing_cosim_models(text, folder)
    if missing:
        raise SpiceError(f"d_cosim model file not found in {folder}: {', '.join(missing)}")
    deck = folder / "run.sp"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init_folder).resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder / 'run.log'}")
    return output


def simulate(job):
    folder, text, init_folder, figure = job
    return figure_of(run_deck(folder, text, init_folder), figure, Path(folder).resolve() / "run.log")
