"""Tests of the trim network solver in design/tables/trim_weights.py."""

import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_weights", ROOT / "design/tables/trim_weights.py")
trim_weights = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_weights)


def network(loads, line_coupling=0.0, neighbour=0.0):
    """Couplings of one line's trim nodes: loads to vss, bit 3 to the line, neighbours."""
    pairs = {}
    for bit, load in enumerate(loads):
        pairs[tuple(sorted((f"tra{bit}_p", "vss")))] = load
    pairs[("la_p", "vss")] = 100.0
    pairs[tuple(sorted(("la_p", "tra3_p")))] = line_coupling
    for bit in range(3):
        pairs[(f"tra{bit}_p", f"tra{bit + 1}_p")] = neighbour
    return pairs


class TrimWeights(unittest.TestCase):
    def test_no_coupling_adds_each_on_bit(self):
        line = trim_weights.Line(network([0.0] * 4), "a", "p")
        mims = [2.0, 4.0, 8.0, 16.0]
        junction = [trim_weights.JUNCTION_PER_UM * width for width in trim_weights.SWITCH_UM]
        for code in range(16):
            expected = sum(mims[bit] + junction[bit] for bit in range(4) if code >> bit & 1)
            self.assertAlmostEqual(line.added(mims, code), expected)

    def test_equal_loads_step_backwards(self):
        # 2 fF of load on every node makes bit 3 lighter than bits 0 to 2 together
        line = trim_weights.Line(network([2.0] * 4), "a", "p")
        steps = line.steps([2.0, 4.0, 8.0, 16.0])
        self.assertLess(steps[7], 0)

    def test_an_off_bit_still_reaches_the_line(self):
        line = trim_weights.Line(network([0.0] * 4, line_coupling=4.0), "a", "p")
        self.assertGreater(line.added([2.0, 4.0, 8.0, 16.0], 0), 0)

    def test_solve_evens_the_steps(self):
        line = trim_weights.Line(network([2.0] * 4, neighbour=0.5), "a", "p")
        start = [2.0, 4.0, 8.0, 16.0]
        solved = trim_weights.solve([line], start)
        self.assertLess(line.steps(solved).std(), line.steps(start).std() / 2)
        self.assertGreater(line.steps(solved).min(), 0)

    def test_square_side(self):
        for side in (1.0, 2.5, 4.4):
            self.assertAlmostEqual(trim_weights.side_um(trim_weights.mim_ff(side, side)), side)

    def test_missing_extraction_fails(self):
        with self.assertRaises(SystemExit):
            trim_weights.couplings(Path(tempfile.gettempdir()) / "nokit_missing.spice")

    def test_garbled_capacitor_line_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write("Cw0 tra0_p vss fifteen\n")
        with self.assertRaises(SystemExit):
            trim_weights.couplings(handle.name)
        Path(handle.name).unlink()

    def test_unknown_net_fails(self):
        with self.assertRaises(SystemExit):
            trim_weights.Line(network([1.0] * 4), "b", "p")

    def test_schematic_sizes(self):
        sizes = trim_weights.trim_sizes()
        self.assertEqual(sizes["a"], sizes["b"])
        self.assertEqual(len(sizes["a"]), 4)


if __name__ == "__main__":
    unittest.main()
