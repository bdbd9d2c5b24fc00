import os
import pathlib
import subprocess
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from unittest import mock

import klayout.db as db

from ducat import rowcheck, tech

row = tech.row
layers = tech.layers
ROOT = pathlib.Path(__file__).resolve().parent.parent

# one step past a limit, five database units
STEP = 0.005
SITES = 4
WIDTH = SITES * row["site_width"]
HEIGHT = row["height"]
RAIL = row["rail_width"] / 2
TIE = row["tie_half_height"]
CONTACT = tech.drc["Cnt.a"]
WIRE = tech.drc["M1.a"] / 2
TX = row["track_x"]
TY = row["track_y"]
PIN_LEVEL = 4 * TY


def box(x0, y0, x1, y1):
    return db.DPolygon(db.DBox(x0, y0, x1, y1))


def minus(polygon, *holes):
    region = db.Region(polygon.to_itype(tech.dbu))
    for hole in holes:
        region -= db.Region(hole.to_itype(tech.dbu))
    return [p.to_dtype(tech.dbu) for p in region.each()]


def contact(x, y):
    return box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


class Frame:
    """A clean synthetic row frame that every case edits."""

    def __init__(self, width=WIDTH):
        self.width = width
        self.name = "frame"
        self.outline = [box(0, 0, width, HEIGHT)]
        self.vss_rail = box(0, -RAIL, width, RAIL)
        self.vdd_rail = box(0, HEIGHT - RAIL, width, HEIGHT + RAIL)
        # each rail is pinned on its own Metal1 unless a case gives it another pin shape
        self.vss_pin = None
        self.vdd_pin = None
        self.rail_names = ("VSS", "VDD")
        # pin shape, name, label point; the builder puts Metal1 under each
        self.pins = [(box(TX - WIRE, PIN_LEVEL - WIRE, 2 * TX + WIRE, PIN_LEVEL + WIRE), "A", (1.5 * TX, PIN_LEVEL))]
        self.metal = []
        self.bare_pins = []
        self.ties = [box(0, -TIE, width, TIE), box(0, HEIGHT - TIE, width, HEIGHT + TIE)]
        self.contacts = [contact(TX / 2, 0), contact(TX / 2, HEIGHT)]
        over = row["psd_overhang"]
        self.psd = [box(-over, row["psd_bottom"], width + over, row["psd_top"]),
                    box(-over, row["psd_tie_bottom"], width + over, row["psd_tie_top"])]
        over = row["nwell_overhang"]
        self.nwell = [box(-over, row["nwell_bottom"], width + over, row["nwell_top"])]
        self.extra = []
        self.labels = []
        self.extra_cells = []

    def write(self, path):
        layout = db.Layout()
        layout.dbu = tech.dbu
        cell = layout.create_cell(self.name)

        def put(name, shapes):
            index = layout.layer(*layers[name]) if isinstance(name, str) else layout.layer(*name)
            for shape in shapes:
                cell.shapes(index).insert(shape)

        put("prBoundary", self.outline)
        put("Metal1", [self.vss_rail, self.vdd_rail] + [shape for shape, _, _ in self.pins] + self.metal)
        rail_pins = [self.vss_rail if self.vss_pin is None else self.vss_pin,
                     self.vdd_rail if self.vdd_pin is None else self.vdd_pin]
        put("Metal1.pin", rail_pins + [shape for shape, _, _ in self.pins] + self.bare_pins)
        texts = list(zip(self.rail_names, [(self.width / 2, 0), (self.width / 2, HEIGHT)]))
        texts += [(name, point) for _, name, point in self.pins if name is not None]
        put("Metal1.text", [db.DText(name, x, y) for name, (x, y) in texts + self.labels])
        put("Activ", self.ties)
        put("Cont", self.contacts)
        put("pSD", self.psd)
        put("NWell", self.nwell)
        for layer, shape in self.extra:
            put(layer, [shape])
        for name in self.extra_cells:
            layout.create_cell(name).shapes(layout.layer(*layers["prBoundary"])).insert(self.outline[0])
        layout.write(str(path))


