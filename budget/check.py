"""Extracted wire loads against their bounds, and the bandwidth they predict."""

import argparse
import csv
import math
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from budget.netlist import Deck, NetlistError, canonical_net, element_nets, one_per_net, read_estimates, spice_number
from budget.sens import ESTIMATES, bench_schematics, cell_schematics, input_digest, recorded_digest, sensitivity_corners
from budget.solve import SolveError, read_sensitivities
from spice.run import SpiceError, read_toml

# The steering nets carry the offset loop's integrating capacitors, so like the supplies and
# the bias lines they are AC ground for the signal path.
QUIET = frozenset({"gnd", "vcc", "vbt", "vbs", "vsteerp", "vsteern"})
INPUT = "in"
LISTED_FF = 0.1
SIGNAL_CELL = "core"
MACRO_CELL = "rxfe"
EXTRACTED = "build/extracted/{cell}.spice"


class CheckError(Exception):
    pass


@dataclass
class Extraction:
    path: Path
    cell: str
    ports: list
    nets: set = field(default_factory=set)
    ground: dict = field(default_factory=lambda: defaultdict(float))
    coupling: dict = field(default_factory=lambda: defaultdict(float))
    whole: dict = field(default_factory=lambda: defaultdict(float))
    floating: dict = field(default_factory=lambda: defaultdict(float))

    def load(self, nets):
        """A signal net's ground load (its capacitance to the quiet nets), a quiet net's whole
        capacitance, or a pair's coupling."""
        if len(nets) == 2:
            return self.coupling.get(tuple(sorted(nets)), 0.0)
        table = self.whole if nets[0] in QUIET else self.ground
        return table.get(nets[0], 0.0)


@dataclass
class Reading:
    """One load read in a cell's extraction against its share of the bound, or one whole variable
    read in the macro's extraction against all of it."""
    variable: str
    name: str
    cell: str
    nets: tuple
    estimate_ff: float
    extracted_ff: float
    bound_ff: float

    @property
    def coupling(self):
        return len(self.nets) == 2

    @property
    def over(self):
        return self.extracted_ff > self.bound_ff

    @property
    def label(self):
        return "/".join(self.nets)


@dataclass
class Report:
    readings: list
    unbudgeted: list
    floating: list
    baseline: dict
    predicted: dict

    @property
    def over(self):
        return [reading for reading in self.readings if reading.over]

    @property
    def on_input(self):
        return [(cell, pair, farads) for cell, pair, farads in self.unbudgeted if INPUT in pair]


def extracted_name(net):
    """A schematic net as the flat extraction names it: xtp.xs.e becomes xtp_xs_e."""
    return net.replace(".", "_")


def macro_name(node):
    """A node of the bench's flattening as the macro's extraction names it: ground is its port gnd."""
    return "gnd" if node == "0" else extracted_name(node)


# Extracted netlist

