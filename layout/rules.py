# Latch-up tie distance and wide-line spacing on a flattened GDS top cell

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 layer numbers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}

LU_B_UM = 20.0
DISTANCE_TOLERANCE_UM = 0.002
COARSE_UM = 0.5

MAX_LISTED = 20


@dataclass
class SpacingRule:
    name: str
    layer: str
    space: float
    width: float
    run: float
    label: str


SPACING_RULES = [
    SpacingRule("M1.e", "metal1", 0.22, 0.3, 1.0, "spacing_metal1"),
    SpacingRule("M1.f", "metal1", 0.6, 10.0, 10.0, "spacing_metal1_wide10"),
]
for number in range(2, 6):
    SPACING_RULES += [
        SpacingRule(f"M{number}.e", f"metal{number}", 0.24, 0.39, 1.0, f"spacing_metal{number}"),
        SpacingRule(f"M{number}.f", f"metal{number}", 0.6, 10.0, 10.0, f"spacing_metal{number}_wide10"),
    ]
SPACING_RULES.append(SpacingRule("TM2.bR", "topmetal2", 5.0, 5.0, 50.0, "spacing_topmetal2"))


class RulesError(Exception):
    pass


class Design:
    def __init__(self, path, top_name=None):
        path = Path(path)
        if not path.is_file():
            raise RulesError(f"no such GDS file: {path}")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RulesError(f"cannot read {path} as GDS: {error}") from None

        if top_name is not None:
            self.top = self.layout.cell(top_name)
            if self.top is None:
                raise RulesError(f"top cell {top_name} not found in {path}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise RulesError(f"{path} has {len(tops)} top cells, pick one with --top")
            self.top = tops[0]

        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, um):
        return int(round(um / self.dbu))


def format_point(design, box):
    center = box.center()
    return f"({center.x * design.dbu:.3f}, {center.y * design.dbu:.3f})"


# Latch-up tie distance

def well_regions(design):
    activ = design.region(ACTIV)
    psd = design.region(PSD)
    nsd_block = design.region(NSD_BLOCK)

    # The deck's PWell is everything not NWell, not PWell:block and not on the
    # 1 nm boundary of DigiSub.
    digisub = design.region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, design.to_dbu(0.001)))
    outside_well = design.region(NWELL) + design.region(PWELL_BLOCK) + digisub_gap

    nplus = (activ - (psd + nsd_block)) - outside_well
    ties = (activ & psd) - outside_well
    return nplus.merged(), ties.merged()


def arc_point(center, radius, angle):
    return db.Point(round(center.x + radius * math.cos(angle)), round(center.y + radius * math.sin(angle)))


def corner_segments(ties, radius, step):
    for polygon in ties.each():
        for contour in range(polygon.holes() + 1):
            edges = list(polygon.each_edge(contour))
            for before, after in zip(edges[-1:] + edges[:-1], edges):
                # Edges run with the inside on their right, so convex corners turn right.
                turn = before.dx() * after.dy() - before.dy() * after.dx()
                if turn >= 0:
                    continue
                sweep = math.atan2(turn, before.dx() * after.dx() + before.dy() * after.dy())
                count = math.ceil(-sweep / step)
                if count < 2:
                    continue
                start = math.atan2(before.dx(), -before.dy())
                yield db.Polygon([arc_point(after.p1, radius, start + sweep * k / count) for k in range(count + 1)])


def reach(design, ties, radius_um, tolerance_um):
    # Sizing with cut corners gives the ties and the bands beside their edges.
    # We add the circular segment beyond each cut as a fan of chords that stay
    # within the tolerance inside the arc, so a distance can only read larger.
    if radius_um <= 0:
        return ties
    radius = radius_um / design.dbu
    step = math.pi / 4
    if radius_um > tolerance_um:
        step = min(step, 2 * math.acos(1.0 - tolerance_um / radius_um))

    area = ties.sized(round(radius), round(radius), 0)
    for segment in corner_segments(ties, radius, step):
        area.insert(segment)
    return area.merged()


def covered(design, shapes, ties, radius_um, tolerance_um):
    return (shapes - reach(design, ties, radius_um, tolerance_um)).is_empty()


def bisect(design, shapes, ties, lower, upper, tolerance_um, width_um):
    # A miss only proves the distance exceeds the radius less the arc tolerance.
    while upper - lower > width_um:
        middle = 0.5 * (lower + upper)
        if covered(design, shapes, ties, middle, tolerance_um):
            upper = middle
        else:
            lower = max(lower, middle - tolerance_um)
    return lower, upper


