import math
from dataclasses import dataclass, field

import klayout.db as db

from ducat import tech

drc = tech.drc
row = tech.row
band = tech.band


def nm(value):
    return int(round(value * 1000))


def snap_up(value, pitch):
    return int(math.ceil(value / pitch - 1e-9)) * pitch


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
    finger: dict = field(default_factory=dict)
    split_gap: float = 1.88
    left: float = 0.11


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
        x = nm(self.stick.left)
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
        self.width = snap_up(x + nm(0.11), nm(row["site_width"]))

    def row_extent(self, kind, width):
        if kind == "p":
            top = nm(band["pmos_top"])
            return top - nm(width), top
        bottom = nm(band["nmos_bottom"])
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
            if column.split is None:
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
            xc = xg + nm(item.dx)
            yc = nm(item.y)
            self.box("GatPoly", xc - pad, yc - pad, xc + pad, yc + pad)
            if xc != xg:
                bridge = nm(0.16) // 2
                self.box("GatPoly", min(xc, xg), yc - bridge, max(xc, xg), yc + bridge)
            net = column.net
            if column.split is not None and yc < nm(self.stick.split_gap):
                net = column.split
            if item.upright:
                self.contact(xc, yc, net, enclose_x=0, enclose_y=nm(drc["M1.c1"]))
            else:
                self.contact(xc, yc, net)

    # wiring

    def resolve(self, point):
        x, y = point
        if isinstance(x, str):
            base, _, offset = x.partition("+")
            if "-" in base[1:]:
                base, offset = base.split("-")
                offset = "-" + offset
            x = self.x[int(base[1:])] / 1000.0 + (float(offset) if offset else 0.0)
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
                self.box("Metal1", min(x0, x1) - half, min(y0, y1) - half,
                         max(x0, x1) + half, max(y0, y1) + half, wire.net)
        via = nm(drc["V1.a"])
        half = nm(drc["M2.a"]) // 2
        end = nm(drc["M2.c1"])
        # square landings of 0.31 um meet the Metal1 minimum area as well as V1.c1
        landing = max(via // 2 + nm(drc["V1.c1"]), nm(0.155))
        for jumper in self.stick.jumpers:
            points = [self.resolve(p) for p in jumper.points]
            vias = points if jumper.vias is None else [self.resolve(p) for p in jumper.vias]
            for x, y in vias:
                self.box("Via1", x - via // 2, y - via // 2, x + via // 2, y + via // 2)
                self.box("Metal1", x - landing, y - landing, x + landing, y + landing, jumper.net)
            if len(points) == 1:
                x, y = points[0]
                self.box("Metal2", x - landing, y - landing, x + landing, y + landing)
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                if x0 != x1 and y0 != y1:
                    raise ValueError(f"{self.name}: jumper of {jumper.net} bends off the grid")
                grow = via // 2 + end
                self.box("Metal2", min(x0, x1) - grow, min(y0, y1) - grow,
                         max(x0, x1) + grow, max(y0, y1) + grow)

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
        self.box("pSD", -over, nm(row["psd_bottom"]), width + over, nm(row["psd_top"]))
        self.box("pSD", -over, nm(row["psd_tie_bottom"]), width + over, nm(row["psd_tie_top"]))
        self.box("prBoundary", 0, 0, width, nm(row["height"]))

    def add_pins(self):
        text = self.layer["Metal1.text"]
        for net in self.ports:
            if net not in self.metal:
                raise ValueError(f"{self.name}: port {net} has no Metal1")
            region = self.metal[net].merged()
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

    def build(self):
        self.place_columns()
        self.add_devices()
        self.add_poly()
        self.add_wires()
        self.add_rails()
        self.add_wells()
        self.add_pins()
        return self.layout
