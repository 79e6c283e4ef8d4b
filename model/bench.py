"""The model bench: the blocks characterised on the netlists that signoff gives, the behavioural
model fitted to them, and the model run on the same benches."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import noise
from model import fit
from spice.run import SpiceError, absolute_includes, figure_of, run_deck, start_up

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
SOURCE = "model/rxfe.va"
MODEL = "rxfe_fit"
TOP = re.compile(r"^\s*\.include\s+\S*cells/rxfe\.sp\s*$", re.I)
WIRES = re.compile(r"^\s*\.include\s+\S*cells/rxfe_wires\.sp\s*$", re.I)
DECKS = {"ac": "model/ac.sp", "noise": "benches/noise.sp", "swing": "model/swing.sp"}
FIGURES = {
    "ac": ["zt_dbohm", "bw_ghz", "f_low_mhz", "ocl_gain_db", "in_v", "vcm_v", "vod_op_mv", "idd_ma"],
    "noise": ["irn_ua"],
    "swing": ["swing_v"],
}

# The model's input resistance, small beside the photodiode's 25 ohm
RIN = 1.0
# model/swing.sp steps 0.5 mA each way from its mean
STEP = 0.5e-3


class BenchError(Exception):
    pass


def figures_of(text, names, where):
    try:
        return {name: figure_of(text, name, where) for name in names}
    except SpiceError as error:
        raise BenchError(str(error)) from None


def photodiode(path):
    """The bench photodiode's mean current, capacitance and series resistance, from its ipd, cpd
    and rpd lines."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        try:
            if len(words) == 4 and words[0] in ("cpd", "rpd"):
                values[words[0]] = fit.spice_number(words[3])
            elif len(words) >= 5 and words[0] == "ipd" and words[3] == "dc":
                values["ipd"] = fit.spice_number(words[4])
        except fit.FitError as error:
            raise BenchError(f"{path}: {error}") from None
    if set(values) != {"ipd", "cpd", "rpd"}:
        raise BenchError(f"{path} has no 'ipd ... dc', 'cpd' and 'rpd' lines with values")
    return values["ipd"], values["cpd"], values["rpd"]


