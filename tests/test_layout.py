"""The layout generator's latch-up reach (LU.b) on small drawn cases."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402

import ldo_core  # noqa: E402


def drawn(*shapes):
    """A layout whose one cell holds boxes given as (layer name, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, *corners in shapes:
        cell.shapes(layout.layer(*ldo_core.L[name])).insert(db.DBox(*corners))
    return layout


def tie(x0, x1):
    """A substrate tie, 0.78 um by 1 um, from x0 to x1."""
    return [("Activ", x0, 0.0, x1, 1.0), ("pSD", x0 - 0.2, -0.2, x1 + 0.2, 1.2)]


class TieReach(unittest.TestCase):

    def test_long_device_middle_is_far(self):
        print("  60 um of N+Activ with ties at both ends only")
        case = drawn(("Activ", 1.0, 0.0, 61.0, 1.0), *tie(-0.78, 0.0), *tie(62.0, 62.78))
        far = ldo_core.far_from_ties(case.top_cell())
        self.assertEqual(len(far), 1)
        x0, _, x1, _ = far[0]
        # 20 um from the left tie's edge at 0 and from the right tie's at 62
        self.assertAlmostEqual(x0, 20.0, delta=0.05)
        self.assertAlmostEqual(x1, 42.0, delta=0.05)

    def test_tie_in_the_middle(self):
        print("  the same with a third tie in the middle")
        case = drawn(("Activ", 1.0, 0.0, 61.0, 1.0), *tie(-0.78, 0.0), *tie(30.6, 31.38), *tie(62.0, 62.78))
        self.assertEqual(ldo_core.far_from_ties(case.top_cell()), [])

    def test_tie_reaches_diagonally(self):
        print("  a tie 12 um below and 15 um aside reaches (19.2 um), one 13 um below and 16 um aside (20.6 um) does not")
        near = drawn(("Activ", 0.0, 13.0, 0.5, 13.5), ("Activ", -15.78, 0.0, -15.0, 1.0),
                     ("pSD", -16.0, -0.2, -14.8, 1.2))
        self.assertEqual(ldo_core.far_from_ties(near.top_cell()), [])
        far = drawn(("Activ", 0.0, 14.0, 0.5, 14.5), ("Activ", -16.78, 0.0, -16.0, 1.0),
                    ("pSD", -17.0, -0.2, -15.8, 1.2))
        self.assertEqual(len(ldo_core.far_from_ties(far.top_cell())), 1)

    def test_nwell_is_not_substrate(self):
        print("  N+Activ inside NWell needs no substrate tie, and a pSD tie inside NWell is none")
        case = drawn(("Activ", 0.0, 0.0, 60.0, 1.0), ("NWell", -1.0, -1.0, 61.0, 2.0))
        self.assertEqual(ldo_core.far_from_ties(case.top_cell()), [])
        case = drawn(("Activ", 30.0, 0.0, 31.0, 1.0), ("NWell", -2.0, -1.0, 2.0, 2.0), *tie(-0.78, 0.0))
        self.assertEqual(len(ldo_core.far_from_ties(case.top_cell())), 1)

    def test_no_tie_at_all(self):
        print("  N+Activ with no tie is wholly far")
        case = drawn(("Activ", 0.0, 0.0, 2.0, 1.0))
        self.assertEqual(ldo_core.far_from_ties(case.top_cell()), [(0.0, 0.0, 2.0, 1.0)])


if __name__ == "__main__":
    unittest.main()
