"""Reads a seeded sample of foqa abut findings against the batch GDS and deck markers of their run."""

import argparse
import itertools
import json
import random
import re
from pathlib import Path

import klayout.db as db

ALONE = "foqa_abut_alone"
DECKS = ("magic", "klayout")
CLASSES = ("alone", "junction", "rail", "context")
REACH = 1270  # nm, nwell.2a: how far from a seam or rail abut files a marker there
PLACE = 1  # nm by which a marker's centre may miss the finding's, which abut rounds to 0.1 nm
MATCH = 5  # nm by which a marker may miss the cell's own marker alone and still be that one
TOUCH = 5  # nm around a marker in which a cell's shape counts as drawing it

# The kit's rules by the start of their name, and the GDS layer each is about. Magic's rules named by their text
# alone, such as "Can't overlap those layers", are read by the cuts that two cells draw under the marker.
RULE_LAYERS = [(("m5", "met5"), (72, 20)), (("via4",), (71, 44)), (("m4", "met4"), (71, 20)), (("via3",), (70, 44)),
               (("m3", "met3"), (70, 20)), (("via2",), (69, 44)), (("m2", "met2"), (69, 20)), (("via",), (68, 44)),
               (("m1", "met1"), (68, 20)), (("mcon", "ct."), (67, 44)), (("licon",), (66, 44)), (("li",), (67, 20)),
               (("npc",), (95, 20)), (("nwell",), (64, 20)), (("poly",), (66, 20)), (("diff",), (65, 20)), (("tap",), (65, 44)),
               (("nsd",), (93, 44)), (("psd",), (94, 20)), (("hvtp",), (78, 44))]
CUTS = {(layer, 44) for layer in range(66, 72)}  # licon up to via4


class Unreadable(Exception):
    pass


class Instance:
    """One placed cell of a batch: its flip in its row, its LEF outline and its drawn extent, placed."""

    def __init__(self, instance, outlines):
        turned, mirrored = instance.trans.angle == 2, instance.trans.is_mirror()
        self.cell = instance.cell.name
        self.flip = "MY" if turned else "R0"
        self.flipped = turned != mirrored
        self.trans = instance.trans
        self.gds = instance.cell
        self.outline = outlines[self.cell]
        self.site = instance.trans * self.outline
        self.drawn = instance.trans * instance.cell.bbox()

    def frame(self):
        """From the batch's coordinates to the cell's own, LEF origin at 0."""
        return db.Trans(-self.outline.left, -self.outline.bottom) * self.trans.inverted()

    def name(self):
        return f"{self.cell} {self.flip}"

    def where(self):
        return f"{self.name()} at ({self.site.left / 1000:g}, {self.site.bottom / 1000:g})"


