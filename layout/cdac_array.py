#!/usr/bin/env python3
"""Draws cdac_array, both sides of the capacitor array, from design/cdac_array.sp."""

import math
import os
import re
import struct
import subprocess
import sys
import zlib
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "design" / "cdac_array.sp"
GDS = ROOT / "build" / "layout" / "cdac_array.gds"
PNG = ROOT / "doc" / "cdac_array.png"
GENERATOR = "layout/cdac_array.py"

# layers of sg13g2.lyp
METAL2, VIA2, METAL3, VIA3 = (10, 0), (29, 0), (30, 0), (49, 0)
METAL4, VIA4, METAL5 = (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)

# rules, in nm
GRID = 5
PLATE = 600            # MIM.c, Metal5 around MIM
VMIM_SIZE, VMIM_PITCH, VMIM_MARGIN = 420, 1260, 360
TM1_WIDTH = 1640       # TM1.a and TM1.b
TM1_INSET = 110        # as the kit's cmim PCell draws it
TV1_SIZE = 420
TV1_TM1 = 420          # TV1.d
MIM_TM1 = 600          # MIM.e
WIRE, PITCH = 300, 600
VIA, PAD = 190, 400
WIDE_SPACE = 300       # M5.e asks 0.24 um next to plates and islands
MIM_AREA = 1_300_000   # MIM.f, in nm2

# Bank pattern from the top edge down; None stands for the history, LSB and odd rows. Letters
# are banks, the rest is the group's role: 8 and 4 units, and the two pairs in netlist order.
# Every group keeps its centroid on the centre of the array. A column holds one bank only, and
# the banks alternate in pairs of columns, so a bank-A plate or track never faces a bank-B one
# across a row gap. The two rows above the middle leave at the top edge, the two below at the
# bottom.
BANK_ROWS = [
    "A8 B8 B4 A4 A4 B4 B8 A8",
    "A8 B8 B2a A2a A2b B2b B8 A8",
    None,
    "A8 B8 B2b A2b A2a B2a B8 A8",
    "A8 B8 B4 A4 A4 B4 B8 A8",
]
BANK_ROLES = ["8", "4", "2a", "2b"]
LSB_ROW = "2 4 4 1a 1b 4 4 2"
LSB_ROLES = ["4", "2", "1a", "1b"]

COLUMNS = 8
CHANNEL_MIN = 7000     # room for both tracks and the vss shields of a channel
# Rows 4.7 um apart, so that a TopMetal1 strap on vss fits between the plates of two rows with
# TM1.b on both sides. Without it a unit's TopMetal1 plate couples about 0.5 fF to the plate of the
# same bank's unit in the next row, and the unit sampled later of the two gains that charge.
ROW_GAP = 4700
MIDDLE_SHIELD = 300      # Metal4 between a channel's tracks; 1.1 um took the coupling from 0.20 to 0.19 fF only
RING_STRAP = 700       # Metal5 joining the dummies along the outer edge of the ring

# Finger capacitors between each line and its groups' bottom plates, Metal2 to Metal4 above the
# line-side MIM caps. A group's comb is sized to its units times UNIT_TRACK_FF, the mean
# top_parasitic_ff of benches/array_caps.sp, which only the extraction gives. Update it when the
# tracks move, or the bench's finger_ratio row will fail.
UNIT_TRACK_FF = 5.30
FINGER, FINGER_GAP, SPINE = 200, 210, 300
FINGER_FIRST = 150     # first row, up from the MIM's top edge
FINGER_CLEARANCE = 1600    # comb top to the LSB row's MIM, clear of its taps and lanes

# Magic's coupling per um of facing edge on the three layers, and the rest of a line-to-group
# coupling (MIM fringe, island and spines), both fitted to the extraction of all six combs
FINGER_FF_PER_UM = 0.67
FINGER_BASE_FF = 0.47

# The bridge's own finger capacitor, from the LSB node to the comparator node over the bridge MIM.
# It gives the bridge the fixed share of the unit weight that it must match (design/cdac_array.sp).
BRIDGE_FINGER_FF = 65.0


@dataclass
class Comb:
    middle: int
    rows: list             # (pieces, ends) from the bottom, the line's on even rows
    height: int


@dataclass
class Part:
    name: str
    top: str
    bottom: str
    w: int
    l: int


