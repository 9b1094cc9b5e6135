#!/usr/bin/env python3
"""Trim bit weights on the extracted array, and the MIM sizes that make them binary: `make trim-weights`.

Each line carries four trim capacitors from a trim node to vss, joined to the line by a switch.
A bit whose switch is on puts its MIM, its node's own load and its switch's far-side junctions
on the line. A bit whose switch is off floats, and still reaches the line through what its node
couples to the line and to the trim nodes that are on. For every code the script solves that
capacitor network for the capacitance that the trim adds to the line:

    q = sum over on bits k of (C_k + J_k + g_k) + sum over off bits k of c_k,on (1 - V_k)

where C_k is the MIM, J_k the switch junctions, g_k the node's load to everything but the line
and the other trim nodes, c_k,on its coupling to the line and to the bits that are on, and V_k
the potential of the floating node (charge balance on the off nodes, the line at 1 V).

It then solves C_1 to C_3 (bit 0 stays the smallest MIM) so that the 15 steps of the code are
as equal as the couplings allow, and prints the square sides. The loads change a little when
the sides do, so run layout, extraction and this script again until the sides hold.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "design" / "cdac_array.sp"
EXTRACTED = ROOT / "build" / "extracted" / "cdac_array.spice"

CAREA, CPERI = 1.5, 0.04        # fF/um2 and fF/um of cap_cmim at typical (the kit's cmim_core)
JUNCTION_PER_UM = 2.7           # fF/um of switch width, far side, design/camshare_analog.sp
SWITCH_UM = [1.5 * 2 ** (bit - 3) for bit in range(4)]    # trim_switch: 1.5 um for bit 3
BITS = range(4)


def mim_ff(w, l):
    return CAREA * w * l + CPERI * 2 * (w + l)


def side_um(ff):
    """Side of a square MIM of ff femtofarads."""
    return (-4 * CPERI + ((4 * CPERI) ** 2 + 4 * CAREA * ff) ** 0.5) / (2 * CAREA)


def trim_sizes(path=NETLIST):
    """{line: [(w, l) of bits 0 to 3]} from the schematic, in um."""
    sizes = defaultdict(dict)
    pattern = re.compile(r"^xt([ab])(\d)\s+tr[ab]\d\s+vss\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.M)
    for line, bit, w, l in pattern.findall(Path(path).read_text()):
        sizes[line][int(bit)] = (float(w), float(l))
    if sorted(sizes) != ["a", "b"] or any(sorted(sizes[line]) != list(BITS) for line in sizes):
        raise SystemExit(f"{path}: expected xta0..xta3 and xtb0..xtb3 as cap_cmim with w and l in um")
    return {line: [sizes[line][bit] for bit in BITS] for line in sizes}


def couplings(path=EXTRACTED):
    """{(net, net): fF} summed over the extraction's capacitors."""
    if not Path(path).is_file():
        raise SystemExit(f"{path} is missing: run make layout and signoff extract first")
    pairs = defaultdict(float)
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.startswith("C"):
            continue
        fields = line.split()
        try:
            value = float(fields[3]) * 1e15
        except (IndexError, ValueError):
            raise SystemExit(f"{path}:{number}: cannot read the capacitor line") from None
        pairs[tuple(sorted(fields[1:3]))] += value
    return pairs


class Line:
    """The trim network of one line of one side, e.g. line a, side p."""

    def __init__(self, pairs, line, side):
        self.pairs = pairs
        self.line = f"l{line}_{side}"
        self.nodes = [f"tr{line}{bit}_{side}" for bit in BITS]
        for node in self.nodes + [self.line]:
            if not any(node in pair for pair in pairs):
                raise SystemExit(f"the extraction has no net {node}")
        self.load = []
        for node in self.nodes:
            total = sum(value for pair, value in pairs.items() if node in pair and pair[0] != pair[1])
            self.load.append(total - self.c(node, self.line) - sum(self.c(node, other) for other in self.nodes if other != node))

    def c(self, one, other):
        return self.pairs.get(tuple(sorted((one, other))), 0.0)

    def added(self, mims, code):
        """Capacitance in fF that the trim adds to the line at code."""
        on = [bit for bit in BITS if code >> bit & 1]
        off = [bit for bit in BITS if bit not in on]
        junction = [JUNCTION_PER_UM * width for width in SWITCH_UM]
        to_on = {bit: self.c(self.nodes[bit], self.line) + sum(self.c(self.nodes[bit], self.nodes[k]) for k in on)
                 for bit in off}
        potential = {}
        if off:
            matrix = np.array([[mims[k] + junction[k] + self.load[k] + self.c(self.nodes[k], self.line)
                                + sum(self.c(self.nodes[k], self.nodes[m]) for m in BITS if m != k)
                                if k == j else -self.c(self.nodes[k], self.nodes[j]) for j in off] for k in off])
            potential = dict(zip(off, np.linalg.solve(matrix, [to_on[k] for k in off])))
        return (sum(mims[k] + junction[k] + self.load[k] for k in on)
                + sum(to_on[k] * (1 - potential[k]) for k in off))

    def steps(self, mims):
        return np.diff([self.added(mims, code) for code in range(16)])


def solve(lines, mims):
    """MIMs of bits 1 to 3 that make the steps of every line as equal as they can be."""
    mims = list(mims)

    def spread(values):
        return np.concatenate([steps - steps.mean() for steps in (line.steps(values) for line in lines)])

    for _ in range(20):
        error = spread(mims)
        jacobian = []
        for bit in (1, 2, 3):
            trial = list(mims)
            trial[bit] += 0.01
            jacobian.append((spread(trial) - error) / 0.01)
        change = np.linalg.lstsq(np.array(jacobian).T, -error, rcond=None)[0]
        for bit, delta in zip((1, 2, 3), change):
            mims[bit] += delta
    return mims


def main():
    sizes = trim_sizes()
    pairs = couplings()
    lines = [Line(pairs, line, side) for line in "ab" for side in ("p", "n")]
    for line in lines:
        mims = [mim_ff(w, l) for w, l in sizes[line.line[1]]]
        steps = line.steps(mims)
        weights = [line.added(mims, 1 << bit) for bit in BITS]
        print(f"{line.line}: loads {' '.join(f'{g:.2f}' for g in line.load)} fF, "
              f"bits {' '.join(f'{w:.1f}' for w in weights)} fF")
        print(f"  steps {' '.join(f'{s:.2f}' for s in steps)} fF, "
              f"{steps.min():.2f} to {steps.max():.2f}{', BACKWARDS' if steps.min() <= 0 else ''}")
    drawn = [mim_ff(w, l) for w, l in sizes["b"]]
    solved = solve(lines, drawn)
    print("solved MIMs " + " ".join(f"{m:.2f}" for m in solved) + " fF, square sides "
          + " ".join(f"{side_um(m):.3f}" for m in solved[1:]) + " um for bits 1 to 3")
    if any(line.steps(drawn).min() <= 0 for line in lines):
        sys.exit("trim_weights: the drawn trim steps backwards somewhere")


if __name__ == "__main__":
    main()