def read_extracted(path, cell, known):
    """Capacitance of a flat extracted cell. known holds its schematic nets as extracted names;
    a capacitor on any other net (a resistor body, a floating node) is reported apart."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    if text and not text.endswith("\n"):
        raise CheckError(f"{path} ends in the middle of a line: the netlist is truncated")

    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([f"{path}:{number}", stripped])

    extraction, inside, closed = None, False, False
    for where, card in lines:
        words = card.lower().split()
        keyword = words[0]
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if extraction is not None:
                raise CheckError(f"{where}: a second .subckt {cell}")
            extraction, inside = Extraction(path, cell, words[2:]), True
            extraction.nets.update(words[2:])
        elif not inside:
            continue
        elif keyword == ".subckt":
            raise CheckError(f"{where}: .subckt inside .subckt {cell} (its .ends is missing?)")
        elif keyword == ".ends":
            inside, closed = False, True
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("c"):
            add_capacitor(extraction, words, where, known)
        else:
            nets = element_nets(words)
            if len(words) < 3 or not nets:
                raise CheckError(f"{where}: cannot read the element {card!r}")
            extraction.nets.update(nets)
    if extraction is None:
        raise CheckError(f"{path} holds no .subckt {cell}")
    if not closed:
        raise CheckError(f"{path}: .subckt {cell} is never closed by .ends: the netlist is truncated")
    return extraction


def add_capacitor(extraction, words, where, known):
    if len(words) != 4:
        raise CheckError(f"{where}: a capacitor reads 'Cname net net value', got {' '.join(words)!r}")
    name, net_a, net_b, text = words
    try:
        femtofarads = spice_number(text, unit="f") * 1e15
    except ValueError:
        raise CheckError(f"{where}: cannot read the capacitance {text!r} of {name}") from None
    if not math.isfinite(femtofarads) or femtofarads < 0:
        raise CheckError(f"{where}: the capacitance of {name} must be a number of at least zero, got {text!r}")

    extraction.nets.update((net_a, net_b))
    unknown = [net for net in (net_a, net_b) if net not in known]
    if net_a == net_b:
        return
    if unknown:
        for net in unknown:
            extraction.floating[net] += femtofarads
        return
    extraction.whole[net_a] += femtofarads
    extraction.whole[net_b] += femtofarads
    if net_a in QUIET and net_b in QUIET:
        return
    if net_a in QUIET or net_b in QUIET:
        extraction.ground[net_b if net_a in QUIET else net_a] += femtofarads
    else:
        extraction.coupling[tuple(sorted((net_a, net_b)))] += femtofarads


# Budget tables

def read_bounds(path):
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    bounds = {}
    for number, row in enumerate(csv.DictReader(lines), start=2):
        try:
            bounds[row["variable"].strip()] = float(row["bound_ff"])
        except (KeyError, ValueError, TypeError, AttributeError):
            raise CheckError(f"{path}: row {number} is not a bound") from None
    if not bounds:
        raise CheckError(f"{path} holds no bounds")
    return bounds


def leaf_nets(deck, cell, rows, extraction):
    """Each row of a cell's estimates as its extracted net or pair, one to one."""
    names = deck.aliases(cell)
    mapped, taken = {}, {}
    for estimate in rows:
        nets = []
        for net in estimate.nets[:2 if estimate.coupling else 1]:
            try:
                canonical = canonical_net(names, net, cell, estimate.where)
            except NetlistError as error:
                raise CheckError(str(error)) from None
            if estimate.coupling and canonical in QUIET:
                raise CheckError(f"{estimate.where}: net {net} is AC ground here, so a coupling to it is the other "
                                 f"net's ground load; estimate it there")
            extracted = extracted_name(canonical)
            if extracted not in extraction.nets:
                raise CheckError(f"net {net} of the estimates table (extracted name {extracted}) is not in "
                                 f"{extraction.path}")
            nets.append(extracted)
        key = frozenset(nets)
        if key in taken:
            raise CheckError(f"{taken[key]} and {estimate.where} both map to {'/'.join(nets)} in {cell}; "
                             f"one variable per net or pair")
        taken[key] = estimate.where
        mapped[estimate.where] = tuple(nets)
    return mapped


def macro_nets(variables, extraction):
    """Each variable as its net or pair in the macro's extraction, one to one. A top net must be
    there. A cell's inner net may go unnamed in the macro, since Magic names only some of the
    leaves' labels there; such a variable is read in its cell's own extraction alone."""
    mapped, taken = {}, {}
    for variable in variables:
        nodes = [node for node in variable.nodes if node != "0"]
        nets = tuple(macro_name(node) for node in nodes)
        missing = [(node, net) for node, net in zip(nodes, nets) if net not in extraction.nets]
        top = [(node, net) for node, net in missing if "." not in node]
        if top:
            node, net = top[0]
            raise CheckError(f"net {node} of {variable.name} (extracted name {net}) is not in {extraction.path}")
        if missing:
            continue
        if len(nets) == 2 and set(nets) & QUIET:
            raise CheckError(f"{variable.name} couples {'/'.join(nets)}, and a net that is AC ground can carry "
                             f"no coupling variable")
        key = frozenset(nets)
        if key in taken:
            raise CheckError(f"{taken[key]} and {variable.name} both map to {'/'.join(nets)} in {extraction.path}; "
                             f"one variable per net or pair")
        taken[key] = variable.name
        mapped[variable.name] = nets
    return mapped


def signal_nets(deck, cell, extraction):
    """The extraction's nets on the signal path: every net of the signal cell, and the nets of
    other cells that their instances join to it."""
    path_nodes = deck.flattened(SIGNAL_CELL) - {"0"}
    if cell == MACRO_CELL:
        found = {macro_name(node) for node in path_nodes}
    elif cell == SIGNAL_CELL:
        found = set(extraction.nets)
    else:
        found = {port for _, model, ports in deck.instances if model == cell
                 for port, node in ports.items() if node in path_nodes}
    return found - QUIET


