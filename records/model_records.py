"""Records on the behavioural model outside CI: python3 -m records.model_records RECORD, from the project's root."""

import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import bathtub, eye, noise_source, prbs, prbs31
from model.bench import BenchError, figures_of
from model.bench import simulate as bench_simulate

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "records"
OSDI = ROOT / "build" / "model" / "rxfe.osdi"
CONFIG = "signoff/rxfe.toml"
BENCH_FOLDER = ROOT / "build" / "signoff" / "rxfe.sim.model" / "spec" / "model"
MODEL = "rxfe_fit"

# PRBS31 records
BITS = 2 ** 14
SETTLE_BITS = 8
AMPLITUDE = 20e-6
NOISE_STEP_PS = 2.0
NOISE_SEED = 31
NOISE_BAND_HZ = (10e3, 100e9)
BATHTUB_AMPLITUDES = [AMPLITUDE, 50e-6]
SPECTRUM = ["sigma_mv", "sigma_irn_mv", "zt_ohm"]
BATHTUB_PHASES = np.round(np.arange(0.0, 1.0 + bathtub.BATHTUB_STEP_UI / 2, bathtub.BATHTUB_STEP_UI), 6)

# sensitivity search bracket, A
SENSITIVITY_LOW = 10e-6
SENSITIVITY_HIGH = 60e-6
SENSITIVITY_STEPS = 8

OVERLOAD = [20e-6, 50e-6, 100e-6, 200e-6, 300e-6, 500e-6, 700e-6, 1e-3]
JOBS = 2


class RecordError(Exception):
    pass


# Model card

def fetch_card(corner, folder):
    """The model bench's card for a corner, copied with the corner's temperature and supply, since signoff
    empties its folder on every run."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner], cwd=ROOT,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise RecordError("signoff is not on PATH") from None
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RecordError(f"the model bench failed at {corner}; see {folder / 'signoff.log'}")

    source = BENCH_FOLDER / corner
    card, header = source / "model" / f"{MODEL}.inc", source / "header.spice"
    for path in (card, header):
        if not path.is_file():
            raise RecordError(f"the model bench left no {path}")
    text = card.read_text()
    found = read_card(text, header.read_text(), corner, card)
    (folder / f"{MODEL}.inc").write_text(text)
    return dict(found, card=folder / f"{MODEL}.inc")


def read_card(text, header, corner, where):
    """Parameters of a model card, and the temperature and supply of its corner's header."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith(f"* rxfe model parameters at {corner},"):
        raise RecordError(f"{where} is not the card of {corner}: {lines[0][:80] if lines else 'empty'}")
    if not any(re.fullmatch(rf"\.model\s+{MODEL}\s+rxfe\s*", line) for line in lines):
        raise RecordError(f"{where} has no '.model {MODEL} rxfe' line")
    values = {}
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)\s*", line)
            try:
                values[match[1].lower()] = float(match[2])
            except (TypeError, ValueError):
                raise RecordError(f"{where}:{number}: cannot read {line.strip()[:60]!r}") from None
    temperature = re.search(r"^\.temp\s+(\S+)\s*$", header, re.M)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, re.M)
    if not temperature or not supply:
        raise RecordError(f"the header of {corner} has no .temp or no .param vdd")
    irn = values.get("irn", float("nan"))
    if not irn > 0:
        raise RecordError(f"{where} has no positive irn")
    return {"corner": corner, "temp": float(temperature[1]), "vdd": float(supply[1]), "values": values}


# Decks