def frame(edit=None, **options):
    result = Frame(**options)
    if edit is not None:
        edit(result)
    return result


def narrow_vss_rail(case):
    half = (row["rail_width"] - 0.01) / 2
    case.vss_rail = box(0, -half, case.width, half)


def vdd_rail_off_centre(case):
    case.vdd_rail = box(0, HEIGHT - RAIL + STEP, case.width, HEIGHT + RAIL)


def short_rail(case):
    case.vss_rail = box(0, -RAIL, case.width - STEP, RAIL)


def wide_rails(case):
    case.vss_rail = box(0, -RAIL - STEP, case.width, RAIL + STEP)
    case.vdd_rail = box(0, HEIGHT - RAIL - STEP, case.width, HEIGHT + RAIL + STEP)


def both_rails_narrow(case):
    narrow_vss_rail(case)
    case.vdd_rail = box(0, HEIGHT - RAIL + 0.01, case.width, HEIGHT + RAIL)


def small_vss_pin(case):
    middle = case.width / 2
    case.vss_pin = box(middle - WIRE, -WIRE, middle + WIRE, WIRE)


def small_vdd_pin(case):
    middle = case.width / 2
    case.vdd_pin = box(middle - WIRE, HEIGHT - WIRE, middle + WIRE, HEIGHT + WIRE)


def rail_pins_on_wider_rails(case):
    wide_rails(case)
    case.vss_pin = box(0, -RAIL, case.width, RAIL)
    case.vdd_pin = box(0, HEIGHT - RAIL, case.width, HEIGHT + RAIL)


def vss_pin_short_of_width(case):
    case.vss_pin = box(0, -RAIL, case.width - STEP, RAIL)


def vdd_pin_low(case):
    case.vdd_pin = box(0, HEIGHT - RAIL, case.width, HEIGHT + RAIL - STEP)


def vss_rail_named_vdd(case):
    case.rail_names = ("VDD", "VDD")


def pin(x0, y0, x1, y1, name="A", point=None):
    shape = box(x0, y0, x1, y1)
    return shape, name, point or ((x0 + x1) / 2, (y0 + y1) / 2)


def set_pin(*arguments, **options):
    def edit(case):
        case.pins = [pin(*arguments, **options)]
    return edit


def l_shaped_pin(case):
    # the bounding box holds two crossings, the polygon only one
    low, high = PIN_LEVEL - WIRE, PIN_LEVEL + 3 * WIRE
    shape = db.DPolygon([db.DPoint(x, y) for x, y in [
        (TX - WIRE, low), (TX + WIRE, low), (TX + WIRE, PIN_LEVEL + WIRE + STEP),
        (2 * TX + WIRE, PIN_LEVEL + WIRE + STEP), (2 * TX + WIRE, high), (TX - WIRE, high)]])
    case.pins = [(shape, "A", (TX, PIN_LEVEL))]


def outline_shifted(case):
    case.outline = [box(STEP, 0, case.width + STEP, HEIGHT)]


def outline_tall(case):
    case.outline = [box(0, 0, case.width, HEIGHT + STEP)]


def outline_split(case):
    case.outline = [box(0, 0, TX, HEIGHT), box(TX, 0, case.width, HEIGHT)]


def outline_notched(case):
    case.outline = minus(case.outline[0], box(case.width - TX, HEIGHT - TY, case.width, HEIGHT))


def no_outline(case):
    case.outline = []


def nwell_box(left=None, bottom=None, right=None, top=None):
    def edit(case):
        over = row["nwell_overhang"]
        case.nwell = [box(-over if left is None else left, row["nwell_bottom"] if bottom is None else bottom,
                          case.width + over if right is None else right, row["nwell_top"] if top is None else top)]
    return edit


def psd_box(index, left=None, bottom=None, right=None, top=None):
    def edit(case):
        old = case.psd[index].bbox()
        case.psd[index] = box(old.left if left is None else left, old.bottom if bottom is None else bottom,
                              old.right if right is None else right, old.top if top is None else top)
    return edit


def add(layer, shape):
    def edit(case):
        case.extra.append((layer, shape))
    return edit


