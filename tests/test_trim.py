import math
import tempfile
import unittest
from pathlib import Path

from camshare import bank, trim


def linear_bank(zero, slope, plus_gain=0.13, minus_gain=0.13, plus_offset=0.0, minus_offset=0.0):
    """A - B of a bank pair whose gain part crosses zero at code zero and moves with slope."""
    def evaluate(code):
        gain = slope * (code - zero)
        return plus_gain * gain + plus_offset, -minus_gain * gain + minus_offset
    return evaluate


def best_of_all(evaluate):
    return min(trim.CODES, key=lambda code: trim.worst(*evaluate(code)))


class Counted:
    def __init__(self, evaluate):
        self.evaluate = evaluate
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.evaluate(code)


class Search(unittest.TestCase):
    def test_every_zero_both_slopes(self):
        for slope in (1, -1):
            for zero in [code + fraction for code in trim.CODES for fraction in (0.0, 0.3, 0.7)]:
                evaluate = linear_bank(zero, slope)
                code, measured = trim.search(evaluate, slope)
                self.assertEqual(code, best_of_all(evaluate), f"zero {zero}, slope {slope}")
                self.assertEqual(code, min(round(zero), 15))
                self.assertLessEqual(len(measured), 6)

    def test_unequal_levels_in_both_orders(self):
        for slope in (1, -1):
            for gains, offsets in (((0.15, 0.09), (0.03, -0.01)), ((0.09, 0.15), (-0.01, 0.03))):
                evaluate = linear_bank(6.4, slope, *gains, *offsets)
                code, _ = trim.search(evaluate, slope)
                self.assertEqual(code, best_of_all(evaluate))
                # |A - B| is equal at both levels where the gain part cancels the offsets' difference
                crossing = 6.4 + (offsets[1] - offsets[0]) / (slope * sum(gains))
                self.assertEqual(code, round(crossing))

    def test_trial_order(self):
        counted = Counted(linear_bank(5.2, -1))
        self.assertEqual(trim.search(counted, -1)[0], 5)
        self.assertEqual(counted.codes, [8, 4, 6, 5])
        counted = Counted(linear_bank(10.9, 1))
        self.assertEqual(trim.search(counted, 1)[0], 11)
        self.assertEqual(counted.codes, [8, 12, 10, 11, 9])

    def test_range_edges(self):
        for slope in (1, -1):
            for zero, edge, trials in ((-3.0, 0, [8, 4, 2, 1, 0]), (0.0, 0, [8, 4, 2, 1, 0]),
                                       (15.0, 15, [8, 12, 14, 15]), (19.0, 15, [8, 12, 14, 15])):
                counted = Counted(linear_bank(zero, slope))
                self.assertEqual(trim.search(counted, slope)[0], edge)
                self.assertEqual(counted.codes, trials)

    def test_neighbour_kept_when_better(self):
        # The search lands on 5, but a jump in the offset from code 5 up makes 4 the best.
        def evaluate(code):
            minus = -0.05 if code <= 4 else -0.3
            return 0.1 * (code - 5.5) + minus, minus
        counted = Counted(evaluate)
        self.assertEqual(trim.search(counted, 1)[0], 4)
        self.assertEqual(best_of_all(evaluate), 4)
        self.assertEqual(counted.codes, [8, 4, 6, 5])

    def test_earlier_trial_kept_when_better(self):
        # A step that goes the wrong way at the carry from 11 to 12 leaves 12 the best.
        def evaluate(code):
            gain = -0.12 * (code - 10.5) + (0.16 if code >= 12 else 0.0)
            return gain, -gain
        counted = Counted(evaluate)
        self.assertEqual(trim.search(counted, -1)[0], 12)
        self.assertEqual(counted.codes, [8, 12, 10, 11, 9])

    def test_swapped_direction_fails(self):
        with self.assertRaisesRegex(RuntimeError, "should fall"):
            trim.search(linear_bank(5.0, 1), -1)
        with self.assertRaisesRegex(RuntimeError, "should rise"):
            trim.search(linear_bank(5.0, -1), 1)

    def test_no_trim_effect_fails(self):
        with self.assertRaises(RuntimeError):
            trim.search(lambda code: (0.1, 0.1), -1)

    def test_bad_slope(self):
        with self.assertRaises(ValueError):
            trim.search(linear_bank(5.0, 1), 0)