def deck(title, card, stimulus, folder, tran_ps=None, noise_file=None, spectrum=False):
    if not OSDI.is_file():
        raise RecordError(f"no {OSDI.relative_to(ROOT)}; run make model")
    lines = [f"rxfe model: {title}",
             f".include {card['card'].resolve()}",
             f".temp {card['temp']:g}",
             "",
             "* supply",
             f"vcc vcc 0 {card['vdd']:g}",
             "",
             "* photodiode: current, 150 fF, 25 ohm",
             *stimulus,
             "cpd pd 0 150f",
             "rpd pd in 25"]
    if noise_file:
        # ngspice's trnoise draws its white noise from a pool seeded by the process id, whatever rndseed
        # says, so the input noise comes from a seeded sample file instead.
        lines += ["",
                  "* input noise current at the card's irn",
                  "anoise %vd([noise 0]) noisesamples",
                  f".model noisesamples filesource(file=\"{Path(noise_file).resolve()}\" amploffset=[0] "
                  "amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)",
                  "gnoise 0 in noise 0 1"]
    lines += ["",
              f"nrxfe in outp outn vcc 0 {MODEL}",
              "",
              "* loads",
              "cloadp outp 0 50f",
              "cloadn outn 0 50f",
              "",
              ".control",
              f"pre_osdi {OSDI}",
              "op"]
    if spectrum:
        low, high = NOISE_BAND_HZ
        # a dec sweep stops on its last grid point at or below the stop frequency
        lines += [f"noise v(outp, outn) ipd dec 20 {low:g} {high * 1.00001:g} 1",
                  "setplot noise2",
                  "let sigma_mv = onoise_total * 1e3",
                  "let sigma_irn_mv = onoise_total_nrxfe_irn * 1e3",
                  "echo \"sigma_mv = $&sigma_mv\"",
                  "echo \"sigma_irn_mv = $&sigma_irn_mv\"",
                  "ac lin 1 100e6 100e6",
                  "let zt_ohm = mag(v(outp) - v(outn))",
                  "echo \"zt_ohm = $&zt_ohm\""]
    if tran_ps:
        lines += [f"tran 1p {tran_ps:g}p 0 2p",
                  "let vdiff = v(outp) - v(outn)",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "wrdata eye.txt vdiff"]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def simulate(folder, names=()):
    """One ngspice run in its folder, one thread, and the figures it printed."""
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\n")
    try:
        output = bench_simulate((folder, (folder / "run.sp").read_text(), init))
        return figures_of(output, names, folder / "run.log")
    except BenchError as error:
        raise RecordError(str(error)) from None