def nwell_hole(x0, y0, x1, y1):
    def edit(case):
        case.nwell = minus(case.nwell[0], box(x0, y0, x1, y1))
    return edit


def psd_tie_hole(case):
    # inside the outline only, since pSD below it is held by ROW.k
    case.psd[1:] = minus(case.psd[1], box(TX, 0, 2 * TX, TIE))


def label_outside(case):
    shape = case.pins[0][0].bbox()
    case.labels.append(("B", (shape.right + STEP, shape.center().y)))


def label_on_edge(case):
    shape = case.pins[0][0].bbox()
    case.labels.append(("A", (shape.right, shape.top)))


def two_names(case):
    shape, _, _ = case.pins[0]
    case.labels.append(("B", (shape.bbox().left + WIRE, PIN_LEVEL)))


def same_name_twice(case):
    shape, _, _ = case.pins[0]
    case.labels.append(("A", (shape.bbox().left + WIRE, PIN_LEVEL)))


def unnamed_pin(case):
    case.pins = [(case.pins[0][0], None, None)]


def pin_off_metal(case):
    shape, name, point = case.pins[0]
    bounds = shape.bbox()
    case.pins = []
    case.metal.append(box(bounds.left + STEP, bounds.bottom, bounds.right, bounds.top))
    case.bare_pins.append(shape)
    case.labels.append((name, point))


def small_supply_pin(case):
    case.pins.append(pin(3 * TX + STEP, 2.9, 3 * TX + 0.2, 3.1, "VDD"))


def tie_activ(index, y0=None, y1=None, x1=None):
    def edit(case):
        old = case.ties[index].bbox()
        case.ties[index] = box(old.left, old.bottom if y0 is None else y0,
                               old.right if x1 is None else x1, old.top if y1 is None else y1)
    return edit


def no_contact(index):
    def edit(case):
        del case.contacts[index]
    return edit


def contact_off_activ(case):
    # under the rail but across the tie's upper edge
    case.contacts[0] = contact(TX / 2, RAIL - CONTACT / 2)


def contact_off_metal(case):
    hole = contact(TX / 2, 0).bbox().enlarged(STEP, STEP)
    case.vss_rail = minus(case.vss_rail, db.DPolygon(hole))[0]


def metal2_pin(case):
    shape = box(TX, 2.5, 2 * TX, 2.7)
    case.extra += [("Metal2", shape), ("Metal2.pin", shape)]


def activ_pin(case):
    case.extra.append(((layers["Activ"][0], layers["Metal1.pin"][1]), case.ties[0]))


def metal2_pin_text(case):
    case.extra.append(("Metal2.pin", db.DText("B", TX, 2.6)))


def two_top_cells(case):
    case.extra_cells = ["other"]


ok = set()
# the frame pins each rail on its own Metal1, so a rail short of its box leaves its pin short too
rails = {"ROW.c", "ROW.q"}

