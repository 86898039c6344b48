"""A layout read for the layout checks: its gate fingers, rows, cell placements and nets."""

import argparse
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

import klayout.db as kdb

from .. import layers as lay

# Label layers and the metal each one names
LABELED = {lay.LI_LABEL: lay.LI, lay.MET1_LABEL: lay.MET1, lay.MET2_LABEL: lay.MET2}


class CheckError(Exception):
    """The layout cannot be checked."""


@dataclass
class Placement:
    name: str
    origin: tuple = None          # dbu; None for shapes of the top cell itself
    box: kdb.Box = None
    dbu: float = 0.001
    depth: int = 0                # 1 for a child of the top cell

    def __str__(self):
        if self.origin is None:
            return self.name
        return f"{self.name} at ({self.origin[0] * self.dbu:.3f}, {self.origin[1] * self.dbu:.3f})"


@dataclass(eq=False)
class Finger:
    box: kdb.Box
    kind: str
    row: "Row" = None
    rectangle: bool = True
    gate: int = None              # net ids, filled in by Nets
    left: int = None
    right: int = None

    @property
    def x2(self):
        """Twice the centre x, in dbu, so that it stays an integer."""
        return self.box.left + self.box.right

    @property
    def size(self):
        return self.box.height(), self.box.width()


@dataclass(eq=False)
class Row:
    polygon: kdb.Polygon
    kind: str
    fingers: list = field(default_factory=list)
    place: Placement = None
    dbu: float = 0.001

    def __str__(self):
        box = self.polygon.bbox()
        return (f"{self.place} {self.kind} row x {box.left * self.dbu:.3f}..{box.right * self.dbu:.3f} um, "
                f"y {box.bottom * self.dbu:.3f}..{box.top * self.dbu:.3f} um")


# LAYOUT