class Batch:
    def __init__(self, folder, name, outlines):
        layout = db.Layout()
        try:
            layout.read(str(folder / f"{name}.gds"))
        except RuntimeError as error:
            raise SystemExit(f"abut_hd_read: cannot read {folder / f'{name}.gds'}: {error}")
        top = layout.cell(name)
        if top is None:
            raise SystemExit(f"abut_hd_read: {folder / f'{name}.gds'} has no cell {name}")
        self.name, self.layout = name, layout
        self.instances = [Instance(instance, outlines) for instance in top.each_inst()]
        if not self.instances:
            raise SystemExit(f"abut_hd_read: {folder / f'{name}.gds'} places no cells in {name}")
        self.height = self.instances[0].site.height()
        self.rows = {}
        for instance in self.instances:
            self.rows.setdefault(instance.site.bottom, []).append(instance)
        for row in self.rows.values():
            row.sort(key=lambda instance: instance.site.left)
        self.markers, self.seconds = [], {}
        for deck in DECKS:
            payload = read_json(folder / f"{name}.{deck}.json")
            try:
                self.seconds[deck] = payload["seconds"]
                self.markers += merged(deck, payload["markers"])
            except (KeyError, TypeError, ValueError) as error:
                raise SystemExit(f"abut_hd_read: {folder / f'{name}.{deck}.json'} is not a markers file ({error.__class__.__name__})")

    def seams(self):
        """(left, right, row bottom) of every two cells that abut in a row."""
        for bottom, row in self.rows.items():
            for left, right in zip(row, row[1:]):
                if left.site.right == right.site.left:
                    yield left, right, bottom

    def rails(self):
        """(upper row, lower row, rail y) of every two rows that touch."""
        for bottom in self.rows:
            if bottom + self.height in self.rows:
                yield self.rows[bottom + self.height], self.rows[bottom], bottom + self.height

    def holding(self, box):
        """Instances whose drawn extent holds the marker whole."""
        return [instance for instance in self.instances if instance.drawn.contains(box.p1) and instance.drawn.contains(box.p2)]

    def shapes(self, instance, layers, box):
        """{layer: region} of the instance's shapes on these GDS layers, cut to the box, in the batch's coordinates."""
        local = instance.trans.inverted() * box
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) in layers:
                region = db.Region(instance.gds.begin_shapes_rec_touching(index, local)) & db.Region(local)
                if not region.is_empty():
                    found[info.layer, info.datatype] = region.transformed(instance.trans)
        return found

    def drawers(self, rule, text, box):
        """Instances that draw the rule's layer at the marker, or within the spacing that the marker's text gives.
        For a rule of no known layer, those whose contacts or vias overlap another's in part under it, which is
        what Magic refuses between cells."""
        layers = layers_of(rule)
        reach = TOUCH if layers is None else spacing_of(text)
        near = box.enlarged(reach, reach)
        candidates = [instance for instance in self.instances if instance.drawn.overlaps(near)]
        if layers is not None:
            return [instance for instance in candidates if self.shapes(instance, layers, near)]
        cuts = {instance: self.shapes(instance, CUTS, near) for instance in candidates}
        found = set()
        for first, second in itertools.combinations(candidates, 2):
            for layer in cuts[first].keys() & cuts[second].keys():
                one, other = cuts[first][layer].interacting(cuts[second][layer]), cuts[second][layer].interacting(cuts[first][layer])
                if not (one ^ other).is_empty():
                    found |= {first, second}
        return [instance for instance in candidates if instance in found]

    def inside(self, box):
        """The cell that abut says the marker lies inside: its outline holds it, or else it is the one drawn extent that does."""
        sited = [instance for instance in self.instances if instance.site.contains(box.p1) and instance.site.contains(box.p2)]
        drawn = self.holding(box)
        return sited or (drawn if len(drawn) == 1 else [])


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise SystemExit(f"abut_hd_read: cannot read {path} ({error.__class__.__name__})")


def merged(deck, markers):
    """(deck, rule, text, box) with the touching markers of one rule and text as one, as abut merges Magic's tiles."""
    groups = {}
    for rule, text, corners in markers:
        box = db.Box(*corners)
        groups.setdefault((rule, text), []).append(box if box.width() and box.height() else box.enlarged(1, 1))
    return [(deck, rule, text, polygon.bbox()) for (rule, text), boxes in sorted(groups.items())
            for polygon in db.Region(boxes).merged().each()]


def lef_outlines(library):
    """{cell: its LEF SIZE at its ORIGIN, in nm}, by KLayout's LEF reader as abut reads it."""
    path = Path(library) / "lef" / f"{Path(library).name}.lef"
    options = db.LoadLayoutOptions()
    options.lefdef_config.produce_cell_outlines = True
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise SystemExit(f"abut_hd_read: cannot read the LEF {path}: {error}")
    outline = [index for index in layout.layer_indexes() if layout.get_info(index).name == "OUTLINE"]
    if not outline:
        raise SystemExit(f"abut_hd_read: the LEF {path} gives no cell outlines")
    return {cell.name: cell.bbox_per_layer(outline[0]) for cell in layout.each_cell()}


def spacing_of(text):
    """A spacing rule's distance in nm, from the deck's text, within which the other shape lies; else TOUCH."""
    found = re.search(r"spacing\D*?(\d+(?:\.\d+)?) ?um(?!\^)", text)
    return round(float(found[1]) * 1000) if found else TOUCH


def layers_of(rule):
    name = rule.lower()
    for starts, layer in RULE_LAYERS:
        if name.startswith(starts):
            return {layer}
    return None


