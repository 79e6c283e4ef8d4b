"""The budget bench: the extracted core's bandwidth against the schematic with its estimates, and
against the bandwidth that budget-check predicts."""

import argparse
import os
import re
import sys
from pathlib import Path

from budget import check
from budget.netlist import Deck, NetlistError, included_subcircuits, logical_lines, read_estimates
from budget.sens import CELL, ESTIMATES, cell_schematics, perturbed
from budget.solve import LOSS
from spice.run import SpiceError, read_toml, simulate, start_up

FIGURE = "bw_ghz"
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(Exception):
    pass


def figures(bw0, bw_sim, bw_pred):
    """Errors of the predicted bandwidth and of the predicted change. The change error is taken
    against the budgeted loss, not the change itself, so that it stays finite as the change
    nears zero."""
    return {
        "pred_err_pct": abs(bw_pred - bw_sim) / bw_sim * 100,
        "delta_err_pct": abs((bw_pred - bw0) - (bw_sim - bw0)) / (LOSS * bw0) * 100,
    }


def stripped_cells(files):
    """Schematic files as one text without comments, as signoff gives them to a run."""
    lines = []
    for path in files:
        lines.append(f"* {path}")
        try:
            lines += [text for _, text in logical_lines(path, title=False)]
        except NetlistError as error:
            raise BenchError(str(error)) from None
    return "\n".join(lines) + "\n"


def ac_deck(header, cells, ac_path, title):
    """The ac bench's own deck, analysis and measures, on other cells."""
    try:
        body = Path(ac_path).read_text().split("\n")[1:]
    except OSError as error:
        raise BenchError(f"cannot read {ac_path}: {error.strerror}") from None
    lines = [f"* {title}", f".include {Path(header).resolve()}", *(f".include {Path(path).resolve()}" for path in cells)]
    for line in body:
        lines.append(line)
        # one thread for each run, whatever the start-up file says
        if re.match(r"\s*\.control\b", line, re.I):
            lines.append("set num_threads=1")
    return "\n".join(lines)


def defines(path, cell):
    try:
        return cell in included_subcircuits(path, "netlist")
    except NetlistError as error:
        raise BenchError(str(error)) from None


def is_flat(path, cell):
    """True for an extracted cell: none of its instances is a subcircuit of the same file."""
    try:
        names = set(included_subcircuits(path, "netlist"))
        cards = logical_lines(path, title=False)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    inside, flat = False, True
    for _, text in cards:
        words = text.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            flat = flat and not (positional and positional[-1] in names)
    return flat