# case name: (frame, the rules that must fail)
CASES = {
    "clean": (frame(), ok),
    "width_multiple_of_site": (frame(width=(SITES + 1) * row["site_width"]), ok),
    "width_past_site": (frame(width=WIDTH + STEP), {"ROW.b"}),
    "outline_shifted": (frame(outline_shifted), {"ROW.a"}),
    "outline_tall": (frame(outline_tall), {"ROW.a"}),
    "outline_two_boxes": (frame(outline_split), {"ROW.a"}),
    "outline_not_a_box": (frame(outline_notched), {"ROW.a"}),
    "vss_rail_narrow": (frame(narrow_vss_rail), rails),
    "vdd_rail_off_centre": (frame(vdd_rail_off_centre), rails),
    "rail_short_of_width": (frame(short_rail), rails),
    "rails_wider": (frame(wide_rails), ok),
    "both_rails_narrow": (frame(both_rails_narrow), rails),
    "pin_on_metal2": (frame(metal2_pin), {"ROW.d"}),
    "pin_on_activ_pin_layer": (frame(activ_pin), {"ROW.d"}),
    "pin_text_on_metal2": (frame(metal2_pin_text), {"ROW.d"}),
    "pin_past_metal1": (frame(pin_off_metal), {"ROW.e"}),
    "pin_unnamed": (frame(unnamed_pin), {"ROW.f"}),
    "pin_two_names": (frame(two_names), {"ROW.f"}),
    "pin_same_name_twice": (frame(same_name_twice), ok),
    "label_outside_pins": (frame(label_outside), {"ROW.g"}),
    "label_on_pin_edge": (frame(label_on_edge), ok),
    "pin_two_crossings_on_edges": (frame(set_pin(TX, PIN_LEVEL - WIRE, 2 * TX, PIN_LEVEL + WIRE)), ok),
    "pin_one_crossing": (frame(set_pin(TX + STEP, PIN_LEVEL - WIRE, 2 * TX, PIN_LEVEL + WIRE)), {"ROW.h"}),
    "pin_two_crossings_vertical": (frame(set_pin(2 * TX - WIRE, 3 * TY, 2 * TX + WIRE, 4 * TY)), ok),
    "pin_one_crossing_vertical": (frame(set_pin(2 * TX - WIRE, 3 * TY, 2 * TX + WIRE, 4 * TY - STEP)), {"ROW.h"}),
    "pin_l_shape_one_crossing": (frame(l_shaped_pin), {"ROW.h"}),
    "supply_pin_off_grid": (frame(small_supply_pin), ok),
    "nwell_overhang_short": (frame(nwell_box(left=-(row["nwell_overhang"] - 0.01))), {"ROW.i", "ROW.j"}),
    "nwell_overhang_short_right": (frame(nwell_box(right=WIDTH + row["nwell_overhang"] - STEP)), {"ROW.i", "ROW.j"}),
    "nwell_overhang_long": (frame(nwell_box(left=-(row["nwell_overhang"] + STEP))), {"ROW.j"}),
    "nwell_bottom_high": (frame(nwell_box(bottom=row["nwell_bottom"] + STEP)), {"ROW.i", "ROW.j", "ROW.p"}),
    "nwell_bottom_low": (frame(nwell_box(bottom=row["nwell_bottom"] - STEP)), {"ROW.j", "ROW.p"}),
    "nwell_top_high": (frame(nwell_box(top=row["nwell_top"] + STEP)), {"ROW.j"}),
    "nwell_top_low": (frame(nwell_box(top=row["nwell_top"] - STEP)), {"ROW.i", "ROW.j"}),
    "nwell_inner_jog_down": (frame(add("NWell", box(TX, row["nwell_bottom"] - 0.01, 2 * TX, 2.0))), ok),
    "nwell_side_jog_down": (frame(add("NWell", box(0, row["nwell_bottom"] - 0.30, 0.8, row["nwell_bottom"] + 0.05))), {"ROW.p"}),
    "nwell_side_jog_just_inside": (frame(add("NWell", box(row["nwell_side"] - STEP, 1.45, 1.2, 2.0))), {"ROW.p"}),
    "nwell_side_jog_just_clear": (frame(add("NWell", box(row["nwell_side"], 1.45, 1.2, 2.0))), ok),
    "nwell_right_side_jog": (frame(add("NWell", box(WIDTH - row["nwell_side"] + STEP, 1.45, WIDTH, 2.0))), {"ROW.p"}),
    "nwell_inner_notch": (frame(nwell_hole(TX, row["nwell_bottom"], 2 * TX, row["nwell_bottom"] + STEP)), {"ROW.i"}),
    "psd_overhang_short": (frame(psd_box(0, left=-(row["psd_overhang"] - STEP))), {"ROW.k"}),
    "psd_overhang_long_tie": (frame(psd_box(1, right=WIDTH + row["psd_overhang"] + STEP)), {"ROW.k"}),
    "psd_bottom_high": (frame(psd_box(0, bottom=row["psd_bottom"] + STEP)), {"ROW.k"}),
    "psd_top_high": (frame(psd_box(0, top=row["psd_top"] + STEP)), {"ROW.k"}),
    "psd_tie_bottom_high": (frame(psd_box(1, bottom=row["psd_tie_bottom"] + STEP)), {"ROW.k"}),
    "psd_tie_top_high": (frame(psd_box(1, top=row["psd_tie_top"] + STEP)), {"ROW.k"}),
    "psd_inner_extra": (frame(add("pSD", box(TX, 0.5, 2 * TX, 1.0))), ok),
    "vss_tie_short": (frame(tie_activ(0, y0=-TIE + STEP)), {"ROW.l"}),
    "vdd_tie_short_of_width": (frame(tie_activ(1, x1=WIDTH - STEP)), {"ROW.l"}),
    "ties_taller": (frame(tie_activ(0, y0=-TIE - STEP, y1=TIE + STEP)), ok),
    "vss_tie_outside_psd": (frame(psd_tie_hole), {"ROW.m"}),
    "vss_tie_in_nwell": (frame(add("NWell", box(TX, 0, 2 * TX, 0.2))), {"ROW.m"}),
    "vdd_tie_in_psd": (frame(add("pSD", box(TX, row["psd_top"], 2 * TX, HEIGHT))), {"ROW.n"}),
    "vdd_tie_outside_nwell": (frame(nwell_hole(TX, HEIGHT - TIE, 2 * TX, HEIGHT)), {"ROW.i", "ROW.n"}),
    "vss_tie_no_contact": (frame(no_contact(0)), {"ROW.o"}),
    "vdd_tie_no_contact": (frame(no_contact(1)), {"ROW.o"}),
    "vss_contact_off_activ": (frame(contact_off_activ), {"ROW.o"}),
    "vss_contact_off_metal": (frame(contact_off_metal), {"ROW.c", "ROW.o", "ROW.q"}),
    "vss_pin_small": (frame(small_vss_pin), {"ROW.q"}),
    "vdd_pin_small": (frame(small_vdd_pin), {"ROW.q"}),
    "rail_pins_exactly_rails": (frame(rail_pins_on_wider_rails), ok),
    "vss_pin_short_of_width": (frame(vss_pin_short_of_width), {"ROW.q"}),
    "vdd_pin_low": (frame(vdd_pin_low), {"ROW.q"}),
    "vss_rail_named_vdd": (frame(vss_rail_named_vdd), {"ROW.q"}),
}

