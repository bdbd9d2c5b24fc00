import math
from dataclasses import dataclass, field

import klayout.db as db

from ducat import tech

drc = tech.drc
row = tech.row
ring = tech.ring


def nm(value):
    return int(round(value * 1000))


def snap_up(value, pitch):
    return int(math.ceil(value / pitch - 1e-9)) * pitch


def area_length(other):
    """The length in nm that a Metal1 shape this wide needs for M1.d, on the 5 nm grid."""
    return snap_up(nm(drc["M1.d"]) * 1000 / other, 5)


@dataclass
class Diff:
    """A diffusion column: the net in the PMOS and NMOS rows.

    A net of "~" is diffusion shared by two gates without a contact, None is
    no diffusion, and "left|right" breaks the diffusion into two islands.
    """

    p: object
    n: object
    space: float = None
    snap: bool = False
    # contacts of a row: None fills the finger, ("rail", k) or ("channel", k)
    # packs k contacts at that side so that wires can pass over the rest
    p_place: tuple = None
    n_place: tuple = None


@dataclass
class Gate:
    """A gate column: one finger of device p over one finger of device n."""

    net: str
    p: object
    n: object
    split: str = None


@dataclass
class PolyContact:
    gate: int
    y: float
    dx: float = 0.0
    # the Metal1 end enclosure goes above and below, for a contact inside a vertical wire
    upright: bool = False
    # level of the poly that joins a contact set off to the side, where it must clear the diffusion
    bridge: float = None
    # where the contact stands, as a wire point names it, in place of dx
    x: object = None


@dataclass
class PolyBar:
    """A horizontal poly bar in the channel joining gate columns."""

    gates: list
    y: float
    height: float = 0.16
    half: str = None


@dataclass
class Wire:
    net: str
    points: list
    width: float = 0.16
    layer: str = "Metal1"


@dataclass
class PolyTap:
    """A contact from a poly wire up to Metal1."""

    net: str
    point: tuple


@dataclass
class Jumper:
    """A Metal2 path through points, with a Via1 and its Metal1 landing at each via point."""

    net: str
    points: list
    vias: list = None


@dataclass
class Stick:
    columns: list
    contacts: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    finger: dict = field(default_factory=dict)
    split_gap: float = 1.88
    left: float = None
    # guard rings around both device rows, with the devices in the narrower band inside them
    rings: bool = False
    # for a port whose Metal1 comes in pieces joined on Metal2, a point of the one piece that is its pin
    pins: dict = field(default_factory=dict)


