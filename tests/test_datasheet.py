"""Datasheet figures against known answers."""

import tempfile
import unittest
from pathlib import Path

from model import datasheet


def row(name, minimum=None, maximum=None, unit="mV"):
    return datasheet.Row(name=name, config="ldo", figure=f"bench.{name}", minimum=minimum, maximum=maximum,
                         unit=unit, stretch=False, corners=["tt", "slow_cold", "fast_hot"], samples=0,
                         statistic=None, at={}, about="", attempts=0)


def value(name, where, number, unit="mV"):
    return datasheet.Value(name, where, datasheet.corner_of(where), number, unit)


class Worst(unittest.TestCase):

    def check(self, limits, values, where, distance, share):
        for order in (values, values[::-1]):
            with self.subTest(order=[item.value for item in order]):
                found = datasheet.worst(limits, order)
                self.assertEqual(found.where, where)
                self.assertAlmostEqual(datasheet.margin(limits, found.value)[0], distance)
                self.assertAlmostEqual(datasheet.share(limits, found.value), share)

    def test_at_most(self):
        limits = row("undershoot", maximum=400)
        self.check(limits, [value("undershoot", "tt", 352.7), value("undershoot", "slow_cold temp=85", 398.3)],
                   "slow_cold temp=85", 1.7, 1.7 / 400)

    def test_at_least(self):
        limits = row("margin", minimum=45, unit="deg")
        self.check(limits, [value("margin", "tt cload=0 iload=1e-06", 86.8, "deg"),
                            value("margin", "slow_cold cload=1e-10 iload=0.01", 64.5, "deg")],
                   "slow_cold cload=1e-10 iload=0.01", 19.5, 19.5 / 45)

    def test_between_nearer_the_minimum(self):
        limits = row("threshold", minimum=200, maximum=1000, unit="uA")
        self.check(limits, [value("threshold", "fast_hot", 765.4, "uA"), value("threshold", "slow_cold sample 5", 260.9, "uA")],
                   "slow_cold sample 5", 60.9, 60.9 / 200)

    def test_between_nearer_the_maximum(self):
        limits = row("threshold", minimum=200, maximum=1000, unit="uA")
        self.check(limits, [value("threshold", "tt", 300, "uA"), value("threshold", "fast_hot", 950, "uA")],
                   "fast_hot", 50, 50 / 1000)

    def test_missed(self):
        limits = row("overshoot", maximum=200)
        self.check(limits, [value("overshoot", "tt cload=0", 205.7), value("overshoot", "fast_hot cload=0", 237.7)],
                   "fast_hot cload=0", -37.7, -37.7 / 200)
        self.assertTrue(datasheet.status(limits, [value("overshoot", "fast_hot cload=0", 237.7)], []).startswith("missed"))


class Values(unittest.TestCase):

    ROWS = [row("undershoot", maximum=400), row("margin", minimum=45, unit="deg")]
    GOOD = "row,where,value,unit,netlist\nundershoot,tt,352.7,mV,schematic\nmargin,\"tt, cload=0\",86.8,deg,schematic\n"

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(text)
            return datasheet.read_values(path, self.ROWS)

    def test_reads_every_line(self):
        print("  reading a whole values.csv", flush=True)
        values = self.read(self.GOOD)
        self.assertEqual([item.value for item in values["undershoot"]], [352.7])
        self.assertEqual(values["margin"][0].corner, "tt")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(Path(tempfile.gettempdir()) / "no_such_folder" / "values.csv", self.ROWS)

    def test_garbled_lines_fail(self):
        lines = {
            "a word as value": "undershoot,tt,about 350,mV,schematic",
            "a missing field": "undershoot,tt,352.7,mV",
            "no value": "undershoot,tt,,mV,schematic",
            "not a number": "undershoot,tt,nan,mV,schematic",
            "an unknown row": "overshoot,tt,95.8,mV,schematic",
            "another unit": "undershoot,tt,0.3527,V,schematic",
            "an unknown corner": "undershoot,hot,352.7,mV,schematic",
        }
        for case, line in lines.items():
            with self.subTest(case=case):
                print(f"  refusing {case}", flush=True)
                with self.assertRaises(datasheet.DatasheetError):
                    self.read(self.GOOD + line + "\n")

    def test_wrong_header_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.read(self.GOOD.replace("row,where", "name,where"))

    def test_row_without_figure_says_so(self):
        values = self.read("row,where,value,unit,netlist\nmargin,tt,86.8,deg,schematic\n")
        self.assertEqual(datasheet.cell(self.ROWS[0], values["undershoot"], "tt"), "no figure")
        self.assertTrue(datasheet.status(self.ROWS[0], values["undershoot"], []).startswith("no figure"))
        self.assertIn("no figure at slow_cold and fast_hot", datasheet.status(self.ROWS[1], values["margin"], []))


if __name__ == "__main__":
    unittest.main()
