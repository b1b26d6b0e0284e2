"""Placement checks that LVS cannot make, read from the drawn GDS.

Every device's role comes from its wiring (the net on its emitter, its
terminals or its drains), never from instance names, so a unit that is
wired to the wrong net shows up as misplaced.
"""
import argparse
import sys
from collections import defaultdict

# GDS layer/datatype pairs of sky130
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
RES_BODY = (66, 13)

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
EMITTER_CENTRE = 3.35
TOLERANCE = 0.005


class PlacementError(Exception):
    pass


def centroid(points):
    if not points:
        raise PlacementError("no points to take a centroid of")
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def same_point(a, b, tolerance=TOLERANCE):
    return abs(a[0] - b[0]) <= tolerance and abs(a[1] - b[1]) <= tolerance


def pnp_roles(units, x_net):
    """units: {(x, y): emitter net}; dummies have their emitter on the collector's net.

    Returns the positions of Q1 (on x_net), Q2 (the only net with many units),
    Q3 (the only other net) and the dummies.
    """
    by_net = defaultdict(list)
    for position, net in units.items():
        by_net[net].append(position)
    if x_net not in by_net or len(by_net[x_net]) != 1:
        raise PlacementError(f"expected one unit on {x_net}, found {len(by_net.get(x_net, []))}")
    q1 = by_net.pop(x_net)[0]
    if len(by_net) != 3:
        raise PlacementError(f"expected the emitter nets of Q2, Q3 and the dummies, found {len(by_net)} more nets")
    nets = sorted(by_net, key=lambda net: len(by_net[net]))
    q3_net = nets[0]
    if len(by_net[q3_net]) != 1:
        raise PlacementError(f"expected one unit on Q3's net, found {len(by_net[q3_net])}")
    q3 = by_net[q3_net][0]
    # the dummies share the collector net, which also holds the ring, so the larger
    # of the two remaining groups is taken for the dummies only if it surrounds Q1
    first, second = by_net[nets[1]], by_net[nets[2]]
    q2, dummies = (first, second) if _encloses(second, first) else (second, first)
    return q1, q2, q3, dummies


def _encloses(outer, inner):
    xs = [p[0] for p in outer]
    ys = [p[1] for p in outer]
    return all(min(xs) < p[0] < max(xs) and min(ys) < p[1] < max(ys) for p in inner)


def check_pnp(units, x_net, pitch):
    q1, q2, q3, dummies = pnp_roles(units, x_net)
    problems = []
    if not same_point(q1, centroid(q2)):
        problems.append(f"Q1 at {q1} is not at Q2's centroid {centroid(q2)}")
    dummy_set = {(round(x, 3), round(y, 3)) for x, y in dummies}
    for dx in (-1, 0, 1):
        for dy in (-1, 0, 1):
            if dx == dy == 0:
                continue
            neighbour = (round(q3[0] + dx * pitch, 3), round(q3[1] + dy * pitch, 3))
            if neighbour not in dummy_set:
                problems.append(f"Q3 at {q3} has no dummy at {neighbour}")
    for unit in q2:
        for dx, dy in ((-1, 0), (1, 0), (0, -1), (0, 1)):
            neighbour = (round(unit[0] + dx * pitch, 3), round(unit[1] + dy * pitch, 3))
            if neighbour not in dummy_set and not any(same_point(neighbour, p) for p in q2 + [q1]):
                problems.append(f"Q2 unit at {unit} has an open side at {neighbour}")
    return problems


def resistor_strings(units, internal):
    """units: [(x, net_a, net_b)]; internal(net) is true for a net between two units of one string.

    Returns the strings as lists of unit x positions, each from one outside
    net to another through internal nets.
    """
    terminals = defaultdict(list)
    for index, (_, a, b) in enumerate(units):
        terminals[a].append(index)
        terminals[b].append(index)
    seen = set()
    strings = []
    for index, (_, a, b) in enumerate(units):
        if index in seen or a == b:
            continue
        members = []
        stack = [index]
        while stack:
            current = stack.pop()
            if current in seen:
                continue
            seen.add(current)
            members.append(current)
            for net in units[current][1:]:
                if internal(net):
                    if len(terminals[net]) != 2:
                        raise PlacementError(f"internal net {net} joins {len(terminals[net])} units")
                    stack.extend(terminals[net])
        strings.append(sorted(units[i][0] for i in members))
    return strings


def check_strings(strings, centre):
    problems = []
    for string in strings:
        middle = sum(string) / len(string)
        if abs(middle - centre) > TOLERANCE:
            problems.append(f"string of {len(string)} units has its centroid at {middle:.3f}, row centre {centre:.3f}")
    return problems


def check_pair(groups):
    """groups: [(x, y, drain net)] of the equal finger groups; both drains share one centroid."""
    sides = defaultdict(list)
    for x, y, net in groups:
        sides[net].append((x, y))
    if len(sides) != 2:
        raise PlacementError(f"expected the pair's two drains, found {sorted(sides)}")
    (net_a, a), (net_b, b) = sorted(sides.items())
    problems = []
    if len(a) != len(b):
        problems.append(f"{net_a} has {len(a)} groups and {net_b} {len(b)}")
    if not same_point(centroid(a), centroid(b)):
        problems.append(f"{net_a} centroid {centroid(a)} differs from {net_b} centroid {centroid(b)}")
    return problems