class Drawing:
    """A GDS file flattened into its one top cell, with the placements of the cells under it at
    every depth."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise CheckError(f"{self.path}: no such file")
        layout = kdb.Layout()
        try:
            layout.read(str(self.path))
        except RuntimeError as error:
            reason = str(error).split(" in Layout.read")[0]
            raise CheckError(f"{self.path}: not a readable GDS ({reason})") from None
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{self.path}: holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckError(f"{self.path}: has {len(tops)} top cells ({names}), one expected")
        top = tops[0]
        self.layout = layout
        self.dbu = layout.dbu
        self.name = top.name
        self.placements = list(self._placements(top))
        top.flatten(True)
        self.top = top

    def _placements(self, parent, outer=None, depth=1):
        outer = outer or kdb.ICplxTrans()
        for instance in parent.each_inst():
            child = self.layout.cell(instance.cell_index)
            box = child.bbox()
            if box.empty():
                continue
            for trans in instance.cell_inst.each_cplx_trans():
                total = outer * trans
                yield Placement(child.name, (total.disp.x, total.disp.y), box.transformed(total), self.dbu,
                                depth)
                yield from self._placements(child, total, depth + 1)

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, microns):
        return round(microns / self.dbu)

    def region(self, layer):
        return kdb.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def texts(self, layer):
        for shape in self.top.shapes(self.layout.layer(*layer)).each():
            if shape.is_text():
                yield shape.text

    def where(self, box):
        return f"({self.um(box.center().x):.3f}, {self.um(box.center().y):.3f})"

    def place(self, box, what):
        """The smallest cell placement whose bounding box holds box, the deepest of equal ones,
        else the top cell."""
        holding = [p for p in self.placements if box.inside(p.box)]
        if holding:
            smallest = min((p.box.area(), -p.depth) for p in holding)
            holding = [p for p in holding if (p.box.area(), -p.depth) == smallest]
            if len(holding) > 1:
                names = " and ".join(str(p) for p in holding)
                raise CheckError(f"{self.path}: {what} at {self.where(box)} lies in {names} alike")
            return holding[0]
        straddled = [str(p) for p in self.placements if box.overlaps(p.box)]
        if straddled:
            raise CheckError(f"{self.path}: {what} at {self.where(box)} straddles the edge of "
                             f"{' and '.join(straddled)}")
        return Placement(self.name, dbu=self.dbu)

    # ROWS

    def rows(self):
        """Every diffusion island with gate fingers, its fingers left to right."""
        diffusion = self.region(lay.DIFF)
        well = self.region(lay.NWELL)
        gates = self.region(lay.POLY) & diffusion
        if gates.is_empty():
            raise CheckError(f"{self.path}: no gate fingers (no poly over diffusion)")

        rows = []
        for island in diffusion.merged().each():
            shape = kdb.Region(island)
            inside = gates.interacting(shape)
            if inside.is_empty():
                continue
            if (shape - well).is_empty():
                kind = "pfet"
            elif (shape & well).is_empty():
                kind = "nfet"
            else:
                where = self.where(island.bbox())
                raise CheckError(f"{self.path}: diffusion at {where} lies partly in nwell")
            row = Row(island, kind, dbu=self.dbu)
            fingers = (Finger(gate.bbox(), kind, row, gate.is_box()) for gate in inside.each())
            row.fingers = sorted(fingers, key=lambda finger: finger.x2)
            row.place = self.place(island.bbox(), "row")
            rows.append(row)
        return rows

    def rows_in(self, cells):
        """The rows whose innermost cell, the top cell included, is named like cells, and the
        count of the other rows by cell."""
        rows, others = [], Counter()
        for row in self.rows():
            if fnmatchcase(row.place.name, cells):
                rows.append(row)
            else:
                others[row.place.name] += 1
        if not rows:
            raise CheckError(f"{self.path}: no row of gate fingers lies in a cell named {cells}")
        return rows, others


# CONNECTIVITY

class Nets:
    """Nets of the flattened layout, from diffusion up to met2, named by their labels."""

    def __init__(self, drawing):
        self.drawing = drawing
        layout, top = drawing.layout, drawing.top
        extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        def layer(pair, name):
            return extractor.make_layer(layout.layer(*pair), name)

        poly = layer(lay.POLY, "poly")
        diffusion = layer(lay.DIFF, "diff")
        tap = layer(lay.TAP, "tap")
        licon = layer(lay.LICON, "licon")
        li = layer(lay.LI, "li")
        mcon = layer(lay.MCON, "mcon")
        met1 = layer(lay.MET1, "met1")
        via1 = layer(lay.VIA1, "via1")
        met2 = layer(lay.MET2, "met2")
        source_drain = diffusion - poly
        extractor.register(source_drain, "sd")

        for conductor in (poly, source_drain, tap, licon, li, mcon, met1, via1, met2):
            extractor.connect(conductor)
        for lower, upper in ((poly, licon), (source_drain, licon), (tap, licon), (licon, li),
                             (li, mcon), (mcon, met1), (met1, via1), (via1, met2)):
            extractor.connect(lower, upper)
        extractor.extract_netlist()
        self.extractor = extractor
        self.poly = poly
        self.source_drain = source_drain
        self.metal = {lay.LI: li, lay.MET1: met1, lay.MET2: met2}

        # labels
        self.labelled = defaultdict(set)       # label text: net ids
        self.names = defaultdict(set)          # net id: label texts
        self.floating = defaultdict(list)      # label text: positions that touch no metal
        for label_layer, metal in LABELED.items():
            for text in drawing.texts(label_layer):
                net = self.probe(self.metal[metal], kdb.Point(text.x, text.y))
                if net is None:
                    self.floating[text.string].append((text.x, text.y, label_layer))
                    continue
                self.labelled[text.string].add(net)
                self.names[net].add(text.string)

    def probe(self, region, point):
        net = self.extractor.probe_net(region, point)
        return None if net is None else net.cluster_id

    def require(self, *labels):
        """The nets of each label; a label that is missing or touches no metal is an error."""
        found = {}
        for label in labels:
            if self.floating.get(label):
                x, y, layer = self.floating[label][0]
                where = f"({self.drawing.um(x):.3f}, {self.drawing.um(y):.3f})"
                raise CheckError(f"{self.drawing.path}: label {label} at {where} on {layer[0]}/{layer[1]} "
                                 f"touches no metal below it")
            if not self.labelled.get(label):
                raise CheckError(f"{self.drawing.path}: no {label} label on li, met1 or met2")
            found[label] = self.labelled[label]
        for index, first in enumerate(labels):
            for second in labels[index + 1:]:
                shared = found[first] & found[second]
                if shared:
                    raise CheckError(f"{self.drawing.path}: one net carries both the {first} and the "
                                     f"{second} label")
        return found

    def name(self, net):
        names = self.names.get(net)
        return "/".join(sorted(names)) if names else "an unlabelled net"

    def attach(self, finger):
        """Gate net and the nets of the diffusion left and right of a finger."""
        box = finger.box
        y = box.center().y
        finger.gate = self.probe(self.poly, box.center())
        finger.left = self.probe(self.source_drain, kdb.Point(box.left - 1, y))
        finger.right = self.probe(self.source_drain, kdb.Point(box.right + 1, y))
        for side in ("gate", "left", "right"):
            if getattr(finger, side) is None:
                what = "gate" if side == "gate" else f"diffusion on its {side}"
                raise CheckError(f"{self.drawing.path}: gate finger at {self.drawing.where(box)} has no "
                                 f"{what}")


# COMMAND LINE

def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def read_all(name, description, argv, check):
    """Run check on every file named on the command line; return its results and the errors."""
    parser = argparse.ArgumentParser(prog=f"python -m addunit.checks.{name}", description=description)
    parser.add_argument("gds", nargs="+", type=Path, help="GDS file to check")
    parser.add_argument("--cells", default="*",
                        help="check only the rows of cells named like this (shell pattern; default every row)")
    args = parser.parse_args(argv)
    results, errors = [], []
    for path in args.gds:
        try:
            results.append(check(path, args.cells))
        except CheckError as error:
            errors.append(str(error))
            print(f"{name}: error: {error}", file=sys.stderr)
    return results, errors


def others_lines(name, results):
    """For each file with rows outside the checked cells, those rows counted by cell."""
    lines = []
    for result in results:
        if result.others:
            counts = ", ".join(f"{cell} {count}" for cell, count in sorted(result.others.items()))
            lines.append(f"{name}: {result.path}: {plural(sum(result.others.values()), 'row')} outside "
                         f"cells named {result.cells} not checked ({counts})")
    return lines


def unchecked(results, errors):
    return f"{len(errors)} of {plural(len(results) + len(errors), 'file')} could not be checked"