def unbudgeted(extraction, budgeted, signal):
    return sorted(((extraction.cell, pair, value) for pair, value in extraction.coupling.items()
                   if pair not in budgeted and value > LISTED_FF and set(pair) & signal), key=lambda item: -item[2])


def check(deck, estimates, extractions, macro, sens, bounds_path, corners):
    """The report of the extracted cells ({cell: path}) and of the macro's extraction (a path, or
    None) against the budget. deck flattens the schematics with the loads; sens must already be
    known to be current. Without the macro, a load outside every given extraction keeps its
    estimate in the prediction."""
    try:
        loads = deck.loads(estimates)
        variables = one_per_net(loads)
    except NetlistError as error:
        raise CheckError(str(error)) from None
    bounds = read_bounds(bounds_path)
    try:
        table, baseline = read_sensitivities(sens, corners)
    except SolveError as error:
        raise CheckError(str(error)) from None

    names = {variable.name for variable in variables}
    for variable in variables:
        if variable.name not in table:
            raise CheckError(f"{sens} has no sensitivity for {variable.name}; run make sens")
        if variable.name not in bounds:
            raise CheckError(f"{bounds_path} has no bound for {variable.name}; run make budget")
        if not math.isclose(table[variable.name]["estimate"], variable.femtofarads, rel_tol=1e-5):
            raise CheckError(f"{sens} gives {variable.name} {table[variable.name]['estimate']:.6g} fF, the "
                             f"estimates {variable.femtofarads:.6g} fF today; run make sens")
    extra = sorted(set(table) - names)
    if extra:
        raise CheckError(f"{sens} holds {', '.join(extra)}, which the schematics do not; run make sens")

    readings, listed, floating = [], [], []
    extracted = {}

    # Each load in its own cell's extraction, against its share of the variable's bound
    for cell, path in extractions.items():
        rows = [estimate for estimate in estimates if estimate.cell == cell]
        try:
            known = {extracted_name(net) for net in set(deck.aliases(cell).values())}
        except NetlistError as error:
            raise CheckError(str(error)) from None
        extraction = read_extracted(path, cell, known)
        nets = leaf_nets(deck, cell, rows, extraction)
        for variable in variables:
            for load in variable.loads:
                if load.cell != cell:
                    continue
                measured = extraction.load(nets[load.where])
                share = load.femtofarads / variable.femtofarads
                readings.append(Reading(variable.name, load.name, cell, nets[load.where], load.femtofarads,
                                        measured, bounds[variable.name] * share))
                extracted[load.name] = measured
        budgeted = {tuple(sorted(pair)) for pair in nets.values() if len(pair) == 2}
        listed += unbudgeted(extraction, budgeted, signal_nets(deck, cell, extraction))
        floating += [(cell, net, value) for net, value in sorted(extraction.floating.items())]

    # Each variable whole in the macro
    whole = {}
    if macro is not None:
        known = {macro_name(node) for node in deck.nodes}
        extraction = read_extracted(macro, MACRO_CELL, known)
        nets = macro_nets(variables, extraction)
        for variable in variables:
            if variable.name not in nets:
                continue
            whole[variable.name] = extraction.load(nets[variable.name])
            readings.append(Reading(variable.name, variable.name, MACRO_CELL, nets[variable.name],
                                    variable.femtofarads, whole[variable.name], bounds[variable.name]))
        budgeted = {tuple(sorted(pair)) for pair in nets.values() if len(pair) == 2}
        listed += unbudgeted(extraction, budgeted, signal_nets(deck, MACRO_CELL, extraction))
        if extraction.floating:
            floating.append((MACRO_CELL, f"{len(extraction.floating)} nets that the macro leaves unnamed, "
                             f"read in their cells", sum(extraction.floating.values())))

    predicted = {}
    for corner in corners:
        change = 0.0
        for variable in variables:
            if variable.name in whole:
                measured = whole[variable.name]
            else:
                measured = sum(extracted.get(load.name, load.femtofarads) for load in variable.loads)
            change += table[variable.name]["s"][corner] * (measured - table[variable.name]["estimate"])
        predicted[corner] = baseline[corner] + change
    return Report(readings, listed, floating, baseline, predicted)


def current_sens(config, bench, limits, estimates, sens):
    """The corners of sens.csv, once its recorded digest matches today's inputs."""
    try:
        corners = sensitivity_corners(read_toml(limits))
        today = input_digest(bench_schematics(config, bench), estimates, corners)
        recorded = recorded_digest(sens)
    except SpiceError as error:
        raise CheckError(str(error)) from None
    if recorded != today:
        raise CheckError(f"{sens} is stale: it records digest {recorded}, the schematics, estimates and corners "
                         f"give {today} today; run make sens and make budget")
    return corners