class StickLayout:
    """Turns a stick diagram and the device sizes of its module into a layout."""

    def __init__(self, name, stick, devices, ports):
        self.name = name
        self.stick = stick
        self.devices = devices
        self.ports = ports
        self.layout = db.Layout()
        self.layout.dbu = tech.dbu
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in tech.layers.items()}
        self.metal = {}
        self.band = tech.ring_band if stick.rings else tech.band
        self.margin = self.band["left"] if stick.rings else 0.11
        if stick.left is not None:
            self.margin = stick.left

    # drawing primitives

    def box(self, layer, x0, y0, x1, y1, net=None):
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer[layer]).insert(shape)
        if net is not None and layer == "Metal1":
            self.metal.setdefault(net, db.Region()).insert(shape)
        return shape

    def contact(self, x, y, net=None, enclose_x=None, enclose_y=None):
        half = nm(drc["Cnt.a"]) // 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        ex = nm(drc["M1.c1"]) if enclose_x is None else enclose_x
        ey = 0 if enclose_y is None else enclose_y
        self.box("Metal1", x - half - ex, y - half - ey, x + half + ex, y + half + ey, net)

    # columns

    def finger_width(self, device):
        if device is None:
            return None
        if device in self.stick.finger:
            return self.stick.finger[device]
        params = self.devices[device]
        return params["w"] / params["ng"]

    def gate_length(self, index):
        column = self.stick.columns[index]
        lengths = [self.devices[d]["l"] for d in (column.p, column.n) if d is not None]
        return nm(max(lengths)) if lengths else nm(tech.min_length)

    def place_columns(self):
        columns = self.stick.columns
        if not isinstance(columns[0], Diff) or not isinstance(columns[-1], Diff):
            raise ValueError(f"{self.name}: a stick must begin and end with a diffusion column")
        contact = nm(drc["Cnt.a"])
        to_gate = nm(drc["Cnt.f"])
        enclose = nm(drc["Cnt.c"])
        self.x = []
        x = nm(self.margin)
        for index, column in enumerate(columns):
            if isinstance(column, Gate):
                length = self.gate_length(index)
                self.x.append(x + length // 2)
                x += length
                continue
            first = index == 0
            last = index == len(columns) - 1
            broken = any(isinstance(net, str) and "|" in net for net in (column.p, column.n))
            contacted = any(net not in (None, "~") for net in (column.p, column.n))
            if first or last:
                width = enclose + contact + to_gate
            elif broken:
                width = 2 * (to_gate + contact + enclose) + nm(drc["Act.b"])
            elif contacted:
                width = 2 * to_gate + contact
            else:
                width = nm(drc["Gat.b"])
            if column.space is not None:
                width = max(width, nm(column.space))
            centre = x + width // 2
            if first:
                centre = x + enclose + contact // 2
            if last:
                centre = x + to_gate + contact // 2
            if column.snap:
                pitch = nm(row["track_x"])
                target = snap_up(centre, pitch)
                x += target - centre
                centre = target
            self.x.append(centre)
            x += width
        self.right_edge = x
        self.width = snap_up(x + nm(self.margin), nm(row["site_width"]))

    def row_extent(self, kind, width):
        if kind == "p":
            top = nm(self.band["pmos_top"])
            return top - nm(width), top
        bottom = nm(self.band["nmos_bottom"])
        return bottom, bottom + nm(width)

    def island_widths(self, kind):
        # each gate finger's width in this row, and the islands between breaks
        widths = {}
        for index, column in enumerate(self.stick.columns):
            if isinstance(column, Gate):
                device = getattr(column, kind)
                if device is not None:
                    widths[index] = self.finger_width(device)
        return widths

    def add_devices(self):
        columns = self.stick.columns
        contact = nm(drc["Cnt.a"])
        to_gate = nm(drc["Cnt.f"])
        enclose = nm(drc["Cnt.c"])
        last = len(columns) - 1
        for kind in ("p", "n"):
            widths = self.island_widths(kind)
            # one activ box for each finger, reaching the middle of shared diffusion
            for index, width in widths.items():
                xc = self.x[index]
                edges = []
                for side, neighbour in ((-1, index - 1), (1, index + 1)):
                    net = getattr(columns[neighbour], kind)
                    if net is None:
                        raise ValueError(f"{self.name}: gate column {index} has no {kind} diffusion beside it")
                    if neighbour in (0, last):
                        edges.append(self.x[neighbour] + side * (contact // 2 + enclose))
                    elif "|" in net:
                        edges.append(xc + side * (self.gate_length(index) // 2 + to_gate + contact + enclose))
                    else:
                        edges.append(self.x[neighbour])
                y0, y1 = self.row_extent(kind, width)
                self.box("Activ", edges[0], y0, edges[1], y1)
            # diffusion contacts
            for index, column in enumerate(columns):
                if isinstance(column, Gate):
                    continue
                net = getattr(column, kind)
                if net in (None, "~"):
                    continue
                left, right = widths.get(index - 1), widths.get(index + 1)
                if "|" in net:
                    left_net, right_net = net.split("|")
                    xl = self.x[index - 1] + self.gate_length(index - 1) // 2 + to_gate + contact // 2
                    xr = self.x[index + 1] - self.gate_length(index + 1) // 2 - to_gate - contact // 2
                    place = getattr(column, kind + "_place")
                    if place is None or isinstance(place[0], str):
                        place = (place, place)
                    self.diffusion_contacts(kind, xl, left, left_net, place[0])
                    self.diffusion_contacts(kind, xr, right, right_net, place[1])
                    continue
                width = min(w for w in (left, right) if w is not None)
                self.diffusion_contacts(kind, self.x[index], width, net, getattr(column, kind + "_place"))

    def diffusion_contacts(self, kind, xc, width, net, place=None):
        contact = nm(drc["Cnt.a"])
        space = nm(drc["Cnt.b"])
        enclose = nm(drc["Cnt.c"])
        y0, y1 = self.row_extent(kind, width)
        if self.stick.rings and net == ("VSS" if kind == "n" else "VDD"):
            # inside a ring a source on the rail's net runs its diffusion into the ring, a butted tie
            half = contact // 2 + nm(drc["Cnt.f"]) - nm(drc["Gat.d"])
            if kind == "n":
                self.box("Activ", xc - half, nm(ring["vss_top"]), xc + half, y0)
            else:
                self.box("Activ", xc - half, y1, xc + half, nm(ring["vdd_bottom"]))
            return
        if self.stick.rings:
            # one contact on a fixed level, so that the tracks above and below it stay clear, with a wider
            # pad of diffusion where the finger does not hold it
            first = nm(self.band["n_contact_y" if kind == "n" else "p_contact_y"])
            if first < y0 + enclose or first + contact > y1 - enclose:
                half = contact // 2 + nm(drc["Cnt.f"]) - nm(drc["Gat.d"])
                self.box("Activ", xc - half, min(y0, first - enclose), xc + half, max(y1, first + contact + enclose))
            self.box("Cont", xc - contact // 2, first, xc + contact // 2, first + contact)
            end = nm(drc["M1.c1"])
            self.box("Metal1", xc - contact // 2 - end, first, xc + contact // 2 + end, first + contact, net)
            return
        fit = max(1, (y1 - y0 - 2 * enclose + space) // (contact + space))
        count = fit if place is None else min(fit, place[1])
        span = count * contact + (count - 1) * space
        first = y0 + (y1 - y0 - span) // 2
        if place is not None:
            low_side = (place[0] == "rail") == (kind == "n")
            first = y0 + enclose if low_side else y1 - enclose - span
        centres = [first + contact // 2 + i * (contact + space) for i in range(count)]
        for yc in centres:
            half = contact // 2
            self.box("Cont", xc - half, yc - half, xc + half, yc + half)
        end = nm(drc["M1.c1"])
        bottom = centres[0] - contact // 2 - end
        top = centres[-1] + contact // 2 + end
        if net == "VSS" and kind == "n":
            bottom = 0
        if net == "VDD" and kind == "p":
            top = nm(row["height"])
        self.box("Metal1", xc - contact // 2, bottom, xc + contact // 2, top, net)

    def add_poly(self):
        columns = self.stick.columns
        extension = nm(drc["Gat.c"])
        gap = nm(drc["Gat.b"])
        for index, column in enumerate(columns):
            if not isinstance(column, Gate):
                continue
            xc = self.x[index]
            gate_length = self.gate_length(index)
            wn = self.finger_width(column.n)
            wp = self.finger_width(column.p)
            bottom = self.row_extent("n", wn)[0] - extension if wn else None
            top = self.row_extent("p", wp)[1] + extension if wp else None
            if self.stick.rings:
                # poly never crosses a ring, so each row's half of the gate ends at its own diffusion
                # PMOS gates reach down to the level of the bars and bridges below them
                p_low = min(self.row_extent("p", wp)[0] - extension, nm(tech.ring_levels["p_bridge"]) - nm(0.08)) if wp else None
                for low, high in ((bottom, self.row_extent("n", wn)[1] + extension if wn else None), (p_low, top)):
                    if low is not None:
                        self.box("GatPoly", xc - gate_length // 2, low, xc + gate_length // 2, high)
            elif column.split is None:
                low = bottom if bottom is not None else nm(self.stick.split_gap)
                high = top if top is not None else nm(self.stick.split_gap)
                self.box("GatPoly", xc - gate_length // 2, low, xc + gate_length // 2, high)
            else:
                cut = nm(self.stick.split_gap)
                self.box("GatPoly", xc - gate_length // 2, bottom, xc + gate_length // 2, cut - gap // 2)
                self.box("GatPoly", xc - gate_length // 2, cut + gap // 2, xc + gate_length // 2, top)
        for bar in self.stick.bars:
            left, right = min(bar.gates), max(bar.gates)
            y = nm(bar.y)
            half = nm(bar.height) // 2
            self.box("GatPoly", self.x[left] - self.gate_length(left) // 2, y - half,
                     self.x[right] + self.gate_length(right) // 2, y + half)
        pad = nm(drc["Cnt.a"]) // 2 + nm(drc["Cnt.d"])
        for item in self.stick.contacts:
            column = columns[item.gate]
            xg = self.x[item.gate]
            xc = self.resolve((item.x, 0))[0] if item.x is not None else xg + nm(item.dx)
            yc = nm(item.y)
            self.box("GatPoly", xc - pad, yc - pad, xc + pad, yc + pad)
            if xc != xg:
                bridge = nm(0.16) // 2
                yb = yc if item.bridge is None else nm(item.bridge)
                half_gate = self.gate_length(item.gate) // 2
                self.box("GatPoly", min(xc, xg - half_gate), yb - bridge, max(xc, xg + half_gate), yb + bridge)
                if yb != yc:
                    # a riser as wide as the pad, so that no notch opens between pad and bridge
                    self.box("GatPoly", xc - pad, min(yb - bridge, yc), xc + pad, max(yb + bridge, yc))
            net = column.net
            if column.split is not None and yc < nm(self.stick.split_gap):
                net = column.split
            if item.upright:
                self.contact(xc, yc, net, enclose_x=0, enclose_y=nm(drc["M1.c1"]))
            else:
                self.contact(xc, yc, net)

    # wiring

    def island_contact(self, index, side):
        """x of the contact on the left or right island of a broken diffusion column."""
        to_gate, contact = nm(drc["Cnt.f"]), nm(drc["Cnt.a"])
        if side == "L":
            return self.x[index - 1] + self.gate_length(index - 1) // 2 + to_gate + contact // 2
        return self.x[index + 1] - self.gate_length(index + 1) // 2 - to_gate - contact // 2

    def resolve(self, point):
        x, y = point
        if isinstance(x, str):
            base, _, offset = x.partition("+")
            if "-" in base[1:]:
                base, offset = base.split("-")
                offset = "-" + offset
            if base[-1] in "LR":
                x = self.island_contact(int(base[1:-1]), base[-1]) / 1000.0
            else:
                x = self.x[int(base[1:])] / 1000.0
            x += float(offset) if offset else 0.0
        return nm(x), nm(y)

    def add_wires(self):
        for wire in self.stick.wires:
            half = nm(wire.width) // 2
            points = [self.resolve(p) for p in wire.points]
            if len(points) == 1:
                x, y = points[0]
                self.box("Metal1", x - half, y - half, x + half, y + half, wire.net)
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                if x0 != x1 and y0 != y1:
                    raise ValueError(f"{self.name}: wire of {wire.net} bends off the grid")
                self.box(wire.layer, min(x0, x1) - half, min(y0, y1) - half,
                         max(x0, x1) + half, max(y0, y1) + half, wire.net)
        pad = nm(drc["Cnt.a"]) // 2 + nm(drc["Cnt.d"])
        for tap in self.stick.taps:
            x, y = self.resolve(tap.point)
            self.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
            self.contact(x, y, tap.net)
            # a tap stands alone in its channel, so its Metal1 is wide enough for the minimum area
            half = area_length(2 * nm(0.21))
            self.box("Metal1", x - half, y - nm(0.105), x + half, y + nm(0.105), tap.net)
        via = nm(drc["V1.a"])
        half = nm(drc["M2.a"]) // 2
        end = nm(drc["M2.c1"])
        # square landings of 0.31 um meet the Metal1 minimum area as well as V1.c1
        landing = max(via // 2 + nm(drc["V1.c1"]), nm(0.155))
        # inside rings a landing is only as tall as V1.c allows, so that it fits between the row's tracks
        wide, tall = (via // 2 + nm(drc["V1.c1"]), via // 2 + nm(drc["V1.c"])) if self.stick.rings else (landing, landing)
        for jumper in self.stick.jumpers:
            points = [self.resolve(p) for p in jumper.points]
            marks = jumper.points if jumper.vias is None else jumper.vias
            for mark in marks:
                x, y = self.resolve(mark[:2])
                across, along = wide, tall
                self.box("Via1", x - via // 2, y - via // 2, x + via // 2, y + via // 2)
                low, high = y - along, y + along
                tag = mark[2] if len(mark) > 2 else ""
                if self.stick.rings and ("v" in tag or "^" in tag):
                    # a landing on a lone pad grows away from the tracks to meet the Metal1 area
                    grow = area_length(2 * across) - 2 * along
                    low, high = (low - grow, high) if "v" in tag else (low, high + grow)
                self.box("Metal1", x - across, low, x + across, high, jumper.net)
            if len(points) == 1:
                x, y = points[0]
                self.box("Metal2", x - landing, y - landing, x + landing, y + landing)
            # a via marked "_" takes its end enclosure to the sides, so that a hop below can pass closer
            flat = {self.resolve(mark[:2]) for mark in marks if len(mark) > 2 and "_" in mark[2]}
            placed = {self.resolve(mark[:2]) for mark in marks}
            for x, y in flat:
                self.box("Metal2", x - via // 2 - end, y - half, x + via // 2 + end, y + half)
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                if x0 != x1 and y0 != y1:
                    raise ValueError(f"{self.name}: jumper of {jumper.net} bends off the grid")
                grow = via // 2 + end
                across = half if self.stick.rings else grow

                def beyond(point):
                    # inside rings only a via needs the end enclosure; a bend needs the half width
                    if not self.stick.rings:
                        return grow
                    return half if point in flat or point not in placed else grow

                if x0 == x1:
                    low, high = min(y0, y1), max(y0, y1)
                    self.box("Metal2", x0 - across, low - beyond((x0, low)), x0 + across, high + beyond((x0, high)))
                else:
                    left, right = min(x0, x1), max(x0, x1)
                    self.box("Metal2", left - beyond((left, y0)), y0 - across, right + beyond((right, y0)), y0 + across)

    # row frame

    def add_rails(self):
        width = self.width
        height = nm(row["height"])
        rail = nm(row["rail_width"]) // 2
        tie = nm(row["tie_half_height"])
        for net, y in (("VSS", 0), ("VDD", height)):
            self.box("Metal1", 0, y - rail, width, y + rail, net)
            self.box("Activ", 0, y - tie, width, y + tie)
            pitch = nm(row["tie_contact_pitch"])
            x = nm(row["tie_contact_offset"])
            contact = nm(drc["Cnt.a"])
            while x + contact <= width - nm(row["tie_contact_offset"]) + contact // 2:
                self.box("Cont", x, y - contact // 2, x + contact, y + contact // 2)
                x += pitch

    def add_wells(self):
        width = self.width
        over = nm(row["nwell_overhang"])
        self.box("NWell", -over, nm(row["nwell_bottom"]), width + over, nm(row["nwell_top"]))
        over = nm(row["psd_overhang"])
        if self.stick.rings:
            self.add_ring_implant()
        else:
            self.box("pSD", -over, nm(row["psd_bottom"]), width + over, nm(row["psd_top"]))
        self.box("pSD", -over, nm(row["psd_tie_bottom"]), width + over, nm(row["psd_tie_top"]))
        self.box("prBoundary", 0, 0, width, nm(row["height"]))

    # guard rings

    def ring_boxes(self):
        """The two rings' Activ as (kind, box) pairs: outer, two vertical and inner segments."""
        width = self.width
        wide = nm(ring["width"])
        tie = nm(row["tie_half_height"])
        height = nm(row["height"])
        found = []
        for kind in ("n", "p"):
            side = nm(ring[f"{'nmos' if kind == 'n' else 'pmos'}_side"])
            low, high = (nm(y) for y in ring[f"{'nmos' if kind == 'n' else 'pmos'}_inner"])
            if kind == "n":
                bottom, top, outer = -tie, high, (side, -tie, width - side, nm(ring["vss_top"]))
            else:
                bottom, top, outer = low, height + tie, (side, nm(ring["vdd_bottom"]), width - side, height + tie)
            found += [(kind, outer), (kind, (side, bottom, side + wide, top)),
                      (kind, (width - side - wide, bottom, width - side, top)), (kind, (side, low, width - side, high))]
        return found

    def add_ring_implant(self):
        width = self.width
        margin = nm(ring["psd_margin"])
        over = nm(row["psd_overhang"])
        implant = db.Region()
        # the p+ ring around the NMOS
        for kind, box in self.ring_boxes():
            if kind == "n":
                implant.insert(db.Box(*box).enlarged(margin, margin))
        # the row's pSD strips at both sides, kept off the n+ ring
        strip = nm(ring["pmos_side"]) - margin
        for x0, x1 in ((-over, strip), (width - strip, width + over)):
            implant.insert(db.Box(x0, nm(row["psd_bottom"]), x1, nm(row["psd_top"])))
        # the PMOS devices inside the n+ ring
        inside = nm(ring["pmos_side"]) + nm(ring["width"]) + margin
        implant.insert(db.Box(inside, nm(ring["pmos_inner"][1]) + margin, width - inside, nm(ring["vdd_bottom"]) - margin))
        self.cell.shapes(self.layer["pSD"]).insert(implant.merged())

    def add_rings(self):
        """Ring Activ with contacts along every segment, and Metal1 straps that open where a wire crosses."""
        if not self.stick.rings:
            return
        contact = nm(drc["Cnt.a"])
        end = nm(drc["M1.c1"])
        space = nm(drc["M1.b"])
        apart = nm(drc["Cnt.b"])
        grid = 5
        for kind, box in self.ring_boxes():
            self.box("Activ", *box)
        width, height = self.width, nm(row["height"])
        wide = nm(ring["width"])
        pitch = nm(ring["contact_gap"]) + contact
        wires = db.Region(self.cell.begin_shapes_rec(self.layer["Metal1"])).merged()
        for kind, net in (("n", "VSS"), ("p", "VDD")):
            name = "nmos" if kind == "n" else "pmos"
            side = nm(ring[f"{name}_side"])
            y = nm(ring[f"{name}_contact_y"])
            band = db.Box(side + wide, y - space, width - side - wide, y + contact + space)
            crossing = (wires & db.Region(band)).merged()
            crossings = sorted((box.left, box.right) for box in (piece.bbox() for piece in crossing.each()))
            # vertical segments: a strap from the rail to the inner segment, with contacts on the tie pitch
            columns = (side + wide // 2, width - side - wide // 2)
            for x in columns:
                low, high = (0, y + contact) if kind == "n" else (y, height)
                self.box("Metal1", x - contact // 2, low, x + contact // 2, high, net)
                step = y + contact // 2
                while 0 < step < height and abs(step - (0 if kind == "n" else height)) > pitch // 2:
                    self.box("Cont", x - contact // 2, step - contact // 2, x + contact // 2, step + contact // 2)
                    step += -pitch if kind == "n" else pitch
            # inner segment: strap pieces between crossings, each carrying contacts at most a gap apart
            first, last = columns[0] + contact // 2 + apart, columns[1] - contact // 2 - apart - contact
            start = columns[0] - contact // 2 - end
            stops = [(left - space, right + space) for left, right in crossings] + [(columns[1] + contact // 2 + end, None)]
            placed = [columns[0] - contact // 2]
            for stop_left, stop_right in stops:
                low, high = max(start + end, first), min(stop_left - end - contact, last)
                if stop_left - start >= contact + 2 * end:
                    length = stop_left - start
                    # a short piece grows towards the channel to keep the Metal1 minimum area
                    tall = max(contact, area_length(length))
                    self.box("Metal1", start, y if kind == "n" else y + contact - tall, stop_left,
                             y + tall if kind == "n" else y + contact, net)
                    if high >= low:
                        span = high - low
                        count = 1 if span < contact + apart else 1 - (-span // pitch)
                        # a lone contact splits the gaps to its neighbours across the crossings evenly
                        following = stop_right + end if stop_right is not None else columns[1] - contact // 2
                        alone = min(max((placed[-1] + contact + following - contact) // 2, low), high)
                        for k in range(count):
                            x0 = low + span * k // (count - 1) if count > 1 else alone
                            x0 = x0 // grid * grid
                            self.box("Cont", x0, y, x0 + contact, y + contact)
                            placed.append(x0)
                if stop_right is None:
                    break
                start = stop_right
            placed.append(columns[1] - contact // 2)
            self.check_ring_gaps(kind, sorted(placed), crossings)

    def check_ring_gaps(self, kind, placed, crossings):
        contact = nm(drc["Cnt.a"])
        for left, right in zip(placed, placed[1:]):
            gap = right - left - contact
            over = [c for c in crossings if c[0] < right and c[1] > left + contact]
            limit = nm(ring["crossing_gap"]) if len(over) == 1 else nm(ring["contact_gap"])
            if gap > limit:
                raise ValueError(f"{self.name}: the {'NMOS' if kind == 'n' else 'PMOS'} ring has a contact gap of "
                                 f"{gap / 1000:.3f} um at x = {left / 1000:.3f} um with {len(over)} wires crossing")

    def add_storage_labels(self, storage):
        for net in storage:
            if net not in self.metal:
                raise ValueError(f"{self.name}: storage node {net} has no Metal1 to label")
            largest = max(self.metal[net].merged().each(), key=lambda polygon: polygon.area())
            self.cell.shapes(self.layer["Metal1"]).insert(db.Text(net, db.Trans(self.label_point(largest))))

    def add_pins(self):
        text = self.layer["Metal1.text"]
        for net in self.ports:
            if net not in self.metal:
                raise ValueError(f"{self.name}: port {net} has no Metal1")
            region = self.metal[net].merged()
            if net in self.stick.pins:
                x, y = self.resolve(self.stick.pins[net])
                region = db.Region([polygon for polygon in region.each() if polygon.inside(db.Point(x, y))])
                if region.is_empty():
                    raise ValueError(f"{self.name}: no Metal1 of {net} at its pin point")
            if net in ("VDD", "VSS"):
                y = 0 if net == "VSS" else nm(row["height"])
                rail = nm(row["rail_width"]) // 2
                region = db.Region(db.Box(0, y - rail, self.width, y + rail))
            self.cell.shapes(self.layer["Metal1.pin"]).insert(region)
            largest = max(region.each(), key=lambda polygon: polygon.area())
            centre = largest.bbox().center()
            if net not in ("VDD", "VSS"):
                centre = self.label_point(largest)
            self.cell.shapes(text).insert(db.Text(net, db.Trans(centre)))

    @staticmethod
    def label_point(polygon):
        # the middle of the largest convex piece, so that bent wires keep their label
        pieces = db.Region(polygon).decompose_convex_to_region()
        largest = max(pieces.each(), key=lambda piece: piece.area())
        return largest.bbox().center()

    def build(self, storage=()):
        self.place_columns()
        self.add_devices()
        self.add_poly()
        self.add_wires()
        self.add_rails()
        self.add_rings()
        self.add_wells()
        self.add_pins()
        self.add_storage_labels(storage)
        return self.layout