class Garbled(unittest.TestCase):
    def test_non_finite(self):
        for bad in (math.nan, math.inf, -math.inf):
            def evaluate(code, bad=bad):
                return (bad, 0.0) if code == 4 else linear_bank(3.0, -1)(code)
            with self.assertRaisesRegex(ValueError, "trim code 4: .*not a finite number"):
                trim.search(evaluate, -1)

    def test_evaluate_fails(self):
        def evaluate(code):
            if code == 12:
                raise RuntimeError("ngspice failed in plus_12.log")
            return linear_bank(13.0, -1)(code)
        with self.assertRaisesRegex(RuntimeError, "trim code 12: ngspice failed in plus_12.log"):
            trim.search(evaluate, -1)

    def test_wrong_shape(self):
        for values in (0.1, (0.1,), (0.1, 0.2, 0.3), ("x", 0.1), None):
            with self.assertRaisesRegex(ValueError, "trim code 8"):
                trim.search(lambda code, values=values: values, -1)


class Inputs(unittest.TestCase):
    def test_seeds_and_header(self):
        corners, spice, _, specs = trim.configuration()
        self.assertEqual(trim.seeds(specs), [1, 2])
        lines = trim.header_text(corners["tt"], spice, 2, "/kit").splitlines()
        self.assertIn(".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch", lines)
        self.assertIn(".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch", lines)
        self.assertIn(".option seed=2 method=gear reltol=1e-4", lines)
        self.assertIn(".param vcm=0.6", lines)

    def test_drawn_cells_take_their_extraction(self):
        _, _, library, _ = trim.configuration()
        self.assertEqual(library["drawn"], ["cdac_array"])
        paths = trim.cell_paths(library)
        self.assertIn("build/extracted/cdac_array.spice", paths)
        self.assertIn("design/tap_gate.sp", paths)
        self.assertNotIn("design/cdac_array.sp", paths)

    def test_missing_extraction_fails(self):
        library = {"cells": ["nocell"], "schematic": "design/{cell}.sp", "drawn": ["nocell"]}
        with self.assertRaises(OSError):
            trim.circuit(library)

    def test_seeds_need_mismatch(self):
        for specs in ([], [{"figure": trim.FIGURE}], [{"figure": trim.FIGURE, "samples": 1}],
                      [{"figure": trim.FIGURE, "samples": 2}, {"figure": trim.FIGURE, "samples": 3}]):
            with self.assertRaises(RuntimeError):
                trim.seeds(specs)

    def test_fuse_map_reads_back(self):
        text = trim.fuse_map({2: 11, None: 7, 1: 5}, "Searched at tt.", ["seed 1: code 5"])
        self.assertIn("make trim", text.splitlines()[0])
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(text)
        self.addCleanup(Path(handle.name).unlink)
        self.assertEqual([bank.trim_code(seed, handle.name) for seed in ("", "1", "2")], [7, 5, 11])
        with self.assertRaises(ValueError):
            trim.fuse_map({1: 5, 2: 11}, "Searched at tt.", [])

    def test_nominal_header_draws_no_mismatch(self):
        corners, spice, _, _ = trim.configuration()
        lines = trim.header_text(corners["tt"], spice, None, "/kit").splitlines()
        self.assertEqual(lines[0], "* tt")
        self.assertIn(".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", lines)
        self.assertFalse(any("mismatch" in line for line in lines))


if __name__ == "__main__":
    unittest.main()
