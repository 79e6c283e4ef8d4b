"""Extracted wire loads of the core against their bounds, and the bandwidth they predict."""

import argparse
import csv
import math
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from budget.netlist import Deck, NetlistError, canonical_net, element_nets, read_estimates, spice_number
from budget.sens import (CELL, ESTIMATES, bench_schematics, cell_schematics, input_digest, recorded_digest,
                         sensitivity_corners)
from budget.solve import SolveError, read_sensitivities
from spice.run import SpiceError, read_toml

# The steering nets carry the offset loop's integrating capacitors, so like the supplies and
# the bias lines they are AC ground for the signal path.
QUIET = frozenset({"gnd", "vcc", "vbt", "vbs", "vsteerp", "vsteern"})
INPUT = "in"
LISTED_FF = 0.1
NETLIST = "build/extracted/core.spice"
INSTANCE = "xcore"


class CheckError(Exception):
    pass


@dataclass
class Extraction:
    path: Path
    ports: list
    nets: set = field(default_factory=set)
    ground: dict = field(default_factory=lambda: defaultdict(float))
    coupling: dict = field(default_factory=lambda: defaultdict(float))
    floating: dict = field(default_factory=lambda: defaultdict(float))


@dataclass
class Load:
    variable: str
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
    loads: list
    unbudgeted: list
    floating: dict
    baseline: dict
    predicted: dict

    @property
    def over(self):
        return [load for load in self.loads if load.over]

    @property
    def on_input(self):
        return [(pair, farads) for pair, farads in self.unbudgeted if INPUT in pair]


def extracted_name(net):
    """A schematic net as the flat extraction names it: xtp.xs.e becomes xtp_xs_e."""
    return net.replace(".", "_")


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
            extraction, inside = Extraction(path, words[2:]), True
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
    elif net_a in QUIET and net_b in QUIET:
        return
    elif net_a in QUIET or net_b in QUIET:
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


def core_map(estimates, schematic, cell, instance, extraction):
    """Each row of the estimates table as its extracted net or pair, one to one."""
    names = schematic.aliases(cell)
    mapped, taken = [], {}
    for estimate in estimates:
        nets = []
        for net in estimate.nets[:2 if estimate.coupling else 1]:
            try:
                canonical = canonical_net(names, net, cell, estimate.where)
            except NetlistError as error:
                raise CheckError(str(error)) from None
            if canonical in QUIET:
                raise CheckError(f"{estimate.where}: net {net} is AC ground here and can carry no budget variable")
            extracted = extracted_name(canonical)
            if extracted not in extraction.nets:
                raise CheckError(f"net {net} of the estimates table (extracted name {extracted}) is not in "
                                 f"{extraction.path}")
            nets.append(extracted)
        key = frozenset(nets)
        variable = f"{instance}.{estimate.key}"
        if key in taken:
            raise CheckError(f"{taken[key]} and {variable} both map to {'/'.join(nets)}; one variable per net or pair")
        taken[key] = variable
        mapped.append((variable, tuple(nets), estimate))
    return mapped


def check(netlist, instance, estimates_path, schematic_files, sens, bounds_path, corners, cell=CELL):
    """The report of one extracted cell against the budget. sens must already be known to be current."""
    try:
        estimates = read_estimates(estimates_path)
        schematic = Deck.of_cells(schematic_files)
        known = {extracted_name(net) for net in set(schematic.aliases(cell).values())}
    except NetlistError as error:
        raise CheckError(str(error)) from None
    extraction = read_extracted(netlist, cell, known)
    mapped = core_map(estimates, schematic, cell, instance, extraction)
    bounds = read_bounds(bounds_path)
    try:
        table, baseline = read_sensitivities(sens, corners)
    except SolveError as error:
        raise CheckError(str(error)) from None

    loads = []
    for variable, nets, estimate in mapped:
        if variable not in bounds:
            raise CheckError(f"{bounds_path} has no bound for {variable}; run make budget")
        if variable not in table:
            raise CheckError(f"{sens} has no sensitivity for {variable}; run make sens")
        measured = extraction.coupling.get(tuple(sorted(nets)), 0.0) if len(nets) == 2 else \
            extraction.ground.get(nets[0], 0.0)
        loads.append(Load(variable, nets, estimate.femtofarads, measured, bounds[variable]))

    budgeted = {tuple(sorted(load.nets)) for load in loads if load.coupling}
    unbudgeted = sorted(((pair, value) for pair, value in extraction.coupling.items()
                         if pair not in budgeted and value > LISTED_FF), key=lambda item: -item[1])

    # Loads outside the cell, such as the ocl's, keep their estimates once the core is extracted
    predicted = {}
    for corner in corners:
        change = sum(table[load.variable]["s"][corner] * (load.extracted_ff - table[load.variable]["estimate"])
                     for load in loads)
        predicted[corner] = baseline[corner] + change
    return Report(loads, unbudgeted, dict(extraction.floating), baseline, predicted)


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


def core_schematics(config, cell=CELL):
    try:
        return cell_schematics(read_toml(config), cell)
    except SpiceError as error:
        raise CheckError(str(error)) from None


def print_report(report):
    print(f"{'variable':26s} {'nets':24s} {'estimate':>9s} {'extracted':>10s} {'bound':>8s}")
    for load in report.loads:
        flag = "  OVER" if load.over else ""
        print(f"{load.variable:26s} {load.label:24s} {load.estimate_ff:9.3g} {load.extracted_ff:10.4g} "
              f"{load.bound_ff:8.4g}{flag}")
    for load in sorted(report.over, key=lambda load: load.bound_ff - load.extracted_ff):
        kind = "coupling" if load.coupling else "ground"
        print(f"over its bound: {load.label} ({kind}, {load.variable}) {load.extracted_ff:.4g} fF, "
              f"bound {load.bound_ff:.4g} fF")
    for pair, value in report.unbudgeted:
        flag = "  ERROR: touches the input" if INPUT in pair else ""
        print(f"coupling without a variable: {'/'.join(pair)} {value:.4g} fF{flag}")
    for net, value in sorted(report.floating.items()):
        print(f"not in the schematic (reported, not summed): {net} {value:.4g} fF")
    for corner in report.predicted:
        print(f"bw0_{corner}_ghz = {report.baseline[corner]:.6g}")
        print(f"bw_pred_{corner}_ghz = {report.predicted[corner]:.6g}")
    print(f"nets_over = {len(report.over)}")
    print(f"couplings_unbudgeted = {len(report.unbudgeted)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget.check",
                                     description="Extracted wire loads against the capacitance budget.")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--instance", default=INSTANCE)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--config", default="signoff/rxfe.toml")
    parser.add_argument("--bench", default="ac")
    parser.add_argument("--limits", default="signoff/rxfe.limits.toml")
    parser.add_argument("--estimates", default=ESTIMATES)
    parser.add_argument("--sens", default="budget/sens.csv")
    parser.add_argument("--bounds", default="budget/bounds.csv")
    options = parser.parse_args(argv)

    try:
        corners = current_sens(options.config, options.bench, options.limits, options.estimates, options.sens)
        report = check(options.netlist, options.instance, options.estimates, core_schematics(options.config, options.cell),
                       options.sens, options.bounds, corners, options.cell)
    except CheckError as error:
        print(f"budget.check: {error}", file=sys.stderr)
        return 1

    print_report(report)
    failures = [f"{load.label} over its bound" for load in report.over]
    failures += [f"unbudgeted coupling {'/'.join(pair)} on the input" for pair, _ in report.on_input]
    if failures:
        print(f"budget.check: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
