"""Common-centroid check of the first-stage fingers of each comparator in a GDS, and of the end
dummies of each of its rows."""

import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .gds import CheckError, Drawing, Nets, Placement, others_lines, plural, read_all, unchecked

RAILS = {"nfet": "vss", "pfet": "vdd"}


@dataclass
class Comparator:
    place: Placement
    nfet: list
    pfet: list
    pitch2: int                    # twice the finger pitch, dbu
    dbu: float

    @staticmethod
    def _centroid2(fingers):
        return Fraction(sum(finger.x2 for finger in fingers), len(fingers))

    @property
    def ratio(self):
        """Offset in pitches, exact."""
        return abs(self._centroid2(self.nfet) - self._centroid2(self.pfet)) / self.pitch2

    @property
    def ok(self):
        return self.ratio <= 1

    @property
    def nfet_x(self):
        return float(self._centroid2(self.nfet)) / 2 * self.dbu

    @property
    def pfet_x(self):
        return float(self._centroid2(self.pfet)) / 2 * self.dbu

    @property
    def offset(self):
        return float(abs(self._centroid2(self.nfet) - self._centroid2(self.pfet))) / 2 * self.dbu

    @property
    def pitch(self):
        return self.pitch2 / 2 * self.dbu

    def line(self):
        verdict = "ok" if self.ok else "FAIL: centroid offset over one pitch"
        return (f"{self.place}: nfet x {self.nfet_x:.3f} um over {len(self.nfet)} fingers, "
                f"pfet x {self.pfet_x:.3f} um over {len(self.pfet)} fingers, offset {self.offset:.3f} um, "
                f"pitch {self.pitch:.3f} um, {float(self.ratio):.3f} pitch, {verdict}")


@dataclass
class Result:
    path: Path
    comparators: list
    rows: int
    ends: list = field(default_factory=list)     # failure lines, one per row end
    cells: str = "*"
    others: Counter = field(default_factory=Counter)


def check(path, cells="*"):
    drawing = Drawing(path)
    rows, others = drawing.rows_in(cells)
    nets = Nets(drawing)
    labelled = nets.require("vin", "vss", "vdd")
    rails = {kind: labelled[label] for kind, label in RAILS.items()}

    # first-stage fingers by drain
    groups = defaultdict(list)
    for row in rows:
        for finger in row.fingers:
            if not finger.rectangle:
                raise CheckError(f"{path}: gate finger at {drawing.where(finger.box)} is not a rectangle")
            nets.attach(finger)
            if finger.gate not in labelled["vin"]:
                continue
            rail = rails[finger.kind]
            on_rail = (finger.left in rail, finger.right in rail)

            # A row end with its gate on vin and both sides on the rail is a miswired dummy, which
            # the end check below reports by name.
            if all(on_rail) and finger in (row.fingers[0], row.fingers[-1]):
                continue
            if on_rail.count(True) != 1:
                sides = "both sides" if all(on_rail) else "neither side"
                raise CheckError(f"{path}: first-stage {finger.kind} finger at {drawing.where(finger.box)} "
                                 f"has {sides} on {RAILS[finger.kind]}")
            groups[finger.right if on_rail[0] else finger.left].append(finger)
    if not groups:
        raise CheckError(f"{path}: no gate finger has its gate on vin")

    comparators = []
    for drain, fingers in groups.items():
        box = fingers[0].box
        for finger in fingers[1:]:
            box = box + finger.box
        place = drawing.place(box, "comparator")
        kinds = {kind: [finger for finger in fingers if finger.kind == kind] for kind in RAILS}
        for kind, found in kinds.items():
            if not found:
                raise CheckError(f"{path}: comparator {place} with its drains on {nets.name(drain)} "
                                 f"has no {kind} first-stage finger")

        # pitch from the neighbours in its first-stage rows
        first_rows = {id(finger.row): finger.row for finger in fingers}.values()
        gaps = [right.x2 - left.x2 for row in first_rows for left, right in zip(row.fingers, row.fingers[1:])]
        if not gaps or min(gaps) <= 0:
            raise CheckError(f"{path}: comparator {place} has no finger pitch in its first-stage rows")
        comparators.append(Comparator(place, kinds["nfet"], kinds["pfet"], min(gaps), drawing.dbu))

    result = Result(Path(path), comparators, len(rows), cells=cells, others=others)
    for row in rows:
        result.ends.extend(_end_faults(drawing, nets, row, rails[row.kind]))
    return result


def _end_faults(drawing, nets, row, rail):
    fingers = row.fingers
    if len(fingers) < 3:
        raise CheckError(f"{drawing.path}: {row} has {len(fingers)} gate fingers, too few for a dummy "
                         f"at each end")
    sizes = Counter(finger.size for finger in fingers[1:-1]).most_common()
    if len(sizes) > 1 and sizes[0][1] == sizes[1][1]:
        raise CheckError(f"{drawing.path}: {row} has no single most common W and L")
    size = sizes[0][0]

    faults = []
    for end, finger in (("left", fingers[0]), ("right", fingers[-1])):
        reasons = []
        if finger.size != size:
            reasons.append(f"W/L {drawing.um(finger.size[0]):.3f}/{drawing.um(finger.size[1]):.3f} um, "
                           f"the row's is {drawing.um(size[0]):.3f}/{drawing.um(size[1]):.3f} um")
        for terminal, what in (("gate", "gate"), ("left", "left side"), ("right", "right side")):
            net = getattr(finger, terminal)
            if net not in rail:
                reasons.append(f"{what} on {nets.name(net)}")
        if reasons:
            x = drawing.um(finger.x2 / 2)
            faults.append(f"{row}: {end} end at x {x:.3f} um is not a dummy ({', '.join(reasons)})")
    return faults


def main(argv=None):
    results, errors = read_all("centroid", "Check that the nfet and pfet first-stage fingers of each "
                               "comparator share a centroid, and that every row ends on dummies.",
                               argv, check)
    comparators = sorted((c for result in results for c in result.comparators),
                         key=lambda c: (-c.ratio, str(c.place)))
    ends = [line for result in results for line in result.ends]
    for comparator in comparators:
        print(comparator.line())
    for line in ends:
        print(line)
    for line in others_lines("centroid", results):
        print(line)

    off = sum(not comparator.ok for comparator in comparators)
    if off or ends or errors:
        parts = []
        if off:
            parts.append(f"{off} of {plural(len(comparators), 'comparator')} off centre")
        if ends:
            parts.append(f"{plural(len(ends), 'row end')} not a dummy")
        if errors:
            parts.append(unchecked(results, errors))
        print("centroid: FAIL, " + ", ".join(parts))
        return 2 if errors else 1
    rows = sum(result.rows for result in results)
    print(f"centroid: PASS, {plural(len(comparators), 'comparator')} and {plural(rows, 'row')} in "
          f"{plural(len(results), 'file')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