# GDS reading

class Nets:
    def __init__(self, path):
        import klayout.db as db

        self.db = db
        layout = db.Layout()
        layout.read(path)
        self.layout = layout
        self.top = layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        self.layers = {}
        conductors = [LI, MET1, MET2, MET3]
        for pair in conductors + [MCON, VIA1, VIA2]:
            self.layers[pair] = self.l2n.make_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}")
        labels = {pair: self.l2n.make_text_layer(layout.layer(*LABELS[pair]), f"{pair[0]}_label") for pair in conductors}
        for pair in conductors:
            self.l2n.connect(self.layers[pair])
            self.l2n.connect(self.layers[pair], labels[pair])
        for lower, cut, upper in ((LI, MCON, MET1), (MET1, VIA1, MET2), (MET2, VIA2, MET3)):
            self.l2n.connect(self.layers[cut])
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        self.l2n.extract_netlist()
        self.found = {}

    def net(self, layer, x, y):
        net = self.l2n.probe_net(self.layers[layer], self.db.DPoint(x, y))
        if net is None:
            raise PlacementError(f"no shape on {layer} at ({x:.3f}, {y:.3f})")
        name = net.expanded_name()
        self.found[name] = net
        return name

    def net_box(self, name):
        net = self.found[name]
        region = self.l2n.shapes_of_net(net, self.layers[MET1], True)
        for layer in (LI, MET2, MET3):
            region += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return region.bbox().to_dtype(self.layout.dbu)

    def instances(self, cell_prefix):
        for instance in self.top.each_inst():
            if instance.cell.name.startswith(cell_prefix):
                yield instance


def core_problems(path, pitch=6.44):
    nets = Nets(path)
    units = {}
    for instance in nets.instances(PNP_CELL):
        box = instance.dbbox()
        units[(round(box.left, 3), round(box.bottom, 3))] = nets.net(MET1, box.left + EMITTER_CENTRE, box.bottom + EMITTER_CENTRE)
    if len(units) < 26:
        raise PlacementError(f"found {len(units)} pnp units, fewer than Q1, Q2 and Q3")
    problems = check_pnp(units, "X", pitch)

    # the precision row: the resistor cell with the most units and one row of them
    rows = [i for i in nets.instances("sky130_fd_pr__res_high_po")]
    if not rows:
        raise PlacementError("no res_high_po rows")
    body = nets.layout.layer(*RES_BODY)
    best = None
    for instance in rows:
        bodies = [s.dbbox().transformed(instance.dcplx_trans) for s in instance.cell.shapes(body).each()]
        if best is None or len(bodies) > len(best[1]):
            best = (instance, bodies)
    instance, bodies = best
    row_box = instance.dbbox()
    resistors = []
    for box in sorted(bodies, key=lambda b: b.center().x):
        x = box.center().x
        top = nets.net(MET1, x, box.top + 1.0)
        bottom = nets.net(MET1, x, box.bottom - 1.0)
        resistors.append((x, top, bottom))

    def internal(net):
        extent = nets.net_box(net)
        return row_box.left <= extent.left and extent.right <= row_box.right

    strings = resistor_strings(resistors, internal)
    problems += check_strings(strings, row_box.center().x)
    return problems, strings


def pair_problems(path):
    nets = Nets(path)
    fingers = defaultdict(list)
    for instance in nets.instances("sky130_fd_pr__pfet"):
        fingers[instance.cell.name].append(instance)
    if not fingers:
        raise PlacementError("no pfet groups")
    group_cell = max(fingers, key=lambda name: len(fingers[name]))
    stripe_nets = [(instance, _stripe_nets(nets, instance)) for instance in fingers[group_cell]]

    # the tail is on every group; each group's other net is its drain
    shared = set.intersection(*(set(found) for _, found in stripe_nets))
    if len(shared) != 1:
        raise PlacementError(f"expected one net shared by every group (the tail), found {sorted(shared)}")
    groups = []
    for instance, found in stripe_nets:
        drains = set(found) - shared
        if len(drains) != 1:
            raise PlacementError(f"group at {instance.dbbox().center()} has drains on {sorted(drains)}")
        box = instance.dbbox()
        groups.append((round(box.center().x, 3), round(box.center().y, 3), drains.pop()))
    return check_pair(groups)


def _stripe_nets(nets, instance):
    met1 = nets.layout.layer(*MET1)
    stripes = [s.dbbox().transformed(instance.dcplx_trans) for s in instance.cell.shapes(met1).each()
               if s.dbbox().height() > 5.0]
    if not stripes:
        raise PlacementError(f"no source or drain stripes in {instance.cell.name}")
    return [nets.net(MET1, box.center().x, box.center().y) for box in stripes]


def main(argv=None):
    parser = argparse.ArgumentParser(description="placement checks on the drawn core and pair")
    parser.add_argument("--core", required=True)
    parser.add_argument("--pair", required=True)
    args = parser.parse_args(argv)
    problems, strings = core_problems(args.core)
    problems += pair_problems(args.pair)
    print("core strings:", ", ".join(str(len(s)) for s in strings))
    for problem in problems:
        print("placement:", problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