def deck(path, circuit, title, osdi=None):
    """A deck with its circuit's include replaced by the given lines, and for the model the
    compiled Verilog-A loaded first. The top wires' include goes too: the transistors' circuit
    names it again, while the model's fit already holds their load."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    text, found = [f"{lines[0]} ({title})"], False
    for line in lines[1:]:
        if TOP.match(line):
            text += circuit
            found = True
            continue
        if WIRES.match(line):
            continue
        text.append(line)
        if osdi and re.match(r"\s*\.control\b", line, re.I):
            text.append(f"pre_osdi {osdi}")
    if not found:
        raise BenchError(f"{path} does not include cells/rxfe.sp")
    return absolute_includes("\n".join(text), Path(path).parent, search=[Path.cwd()])


def simulate(job):
    try:
        return run_deck(*job)
    except SpiceError as error:
        raise BenchError(str(error)) from None


def run_all(decks, folder, init_folder, jobs):
    names = list(decks)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = list(pool.map(simulate, [(folder / name, decks[name], init_folder) for name in names]))
    return {name: figures_of(output, FIGURES[name], folder / name / "run.log") for name, output in zip(names, outputs)}


def compile_model(source, target):
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("openvaf is not on PATH") from None
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf could not compile {source}: {(done.stdout + done.stderr).strip()[-300:]}")


def parameters(measured, response, ipd, cpd, rpd):
    """The model's parameters from the transistors' figures and their ac response."""
    freq, values = response
    two_pole = fit.fit_two_pole(freq, values / fit.input_network(freq, cpd, rpd, RIN))
    ac = measured["ac"]
    loop = fit.loop_gain(ac["ocl_gain_db"])
    return two_pole, {
        "zt": two_pole.zt,
        "f0": two_pole.f0,
        "q": two_pole.q,
        "fl": ac["f_low_mhz"] * 1e6,
        "loopgain": loop,
        # the loop leaves zt * ipd / (1 + T0) of the mean current on top of its own offset
        "vos": ((1 + loop) * ac["vod_op_mv"] * 1e-3 - two_pole.zt * ipd) / loop,
        "irn": fit.noise_density(measured["noise"]["irn_circuit_ua"] * 1e-6, two_pole.f0, two_pole.q),
        "vlim": fit.limit(two_pole.zt, STEP, measured["swing"]["swing_v"]),
        "vin": ac["in_v"],
        "rin": RIN,
        "vcm": ac["vcm_v"],
        "idd": ac["idd_ma"] * 1e-3,
    }


def model_card(values, corner):
    lines = [f"* rxfe model parameters at {corner}, written by model/bench.py from the transistor runs beside it",
             f".model {MODEL} rxfe"]
    lines += [f"+ {name}={value:.9e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def run(environment, options):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BenchError(f"signoff set no {', '.join(missing)}")
    corner = environment["SIGNOFF_CORNER"]
    header, netlist = Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"signoff's {path} is missing")
    folder = Path(environment["SIGNOFF_DIR"]).resolve() / "model"
    folder.mkdir(parents=True, exist_ok=True)
    init_folder = folder / "init"
    init_folder.mkdir(exist_ok=True)
    user_init = Path(environment.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    (init_folder / ".spiceinit").write_text(start_up(user_init.read_text() if user_init.is_file() else ""))
    top, wires = Path("cells/rxfe.sp").resolve(), Path("cells/rxfe_wires.sp").resolve()

    # Transistors
    circuit = [f".include {header}", f".include {netlist}", f".include {top}", f".include {wires}"]
    transistor_decks = {name: deck(path, circuit, f"transistors at {corner}") for name, path in DECKS.items()}
    measured = run_all(transistor_decks, folder / "transistors", init_folder, options.jobs)

    # The model's deck keeps the photodiode's 25 ohm, so its noise leaves the model's density
    try:
        shares = noise.shares(noise.read(folder / "transistors" / "noise" / "noise.txt"))
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    total, photodiode_share = measured["noise"]["irn_ua"], shares["irn_photodiode_ua"]
    if not 0 <= photodiode_share < total:
        raise BenchError(f"the photodiode's {photodiode_share:.4g} uA of noise is not part of {total:.4g} uA")
    measured["noise"]["irn_circuit_ua"] = math.sqrt(total ** 2 - photodiode_share ** 2)

    # Fit
    ipd, cpd, rpd = photodiode(DECKS["ac"])
    try:
        response = fit.read_response(folder / "transistors" / "ac" / "response.txt")
        two_pole, values = parameters(measured, response, ipd, cpd, rpd)
    except fit.FitError as error:
        raise BenchError(str(error)) from None
    card = folder / f"{MODEL}.inc"
    card.write_text(model_card(values, corner))

    # Model
    osdi = folder / "rxfe.osdi"
    compile_model(Path(SOURCE).resolve(), osdi)
    circuit = [f".include {header}", f".include {card}", f"nrxfe in outp outn vcc 0 {MODEL}"]
    model_decks = {name: deck(path, circuit, f"model at {corner}", osdi) for name, path in DECKS.items()}
    simulated = run_all(model_decks, folder / "model", init_folder, options.jobs)
    return measured, simulated, two_pole, values


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description="The model bench, run by signoff.")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv)
    try:
        measured, simulated, two_pole, values = run(os.environ if environment is None else environment, options)
    except BenchError as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    transistors, model = measured["ac"], simulated["ac"]
    print(f"bw_err_pct = {abs(model['bw_ghz'] - transistors['bw_ghz']) / transistors['bw_ghz'] * 100:.4g}")
    for bench, name in [("ac", "bw_ghz"), ("ac", "zt_dbohm"), ("ac", "f_low_mhz"), ("ac", "ocl_gain_db"),
                        ("ac", "vod_op_mv"), ("noise", "irn_ua"), ("swing", "swing_v")]:
        print(f"{name} = {measured[bench][name]:.6g}")
        print(f"{name.rsplit('_', 1)[0]}_model_{name.rsplit('_', 1)[1]} = {simulated[bench][name]:.6g}")
    print(f"f0_ghz = {two_pole.f0 / 1e9:.6g}")
    print(f"q = {two_pole.q:.4g}")
    print(f"fit_rms_db = {two_pole.rms_db:.4g}")
    print(f"irn_pa_rthz = {values['irn'] * 1e12:.5g}")
    print(f"vlim_v = {values['vlim']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