def run(environment, options, simulator=simulate):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BenchError(f"signoff set no {', '.join(missing)}")
    corner = environment["SIGNOFF_CORNER"]
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    folder = Path(environment["SIGNOFF_DIR"]) / "budget"
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"signoff's {path} is missing")

    # Cells and decks of the configuration
    try:
        settings = read_toml(options.config)
        cells = settings.get("library", {}).get("cells", [])
        schematics = {cell: cell_schematics(settings, cell) for cell in cells}
        benches = [entry for entry in settings.get("bench", []) if entry.get("name") == options.bench]
        estimates = read_estimates(options.estimates)
    except (SpiceError, NetlistError) as error:
        raise BenchError(str(error)) from None
    if options.cell not in schematics:
        raise BenchError(f"{options.config} lists no cell {options.cell}")
    if not benches or "deck" not in benches[0]:
        raise BenchError(f"{options.config} has no bench {options.bench} with a deck")
    ac_path = Path(benches[0]["deck"])

    # The core as signoff gives it once drawn, else the extraction on disk
    if not defines(netlist, options.cell):
        raise BenchError(f"{netlist} defines no {options.cell}")
    extracted = netlist if is_flat(netlist, options.cell) else Path(options.extracted)
    if not extracted.is_file():
        raise BenchError(f"{netlist} holds the schematic of {options.cell} and {extracted} is missing: "
                         f"the budget bench needs the extracted {options.cell}")
    others = [path for cell, files in schematics.items() if cell != options.cell for path in files]
    if extracted == netlist:
        others = [path for cell, files in schematics.items() if cell != options.cell and not defines(netlist, cell)
                  for path in files]

    folder.mkdir(parents=True, exist_ok=True)
    init_folder = folder / "init"
    init_folder.mkdir(exist_ok=True)
    user_init = Path(environment.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    (init_folder / ".spiceinit").write_text(start_up(user_init.read_text() if user_init.is_file() else ""))

    # Schematic with the estimates
    (folder / "schematic.spice").write_text(stripped_cells([path for files in schematics.values() for path in files]))
    base = folder / "schematic" / "deck.sp"
    base.parent.mkdir(exist_ok=True)
    base.write_text(ac_deck(header, [folder / "schematic.spice"], ac_path, f"budget at {corner}: schematic with estimates"))
    try:
        applied = [variable for variable in Deck(base, search=[Path.cwd()]).variables(estimates, options.cell)
                   if variable.applied]
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if not applied:
        raise BenchError(f"the ac deck holds no instance of {options.cell} for the estimates")
    schematic_text = perturbed(base.read_text(), ac_path.parent, search=[Path.cwd()], applied=applied)

    # Extracted core beside the other cells' schematics
    (folder / "others.spice").write_text(stripped_cells(others))
    extracted_text = perturbed(ac_deck(header, [extracted, folder / "others.spice"], ac_path,
                                       f"budget at {corner}: extracted {options.cell}"), ac_path.parent,
                               search=[Path.cwd()])

    try:
        bw0 = simulator((folder / "schematic", schematic_text, init_folder, FIGURE))
        bw_sim = simulator((folder / "extracted", extracted_text, init_folder, FIGURE))
    except SpiceError as error:
        raise BenchError(str(error)) from None

    # Prediction from the extracted capacitance
    try:
        corners = check.current_sens(options.config, options.bench, options.limits, options.estimates,
                                     options.sens)
        if corner not in corners:
            raise BenchError(f"{options.sens} has no sensitivities at {corner}")
        report = check.check(extracted, options.instance, options.estimates, schematics[options.cell], options.sens,
                             options.bounds, [corner], options.cell)
    except check.CheckError as error:
        raise BenchError(str(error)) from None
    change = report.predicted[corner] - report.baseline[corner]
    return bw0, bw_sim, bw0 + change, report


def main(argv=None, environment=None, simulator=simulate):
    parser = argparse.ArgumentParser(prog="python3 -m budget.bench", description="The budget bench, run by signoff.")
    parser.add_argument("--config", default="signoff/rxfe.toml")
    parser.add_argument("--bench", default="ac", help="the bench that make sens ran, whose deck this one repeats")
    parser.add_argument("--limits", default="signoff/rxfe.limits.toml")
    parser.add_argument("--estimates", default=ESTIMATES)
    parser.add_argument("--sens", default="budget/sens.csv")
    parser.add_argument("--bounds", default="budget/bounds.csv")
    parser.add_argument("--extracted", default=check.NETLIST)
    parser.add_argument("--instance", default=check.INSTANCE)
    parser.add_argument("--cell", default=CELL)
    options = parser.parse_args(argv)

    try:
        bw0, bw_sim, bw_pred, report = run(os.environ if environment is None else environment, options, simulator)
    except BenchError as error:
        print(f"budget.bench: {error}", file=sys.stderr)
        return 1

    print(f"bw0_ghz = {bw0:.6g}")
    print(f"bw_sim_ghz = {bw_sim:.6g}")
    print(f"bw_pred_ghz = {bw_pred:.6g}")
    for name, value in figures(bw0, bw_sim, bw_pred).items():
        print(f"{name} = {value:.4g}")
    print(f"nets_over = {len(report.over)}")
    print(f"input_couplings = {len(report.on_input)}")
    for load in report.over:
        print(f"over its bound: {load.label} ({load.variable}) {load.extracted_ff:.4g} fF, bound {load.bound_ff:.4g} fF",
              file=sys.stderr)
    # The bench measures; budget-check is what fails on these
    for pair, value in report.on_input:
        print(f"unbudgeted coupling on the input: {'/'.join(pair)} {value:.4g} fF", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
