"""The budget bench: the extracted cells' bandwidth against the schematic with its estimates, and
against the bandwidth that budget-check predicts."""

import argparse
import os
import re
import sys
from pathlib import Path

from budget import check
from budget.netlist import Deck, NetlistError, included_subcircuits, logical_lines, read_estimates
from budget.sens import ESTIMATES, cell_schematics, perturbed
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


def is_extracted(path, cell):
    """True for an extracted cell: its body holds parasitic capacitors (capacitor cards that are
    not cw_ wire loads) and no instance of a subcircuit of the same file. A schematic of kit
    devices alone, such as the ocl's, is flat too but holds no such capacitor."""
    try:
        names = set(included_subcircuits(path, "netlist"))
        cards = logical_lines(path, title=False)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    inside, flat, parasitic = False, True, False
    for _, text in cards:
        words = text.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            flat = flat and not (positional and positional[-1] in names)
        elif inside and words[0].startswith("c") and not words[0].startswith("cw_"):
            parasitic = True
    return flat and parasitic


def sources(netlist, cells, required, pattern):
    """Where the extracted deck takes each cell from: 'extracted' (so in signoff's netlist),
    'copy' (the netlist's copy of its schematic), a path (an extraction on disk, for a required
    cell that signoff gave as its schematic) or 'schematic' (the configuration's files). Once a
    required cell comes from disk, signoff's netlist is left out whole, so that no cell is
    defined twice."""
    for cell in required:
        if cell not in cells:
            raise BenchError(f"the configuration lists no cell {cell}")
        if not defines(netlist, cell):
            raise BenchError(f"{netlist} defines no {cell}")
    if all(is_extracted(netlist, cell) for cell in required):
        return {cell: ("extracted" if is_extracted(netlist, cell) else "copy") if defines(netlist, cell)
                else "schematic" for cell in cells}

    found = {cell: "schematic" for cell in cells}
    for cell in required:
        path = Path(pattern.replace("{cell}", cell))
        if not path.is_file():
            raise BenchError(f"{netlist} holds the schematic of {cell} and {path} is missing: "
                             f"the budget bench needs the extracted {cell}")
        found[cell] = path
    return found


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
    if not benches or "deck" not in benches[0]:
        raise BenchError(f"{options.config} has no bench {options.bench} with a deck")
    ac_path = Path(benches[0]["deck"])

    # Each cell extracted where signoff gives it so, the required ones at least
    found = sources(netlist, cells, options.cell, options.extracted)
    extractions = {cell: netlist if source == "extracted" else source for cell, source in found.items()
                   if source not in ("copy", "schematic")}
    from_schematic = [path for cell, source in found.items() if source == "schematic" for path in schematics[cell]]
    if "extracted" in found.values():
        given = [netlist]
    else:
        given = list(extractions.values())

    folder.mkdir(parents=True, exist_ok=True)
    init_folder = folder / "init"
    init_folder.mkdir(exist_ok=True)
    user_init = Path(environment.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    (init_folder / ".spiceinit").write_text(start_up(user_init.read_text() if user_init.is_file() else ""))

    # Schematic with the estimates
    every = list(dict.fromkeys(path for files in schematics.values() for path in files))
    (folder / "schematic.spice").write_text(stripped_cells(every))
    base = folder / "schematic" / "deck.sp"
    base.parent.mkdir(exist_ok=True)
    base.write_text(ac_deck(header, [folder / "schematic.spice"], ac_path, f"budget at {corner}: schematic with estimates"))
    try:
        deck = Deck(base, search=[Path.cwd()])
        applied = [load for load in deck.loads(estimates) if load.applied]
    except NetlistError as error:
        raise BenchError(str(error)) from None
    schematic_text = perturbed(base.read_text(), ac_path.parent, search=[Path.cwd()], applied=applied)

    # Extracted cells beside the others' schematics, which keep their estimates
    (folder / "others.spice").write_text(stripped_cells(list(dict.fromkeys(from_schematic))))
    kept = [load for load in applied if load.cell not in extractions]
    extracted_text = perturbed(ac_deck(header, [*given, folder / "others.spice"], ac_path,
                                       f"budget at {corner}: extracted {', '.join(extractions)}"), ac_path.parent,
                               search=[Path.cwd()], applied=kept)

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
        report = check.check(deck, estimates, extractions, None, options.sens, options.bounds, [corner])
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
    parser.add_argument("--extracted", default=check.EXTRACTED,
                        help="where a required cell's extraction lies when signoff gives its schematic ({cell} is its name)")
    parser.add_argument("--cell", action="append",
                        help=f"a cell that must be extracted (repeat for each; default {check.SIGNAL_CELL})")
    options = parser.parse_args(argv)
    options.cell = options.cell or [check.SIGNAL_CELL]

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
    for reading in report.over:
        print(f"over its bound: {reading.label} ({reading.name}, in {reading.cell}) {reading.extracted_ff:.4g} fF, "
              f"bound {reading.bound_ff:.4g} fF", file=sys.stderr)
    # The bench measures; budget-check is what fails on these
    for cell, pair, value in report.on_input:
        print(f"unbudgeted coupling on the input: {'/'.join(pair)} {value:.4g} fF ({cell})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