def run_all(jobs):
    """(folder, names) pairs, two ngspice runs at a time."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def fresh(name):
    folder = WORK / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


# PRBS31 runs

def pattern31():
    return eye.Pattern(prbs31.prbs31(BITS), SETTLE_BITS, BITS - 1)


def prbs31_deck(title, card, folder, amplitude, noisy=False, spectrum=False):
    pattern = pattern31()
    stimulus = prbs31.source_lines(list(pattern.bits), 0.0, amplitude)
    noise_file = None
    if noisy:
        noise_file = folder / "noise.txt"
        folder.mkdir(parents=True, exist_ok=True)
        noise_source.write(noise_file, card["values"]["irn"], NOISE_STEP_PS, prbs.LEAD_IN_PS,
                           pattern.stop_ps() + NOISE_STEP_PS, NOISE_SEED)
    return deck(title, card, stimulus, folder, pattern.stop_ps(), noise_file, spectrum)


def waveform_eye(folder, pattern):
    try:
        times, volts = eye.read_waveform(folder / "eye.txt", pattern)
        return times, volts, eye.judge(times, volts, pattern)
    except bathtub.BathtubError as error:
        raise RecordError(f"{folder}: {error}") from None


def curve(times, volts, pattern, figures, sigma_v):
    margin = bathtub.margins(times, volts, pattern, figures["crossing_ps"], BATHTUB_PHASES)
    return bathtub.bathtub(margin, sigma_v)


# Plots

def plot_eye(times, volts, pattern, figures, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Centre on the mean crossing, not on the best sampling instant, which noise moves about.
    offsets = np.arange(-pattern.bit_ps, pattern.bit_ps + 0.5, 1.0)
    centres = pattern.lead_in_ps + (pattern.judged + 0.5) * pattern.bit_ps + figures["crossing_ps"]
    traces = np.interp(centres[:, None] + offsets[None, :], times, volts) * 1e3
    limit = 1.15 * np.abs(traces).max()
    counts, _, _ = np.histogram2d(np.tile(offsets, len(centres)), traces.ravel(),
                                  bins=[len(offsets), 120], range=[[offsets[0], offsets[-1]], [-limit, limit]])

    figure, axes = plt.subplots(figsize=(5.0, 3.3), dpi=90)
    axes.imshow(np.log1p(counts.T), origin="lower", aspect="auto", interpolation="nearest",
                cmap=plt.get_cmap("magma", 12), extent=[offsets[0], offsets[-1], -limit, limit])
    axes.axhline(0, color="white", linewidth=0.5, linestyle=":")
    axes.set_xlabel("time from the eye centre (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_bathtub(curves, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.3), dpi=90)
    for label, ber in curves:
        axes.semilogy(BATHTUB_PHASES, np.maximum(ber, 1e-20), label=label)
    axes.axhline(bathtub.BER_TARGET, color="black", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-20, 1)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling phase after the mean crossing (UI)")
    axes.set_ylabel("BER")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Records

def record_eye31(corners=("tt", "ss_hot")):
    top = fresh("eye31")
    pattern = pattern31()
    cards = {corner: fetch_card(corner, top / corner) for corner in corners}
    jobs = []
    for corner, card in cards.items():
        about = f"PRBS31, {BITS} bits, {AMPLITUDE * 1e6:g} uApp at {corner}"
        jobs.append((prbs31_deck(f"{about}, noiseless", card, top / corner / "clean", AMPLITUDE, spectrum=True),
                     SPECTRUM))
        jobs.append((prbs31_deck(f"{about}, input noise", card, top / corner / "noisy", AMPLITUDE, noisy=True), []))
    printed = run_all(jobs)

    results = {}
    for index, (corner, card) in enumerate(cards.items()):
        clean_times, clean_volts, quiet = waveform_eye(top / corner / "clean", pattern)
        times, volts, loud = waveform_eye(top / corner / "noisy", pattern)

        # the noise that reached the output, to hold against the irn share of .noise
        grid = np.arange(pattern.lead_in_ps + pattern.first * pattern.bit_ps, pattern.stop_ps(), 1.0)
        added = np.interp(grid, times, volts) - np.interp(grid, clean_times, clean_volts)

        results[corner] = dict(printed[2 * index], noiseless=quiet, noisy=loud, noise_rms_mv=float(added.std()) * 1e3,
                               irn_pa_rthz=card["values"]["irn"] * 1e12)
        plot_eye(times, volts, pattern, loud, ROOT / "doc" / f"eye_model_{corner}.png",
                 f"rxfe model at {corner} (make eye31): PRBS31, {BITS} bits, {AMPLITUDE * 1e6:g} uApp\n"
                 f"input noise {card['values']['irn'] * 1e12:.1f} pA/rtHz, an estimate from .noise")
    return results


def record_bathtub(corner="tt"):
    top = fresh("bathtub")
    pattern = pattern31()
    card = fetch_card(corner, top)
    jobs = []
    for amplitude in BATHTUB_AMPLITUDES:
        folder = top / f"{amplitude * 1e6:04.0f}u"
        prbs31_deck(f"PRBS31, {BITS} bits, {amplitude * 1e6:g} uApp at {corner}, noiseless", card, folder,
                    amplitude, spectrum=True)
        jobs.append((folder, SPECTRUM))
    printed = run_all(jobs)

    results, curves = {}, []
    for amplitude, (folder, _), figures in zip(BATHTUB_AMPLITUDES, jobs, printed):
        times, volts, quiet = waveform_eye(folder, pattern)
        ber = curve(times, volts, pattern, quiet, figures["sigma_mv"] * 1e-3)
        width = bathtub.eye_width(BATHTUB_PHASES, ber)
        phase, lowest = bathtub.best_phase(BATHTUB_PHASES, ber)
        np.savetxt(folder / "bathtub.txt", np.column_stack([BATHTUB_PHASES, ber]), header="phase_ui ber", fmt="%.6e")
        results[f"{amplitude * 1e6:g}"] = dict(figures, noiseless=quiet, width_ui=width, width_ps=width * pattern.bit_ps,
                                               best_phase_ui=phase, best_ber=lowest)
        curves.append((f"{amplitude * 1e6:g} uApp: {width:.2f} UI at 1e-12, best {lowest:.1e}", ber))
    plot_bathtub(curves, ROOT / "doc" / f"bathtub_model_{corner}.png",
                 f"rxfe model at {corner} (make bathtub): PRBS31, {BITS} bits, noiseless eye\n"
                 f"with Gaussian noise of sigma {printed[0]['sigma_mv']:.2f} mV from .noise, 10 kHz to 100 GHz")
    return {corner: results}


def record_sensitivity(corner="tt"):
    top = fresh("sensitivity")
    pattern = pattern31()
    card = fetch_card(corner, top)
    runs = []

    def best_ber(amplitude):
        folder = top / f"step_{len(runs):02d}"
        prbs31_deck(f"PRBS31, {BITS} bits, {amplitude * 1e6:.4g} uApp at {corner}, noiseless", card, folder,
                    amplitude, spectrum=True)
        figures = simulate(folder, SPECTRUM)
        times, volts, quiet = waveform_eye(folder, pattern)
        ber = curve(times, volts, pattern, quiet, figures["sigma_mv"] * 1e-3)
        phase, lowest = bathtub.best_phase(BATHTUB_PHASES, ber)
        runs.append({"uapp": round(amplitude * 1e6, 6), "sigma_mv": figures["sigma_mv"], "eye_mv": quiet["eye_mv"],
                     "best_phase_ui": phase, "best_ber": lowest})
        return lowest

    try:
        found = bathtub.sensitivity(best_ber, SENSITIVITY_LOW, SENSITIVITY_HIGH, SENSITIVITY_STEPS)
    except bathtub.BathtubError as error:
        raise RecordError(f"sensitivity search: {error}") from None
    return {corner: {"sensitivity_uapp": found["estimate"] * 1e6, "bracket_uapp": [found["low"] * 1e6,
                     found["high"] * 1e6], "runs": runs}}


def record_overload(corner="tt"):
    top = fresh("overload")
    card = fetch_card(corner, top)
    jobs = []
    for amplitude in OVERLOAD:
        folder = top / f"{amplitude * 1e6:04.0f}u"
        stimulus = prbs.source_lines(0.0, amplitude)
        deck(f"PRBS7 at {amplitude * 1e6:g} uApp at {corner}", card, stimulus, folder, prbs.STOP_PS + 50)
        jobs.append((folder, []))
    run_all(jobs)

    results = {}
    for amplitude, (folder, _) in zip(OVERLOAD, jobs):
        try:
            results[f"{amplitude * 1e6:g}"] = eye.measure(folder / "eye.txt")
        except eye.EyeError as error:
            raise RecordError(f"{folder}: {error}") from None
    return {corner: results}


RECORDS = {"eye31": record_eye31, "bathtub": record_bathtub, "sensitivity": record_sensitivity,
           "overload": record_overload}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.model_records", description=__doc__.split("\n")[0])
    parser.add_argument("records", nargs="+", choices=[*RECORDS, "all"])
    options = parser.parse_args(argv)
    names = list(RECORDS) if "all" in options.records else options.records
    for name in names:
        try:
            results = RECORDS[name]()
        except (RecordError, bathtub.BathtubError, prbs31.StimulusError, noise_source.NoiseSourceError) as error:
            print(f"records.model_records: {name}: {error}", file=sys.stderr)
            return 1
        (WORK / name / "results.json").write_text(json.dumps(results, indent=2) + "\n")
        print(f"{name}:")
        print(json.dumps(results, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
