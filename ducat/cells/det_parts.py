"""The finger widths, levels and drawing steps that the ringed stick diagrams of the DET cells share.

Each cell keeps its own devices and columns, even where they repeat those of ducat_det2r_1: a fault of the
specification is planted as a patch to one cell's module and stick diagram, and it must change that cell alone."""
from hdl21.prefix import n

from ducat import tech
from ducat.layout.stick import Jumper, PolyContact, Wire

# the rings leave room for fingers of these widths
wn, wp = 280 * n, 450 * n


# levels inside the rings
level = tech.ring_levels
n_track, channel, p_low = (sum(level[k]) / 2 for k in ("n_track", "channel_track", "p_low_track"))
n_via, p_via, low_via = level["n_pad_via"], level["p_pad_via"], level["p_low_via"]
n_poly, p_poly, n_bridge, p_bridge = level["n_contact"], level["p_contact"], level["n_bridge"], level["p_bridge"]
n_pad = tech.ring_band["n_contact_y"] + 0.08
p_pad = tech.ring_band["p_contact_y"] + 0.08
# a via on the NMOS track sits low in it, clear of the ring's strap
track_via = level["n_track"][1] - 0.105
# Metal2 hops below and above the rows, over the rails; the lower one keeps M2.b from its mirror image in the row below
bottom, top = 0.205, 3.39
# breaks that hold one, two or three poly contacts
single, double, triple = 1.30, 1.82, 2.32
# on a vertical routing track, so that the pin has its two crossings
clk_x = 1.44


class Drawing:
    """The columns of a stick diagram, named where a later step needs them, and what is drawn over them."""

    def __init__(self):
        self.columns, self.at = [], {}
        self.contacts, self.bars, self.wires, self.jumpers, self.taps = [], [], [], [], []

    def put(self, item, name=None):
        if name:
            self.at[name] = len(self.columns)
        self.columns.append(item)

    def c(self, name, offset=0.0):
        return f"c{self.at[name]}{offset:+.3f}" if offset else f"c{self.at[name]}"

    def island(self, name, side):
        return f"c{self.at[name]}{side}"

    def gate(self, name):
        return self.at[name]

    def lateral(self, name, x, rows="np"):
        # poly contacts set off into a break, with bridges over the diffusion
        if "n" in rows:
            self.contacts.append(PolyContact(self.gate(name), n_poly, x=x, bridge=n_bridge, upright=True))
        if "p" in rows:
            self.contacts.append(PolyContact(self.gate(name), p_poly, x=x, bridge=p_bridge, upright=True))

    def inline(self, name):
        self.contacts.append(PolyContact(self.gate(name), p_bridge))

    def wire(self, net, *points):
        self.wires.append(Wire(net, list(points)))

    def jumper(self, net, points, vias, flat=False):
        # a via on a pad's level gets a landing that grows away from the tracks
        marks = []
        for point in (points if vias is None else vias):
            tag = "v" if point[1] == n_via else "^" if point[1] == p_via else ""
            if flat and point[1] == n_via:
                tag += "_"
            marks.append((*point, tag) if tag else point)
        self.jumpers.append(Jumper(net, points, marks))