def worst_distance(design, shapes, ties):
    lower = 0.0
    upper = LU_B_UM
    while not covered(design, shapes, ties, upper, COARSE_UM):
        lower = upper - COARSE_UM
        upper *= 2
    lower, upper = bisect(design, shapes, ties, lower, upper, COARSE_UM, 4 * COARSE_UM)

    # Fine arcs are slow on a full layout, so we finish on the N+ beyond the
    # lower bound and the ties that can be nearest to it.
    far = shapes - reach(design, ties, lower, COARSE_UM)
    near = ties.interacting(far.sized(design.to_dbu(upper) + 1))
    lower, upper = bisect(design, far, near, lower, upper, DISTANCE_TOLERANCE_UM / 4, DISTANCE_TOLERANCE_UM)
    return upper


def check_latchup(design, nplus, ties):
    if nplus.is_empty():
        print("lu_b_worst_um = none")
        return 0

    if ties.is_empty():
        print("lu_b_worst_um = inf")
        print(f"LU.b: no substrate tie for {nplus.count()} N+ shapes outside NWell")
        return nplus.count()

    worst = worst_distance(design, nplus, ties)
    print(f"lu_b_worst_um = {worst:.3f}")
    limit = LU_B_UM + DISTANCE_TOLERANCE_UM
    if worst <= limit:
        return 0

    violators = []
    margin = design.to_dbu(worst) + 1
    candidates = nplus.interacting(nplus - reach(design, ties, LU_B_UM, COARSE_UM))
    for polygon in candidates.each():
        shape = db.Region(polygon)
        distance = worst_distance(design, shape, ties.interacting(shape.sized(margin)))
        if distance > limit:
            violators.append((polygon, distance))

    for polygon, distance in violators[:MAX_LISTED]:
        print(f"LU.b: N+ at {format_point(design, polygon.bbox())} um is {distance:.3f} um from a tie")
    if len(violators) > MAX_LISTED:
        print(f"LU.b: {len(violators) - MAX_LISTED} more")
    return len(violators)


# Wide-line spacing

def check_spacing(design, rule, metal):
    wide = metal
    if rule.layer == "topmetal2":
        wide = metal - design.region(IND)
    half_width = design.to_dbu(rule.width / 2)
    wide = wide.sized(-half_width).sized(half_width)

    # Pairs are measured out to twice the rule so the worst figure is shown
    # even when it passes. The run must exceed the rule's figure, as in the deck.
    pairs = metal.separation_check(
        wide,
        design.to_dbu(2 * rule.space),
        metrics=db.Metrics.Euclidian,
        min_projection=design.to_dbu(rule.run) + 1,
    )

    # Two wide lines see each other twice, once from each side.
    gaps = {}
    for pair in pairs.each():
        gaps[pair.bbox()] = pair.distance()
    if not gaps:
        print(f"{rule.label}_worst_um = none")
        return 0
    print(f"{rule.label}_worst_um = {min(gaps.values()) * design.dbu:.3f}")

    limit = design.to_dbu(rule.space)
    violations = sorted((distance, box) for box, distance in gaps.items() if distance < limit)
    for distance, box in violations[:MAX_LISTED]:
        print(f"{rule.name}: space {distance * design.dbu:.3f} um < {rule.space} um at {format_point(design, box)} um")
    if len(violations) > MAX_LISTED:
        print(f"{rule.name}: {len(violations) - MAX_LISTED} more")
    return len(violations)


def run(path, top_name=None):
    design = Design(path, top_name)
    nplus, ties = well_regions(design)
    metals = {name: design.region(layer) for name, layer in METALS.items()}

    if nplus.is_empty() and all(region.is_empty() for region in metals.values()):
        raise RulesError(f"cell {design.top.name} has no N+ active outside NWell and no metal")

    count = check_latchup(design, nplus, ties)
    for rule in SPACING_RULES:
        if not metals[rule.layer].is_empty():
            count += check_spacing(design, rule, metals[rule.layer])
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and wide-line spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell name when the file holds several")
    args = parser.parse_args(argv)

    try:
        count = run(args.gds, args.top)
    except RulesError as error:
        print(f"rules: ERROR ({error})")
        return 2

    if count:
        print(f"rules: FAIL ({count} violations)")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