def length_nm(text):
    scale = {"u": 1e3, "n": 1.0, "m": 1e6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    value = float(match.group(1))
    return value * scale[match.group(2)] if match.group(2) else value * 1e9


def read_netlist(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = circuits[words[1]] = {"ports": words[2:], "parts": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current["parts"].append((words[0], plain[:-1], plain[-1], params))
    return circuits


def on_grid(value, up=False):
    steps = value / GRID
    steps = int(-(-steps // 1)) if up else int(steps // 1)
    return steps * GRID


def capacitors(circuit):
    parts = []
    for name, nodes, model, params in circuit["parts"]:
        if model != "cap_cmim":
            raise SystemExit(f"{name}: {model} is not a cap_cmim")
        w, l = length_nm(params["w"]), length_nm(params["l"])
        # Off-grid sizes round one side down and the other up, to keep the area.
        w, l = on_grid(w + 0.5), on_grid(l - 0.5, up=True)
        # A size under MIM.f, such as a 1.14 um square (1.2996 um2), is drawn longer in 5 nm
        # steps until it passes, and LVS sees the difference (0.4 % for that square).
        while w * l < MIM_AREA:
            l += GRID
        parts.append(Part(name, nodes[0], nodes[1], w, l))
    return parts


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            assert value % GRID == 0, (layer, x0, y0, x1, y1)
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def wire_v(self, layer, x, y0, y1, width=WIRE):
        self.rect(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))

    def wire_h(self, layer, y, x0, x1, width=WIRE):
        self.rect(layer, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)

    def via4(self, x, y):
        self.square(VIA4, x, y, VIA)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA)

    def stack(self, x, y):
        """Metal3 up to Metal5 on one spot."""
        self.square(METAL4, x, y, PAD)
        self.via3(x, y)
        self.via4(x, y)


def tm1_span(start, size):
    if size - 2 * TM1_INSET >= TM1_WIDTH:
        return start + TM1_INSET, start + size - TM1_INSET
    grow = on_grid((TM1_WIDTH - size) / 2, up=True)
    return start - grow, start + size + grow


def tm1_overhang(size):
    return tm1_span(0, size)[1] - size


def draw_cap(canvas, x, y, w, l):
    """MIM, its Vmim array and TopMetal1 plate, and the Metal5 bottom plate."""
    canvas.rect(MIM, x, y, x + w, y + l)
    canvas.rect(METAL5, x - PLATE, y - PLATE, x + w + PLATE, y + l + PLATE)

    def positions(start, size):
        count = max(1, (size - 2 * VMIM_MARGIN + VMIM_PITCH - VMIM_SIZE) // VMIM_PITCH)
        used = count * VMIM_PITCH - (VMIM_PITCH - VMIM_SIZE)
        first = start + on_grid((size - used) / 2)
        return [first + index * VMIM_PITCH for index in range(count)]

    for vx in positions(x, w):
        for vy in positions(y, l):
            canvas.rect(VMIM, vx, vy, vx + VMIM_SIZE, vy + VMIM_SIZE)
    x0, x1 = tm1_span(x, w)
    y0, y1 = tm1_span(y, l)
    canvas.rect(TOPMETAL1, x0, y0, x1, y1)


class Side:
    """One side. Bank A's group risers stand at the outer (left) edge, bank B's and line B's at
    the inner edge."""

    def __init__(self, parts):
        self.parts = parts
        self.labels = []          # (net, layer, x, y)
        sizes = Counter((part.w, part.l) for part in parts)
        self.unit = sizes.most_common(1)[0][0]
        if self.unit[0] != self.unit[1]:
            raise SystemExit(f"the unit capacitor is not square: {self.unit}")
        self.size = self.unit[0]
        self.sort_parts()
        self.channel = max(CHANNEL_MIN, self.odd_row_channel())
        self.pitch_x = self.size + self.channel
        self.pitch_y = self.size + ROW_GAP

    # sorting the netlist

    def sort_parts(self):
        self.bank = {"A": [], "B": []}
        self.history, self.lsb, odd = [], [], []
        for part in self.parts:
            if re.fullmatch(r"ta\d+", part.top):
                self.bank["A"].append(part)
            elif re.fullmatch(r"tb\d+", part.top):
                self.bank["B"].append(part)
            elif part.top == "hist" and (part.w, part.l) == self.unit:
                self.history.append(part)
            elif part.top == "lsb" and (part.w, part.l) == self.unit:
                self.lsb.append(part)
            else:
                odd.append(part)
        if len(self.history) != COLUMNS:
            raise SystemExit(f"the history row needs {COLUMNS} units, the netlist has {len(self.history)}")
        rows = [row for row in BANK_ROWS if row]
        self.bank_places = {}
        for letter in "AB":
            self.bank_places.update(self.place_groups(self.bank[letter], BANK_ROLES, [8, 4, 2, 2], letter, rows))
        self.lsb_places = self.place_groups(self.lsb, LSB_ROLES, [4, 2, 1, 1], "", [LSB_ROW])

        def side_of(part):
            if part.top == "la" or re.fullmatch(r"tra\d+", part.top):
                return "A"
            if part.top == "lb" or re.fullmatch(r"trb\d+", part.top):
                return "B"
            return "centre"

        # outer end first; the line caps sit next to the centre
        self.odd = {}
        for letter in "AB":
            mine = [part for part in odd if side_of(part) == letter]
            self.odd[letter] = [part for part in mine if is_trim(part.top)] + \
                               [part for part in mine if not is_trim(part.top)]
        self.centre = [part for part in odd if side_of(part) == "centre"]
        for one, other in zip(self.odd["A"], self.odd["B"], strict=True):
            if (one.w, one.l) != (other.w, other.l):
                raise SystemExit(f"{one.name} and {other.name} must be mirror images")

    @staticmethod
    def place_groups(parts, roles, counts, letter, rows):
        groups = defaultdict(list)
        for part in parts:
            groups[part.bottom].append(part)
        ordered = sorted(groups.values(), key=lambda members: -len(members))
        if [len(members) for members in ordered] != counts:
            raise SystemExit(f"groups of {[len(m) for m in ordered]} units do not fit the pattern {counts}")
        queue = {role: list(members) for role, members in zip(roles, ordered)}
        places = {}
        for row_index, row in enumerate(rows):
            for column, code in enumerate(row.split()):
                if code[0] in "AB":
                    if code[0] != letter:
                        continue
                    code = code[1:]
                places[(row_index, column)] = queue[code].pop(0)
        return places

    # floorplan

    @staticmethod
    def gap(one, other):
        space = tm1_overhang(one.w) + tm1_overhang(other.w) + TM1_WIDTH
        return on_grid(max(space, 2 * PLATE + WIDE_SPACE, tm1_overhang(one.w) + MIM_TM1), up=True) + 10

    def block_width(self, parts):
        return sum(part.w for part in parts) + sum(self.gap(a, b) for a, b in zip(parts, parts[1:]))

    def odd_width(self):
        side, centre = self.odd["A"], self.centre
        join = max(self.gap(side[-1], centre[0]), self.gap(centre[-1], side[-1]))
        return 2 * (self.block_width(side) + join) + self.block_width(centre)

    def odd_row_channel(self):
        # the odd row spans 8 units and 9 channels, less the dummies' plates and spacing
        margin = 2 * (PLATE + WIDE_SPACE + PLATE + 30)
        extra = max(0, max(tm1_overhang(part.w) for part in self.parts))
        need = self.odd_width() + margin + 2 * extra - COLUMNS * self.size
        return on_grid(need / (COLUMNS + 1), up=True) // 100 * 100 + 100

    def x_of(self, column):
        return column * self.pitch_x

    def track_x(self, column, slot):
        """The column's two tracks, in the channel on its right."""
        edge = self.x_of(column) + self.size
        return edge + 1700 if slot == 0 else edge + self.channel - 3000

    def shield_x(self, column):
        """Metal4 and TopMetal1 shields at the far side of the channel, both on vss."""
        far = self.x_of(column + 1)
        return far - 950, far - 1860 - TM1_WIDTH, far - 1860

    def bus_y(self, y_row, index, flip=False):
        """Lanes under a row, from its lower plate edge up, or from its upper edge down."""
        if flip:
            return y_row + self.size + PLATE - WIRE // 2 - 200 - index * PITCH
        return y_row - PLATE + WIRE // 2 + 200 + index * PITCH

    def draw(self, canvas):
        self.canvas = canvas
        size, pitch = self.size, self.pitch_y
        self.buses = defaultdict(lambda: [None, None])    # (net, y): [x low, x high]
        self.riser_side = {}
        self.plan_odd()

        # rows from the bottom edge
        middle = BANK_ROWS.index(None)
        self.top_rows, self.bottom_rows = list(range(middle)), list(range(middle + 1, len(BANK_ROWS)))
        self.y_rows = {}
        self.y_bottom = 0
        y = self.y_bottom
        for index in reversed(self.bottom_rows):
            y += pitch
            self.y_rows[index] = y
        self.y_history = y + pitch
        lanes = len(self.lanes)
        self.y_odd = self.y_history + size + 3400 + PITCH * (lanes - 1)
        reach = [part.l + 2000 for part in self.odd["A"] + self.centre]
        reach += [part.l + self.combs[part.name].height + FINGER_CLEARANCE
                  for part in self.odd["A"] + self.centre if part.name in self.combs]
        self.y_lsb = self.y_odd + max(reach)
        y = self.y_lsb + pitch
        for index in reversed(self.top_rows):
            self.y_rows[index] = y
            y += pitch
        self.y_top = y
        self.y_edge_top = self.y_top + size + 2 * PLATE + 400
        self.y_edge_bottom = self.y_bottom - 2 * PLATE - 400
        self.x_bus_end = self.x_of(COLUMNS) - PLATE
        self.x_bus_start = self.x_of(0) - self.channel + PLATE
        self.x_ground = self.x_of(-1) - 2 * PLATE + RING_STRAP // 2

        self.draw_banks()
        self.draw_history()
        self.draw_lsb()
        self.draw_odd()
        self.place_risers()
        self.draw_ring()
        self.draw_gap_straps()
        self.draw_buses()

    def add_bus(self, net, y, x, side="left"):
        span = self.buses[(net, y)]
        span[0] = x if span[0] is None else min(span[0], x)
        span[1] = x if span[1] is None else max(span[1], x)
        self.riser_side.setdefault(net, "ground" if net == "vss" else side)

    # dummies

    def dummy(self, x, y, out):
        """A dummy unit, its TopMetal1 taken down to the ring strap on the out side."""
        size, canvas = self.size, self.canvas
        draw_cap(canvas, x, y, size, size)
        middle_x, middle_y = x + size // 2, y + size // 2
        reach = PLATE + TV1_SIZE + TV1_TM1
        half, via = TM1_WIDTH // 2, TV1_SIZE // 2
        if out == "up":
            canvas.rect(TOPMETAL1, middle_x - half, y + size - TM1_WIDTH, middle_x + half, y + size + reach)
            canvas.rect(TOPVIA1, middle_x - via, y + size + PLATE, middle_x + via, y + size + PLATE + TV1_SIZE)
        elif out == "down":
            canvas.rect(TOPMETAL1, middle_x - half, y - reach, middle_x + half, y + TM1_WIDTH)
            canvas.rect(TOPVIA1, middle_x - via, y - PLATE - TV1_SIZE, middle_x + via, y - PLATE)
        elif out == "left":
            canvas.rect(TOPMETAL1, x - reach, middle_y - half, x + TM1_WIDTH, middle_y + half)
            canvas.rect(TOPVIA1, x - PLATE - TV1_SIZE, middle_y - via, x - PLATE, middle_y + via)
        else:
            canvas.rect(TOPMETAL1, x + size - TM1_WIDTH, middle_y - half, x + size + reach, middle_y + half)
            canvas.rect(TOPVIA1, x + size + PLATE, middle_y - via, x + size + PLATE + TV1_SIZE, middle_y + via)

    def draw_gap_straps(self):
        """TopMetal1 on vss along every gap next to a bank row, down to the ring's risers at both
        ends, so that each unit's plate faces vss above and below."""
        canvas, size = self.canvas, self.size
        left, right = self.x_of(-1), self.x_of(COLUMNS)
        lower = [self.y_bottom] + [self.y_rows[index] for index in reversed(self.bottom_rows)]
        lower += [self.y_lsb] + [self.y_rows[index] for index in reversed(self.top_rows)]
        half = TM1_WIDTH // 2
        x0 = left - PLATE - TV1_SIZE - TV1_TM1
        x1 = right + size + PLATE + TV1_SIZE + TV1_TM1
        for y_row in lower:
            middle = y_row + size + ROW_GAP // 2
            canvas.rect(TOPMETAL1, x0, middle - half, x1, middle + half)
            for x in (left - PLATE - TV1_SIZE, right + size + PLATE):
                canvas.rect(TOPVIA1, x, middle - TV1_SIZE // 2, x + TV1_SIZE, middle + TV1_SIZE // 2)

    def draw_ring(self):
        canvas, size = self.canvas, self.size
        left, right = self.x_of(-1), self.x_of(COLUMNS)
        low, high = self.y_bottom - 2 * PLATE, self.y_top + size + 2 * PLATE
        inside = 2 * PLATE - RING_STRAP

        # Straps only along the outer edge, so a track crosses 0.7 um of ring Metal5. The top
        # and bottom straps run on over the inner risers to the axis, where they meet the
        # mirrored side's and carry vss across.
        canvas.rect(METAL5, left - 2 * PLATE, high - RING_STRAP, self.x_axis, high)
        canvas.rect(METAL5, left - 2 * PLATE, low, self.x_axis, low + RING_STRAP)
        canvas.rect(METAL5, left - 2 * PLATE, low, left - inside, high)
        canvas.rect(METAL5, right + size + inside, low, right + size + 2 * PLATE, high)
        for column in range(-1, COLUMNS + 1):
            self.dummy(self.x_of(column), self.y_top, "up")
            self.dummy(self.x_of(column), self.y_bottom, "down")

        # The outer bank rows face these rows as the inner ones face the history and LSB rows,
        # so they get the same TopMetal1 strap.
        for y in (self.y_top, self.y_bottom):
            middle = y + size // 2
            canvas.rect(TOPMETAL1, left + size // 2, middle - TM1_WIDTH // 2, right + size // 2, middle + TM1_WIDTH // 2)
        rows = list(self.y_rows.values()) + [self.y_lsb, self.y_history]
        y = self.y_history + self.pitch_y
        while y + self.pitch_y <= self.y_lsb:
            rows.append(y)
            y += self.pitch_y
        for y in rows:
            self.dummy(left, y, "left")
            self.dummy(right, y, "right")

        # Rim taps beside channel 7, like those of a unit column, so its tracks see what the others see.
        for index in self.top_rows + self.bottom_rows:
            y_row = self.y_rows[index]
            for x in (right - PLATE // 2, left + size + PLATE // 2):
                y = self.bus_y(y_row, 0, index in self.bottom_rows)
                canvas.square(METAL4, x, y, PAD)
                canvas.via4(x, y)
        self.labels.append(("vss", METAL5, left - PLATE - RING_STRAP // 2, low + RING_STRAP // 2))

    # bank rows and their tracks

    def bottom_tap(self, x_mim, y_bus, net):
        """A unit's bottom plate down to its bus, from both rims of the plate."""
        for x in (x_mim - PLATE // 2, x_mim + self.size + PLATE // 2):
            self.canvas.stack(x, y_bus)
            self.add_bus(net, y_bus, x)

    def draw_banks(self):
        canvas, size = self.canvas, self.size
        order = []
        self.bottoms = {}
        for letter in "AB":
            self.bottoms[letter] = []
            for part in self.bank[letter]:
                if part.bottom not in order:
                    order.append(part.bottom)
                    self.bottoms[letter].append(part.bottom)
        # Bank B's groups rise at the inner edge, as line B does. Rising at the outer edge, their
        # lanes under the odd row ran from that edge past the centre block to B's line caps, and
        # the group of 2 took 0.42 fF from the LSB node's lane, against 0.08 fF for A's.
        for net in self.bottoms["B"]:
            self.riser_side[net] = "right"

        # Every track runs from just past the inner row's via to the edge, so the two tracks of a
        # channel stay equal and no longer than the inner unit needs.
        halves = [(self.top_rows, self.top_rows[0], self.y_rows[self.top_rows[-1]] + size // 2 - 300, self.y_edge_top),
                  (self.bottom_rows, self.bottom_rows[-1], self.y_rows[self.bottom_rows[0]] + size // 2 + 300,
                   self.y_edge_bottom)]
        pattern_row = 0
        for rows, outer, y_start, y_edge in halves:
            for column in range(-1, COLUMNS):
                for slot in (0, 1):
                    canvas.wire_v(METAL4, self.track_x(column, slot), y_start, y_edge)
                self.middle_shield(column, y_start, y_edge)
                self.shield(column, y_start + (-1 if y_edge > y_start else 1) * (size // 2 + PLATE + 100), y_edge)
            for index in rows:
                y = self.y_rows[index]
                slot = 1 if index == outer else 0
                flip = rows is self.bottom_rows
                nets = [net for net in order if any(self.bank_places[(pattern_row, column)].bottom == net
                                                    for column in range(COLUMNS))]
                lanes = self.row_lanes(y, nets, flip)
                # Every lane spans the same channels, the dummy column's included, whichever
                # edge its riser stands at, so that it crosses the same tracks in both banks.
                for net, lane in lanes.items():
                    for x in (self.x_bus_start, self.x_bus_end):
                        self.add_bus(net, self.bus_y(y, lane, flip), x)

                # Column -1 is a dummy, but its island and tracks stay, tied to vss through the
                # dummy's plate, so that column 0 has the same neighbours as the rest.
                for column in range(-1, COLUMNS):
                    x = self.x_of(column)
                    if column >= 0:
                        part = self.bank_places[(pattern_row, column)]
                        draw_cap(canvas, x, y, size, size)
                        self.bottom_tap(x, self.bus_y(y, lanes[part.bottom], flip), part.bottom)

                    # top plate to its own track through a Metal5 island across the channel
                    middle = y + size // 2
                    island = x + size + PLATE + WIDE_SPACE
                    canvas.rect(METAL5, island, middle - 500, self.track_x(column, 1) + 400, middle + 500)
                    via = island + 120
                    canvas.rect(TOPVIA1, via, middle - TV1_SIZE // 2, via + TV1_SIZE, middle + TV1_SIZE // 2)
                    canvas.rect(TOPMETAL1, x + size // 2, middle - TM1_WIDTH // 2, via + TV1_SIZE + TV1_TM1,
                                middle + TM1_WIDTH // 2)
                    track = self.track_x(column, slot)
                    canvas.via4(track, middle)
                    if column >= 0:
                        edge = self.y_edge_top - 150 if y_edge > y else self.y_edge_bottom + 150
                        self.labels.append((part.top, METAL4, track, edge))
                pattern_row += 1

    def row_lanes(self, y, nets, flip):
        """Lane of each bottom net under a bank row.

        Every unit's top plate crosses the channel on a Metal5 island at the row's middle, and
        in the inner row its tracks cross the lanes on the side of the middle that faces the
        edge. A group's lane under the islands takes about 0.05 fF from each top of the row into
        its DAC weight: with bank B's lanes there, as the nets' order first put them, B's groups
        of 8, 4 and 2 weighed 0.4, 0.35 and 0.7 fF more than A's. So no lane runs under the
        islands. One bank's lanes sit below them and the other's above, A below in the upper
        half and B below in the lower one, so that each bank has the lanes that the tracks cross
        in one half. A bank's lanes stay together: a bank-A lane beside a bank-B one took 72 fF
        between the groups of 8, which would kick one bank's bottoms with the other's code.
        """
        def under_island(lane):
            centre = self.bus_y(y, lane, flip) - y
            return abs(centre - self.size // 2) < 500 + WIRE // 2 + 100

        banks = [[net for net in nets if net in members] for members in self.bottoms.values()]
        if flip:
            banks.reverse()
        count = max(len(members) for members in banks)
        islands = [lane for lane in range(2 * count + 3) if under_island(lane)]
        if not islands:
            raise SystemExit("no lane of a bank row lies under the top-plate islands")
        below = [lane for lane in range(min(islands))]
        above = [lane for lane in range(max(islands) + 1, max(islands) + 1 + count)]
        if len(banks[0]) > len(below):
            raise SystemExit(f"{len(banks[0])} lanes of a bank do not fit below the islands")
        lanes = dict(zip(banks[0], below))
        lanes.update(zip(banks[1], above))
        return lanes

    def ring_y(self, up):
        """Middle of the ring's outer Metal5 strap, at the top edge or the bottom one."""
        if up:
            return self.y_top + self.size + 2 * PLATE - RING_STRAP // 2
        return self.y_bottom - 2 * PLATE + RING_STRAP // 2

    def middle_shield(self, column, y_start, y_edge):
        """Metal4 on vss between the channel's two tracks. Both tracks belong to one bank, so
        without it each top couples about 1 fF to the other, and the unit sampled later of the
        two gains that charge: a 3 % tap spread in the extracted array."""
        x = on_grid((self.track_x(column, 0) + self.track_x(column, 1)) // 2)
        self.canvas.wire_v(METAL4, x, y_start, y_edge, width=MIDDLE_SHIELD)
        self.canvas.via4(x, self.ring_y(y_edge > y_start))

    def shield(self, column, y_start, y_edge):
        """Shields between the channel's tracks and the next column, past the inner row, tied to the ring."""
        canvas, size = self.canvas, self.size
        x_metal4, x0, x1 = self.shield_x(column)
        up = y_edge > y_start
        canvas.wire_v(METAL4, x_metal4, y_start, y_edge)
        canvas.via4(x_metal4, self.ring_y(up))

        # TopMetal1 runs on into the dummy row's strap, and inwards into the gap strap on the
        # inner row's far side, which it would otherwise end too close to (TM1.b)
        strap = self.y_top + size // 2 if up else self.y_bottom + size // 2
        inner = self.y_lsb if up else self.y_rows[self.bottom_rows[0]]
        inner += size + ROW_GAP // 2
        canvas.rect(TOPMETAL1, x0, min(inner, strap), x1, max(inner, strap))

    # middle rows

    def left_tap(self, y_row, net, lane, flip=False):
        """Top plate of column 0 to a bus, through the channel left of it."""
        canvas = self.canvas
        x = self.x_of(0)
        middle = y_row + self.size // 2
        canvas.rect(METAL5, self.x_of(-1) + self.size + PLATE + WIDE_SPACE, middle - 500, x - PLATE - WIDE_SPACE, middle + 500)
        via = x - PLATE - WIDE_SPACE - 120 - TV1_SIZE
        canvas.rect(TOPVIA1, via, middle - TV1_SIZE // 2, via + TV1_SIZE, middle + TV1_SIZE // 2)
        canvas.rect(TOPMETAL1, via - TV1_TM1, middle - TM1_WIDTH // 2, x + self.size // 2, middle + TM1_WIDTH // 2)
        x_via = x - 2400
        y_bus = self.bus_y(y_row, lane, flip)
        canvas.via4(x_via, middle)
        canvas.wire_v(METAL4, x_via, middle + (-200 if flip else 200), y_bus + (200 if flip else -200))
        canvas.via3(x_via, y_bus)
        self.add_bus(net, y_bus, x_via)

    def join_row(self, y_row):
        """TopMetal1 along a row of units, into the end channels as far as the dummies allow."""
        middle = y_row + self.size // 2
        reach = self.channel - TM1_WIDTH + TM1_INSET
        self.canvas.rect(TOPMETAL1, self.x_of(0) - reach, middle - TM1_WIDTH // 2,
                         self.x_of(COLUMNS - 1) + self.size + reach, middle + TM1_WIDTH // 2)

    def draw_history(self):
        y = self.y_history
        # vss takes the lane next to the odd band, whose last lane is a bank's bottom group
        nets = ["vss", "hist"] + [net for net in dict.fromkeys(part.bottom for part in self.history) if net != "vss"]
        # The tracks end next to this row and the LSB row, so their lanes run the full width.
        for lane, net in enumerate(nets):
            self.add_bus(net, self.bus_y(y, lane, True), self.x_bus_end)
        for column, part in enumerate(self.history):
            x = self.x_of(column)
            draw_cap(self.canvas, x, y, self.size, self.size)
            self.bottom_tap(x, self.bus_y(y, nets.index(part.bottom), True), part.bottom)
        self.join_row(y)
        self.left_tap(y, "hist", nets.index("hist"), True)

    def draw_lsb(self):
        y = self.y_lsb
        nets = ["lsb", "vss"] + [net for net in dict.fromkeys(part.bottom for part in self.lsb)]
        for lane, net in enumerate(nets):
            self.add_bus(net, self.bus_y(y, lane), self.x_bus_end)
        for column in range(COLUMNS):
            part = self.lsb_places[(0, column)]
            x = self.x_of(column)
            draw_cap(self.canvas, x, y, self.size, self.size)
            self.bottom_tap(x, self.bus_y(y, nets.index(part.bottom)), part.bottom)
        self.join_row(y)
        self.left_tap(y, "lsb", 0)
        self.shared = ("vcm_plate", self.bus_y(y, nets.index("vcm_plate"))) if "vcm_plate" in nets else None

    # odd row: the centre block, A caps to its left and B caps mirrored to its right

    def plan_odd(self):
        axis = (self.x_of(0) + self.x_of(COLUMNS - 1) + self.size) // 2
        centre, side = self.centre, self.odd["A"]
        places = []                       # (part, x, rim on the right)
        x = axis - on_grid(self.block_width(centre) / 2)
        for index, part in enumerate(centre):
            places.append((part, x, False))
            if index + 1 < len(centre):
                x += part.w + self.gap(part, centre[index + 1])
        limit = max(self.x_of(-1) + self.size + 2 * PLATE + WIDE_SPACE,
                    self.x_of(-1) + self.size - TM1_INSET + TM1_WIDTH)
        # The line caps sit next to the centre block. The trim caps sit at the outer end of the
        # row, next to the ring, so that their lanes to the risers are short; beside the line caps
        # they ran about 60 um, and what the lanes gather does not scale with the bits.
        trims = [index for index, part in enumerate(side) if is_trim(part.top)]
        lines = [index for index in range(len(side)) if index not in trims]
        join = max(self.gap(side[-1], centre[0]), self.gap(centre[-1], side[-1]))
        line_left = axis - on_grid(self.block_width(centre) / 2) - join
        for position in reversed(range(len(lines))):
            part = side[lines[position]]
            line_left -= part.w
            places.append((part, line_left, False))
            places.append((self.odd["B"][lines[position]], 2 * axis - line_left - part.w, True))
            if position:
                line_left -= self.gap(side[lines[position - 1]], part)
        x = limit + max(0, tm1_overhang(side[trims[0]].w)) if trims else limit
        for position, index in enumerate(trims):
            part = side[index]
            places.append((part, x, False))
            places.append((self.odd["B"][index], 2 * axis - x - part.w, True))
            following = side[trims[position + 1]] if position + 1 < len(trims) else side[lines[0]]
            x += part.w + self.gap(part, following)
            assert x <= line_left or position + 1 < len(trims), "the trim caps run into the line caps"
        for part, x, _ in places:
            outer = min(x, 2 * axis - x - part.w) - max(0, tm1_overhang(part.w))
            assert outer >= limit, f"{part.name} does not fit in the odd row"
        self.odd_placed = sorted(places, key=lambda place: place[1])

        self.combs = {}
        for part in self.odd["A"] + self.odd["B"]:
            if part.top in ("la", "lb"):
                units = sum(unit.bottom == part.bottom for members in self.bank.values() for unit in members)
                if not units:
                    raise SystemExit(f"{part.name}: no bank unit sits on {part.bottom}")
                self.combs[part.name] = plan_comb(part.w, units * UNIT_TRACK_FF)
        bridges = [part for part in centre if {part.top, part.bottom} == {"lsb", "cmp"}]
        if len(bridges) != 1:
            raise SystemExit(f"the centre block holds {len(bridges)} bridge capacitors, not one")
        self.combs[bridges[0].name] = plan_comb(bridges[0].w, BRIDGE_FINGER_FF)

        # each line's caps share a top plate, tapped at the cap nearest the axis
        self.tapped = {part.name for part in centre}
        for letter in "AB":
            by_top = defaultdict(list)
            for part in self.odd[letter]:
                by_top[part.top].append(part)
            self.tapped.update(members[-1].name for members in by_top.values())

        # Lanes of the band under the odd row. Mirror pairs share a lane, A going out to the
        # left and B to the right, so line A and line B are drawn as mirror images.
        self.lanes = []
        self.mirrored = []
        for one, other in zip(self.odd["A"], self.odd["B"]):
            if one.name in self.tapped and one.top not in ("hist", "lsb"):
                self.lanes.append([one.top, other.top])
                self.mirrored.append((one.top, other.top))
        for part, _, _ in self.odd_placed:
            for net in (part.bottom, part.top if part.name in self.tapped else None):
                if net and not any(net in lane for lane in self.lanes):
                    self.lanes.append([net])
        self.lanes = shielded(self.lanes)

    def draw_odd(self):
        canvas, y = self.canvas, self.y_odd
        inner = {other for _, other in self.mirrored}

        def lane_y(net, index=None):
            if index is None:
                index = next(index for index, lane in enumerate(self.lanes) if net in lane)
            return y - 2550 - PITCH * index

        for part in self.odd["A"] + self.odd["B"]:
            members = [(x, p) for p, x, _ in self.odd_placed if p.top == part.top]
            if len(members) > 1 and part.name in self.tapped:
                xs = [x + p.w // 2 for x, p in members]
                canvas.rect(TOPMETAL1, on_grid(min(xs)), y + 200, on_grid(max(xs)), y + 200 + TM1_WIDTH)

        for index, lane in enumerate(self.lanes):
            if lane == ["vss"]:
                self.add_bus("vss", lane_y("vss", index), self.x_bus_end)

        for part, x, rim_right in self.odd_placed:
            draw_cap(canvas, x, y, part.w, part.l)
            if part.name in self.combs:
                self.draw_comb(part, x, y, rim_right)
            rim = x + part.w + PLATE // 2 if rim_right else x - PLATE // 2
            y_bus = lane_y(part.bottom)
            canvas.via4(rim, y - PLATE // 2)
            canvas.wire_v(METAL4, rim, y - PLATE // 2 + 200, y_bus - 200)
            canvas.via3(rim, y_bus)
            self.add_bus(part.bottom, y_bus, rim)
            if part.name not in self.tapped:
                continue
            middle = on_grid(x + part.w // 2)
            canvas.rect(METAL5, middle - 500, y - 2300, middle + 500, y - PLATE - WIDE_SPACE)
            canvas.rect(TOPVIA1, middle - TV1_SIZE // 2, y - 1000 - TV1_SIZE, middle + TV1_SIZE // 2, y - 1000)
            canvas.rect(TOPMETAL1, middle - TM1_WIDTH // 2, y - 1000 - TV1_SIZE - TV1_TM1, middle + TM1_WIDTH // 2, y + 200)
            canvas.via4(middle, y - 2000)
            canvas.wire_v(METAL4, middle, y - 1800, lane_y(part.top) - 200)
            canvas.via3(middle, lane_y(part.top))
            self.add_bus(part.top, lane_y(part.top), middle, "right" if part.top in inner else "left")

    def draw_comb(self, part, x, y, mirrored):
        """The finger capacitor above a line cap, from the line's TopMetal1 and the Metal5 plate."""
        comb, top = self.combs[part.name], y + part.l

        def rect(layer, u0, v0, u1, v1):
            if mirrored:
                u0, u1 = part.w - u1, part.w - u0
            self.canvas.rect(layer, x + u0, top + v0, x + u1, top + v1)

        def vias(layers, u, v):
            for layer in layers:
                rect(layer, u - VIA // 2, v - VIA // 2, u + VIA - VIA // 2, v + VIA - VIA // 2)

        # the line through an island above the plate, as the tap below the odd row does
        middle = comb.middle
        rect(TOPMETAL1, middle - TM1_WIDTH // 2, -200, middle + TM1_WIDTH // 2, 1840)
        rect(TOPVIA1, middle - TV1_SIZE // 2, 1000, middle + TV1_SIZE // 2, 1000 + TV1_SIZE)
        rect(METAL5, middle - 500, PLATE + WIDE_SPACE, middle + 500, 2300)
        vias([VIA4], middle, 2000)

        # spines on Metal4, the group's on the plate rim
        sides = (-PLATE // 2, part.w + PLATE // 2)
        for u in (middle,) + sides:
            rect(METAL4, u - SPINE // 2, FINGER_FIRST, u + SPINE // 2, comb.height)
        for u in sides:
            vias([VIA4], u, PLATE // 2)

        for index, (pieces, _) in enumerate(comb.rows):
            v = FINGER_FIRST + index * (FINGER + FINGER_GAP)
            for u0, u1 in pieces:
                for layer in (METAL2, METAL3, METAL4):
                    rect(layer, u0, v, u1, v + FINGER)
            for u in (middle,) if index % 2 == 0 else sides:
                vias([VIA2, VIA3], u, v + FINGER // 2)

    # buses, risers and the ground taps

    def place_risers(self):
        nets = {"left": [], "right": []}
        for one, other in self.mirrored:
            nets["left"].append(one)
            nets["right"].append(other)
        for (net, _), _ in self.buses.items():
            side = self.riser_side[net]
            if side != "ground" and net not in nets[side]:
                nets[side].append(net)
        self.riser_x = {}
        for index, net in enumerate(nets["left"]):
            self.riser_x[net] = self.x_of(-1) - 2200 - index * PITCH
        for index, net in enumerate(nets["right"]):
            self.riser_x[net] = self.x_of(COLUMNS) + self.size + 2200 + index * PITCH
        self.x_axis = max([self.x_of(COLUMNS) + self.size + 2 * PLATE] + [x + 1000 for x in self.riser_x.values()])

    def draw_buses(self):
        canvas = self.canvas
        if self.shared:
            self.add_bus(*self.shared, self.x_axis)
        for net, x in self.riser_x.items():
            ys = sorted(y for name, y in self.buses if name == net)
            canvas.wire_v(METAL2, x, ys[0] - 300, ys[-1] + 300)
            self.labels.append((net, METAL2, x, ys[0] - 150))
        for (net, y), (low, high) in self.buses.items():
            if net == "vss":
                canvas.wire_h(METAL3, y, self.x_ground - PAD // 2, high + PAD // 2)
                canvas.stack(self.x_ground, y)
                continue
            x = self.riser_x[net]
            if x < low:
                canvas.wire_h(METAL3, y, x - WIRE // 2, high + PAD // 2)
            else:
                canvas.wire_h(METAL3, y, low - PAD // 2, max(high, x + WIRE // 2))
            canvas.square(VIA2, x, y, VIA)


# Nodes that hold signal charge while other nodes switch: a lane of theirs gets a vss lane on
# each side. Next to each other, 0.3 um apart over the array's width, two lanes couple about
# 10 fF, and the bottom lanes swing with the other bank's code.
SIGNAL_LANES = ("hist", "cmp", "lsb")

# A trim node floats on its capacitor while its switch is off, so what its lane couples to the
# line or to another trim node moves the bits' weights. Side by side beside the line caps, bit
# 3's lane took 4.1 fF to the line and its neighbours 2.3 to 3.5 fF to each other, and the code
# stepped backwards at 7 to 8. With vss lanes between them the nodes took 1.9 to 7.6 fF to vss,
# growing with the lane's length and not with the bit. So the trim lanes are short (the trim
# caps sit next to the ring) and have an empty lane on each side, 0.9 um to their neighbours:
# 0.6 to 1.0 fF between them. Two empty lanes took that only to 0.5 to 0.8 fF.
TRIM_NET = re.compile(r"tr[ab]\d+")


def is_trim(net):
    return TRIM_NET.fullmatch(net) is not None


def shielded(lanes):
    """The lanes in their order, with a vss lane between a signal node's lane and any other
    lane and after the last lane if that is a signal node's, and an empty lane between a trim
    lane and any lane next to it that is not vss."""
    def signal(lane):
        return any(net in SIGNAL_LANES for net in lane)

    def trim(lane):
        return any(is_trim(net) for net in lane)

    result = []
    for lane in lanes:
        if result and ["vss"] not in (result[-1], lane):
            if signal(lane) or signal(result[-1]):
                result.append(["vss"])
            elif trim(lane) or trim(result[-1]):
                result.append([])          # empty: no bus is drawn on it
        result.append(lane)
    if result and signal(result[-1]):
        result.append(["vss"])
    return result


def facing(rows):
    """Length of facing Metal2 to Metal4 edges at FINGER_GAP, in nm."""
    total = sum(FINGER * ends for _, ends in rows)
    for (lower, _), (upper, _) in zip(rows, rows[1:]):
        total += sum(max(0, min(a1, b1) - max(a0, b0)) for a0, a1 in lower for b0, b1 in upper)
    return total


def plan_comb(w, target_ff):
    """Rows of a finger capacitor over a cap w wide, in its own frame (u from the MIM's left
    edge, v up from its top edge). Line rows cross the centre spine and end short of the side
    spines, group rows reach in from the side spines."""
    middle = on_grid(w / 2)
    left, right = -PLATE // 2, w + PLATE // 2
    line = (left + SPINE // 2 + FINGER_GAP, right - SPINE // 2 - FINGER_GAP)
    group = ((left - SPINE // 2, middle - SPINE // 2 - FINGER_GAP),
             (middle + SPINE // 2 + FINGER_GAP, right + SPINE // 2))
    shortest = on_grid(144_000 / FINGER, up=True)        # Mn.d

    def row(index, cut):
        if index % 2 == 0:
            pieces = [(line[0] + cut, line[1] - cut)]
        else:
            pieces = [(group[0][0], group[0][1] - cut), (group[1][0] + cut, group[1][1])]
        if any(u1 - u0 < shortest for u0, u1 in pieces):
            return None
        return pieces, 0 if cut else 2

    if row(1, 0) is None:
        raise SystemExit(f"a {w} nm cap is too narrow for a finger capacitor")
    goal = (target_ff - FINGER_BASE_FF) / FINGER_FF_PER_UM * 1000
    rows = [row(0, 0)]
    while facing(rows) < goal:
        rows.append(row(len(rows), 0))
    if len(rows) < 3:
        raise SystemExit(f"a finger capacitor of {target_ff:.1f} fF is too small for a {w} nm cap")

    # Trim the top two rows to the goal, because one row is up to 12 % of the smaller
    # capacitors and a lone top row can be cut only so far before Mn.d.
    head = rows[:-2]
    fixed = facing(head) - facing(head[-1:])
    best = None
    for cut_below in range(0, w, 2 * GRID):
        below = row(len(rows) - 2, cut_below)
        if below is None:
            break
        for cut_top in range(0, w, GRID):
            above = row(len(rows) - 1, cut_top)
            if above is None:
                break
            error = abs(fixed + facing([head[-1], below, above]) - goal)
            if best is None or error < best[0]:
                best = (error, head + [below, above])
    rows = best[1]
    # the centre spine reaches the island's Via4 in any case
    height = max(FINGER_FIRST + len(rows) * (FINGER + FINGER_GAP) - FINGER_GAP, 2000 + VIA // 2 + 55)
    return Comb(middle, rows, height)


def png_text_chunk(path, key, text):
    data = path.read_bytes()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    head = 8 + 25                          # signature and IHDR
    path.write_bytes(data[:head] + chunk + data[head:])


RENDER = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1000, 300)
"""


def render(gds, png):
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    try:
        import klayout.lay  # noqa: F401
        python = sys.executable
    except ImportError:
        python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, "-c", RENDER, str(gds), str(png), str(lyp)], check=True)
    png_text_chunk(png, "Software", f"{GENERATOR} with KLayout")


def main():
    circuits = read_netlist(NETLIST)
    side_circuit, top_circuit = circuits["cdac_side"], circuits["cdac_array"]
    side = Side(capacitors(side_circuit))

    library = gdstk.Library("cdac_array", unit=1e-6, precision=1e-9)
    side_cell = library.new_cell("cdac_side")
    side.draw(Canvas(side_cell))
    top = library.new_cell("cdac_array")
    axis = side.x_axis / 1000
    instances = [part for part in top_circuit["parts"] if part[2] == "cdac_side"]
    if len(instances) != 2:
        raise SystemExit("cdac_array must place cdac_side twice")

    # the first instance as drawn, the second mirrored about the inner edge
    top.add(gdstk.Reference(side_cell, (0, 0)))
    top.add(gdstk.Reference(side_cell, (2 * axis, 0), x_reflection=True, rotation=math.pi))
    labelled = set()
    for mirrored, (_, nodes, _, _) in enumerate(instances):
        names = dict(zip(side_circuit["ports"], nodes, strict=True))
        for net, layer, x, y in side.labels:
            name = names[net]
            if name in labelled:
                continue
            labelled.add(name)
            x_um = (2 * side.x_axis - x if mirrored else x) / 1000
            top.add(gdstk.Label(name, (x_um, y / 1000), layer=layer[0], texttype=layer[1]))
    missing = set(top_circuit["ports"]) - labelled
    if missing:
        raise SystemExit(f"ports without a label: {sorted(missing)}")

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{GDS.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um, channel {side.channel / 1000} um")
    render(GDS, PNG)


if __name__ == "__main__":
    main()
