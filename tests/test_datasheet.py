import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from camshare import datasheet, measure


class IdealResponse(unittest.TestCase):
    def test_unity_at_dc(self):
        self.assertAlmostEqual(abs(complex(datasheet.ideal_response(0.0))), 1.0, places=12)

    def test_notch_at_every_multiple_of_5_mhz(self):
        for k in range(1, 16):
            self.assertLess(abs(complex(datasheet.ideal_response(k * 5e6))), 1e-12)

    def test_matches_the_recursion(self):
        # y(n) = [x(16n-1) + ... + x(16n-16)]/24 + y(n-1)/3 on a sampled tone, settled
        frequency = 1.3e6
        t = np.arange(16 * 200) * datasheet.SLOT
        x = np.exp(2j * math.pi * frequency * t)
        y = 0
        for n in range(1, 200):
            y = x[16 * n - 16:16 * n].sum() * measure.FIR_WEIGHT + y * measure.IIR_COEFF
        expected = y / x[16 * 199]
        self.assertAlmostEqual(abs(expected), abs(complex(datasheet.ideal_response(frequency))), places=9)


class BadInput(unittest.TestCase):
    def test_missing_run_folder(self):
        with self.assertRaises(RuntimeError):
            datasheet.main(["/nonexistent/run", "a label"])

    def test_missing_bench_log(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RuntimeError):
                datasheet.bench_figure(folder, "tones", "reject_db")

    def test_garbled_bench_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "spec" / "tones" / "tt" / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text("reject_db = twenty\n")
            with self.assertRaises(RuntimeError):
                datasheet.bench_figure(folder, "tones", "reject_db")


if __name__ == "__main__":
    unittest.main()


class Splice(unittest.TestCase):
    def test_replaces_between_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "page.md"
            path.write_text(f"head\n{datasheet.START}\nold\n{datasheet.END}\ntail\n")
            datasheet.splice(path, ["| a |", "| b |"])
            self.assertEqual(path.read_text(), f"head\n{datasheet.START}\n| a |\n| b |\n{datasheet.END}\ntail\n")

    def test_missing_marker(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "page.md"
            path.write_text(f"head\n{datasheet.START}\nold\n")
            with self.assertRaises(RuntimeError):
                datasheet.splice(path, ["| a |"])


class Values(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder) / "spec" / "values.csv"
        path.parent.mkdir(parents=True)
        path.write_text(text)

    def test_seeds_kept_apart_by_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "row,where,value,unit,netlist\nbank,tt seed 2,0.006,LSB,layout\n"
                               "bank,ss_cold seed 1,0.063,LSB,layout\nbank,tt seed 1,0.043,LSB,layout\n")
            found = datasheet.read_values(folder)
            self.assertEqual([value for value, _, _ in found["bank"]["tt"]], [0.006, 0.043])
            self.assertEqual([value for value, _, _ in found["bank"]["ss_cold"]], [0.063])

    def test_unknown_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "row,where,value,unit,netlist\nreject,nokit_corner,24.3,dB,layout\n")
            with self.assertRaises(RuntimeError):
                datasheet.read_values(folder)

    def test_garbled_value(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "row,where,value,unit,netlist\nreject,tt,twenty,dB,layout\n")
            with self.assertRaises(RuntimeError):
                datasheet.read_values(folder)

    def test_every_row_has_a_limit_text(self):
        for row in datasheet.spec_rows():
            self.assertTrue(datasheet.limit_text(row))


class Source(unittest.TestCase):
    def row(self, name):
        return next(row for row in datasheet.spec_rows() if row["name"] == name)

    def test_each_kind(self):
        self.assertEqual(datasheet.source(self.row("sndr"), datasheet.benches()), "model")
        self.assertEqual(datasheet.source(self.row("iir"), datasheet.benches()), "array extracted")
        self.assertEqual(datasheet.source(self.row("sample_settle"), datasheet.benches()), "schematic")
        self.assertEqual(datasheet.source(self.row("model_gap"), datasheet.benches()), "model and array extracted")
        self.assertEqual(datasheet.source(self.row("flow_setup"), datasheet.benches()), "routed controller")

    def test_instance_on_continuation_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("title\nxana a b\n+ c d camshare_analog trim=4\nxbuf p q sg13g2_buf_1\n.end\n")
            self.assertEqual(datasheet.instances(deck), {"camshare_analog", "sg13g2_buf_1"})

    def test_unknown_bench(self):
        with self.assertRaises(ValueError):
            datasheet.source({"name": "nokit_row", "figure": "nokit.value"}, datasheet.benches())