BROKEN = {
    "no_outline": frame(no_outline),
    "two_top_cells": frame(two_top_cells),
}


class RowRules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        root = pathlib.Path(cls.folder.name)
        cls.paths = {}
        for name, (case, _) in CASES.items():
            cls.paths[name] = root / f"{name}.gds"
            case.write(cls.paths[name])
        for name, case in BROKEN.items():
            cls.paths[name] = root / f"{name}.gds"
            case.write(cls.paths[name])
        layout = db.Layout()
        layout.write(str(root / "no_cells.gds"))
        cls.paths["no_cells"] = root / "no_cells.gds"
        (root / "garbled.gds").write_bytes(bytes(range(256)) * 8)
        cls.paths["garbled"] = root / "garbled.gds"
        clean = cls.paths["clean"].read_bytes()
        (root / "truncated.gds").write_bytes(clean[: len(clean) // 2])
        cls.paths["truncated"] = root / "truncated.gds"
        cls.paths["missing"] = root / "missing.gds"

        subprocess.run([sys.executable, "-m", "ducat.build", "gds", "ducat_clkbuf_4", "--out", str(root / "cells")],
                       cwd=ROOT, check=True)
        cls.paths["ducat_clkbuf_4"] = root / "cells" / "ducat_clkbuf_4.gds"

        cls.results = dict(zip(cls.paths, (result for _, result in rowcheck.check_many(list(cls.paths.values())))))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def failed(self, name):
        result = self.results[name]
        if isinstance(result, rowcheck.RowCheckError):
            self.fail(f"{name}: {result}")
        return {violation.rule for violation in result}

    def assertBroken(self, name, text):
        result = self.results[name]
        self.assertIsInstance(result, rowcheck.RowCheckError, f"{name} was checked")
        self.assertIn(text, str(result))

    def test_cases(self):
        for name, (_, rules) in CASES.items():
            with self.subTest(case=name):
                self.assertEqual(self.failed(name), rules)

    def test_every_violation_reported(self):
        places = {violation.location for violation in self.results["both_rails_narrow"] if violation.rule == "ROW.c"}
        self.assertTrue(any(f"to ({WIDTH:g}, {RAIL:g})" in place for place in places), places)
        self.assertTrue(any(f"to ({WIDTH:g}, {HEIGHT - RAIL + 0.01:g})" in place for place in places), places)

    def test_violation_names_rule_value_and_place(self):
        violation = next(violation for violation in self.results["vss_rail_narrow"] if violation.rule == "ROW.c")
        self.assertIn(f"{row['rail_width']:g} wide", violation.message)
        self.assertIn("(0, -0.22) to (", violation.location)
        violation = self.results["width_past_site"][0]
        self.assertIn(f"= {row['site_width']:g}", violation.message)

    def test_rail_pin_names_value_and_place(self):
        violations = [violation for violation in self.results["vss_pin_short_of_width"] if violation.rule == "ROW.q"]
        self.assertEqual([violation.location for violation in violations],
                         [f"({WIDTH - STEP:g}, {-RAIL:g}) to ({WIDTH:g}, {RAIL:g})"])
        self.assertIn(f"{row['rail_width']:g} wide centred on y = 0 and y = {HEIGHT:g}", violations[0].message)
        violations = [violation for violation in self.results["vss_rail_named_vdd"] if violation.rule == "ROW.q"]
        self.assertEqual([violation.location for violation in violations], [f"(0, {-RAIL:g}) to ({WIDTH:g}, {RAIL:g})"])

    def test_missing_gds(self):
        self.assertBroken("missing", "no such file")

    def test_garbled_gds(self):
        self.assertBroken("garbled", "cannot read")
        self.assertBroken("truncated", "cannot read")

    def test_top_cells(self):
        self.assertBroken("two_top_cells", "2 top cells")
        self.assertBroken("no_cells", "0 top cells")

    def test_no_outline(self):
        self.assertBroken("no_outline", "no prBoundary")

    def test_real_cell(self):
        self.assertEqual(self.failed("ducat_clkbuf_4"), ok)

    def test_command_line(self):
        program = [sys.executable, "-m", "ducat.rowcheck"]
        clean, broken, missing = (str(self.paths[name]) for name in ("clean", "pin_one_crossing", "missing"))
        with ThreadPoolExecutor() as pool:
            runs = [pool.submit(subprocess.run, program + arguments, cwd=ROOT, capture_output=True, text=True)
                    for arguments in ([clean], [clean, broken, missing])]
        passing, failing = (run.result() for run in runs)
        self.assertEqual(passing.returncode, 0, passing.stderr)
        self.assertIn("row rules pass", passing.stdout)
        self.assertNotEqual(failing.returncode, 0)
        self.assertIn("ROW.h Every signal pin must cover at least 2 crossings", failing.stdout)
        self.assertIn("no such file", failing.stderr)


class Runner(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.root = pathlib.Path(cls.folder.name)
        cls.clean = cls.root / "clean.gds"
        frame().write(cls.clean)
        with mock.patch.dict(tech.row, {"rail_width": row["rail_width"] + 0.02}):
            cls.wider_rails = rowcheck.check(cls.clean)

        # the other klayout runs share no state, so they go in parallel
        (cls.root / "fails.drc").write_text('raise "stopped"\n')
        (cls.root / "silent.drc").write_text('puts "nothing"\n')
        runs = {
            "alone": cls.deck_alone,
            "no_numbers": lambda: rowcheck.check(cls.clean, values={}),
            "fails": lambda: rowcheck.check(cls.clean, deck=cls.root / "fails.drc"),
            "silent": lambda: rowcheck.check(cls.clean, deck=cls.root / "silent.drc"),
        }
        with ThreadPoolExecutor() as pool:
            futures = {name: pool.submit(run) for name, run in runs.items()}
        cls.outcomes = {}
        for name, future in futures.items():
            error = future.exception()
            cls.outcomes[name] = error if error is not None else future.result()

    @classmethod
    def deck_alone(cls):
        report = cls.root / "alone.lyrdb"
        arguments = ["klayout", "-b", "-r", str(rowcheck.DECK), "-rd", f"input={cls.clean}", "-rd", f"report={report}"]
        for name, value in rowcheck.settings().items():
            arguments += ["-rd", f"{name}={value}"]
        subprocess.run(arguments, check=True, capture_output=True)
        return rowcheck.read_report(report)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def assertBroken(self, name, pattern):
        outcome = self.outcomes[name]
        self.assertIsInstance(outcome, rowcheck.RowCheckError, f"{name} gave {outcome!r}")
        self.assertRegex(str(outcome), pattern)

    def test_numbers_come_from_tech(self):
        self.assertEqual({violation.rule for violation in self.wider_rails}, {"ROW.c", "ROW.q"})

    def test_deck_alone(self):
        self.assertEqual(self.outcomes["alone"], [])

    def test_deck_without_numbers(self):
        self.assertBroken("no_numbers", "no value for")

    def test_deck_that_fails(self):
        self.assertBroken("fails", "klayout failed.*stopped")

    def test_deck_that_writes_no_report(self):
        self.assertBroken("silent", "wrote no report")

    def test_no_klayout(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.root)}):
            with self.assertRaisesRegex(rowcheck.RowCheckError, "klayout is not on PATH"):
                rowcheck.check(self.clean)

    def test_missing_deck(self):
        with self.assertRaisesRegex(rowcheck.RowCheckError, "no such deck"):
            rowcheck.check(self.clean, deck=self.root / "absent.drc")

    def report(self, name, categories, items):
        path = self.root / f"{name}.lyrdb"
        body = "".join(f"<category><name>{name}</name><description>{name} text</description></category>"
                       for name in categories)
        entries = "".join(f"<item><category>'{rule}'</category><values>{values}</values></item>" for rule, values in items)
        path.write_text(f"<report-database><categories>{body}</categories><items>{entries}</items></report-database>")
        return path

    def test_report_garbled(self):
        path = self.root / "garbled.lyrdb"
        path.write_bytes(b"<report-database><categ\x00\xff")
        with self.assertRaisesRegex(rowcheck.RowCheckError, "unreadable report"):
            rowcheck.read_report(path)

    def test_report_missing_section(self):
        path = self.report("short", rowcheck.RULES[:-1], [])
        with self.assertRaisesRegex(rowcheck.RowCheckError, "no section ROW.q"):
            rowcheck.read_report(path)

    def test_report_unparsed_value(self):
        path = self.report("unparsed", rowcheck.RULES, [("ROW.a", "<value>polygon: ()</value>")])
        with self.assertRaisesRegex(rowcheck.RowCheckError, "unparsed report value"):
            rowcheck.read_report(path)

    def test_report_item_without_value(self):
        path = self.report("bare", rowcheck.RULES, [("ROW.a", "")])
        with self.assertRaisesRegex(rowcheck.RowCheckError, "no location"):
            rowcheck.read_report(path)

    def test_report_unknown_rule(self):
        path = self.report("unknown", rowcheck.RULES, [("ROW.z", "<value>box: (0,0;1,1)</value>")])
        with self.assertRaisesRegex(rowcheck.RowCheckError, "unknown rule"):
            rowcheck.read_report(path)

    def test_report_not_a_database(self):
        path = self.root / "other.xml"
        path.write_text("<html></html>")
        with self.assertRaisesRegex(rowcheck.RowCheckError, "not a KLayout report"):
            rowcheck.read_report(path)

    def test_report_order_of_rules(self):
        items = [("ROW.o", "<value>box: (0,0;1,1)</value>"), ("ROW.a", "<value>box: (2,3;4,5)</value>")]
        for order in (items, items[::-1]):
            path = self.report("order", rowcheck.RULES, order)
            violations = rowcheck.read_report(path)
            self.assertEqual([violation.rule for violation in violations], ["ROW.a", "ROW.o"])
            self.assertEqual(violations[0].location, "(2, 3) to (4, 5)")


if __name__ == "__main__":
    unittest.main()
