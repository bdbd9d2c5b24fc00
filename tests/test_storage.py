import unittest

import klayout.db as db

from ducat import cells, layout, tech
from ducat.layout.labels import LabelError, labelled_nets, storage_spacing
from ducat.layout.stick import StickLayout


def nm(value):
    return int(round(value * 1000))


def storage_cells():
    return [cell for cell in cells.every() if cell.storage]


def without_label(drawing, name):
    index = drawing.find_layer(*tech.layers["Metal1"])
    shapes = drawing.top_cell().shapes(index)
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == name:
            shapes.erase(shape)
    return drawing


def moved_label(drawing, name, x, y):
    index = drawing.find_layer(*tech.layers["Metal1"])
    without_label(drawing, name).top_cell().shapes(index).insert(db.Text(name, db.Trans(nm(x), nm(y))))
    return drawing


def two_nodes(distance):
    """Two diffusion islands with a contact, a Metal1 pad and a label each, this far apart."""
    drawing = db.Layout()
    drawing.dbu = tech.dbu
    top = drawing.create_cell("pair")
    layer = {key: drawing.layer(*value) for key, value in tech.layers.items()}
    for name, x in (("s1", 0.0), ("s2", 0.5 + distance)):
        top.shapes(layer["Activ"]).insert(db.Box(nm(x), 0, nm(x + 0.5), nm(0.5)))
        top.shapes(layer["Cont"]).insert(db.Box(nm(x + 0.17), nm(0.17), nm(x + 0.33), nm(0.33)))
        top.shapes(layer["Metal1"]).insert(db.Box(nm(x + 0.12), nm(0.12), nm(x + 0.38), nm(0.38)))
        top.shapes(layer["Metal1"]).insert(db.Text(name, db.Trans(nm(x + 0.25), nm(0.25))))
    return drawing


class StorageNodeTest(unittest.TestCase):
    def test_every_storage_cell_names_its_nodes(self):
        self.assertIn("ducat_det2r_1", [cell.name for cell in storage_cells()])

    def test_each_named_node_is_a_labelled_net_with_diffusion(self):
        for cell in storage_cells():
            with self.subTest(cell=cell.name):
                found = labelled_nets(layout.build(cell), cell.storage)
                self.assertEqual(sorted(found), sorted(cell.storage))
                for name, count in found.items():
                    self.assertGreater(count, 0, name)

    def test_storage_nodes_keep_their_spacing(self):
        for cell in storage_cells():
            with self.subTest(cell=cell.name):
                distance, pair = storage_spacing(layout.build(cell), cell.storage)
                self.assertGreaterEqual(distance, tech.ring["storage_spacing"], pair)

    def test_a_missing_label_fails(self):
        cell = cells.load("ducat_det2r_1")
        drawing = without_label(layout.build(cell), "b1")
        with self.assertRaisesRegex(LabelError, "b1 has no label"):
            labelled_nets(drawing, cell.storage)

    def test_a_label_off_the_metal_fails(self):
        cell = cells.load("ducat_det2r_1")
        drawing = moved_label(layout.build(cell), "a2", 0.3, 1.75)
        with self.assertRaisesRegex(LabelError, "a2 lies on no Metal1"):
            labelled_nets(drawing, cell.storage)

    def test_a_label_on_metal_without_diffusion_fails(self):
        cell = cells.load("ducat_det2r_1")
        # the channel track carries RESET_B, which reaches only gates
        drawing = moved_label(layout.build(cell), "a1", 15.0, 1.75)
        with self.assertRaisesRegex(LabelError, "a1 reaches no diffusion"):
            labelled_nets(drawing, cell.storage)

    def test_spacing_just_inside_and_just_past_the_rule(self):
        limit = tech.ring["storage_spacing"]
        inside, _ = storage_spacing(two_nodes(limit), ["s1", "s2"])
        past, _ = storage_spacing(two_nodes(limit - 0.01), ["s1", "s2"])
        self.assertGreaterEqual(round(inside, 3), limit)
        self.assertLess(round(past, 3), limit)

    def test_spacing_picks_the_closer_pair_in_either_order(self):
        drawing = two_nodes(1.2)
        index = drawing.find_layer(*tech.layers["Activ"])
        # a third node 0.8 um from the first
        top = drawing.top_cell()
        layer = {key: drawing.layer(*value) for key, value in tech.layers.items()}
        top.shapes(index).insert(db.Box(nm(-1.3), 0, nm(-0.8), nm(0.5)))
        top.shapes(layer["Cont"]).insert(db.Box(nm(-1.13), nm(0.17), nm(-0.97), nm(0.33)))
        top.shapes(layer["Metal1"]).insert(db.Box(nm(-1.18), nm(0.12), nm(-0.92), nm(0.38)))
        top.shapes(layer["Metal1"]).insert(db.Text("s3", db.Trans(nm(-1.05), nm(0.25))))
        for names in (["s1", "s2", "s3"], ["s3", "s2", "s1"]):
            distance, pair = storage_spacing(drawing, names)
            self.assertAlmostEqual(distance, 0.8, places=3)
            self.assertEqual(sorted(pair), ["s1", "s3"])


class RingTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.drawn = {}
        for cell in storage_cells():
            drawer = StickLayout(cell.name, cell.stick, cell.devices(), cell.ports)
            cls.drawn[cell.name] = (drawer, drawer.build(cell.storage))
        cls.drawer, cls.drawing = cls.drawn["ducat_det2r_1"]

    def region(self, drawing, key):
        return db.Region(drawing.top_cell().begin_shapes_rec(drawing.find_layer(*tech.layers[key]))).merged()

    def test_every_storage_cell_is_drawn(self):
        self.assertEqual(sorted(self.drawn), ["ducat_det2r_1", "ducat_dettog_1"])

    def test_both_rings_are_closed(self):
        for name, (drawer, _) in self.drawn.items():
            for kind in ("n", "p"):
                ring = db.Region([db.Box(*box) for found, box in drawer.ring_boxes() if found == kind]).merged()
                with self.subTest(cell=name, kind=kind):
                    self.assertEqual(ring.count(), 1)
                    self.assertEqual(next(ring.each()).holes(), 1)

    def test_no_poly_crosses_a_ring(self):
        for name, (drawer, drawing) in self.drawn.items():
            rings = db.Region([db.Box(*box) for _, box in drawer.ring_boxes()])
            with self.subTest(cell=name):
                self.assertTrue((self.region(drawing, "GatPoly") & rings).is_empty())

    def test_rings_are_wide_enough(self):
        wide = nm(tech.ring["width"])
        for name, (drawer, _) in self.drawn.items():
            for _, box in drawer.ring_boxes():
                with self.subTest(cell=name):
                    self.assertGreaterEqual(min(db.Box(*box).width(), db.Box(*box).height()), wide)

    # the gap rule on contacts along an inner segment: x positions of 0.16 um contacts

    def gaps(self, placed, crossings):
        self.drawer.check_ring_gaps("n", [nm(x) for x in placed], [(nm(a), nm(b)) for a, b in crossings])

    def test_gap_of_half_a_micron_holds(self):
        self.gaps([1.0, 1.66], [])

    def test_gap_just_past_half_a_micron_fails(self):
        with self.assertRaisesRegex(ValueError, "contact gap of 0.510"):
            self.gaps([1.0, 1.67], [])

    def test_gap_over_one_wire_holds_to_three_quarters(self):
        self.gaps([1.0, 1.91], [(1.38, 1.54)])

    def test_gap_over_one_wire_just_past_three_quarters_fails(self):
        with self.assertRaisesRegex(ValueError, "contact gap of 0.760"):
            self.gaps([1.0, 1.92], [(1.38, 1.54)])

    def test_gap_over_two_wires_keeps_the_half_micron_rule(self):
        with self.assertRaisesRegex(ValueError, "2 wires crossing"):
            self.gaps([1.0, 1.91], [(1.2, 1.36), (1.56, 1.72)])


if __name__ == "__main__":
    unittest.main()