def counted(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


def names(instances):
    return ", ".join(instance.where() for instance in instances) or "no cell"


def holds(box, instances):
    return (db.Region(box) - db.Region([instance.drawn for instance in instances])).is_empty()


def at(frame, box, x, y):
    centre = (frame * box).center()
    return abs(centre.x - x) <= PLACE and abs(centre.y - y) <= PLACE


def corners(box):
    return f"[{box.left}, {box.bottom}, {box.right}, {box.top}]"


# The cells' own markers

def units(batch):
    """Runs of cells that abut in each row: in the batch of cells alone, a cell with its taps."""
    for row in batch.rows.values():
        run = [row[0]]
        for left, right in zip(row, row[1:]):
            if left.site.right != right.site.left:
                yield run
                run = []
            run.append(right)
        yield run


def tested(unit, tap):
    """The instances that a unit of the batch alone runs alone: all but its taps, or every tap of a unit of taps."""
    return [instance for instance in unit if instance.cell != tap] or unit


def own_markers(alone, tap):
    """{cell: [(deck, rule, box in the cell's frame)]} of the markers that lie inside a cell in its own rows of
    the batch alone; a marker inside a tap beside another cell is not the tap's."""
    ours = {id(instance) for unit in units(alone) for instance in tested(unit, tap)}
    own = {}
    for deck, rule, text, box in alone.markers:
        for instance in alone.inside(box)[:1]:
            if id(instance) in ours:
                own.setdefault(instance.cell, []).append((deck, rule, instance.frame() * box))
    return own


def raised_alone(own, instance, deck, rule, box):
    seen = instance.frame() * box
    return any((deck, rule) == (own_deck, own_rule) and own_box.enlarged(MATCH, MATCH).overlaps(seen)
               for own_deck, own_rule, own_box in own.get(instance.cell, []))


def raisers(batch, own, deck, rule, box, named):
    """Other instances whose drawn extent holds the marker and whose cell raises it alone there."""
    return [instance for instance in batch.holding(box) if instance not in named and raised_alone(own, instance, deck, rule, box)]


def judged(batch, own, deck, rule, text, box, named):
    """What is wrong with naming these instances for the marker, what leaves it open, and who else draws there."""
    faults, doubts = [], []
    drawers = batch.drawers(rule, text, box)
    missing = [instance for instance in named if instance not in drawers]
    strangers = [instance for instance in drawers if instance not in named]
    raised = raisers(batch, own, deck, rule, box, named)
    if raised:
        faults.append(f"inside {names(raised)}, which raises it alone")
    if not drawers:
        doubts.append("no cell draws its layer there" if layers_of(rule) else "no cuts of two cells overlap in part there")
    elif missing:
        faults.append(f"{names(missing)} {'draws' if len(missing) == 1 else 'draw'} nothing of it there; drawn by {names(drawers)}")
    return faults, doubts, [f"also drawn by {names(strangers)}"] if strangers else []


def verdict(places, faults, doubts, notes, held):
    """One verdict over every place that gave the finding, with the first fault or doubt."""
    if faults:
        where, why = faults[0]
        return "wrong cells", f"{len(faults)} of {counted(len(places), 'place')}, first {where}: {why}"
    if doubts:
        where, why = doubts[0]
        raise Unreadable(f"{len(doubts)} of {counted(len(places), 'place')}, first {where}: {why}")
    return "right cells", f"{held}, {counted(len(places), 'place')}, first {places[0]}" + (f"; {notes[0][1]} in {notes[0][0]}" if notes else "")


def weigh(batch, own, deck, rule, text, box, named, places, faults, doubts, notes, problems=()):
    where = f"{batch.name} {corners(box)}"
    found, unsure, others = judged(batch, own, deck, rule, text, box, named)
    if problems or found:
        faults.append((where, "; ".join([*problems, *found])))
    if unsure:
        doubts.append((where, "; ".join(unsure)))
    notes += [(where, note) for note in others]
    places.append(where)


# Reading one finding per class

def deck_of(finding):
    found = re.search(rf", (magic|klayout) {re.escape(finding['layer'])}(?=$|[:;])", finding["message"])
    if not found:
        raise Unreadable("no deck and rule in the message")
    return found[1]


def read_alone(finding, deck, batches, own, tap):
    cell, x, y = finding["cell"], finding["x"] * 1000, finding["y"] * 1000
    alone = batches[ALONE]
    rows, places, faults, doubts, notes, elsewhere = 0, [], [], [], [], 0
    for unit in units(alone):
        ours = tested(unit, tap)
        is_own = all(instance.cell == cell for instance in ours)
        rows += is_own
        for instance in unit:
            if instance.cell != cell:
                continue
            for marker_deck, rule, text, box in alone.markers:
                if (marker_deck, rule) != (deck, finding["layer"]) or not at(instance.frame(), box, x, y):
                    continue
                if is_own and instance in ours and instance in alone.inside(box):
                    weigh(alone, own, deck, rule, text, box, [instance], places, faults, doubts, notes)
                else:
                    elsewhere += 1
    if places:
        return verdict(places, faults, doubts, notes, f"inside {cell} in its {counted(rows, 'own row')} of {ALONE}")
    if elsewhere:
        return "wrong cells", f"{counted(elsewhere, 'marker')} there in {cell}, none inside it in its own rows of {ALONE}"
    raise Unreadable(f"no {deck} {finding['layer']} marker of {ALONE} lies there in {cell}")


def read_junction(finding, deck, batches, own, tap):
    named = re.match(r"(\S+) (R0|MY) beside (\S+) (R0|MY), ", finding["message"])
    if not named:
        raise Unreadable("no junction in the message")
    junction = named.groups()
    left_cell, left_flip, right_cell, right_flip = junction
    other = {"R0": "MY", "MY": "R0"}
    turned = (right_cell, other[right_flip], left_cell, other[left_flip])
    x, y = finding["x"] * 1000, finding["y"] * 1000
    places, faults, doubts, notes = [], [], [], []
    for batch in batches.values():
        if batch.name == ALONE:
            continue
        for left, right, bottom in batch.seams():
            seen = (left.cell, left.flip, right.cell, right.flip)
            if seen not in (junction, turned):
                continue
            frame = (db.Trans(db.Trans.M0, -left.site.left, bottom + batch.height) if left.flipped
                     else db.Trans(-left.site.left, -bottom))
            frames = ([frame] if seen == junction else []) + ([db.Trans(db.Trans.M90, left.site.width() + right.site.width(), 0) * frame]
                                                                if seen == turned else [])
            for marker_deck, rule, text, box in batch.markers:
                if (marker_deck, rule) != (deck, finding["layer"]) or not any(at(each, box, x, y) for each in frames):
                    continue
                distance = max(0, box.left - left.site.right, left.site.right - box.right)
                problems = ([f"{left.name()} and {right.name()} do not hold it"] if not holds(box, [left, right]) else []) + \
                           ([f"{distance} nm from the seam"] if distance > REACH else [])
                weigh(batch, own, deck, rule, text, box, [left, right], places, faults, doubts, notes, problems)
    if not places:
        raise Unreadable(f"no {deck} {finding['layer']} marker lies there at a seam of {left_cell} and {right_cell}")
    return verdict(places, faults, doubts, notes, "drawn by the pair at their seam")


def read_rail(finding, deck, batches, own, tap):
    named = re.match(r"(\S+) R0 (above|below) (\S+) (MX|R180) at the \S+ rail(?:, shifted (-?[\d.]+) um)?, ", finding["message"])
    if not named:
        raise Unreadable("no rail in the message")
    reference_cell, side, other_cell, turned, shift = named.groups()
    shift = round(float(shift or 0) * 1000)
    above = side == "above"
    x, y = finding["x"] * 1000, finding["y"] * 1000
    places, faults, doubts, notes = [], [], [], []
    for batch in batches.values():
        if batch.name == ALONE:
            continue
        for upper, lower, rail in batch.rails():
            references, others = (upper, lower) if above else (lower, upper)
            for reference in references:
                if reference.cell != reference_cell or reference.flipped:
                    continue
                frame = reference.frame()
                for other in others:
                    if other.cell != other_cell or other.site.right <= reference.site.left or other.site.left >= reference.site.right:
                        continue
                    if ("MX" if other.flip == reference.flip else "R180") != turned or (frame * other.site).left != shift:
                        continue
                    frames = [frame]
                    if (other_cell, turned, shift) == (reference_cell, "MX", 0):
                        frames.append(db.Trans(db.Trans.M0, 0, 2 * (0 if above else batch.height)) * frame)
                    for marker_deck, rule, text, box in batch.markers:
                        if (marker_deck, rule) != (deck, finding["layer"]) or not any(at(each, box, x, y) for each in frames):
                            continue
                        distance = max(0, box.bottom - rail, rail - box.top)
                        problems = ([f"{reference.name()} and {other.name()} do not hold it"] if not holds(box, [reference, other]) else []) + \
                                   ([f"{distance} nm from the rail"] if distance > REACH else [])
                        weigh(batch, own, deck, rule, text, box, [reference, other], places, faults, doubts, notes, problems)
    if not places:
        raise Unreadable(f"no {deck} {finding['layer']} marker lies there at a rail of {reference_cell} and {other_cell}")
    return verdict(places, faults, doubts, notes, "drawn by the two cells at the rail")


def read_context(finding, deck, batches, own, tap):
    """A cell in context: inside that cell, which does not raise it alone. Several cells named together: each of
    them draws the marker, and no other cell does."""
    cell, x, y = finding["cell"], finding["x"] * 1000, finding["y"] * 1000
    framed = re.search(r"with (\S+) (R0|MY) as the frame", finding["message"])
    together = set(cell.split("+")) if framed else None
    if framed:
        cell = framed[1]
    places, faults, doubts, notes = [], [], [], []
    for batch in batches.values():
        if batch.name == ALONE:
            continue
        for instance in batch.instances:
            if instance.cell != cell:
                continue
            for marker_deck, rule, text, box in batch.markers:
                if (marker_deck, rule) != (deck, finding["layer"]) or not at(instance.frame(), box, x, y):
                    continue
                if together is not None:
                    drawers = batch.drawers(rule, text, box)
                    named = [each for each in drawers if each.cell in together]
                    problems = [f"{name} draws nothing of it there" for name in sorted(together - {each.cell for each in drawers})]
                    problems += [f"{each.name()} raises it alone" for each in named if raised_alone(own, each, deck, rule, box)]
                    weigh(batch, own, deck, rule, text, box, named, places, faults, doubts, notes, problems)
                    continue
                problems = ([f"not inside {instance.name()}"] if instance not in batch.inside(box) and not holds(box, [instance]) else []) + \
                           ([f"{cell} raises it alone"] if raised_alone(own, instance, deck, rule, box) else [])
                weigh(batch, own, deck, rule, text, box, [instance], places, faults, doubts, notes, problems)
    if not places:
        raise Unreadable(f"no {deck} {finding['layer']} marker lies there in {cell}")
    held = f"drawn by {finding['cell']} together" if together is not None else f"inside {cell}, which does not raise it alone"
    return verdict(places, faults, doubts, notes, held)


READERS = {"alone": read_alone, "junction": read_junction, "rail": read_rail, "context": read_context}


# Sample

def sampled(findings, seed, count):
    """A seeded sample, at least two of each class that has two, in the report's order."""
    chance = random.Random(seed)
    picked = []
    for group in CLASSES:
        members = [index for index, finding in enumerate(findings) if finding.get("class") == group]
        picked += chance.sample(members, min(2, len(members)))
    rest = [index for index in range(len(findings)) if index not in picked]
    picked += chance.sample(rest, max(0, min(count - len(picked), len(rest))))
    return sorted(picked)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the foqa abut run's folder")
    parser.add_argument("report", type=Path, help="the run's JSON report")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--count", type=int, default=12)
    args = parser.parse_args()

    # Report and run folder
    report = read_json(args.report)
    try:
        checks = [check for check in report["checks"] if check["name"] == "abut"]
        findings = [entry for check in checks for entry in check["findings"] if entry["kind"] == "finding"]
    except (KeyError, TypeError) as error:
        raise SystemExit(f"abut_hd_read: {args.report} is not a foqa report ({error.__class__.__name__})")
    if not checks:
        raise SystemExit(f"abut_hd_read: {args.report} holds no abut check")
    plan = read_json(args.folder / "plan.json")
    try:
        library, batch_names, tap = Path(plan["library"]), list(plan["batches"]), str(plan["tap"])
    except (KeyError, TypeError) as error:
        raise SystemExit(f"abut_hd_read: {args.folder / 'plan.json'} is not a foqa abut plan ({error.__class__.__name__})")
    if ALONE not in batch_names:
        raise SystemExit(f"abut_hd_read: {args.folder} holds no batch {ALONE}")
    outlines = lef_outlines(library)
    batches = {name: Batch(args.folder, name, outlines) for name in batch_names}
    own = own_markers(batches[ALONE], tap)

    # Batches
    for batch in batches.values():
        seconds = ", ".join(f"{deck} {batch.seconds[deck]} s" for deck in DECKS)
        print(f"{batch.name}: {len(batch.instances)} instances, {len(batch.markers)} merged markers; {seconds}")
    counts = {group: sum(finding.get("class") == group for finding in findings) for group in CLASSES}
    print(f"{len(findings)} findings: " + ", ".join(f"{count} {group}" for group, count in counts.items() if count))

    # Sampled findings
    outcomes = {}
    for index in sampled(findings, args.seed, args.count):
        finding = findings[index]
        group = finding.get("class", "")
        try:
            if group not in READERS:
                raise Unreadable(f"no class {group!r}")
            outcome, why = READERS[group](finding, deck_of(finding), batches, own, tap)
        except Unreadable as error:
            outcome, why = "could not be read", str(error)
        outcomes[outcome] = outcomes.get(outcome, 0) + 1
        print(f"{index:4d} {group:8s} {finding['cell']} {finding['layer']} ({finding['x']:g}, {finding['y']:g}): {outcome}, {why}")
    print(f"{sum(outcomes.values())} read: " + ", ".join(f"{count} {outcome}" for outcome, count in sorted(outcomes.items())))


if __name__ == "__main__":
    main()