def bench_deck(config, bench, root="."):
    """The bench's deck with every cell's schematic, flattened without the kit's libraries."""
    root = Path(root)
    try:
        settings = read_toml(config)
        files = []
        for cell in settings.get("library", {}).get("cells", []):
            files += [path for path in cell_schematics(settings, cell) if path not in files]
        benches = [entry for entry in settings.get("bench", []) if entry.get("name") == bench]
    except SpiceError as error:
        raise CheckError(str(error)) from None
    if not benches or "deck" not in benches[0]:
        raise CheckError(f"{config} has no bench {bench} with a deck")
    try:
        return Deck(root / benches[0]["deck"], search=[root], more=[root / path for path in files], strict=False)
    except NetlistError as error:
        raise CheckError(str(error)) from None


def print_report(report):
    print(f"{'cell':6s} {'load':44s} {'nets':28s} {'estimate':>9s} {'extracted':>10s} {'bound':>8s}")
    for reading in report.readings:
        flag = "  OVER" if reading.over else ""
        print(f"{reading.cell:6s} {reading.name:44s} {reading.label:28s} {reading.estimate_ff:9.3g} "
              f"{reading.extracted_ff:10.4g} {reading.bound_ff:8.4g}{flag}")
    for reading in sorted(report.over, key=lambda reading: reading.bound_ff - reading.extracted_ff):
        kind = "coupling" if reading.coupling else "ground"
        print(f"over its bound: {reading.label} ({kind}, {reading.name}, in {reading.cell}) "
              f"{reading.extracted_ff:.4g} fF, bound {reading.bound_ff:.4g} fF")
    for cell, pair, value in report.unbudgeted:
        flag = "  ERROR: touches the input" if INPUT in pair else ""
        print(f"{cell}: coupling without a variable: {'/'.join(pair)} {value:.4g} fF{flag}")
    for cell, net, value in report.floating:
        print(f"{cell}: not in the schematic (reported, not summed): {net} {value:.4g} fF")
    for corner in report.predicted:
        print(f"bw0_{corner}_ghz = {report.baseline[corner]:.6g}")
        print(f"bw_pred_{corner}_ghz = {report.predicted[corner]:.6g}")
    print(f"nets_over = {len(report.over)}")
    print(f"couplings_unbudgeted = {len(report.unbudgeted)}")


def extraction_option(text):
    cell, _, path = text.partition("=")
    if not cell or not path:
        raise argparse.ArgumentTypeError(f"takes CELL=PATH, got {text!r}")
    return cell, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget.check",
                                     description="Extracted wire loads against the capacitance budget.")
    parser.add_argument("--extracted", type=extraction_option, action="append", metavar="CELL=PATH",
                        help=f"a drawn cell's extraction (repeat for each; without it and --macro, "
                             f"{SIGNAL_CELL}={EXTRACTED.format(cell=SIGNAL_CELL)})")
    parser.add_argument("--macro", help=f"the macro's extraction, flat, as .subckt {MACRO_CELL}")
    parser.add_argument("--config", default="signoff/rxfe.toml")
    parser.add_argument("--bench", default="ac")
    parser.add_argument("--limits", default="signoff/rxfe.limits.toml")
    parser.add_argument("--estimates", default=ESTIMATES)
    parser.add_argument("--sens", default="budget/sens.csv")
    parser.add_argument("--bounds", default="budget/bounds.csv")
    options = parser.parse_args(argv)

    if options.extracted:
        extractions = dict(options.extracted)
    else:
        extractions = {} if options.macro else {SIGNAL_CELL: EXTRACTED.format(cell=SIGNAL_CELL)}
    try:
        corners = current_sens(options.config, options.bench, options.limits, options.estimates, options.sens)
        try:
            estimates = read_estimates(options.estimates)
        except NetlistError as error:
            raise CheckError(str(error)) from None
        report = check(bench_deck(options.config, options.bench), estimates, extractions, options.macro,
                       options.sens, options.bounds, corners)
    except CheckError as error:
        print(f"budget.check: {error}", file=sys.stderr)
        return 1

    print_report(report)
    failures = [f"{reading.label} over its bound in {reading.cell}" for reading in report.over]
    failures += [f"unbudgeted coupling {'/'.join(pair)} on the input of {cell}" for cell, pair, _ in report.on_input]
    if failures:
        print(f"budget.check: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
