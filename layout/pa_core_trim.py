"""Trim block of pa_core (cell pa_core_trim), drawn from the kit's PCells."""

import os
import sys

import klayout.db as pya

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# Cut size, cut space and enclosure by the metal on either side. Via arrays use the
# larger space of the array rules (V1.b1, Cnt.b1), so any array size passes.
CUTS = {
    CONT: (0.16, 0.20, 0.07),
    VIA1: (0.19, 0.29, 0.05),
    VIA2: (0.19, 0.29, 0.05),
    VIA3: (0.19, 0.29, 0.05),
    VIA4: (0.19, 0.29, 0.05),
    TOPVIA1: (0.42, 0.42, 0.42),
}
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIA_BETWEEN = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}

# UNIT DEVICES
# Every device is placed turned by 90 degrees, so its gate runs along x and its source
# and drain contact rows sit at the bottom and top of the active area.
LV_UNIT = ("nmos", {"w": "2u", "l": "4u"}, 2.0, 4.68)          # mirror and DAC current unit
HV_UNIT = ("nmosHV", {"w": "3u", "l": "0.45u"}, 3.0, 1.13)      # cascode unit
SW_UNIT = ("nmos", {"w": "2u", "l": "0.13u"}, 2.0, 0.81)        # DAC switch, one per current unit
RES_UNIT = ("rppd", {"w": "2u", "l": "5.92u"}, 2.0, 5.92)       # 800 ohm sense and reference unit

# Unit counts of the matched arrays, from the schematic
LV_GROUPS = {"in": 26, "ref": 103, "base": 72, "b4": 32, "b3": 16, "b2": 8, "b1": 4, "b0": 2, "br": 1}
HV_GROUPS = {"in": 26, "ref": 103, "base": 72, "b4": 32, "b3": 16, "b2": 8, "b1": 4, "b0": 2, "br": 1,
             "ngc": 26}
SW_GROUPS = {"base": 72, "b4": 32, "b3": 16, "b2": 8, "b1": 4, "b0": 2, "br": 1}

# Nets of each group: lv drain, switch gate, switch drain, hv gate, hv drain
LV_DRAIN = {"in": "NB", "ref": "V_REF_cas", "base": "dbase", "b4": "d4", "b3": "d3", "b2": "d2",
            "b1": "d1", "b0": "d0", "br": "dr", "dummy": "VSS"}
SW_GATE = {"base": "VDD", "b4": "c4", "b3": "c3", "b2": "c2", "b1": "c1", "b0": "c0", "br": "cr"}
SW_DRAIN = {"base": "sbase", "b4": "s4", "b3": "s3", "b2": "s2", "b1": "s1", "b0": "s0", "br": "sr"}
HV_SOURCE = dict(SW_DRAIN, **{"in": "NB", "ref": "V_REF_cas", "ngc": "gen_c", "dummy": "VSS"})
HV_DRAIN = {"in": "IREF", "ref": "V_REF_i", "ngc": "gen", "dummy": "VSS",
            **{group: "isum" for group in SW_GROUPS}}

# Vertical Metal3 spines west of the arrays, one per net, in this order from the west.
# V_REF_i carries the reference current from the copy's drains to R_REF, and V_REF is only
# the pin's Kelvin tap at the R_REF terminals. Both are the net V_REF.
SPINES = ["VSS", "VDD", "IREF", "NB", "VG_OUT", "V_REF", "V_SENSE", "V_REF_i", "isum", "gen", "gen_c", "nd",
          "V_REF_cas", "dbase", "d4", "d3", "d2", "d1", "d0", "dr", "sbase", "s4", "s3", "s2", "s1",
          "s0", "sr", "c4", "c3", "c2", "c1", "c0", "cr"]
SPINE_WIDTH = {"VSS": 2.0, "VDD": 2.0}
SPINE_SPACE = 0.6


def spine_x(net):
    x = 0.0
    for name in SPINES:
        width = SPINE_WIDTH.get(name, 0.6)
        if name == net:
            return x + width / 2
        x += width + SPINE_SPACE
    raise KeyError(net)


SPINE_END = spine_x(SPINES[-1]) + 0.3
ARRAY_X0 = SPINE_END + 4.0

TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3


def um(value):
    return int(round(value * 1000))


def dbox(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def cc_assign(rows, columns, counts):
    """Point-symmetric slot map of groups; slots left over are dummies."""
    slots = rows * columns
    half = slots // 2
    grid = ["dummy"] * slots
    left = dict(counts)
    if slots % 2:
        centre = min(left, key=lambda name: (left[name] % 2 == 0, left[name]))
        grid[half] = centre
        left[centre] -= 1
    # Odd counts leave one unit each. Two of them share a mirrored pair of slots, and a
    # last one is paired with a dummy.
    singles = [group for group, count in left.items() if count % 2]
    pairs = {group: count // 2 for group, count in left.items() if count // 2}
    pairs["dummy"] = half - sum(pairs.values())
    if pairs["dummy"] < (len(singles) + 1) // 2:
        raise ValueError("array too small for its groups")

    # Spread every group evenly over the first half in row order
    placed = {group: 0 for group in pairs}
    for index in range(half):
        group = max(pairs, key=lambda name: pairs[name] * (index + 1) / half - placed[name])
        grid[index] = group
        grid[slots - 1 - index] = group
        placed[group] += 1
    dummy_slots = [index for index in range(half) if grid[index] == "dummy"]
    for number, group in enumerate(singles):
        index = dummy_slots[len(dummy_slots) // 2 + number // 2]
        grid[index if number % 2 == 0 else slots - 1 - index] = group
    return [grid[row * columns:(row + 1) * columns] for row in range(rows)]


class Drawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}
        self.variants = {}
        self.spine_span = {}
        self.spine_width = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(dbox(x1, y1, x2, y2))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, name, params, x, y, rotation=0):
        cell = self.pcell(name, params)
        trans = pya.Trans(rotation, False, um(x), um(y))
        self.cell.insert(pya.CellInstArray(cell.cell_index(), trans))

    def cuts(self, cut, x1, y1, x2, y2):
        size, space, enclosure = CUTS[cut]
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        pitch = size + space
        count_x = max(1, int((x2 - x1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
        count_y = max(1, int((y2 - y1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
        start_x = (x1 + x2) / 2 - ((count_x - 1) * pitch + size) / 2
        start_y = (y1 + y2) / 2 - ((count_y - 1) * pitch + size) / 2
        for column in range(count_x):
            for row in range(count_y):
                cx = round((start_x + column * pitch) * 200) / 200
                cy = round((start_y + row * pitch) * 200) / 200
                self.box(cut, cx, cy, cx + size, cy + size)
        return count_x * count_y

    def via(self, lower, upper, x1, y1, x2, y2):
        """Metal from lower to upper over one rectangle, with a full cut array at each level."""
        count = None
        start = STACK.index(lower)
        stop = STACK.index(upper)
        for index in range(start, stop + 1):
            self.box(STACK[index], x1, y1, x2, y2)
        for index in range(start, stop):
            cuts = self.cuts(VIA_BETWEEN[STACK[index]], x1, y1, x2, y2)
            count = cuts if count is None else min(count, cuts)
        return count

    def spine_tap(self, net, y, x_from, width=TRACK_WIDTH):
        """Metal2 from x_from west to the net's spine, with Via2 on the spine."""
        x = self.spine_x(net)
        half = SPINE_WIDTH.get(net, 0.6) / 2
        self.box(METAL2, x - half, y - width / 2, x_from, y + width / 2)
        self.cuts(VIA2, x - half, y - width / 2, x + half, y + width / 2)
        low, high = self.spine_span.get(net, (y, y))
        self.spine_span[net] = (min(low, y - width / 2), max(high, y + width / 2))

    def spine_x(self, net):
        return spine_x(net)

    def spine_extend(self, net, y):
        low, high = self.spine_span.get(net, (y, y))
        self.spine_span[net] = (min(low, y), max(high, y))

    def draw_spines(self):
        for net, (low, high) in self.spine_span.items():
            x = self.spine_x(net)
            half = SPINE_WIDTH.get(net, 0.6) / 2
            self.box(METAL3, x - half, low, x + half, high)

    def pin(self, net, x, y, width=0.6, height=1.0):
        self.box(METAL3, x - width / 2, y, x + width / 2, y + height)
        self.box(METAL3_PIN, x - width / 2, y, x + width / 2, y + height)
        text = pya.Text(net, pya.Trans(um(x), um(y + height / 2)))
        self.cell.shapes(self.layer(METAL3_TEXT)).insert(text)

    def substrate_tie(self, x1, x2, y):
        """Row of ptap with its Metal1 rail, 0.6 um of active centred on y, tied to the VSS spine."""
        self.box(ACTIV, x1, y - 0.3, x2, y + 0.3)
        self.box(PSD, x1 - 0.1, y - 0.4, x2 + 0.1, y + 0.4)
        self.cuts(CONT, x1, y - 0.3, x2, y + 0.3)
        self.box(METAL1, x1, y - 0.3, x2, y + 0.3)
        self.cuts(VIA1, x1, y - 0.3, x1 + 1.2, y + 0.3)
        self.spine_tap("VSS", y, x1 + 1.2, width=0.6)

    # ROWS OF UNITS

    def unit_row(self, unit, x0, y0, pitch, groups, bottom, top, gate, tie_bottom=False):
        """One row of turned units at pitch with its gate strip and two channels.

        groups lists a group name per slot, or ("tap", net) for a gate contact slot that
        starts a new gate segment. bottom and top map groups to the nets of the bottom and
        top terminals. gate is the net of the whole strip, or None where taps set it.
        Returns the y of the row's top edge including its channel.
        """
        name, params, width, height = unit
        poly_low, poly_high = (0.34, height - 0.34)
        is_hv = name == "nmosHV"

        bottom_nets = [] if tie_bottom else sorted({bottom[g] for g in groups if isinstance(g, str)})
        top_nets = {top[g] for g in groups if isinstance(g, str)}
        tap_nets = {g[1] for g in groups if not isinstance(g, str)}
        if tie_bottom:
            # taps of a row on a ground rail go up to the drain channel, ground taps sit on the rail
            top_nets = sorted(top_nets | (tap_nets - {"VSS"}))
            below = []
        else:
            top_nets = sorted(top_nets)
            below = sorted(set(bottom_nets) | tap_nets)
        row_y = y0 + (1.5 if tie_bottom else 0.6 + TRACK_PITCH * len(below))
        track_below = {net: row_y - 0.6 - TRACK_PITCH * (index + 0.5) for index, net in enumerate(below)}
        track_above = {net: row_y + height + 0.6 + TRACK_PITCH * (index + 0.5) for index, net in enumerate(top_nets)}
        x_end = x0 + pitch * len(groups)

        for net, y in list(track_below.items()) + list(track_above.items()):
            self.spine_tap(net, y, x_end)

        # units and stubs
        segment_start = None
        segment_net = gate
        segments = []
        for slot, group in enumerate(groups):
            x = x0 + slot * pitch
            if not isinstance(group, str):
                if segment_start is not None:
                    segments.append((segment_start, x - pitch + width + 0.18, segment_net))
                segment_start = x + 0.9
                segment_net = group[1]
                # gate contact slot
                self.box(POLY, x + 0.5, row_y - 0.1, x + 1.3, row_y + height + 0.1)
                if tie_bottom and group[1] != "VSS":
                    self.cuts(CONT, x + 0.5, row_y + 0.6, x + 1.3, row_y + height + 0.1)
                    self.box(METAL1, x + 0.55, row_y + 0.6, x + 1.25, row_y + height + 0.05)
                    y_track = track_above[group[1]]
                    self.box(METAL1, x + 0.75, row_y + height, x + 1.05, y_track + 0.2)
                else:
                    self.cuts(CONT, x + 0.5, row_y - 0.1, x + 1.3, row_y + height + 0.1)
                    self.box(METAL1, x + 0.55, row_y - 0.05, x + 1.25, row_y + height + 0.05)
                    if tie_bottom:
                        continue
                    y_track = track_below[group[1]]
                    self.box(METAL1, x + 0.75, y_track - 0.2, x + 1.05, row_y)
                self.cuts(VIA1, x + 0.75, y_track - 0.15, x + 1.05, y_track + 0.15)
                continue
            if segment_start is None:
                segment_start = x - 0.18
            self.place(name, params, x + width, row_y, rotation=1)
            middle = x + width / 2
            if not tie_bottom:
                y_track = track_below[bottom[group]]
                self.box(METAL1, middle - 0.15, y_track - 0.2, middle + 0.15, row_y + 0.23)
                self.cuts(VIA1, middle - 0.15, y_track - 0.15, middle + 0.15, y_track + 0.15)
            y_track = track_above[top[group]]
            self.box(METAL1, middle - 0.15, row_y + height - 0.23, middle + 0.15, y_track + 0.2)
            self.cuts(VIA1, middle - 0.15, y_track - 0.15, middle + 0.15, y_track + 0.15)
        segments.append((segment_start, x0 + (len(groups) - 1) * pitch + width + 0.18, segment_net))

        for start, stop, net in segments:
            self.box(POLY, start, row_y + poly_low, stop, row_y + poly_high)

        # gate strip taken west to its spine where the row has a single gate
        if gate is not None:
            pad = x0 - 1.4
            self.box(POLY, pad, row_y + poly_low, x0, row_y + poly_high)
            self.cuts(CONT, pad, row_y + poly_low, pad + 0.9, row_y + poly_high)
            middle = row_y + height / 2
            self.box(METAL1, pad, min(middle - 0.4, row_y + poly_low), pad + 0.9,
                     max(middle + 0.4, row_y + poly_high))
            self.cuts(VIA1, pad + 0.05, middle - 0.3, pad + 0.85, middle + 0.3)
            self.spine_tap(gate, middle, pad + 0.85, width=0.6)

        if is_hv:
            self.box(THICK_OXIDE, x0 - 0.52, row_y - 0.34, x_end, row_y + height + 0.34)

        # source rail with substrate ties under the whole row
        if tie_bottom:
            self.box(METAL1, x0, row_y - 0.9, x_end - pitch + width, row_y + 0.23)
            self.substrate_tie(x0, x_end - pitch + width, row_y - 0.9)
        return row_y + height + 0.6 + TRACK_PITCH * len(top_nets) + 0.3


def framed(line, gate):
    """Two dummies at each end of a row, their gates split off and grounded."""
    return ["dummy", "dummy", ("tap", gate)] + line + [("tap", "VSS"), "dummy", "dummy"]


def draw_lv_array(drawer, x0, y0):
    """Common-centroid array of lv units, dummy ring around it."""
    rows, columns = 6, 44
    grid = cc_assign(rows, columns, LV_GROUPS)
    lines = [framed(line, "NB") for line in grid]
    dummies = ["dummy"] * len(lines[0])
    y = y0
    for row in [dummies] + lines + [dummies]:
        y = drawer.unit_row(LV_UNIT, x0, y, 2.6, row, {}, LV_DRAIN, "VSS", tie_bottom=True)
    return y, x0 + 2.6 * len(dummies)


def draw_switches(drawer, x0, y0, per_row=48):
    slots = []
    for group, count in SW_GROUPS.items():
        slots.extend([group] * count)
    y = y0
    while slots:
        line, slots = slots[:per_row], slots[per_row:]
        row = []
        previous = None
        for group in line:
            if group != previous:
                row.append(("tap", SW_GATE[group]))
                previous = group
            row.append(group)
        y = drawer.unit_row(SW_UNIT, x0, y, 2.6, row, LV_DRAIN_SW, SW_DRAIN, None)
        drawer.substrate_tie(x0, x0 + 2.6 * len(row), y + 0.3)
        y += 1.2
    return y


LV_DRAIN_SW = {group: LV_DRAIN[group] for group in SW_GROUPS}


def draw_hv_array(drawer, x0, y0):
    rows, columns = 10, 29
    grid = cc_assign(rows, columns, HV_GROUPS)
    lines = [framed(line, "IREF") for line in grid]
    dummies = ["dummy"] * len(lines[0])
    y = y0
    for row in [dummies] + lines + [dummies]:
        y = drawer.unit_row(HV_UNIT, x0, y, 3.6, row, HV_SOURCE, HV_DRAIN, "VSS")
        drawer.substrate_tie(x0, x0 + 3.6 * len(row), y + 0.3)
        y += 1.2
    return y



class Channel:
    """Metal2 tracks, each taken west to its spine; blocks drop onto them with Metal3 jumpers."""

    def __init__(self, drawer, nets, y0, x_east):
        self.drawer = drawer
        self.track = {}
        for index, net in enumerate(nets):
            y = y0 + 0.7 + 1.4 * index
            self.track[net] = y
            drawer.spine_tap(net, y, x_east, width=0.6)
        self.top = y0 + 1.4 * len(nets) + 0.5

    def jumper(self, net, x, y_bus):
        """Metal3 from a Metal2 bus at y_bus down to the net's track, with Via2 at both ends."""
        y = self.track[net]
        self.drawer.box(METAL3, x - 0.3, y - 0.3, x + 0.3, y_bus + 0.3)
        self.drawer.cuts(VIA2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.drawer.cuts(VIA2, x - 0.3, y_bus - 0.3, x + 0.3, y_bus + 0.3)

    def land(self, net, x1, x2):
        """Stack from a Metal4 line down onto the net's track."""
        y = self.track[net]
        self.drawer.via(METAL2, METAL4, x1, y - 0.3, x2, y + 0.3)


def finger_device(drawer, name, params, length, finger_width, fingers, x, y):
    """Multi-finger PCell, sources up to a Metal2 bus, drains down to another, gate pad west.

    Returns the source bus, drain bus and gate pad as (x1, y1, x2, y2).
    """
    drawer.place(name, params, x, y)
    pitch = length + 0.38
    strips = [x + 0.07 + index * pitch for index in range(fingers + 1)]
    top = y + finger_width
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            drawer.box(METAL1, strip - 0.07, y, strip + 0.23, top + 1.3)
            drawer.cuts(VIA1, strip - 0.07, top + 0.7, strip + 0.23, top + 1.3)
        else:
            drawer.box(METAL1, strip - 0.07, y - 1.9, strip + 0.23, top)
            drawer.cuts(VIA1, strip - 0.07, y - 1.9, strip + 0.23, y - 1.3)
    source = (strips[0] - 0.07, top + 0.7, strips[-1] + 0.23, top + 1.3)
    drain = (strips[1] - 0.07, y - 1.9, strips[-2 if fingers > 1 else 1] + 0.23, y - 1.3)
    drawer.box(METAL2, *source)
    drawer.box(METAL2, *drain)

    # gate fingers joined by a poly bar under the active area, contacted west of it
    for index in range(fingers):
        left = x + 0.34 + index * pitch
        drawer.box(POLY, left, y - 1.0, left + length, y)
    drawer.box(POLY, x - 1.2, y - 1.0, x + 0.34 + (fingers - 1) * pitch + length, y - 0.6)
    pad = (x - 1.2, y - 1.2, x - 0.4, y - 0.4)
    drawer.box(POLY, *pad)
    drawer.cuts(CONT, *pad)
    drawer.box(METAL1, *pad)
    drawer.cuts(VIA1, *pad)
    drawer.box(METAL2, *pad)
    return source, drain, pad


def mim(drawer, size, x, y, top_tab, bottom_tab):
    """One cap_cmim unit with a top-plate tab (TopMetal1 down to Metal4) and a bottom-plate tab.

    Tabs are (side, position along that side). Returns both Metal4 pads.
    """
    drawer.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    side, along = top_tab
    if side == "N":
        island = (along, y + size + 1.6, along + 6.0, y + size + 7.2)
        drawer.box(TOPMETAL1, along, y + size - 1.0, along + 6.0, y + size + 7.2)
    else:
        island = (x - 7.2, along, x - 1.6, along + 6.0)
        drawer.box(TOPMETAL1, x - 7.2, along, x + 1.0, along + 6.0)
    drawer.box(METAL5, *island)
    drawer.cuts(TOPVIA1, *island)
    drawer.box(METAL4, *island)
    drawer.cuts(VIA4, *island)

    side, along = bottom_tab
    if side == "S":
        bottom = (along, y - 6.6, along + 6.0, y - 1.0)
        drawer.box(METAL5, along, y - 6.6, along + 6.0, y)
    else:
        bottom = (x + size + 1.0, along, x + size + 6.6, along + 6.0)
        drawer.box(METAL5, x + size, along, x + size + 6.6, along + 6.0)
    drawer.box(METAL4, *bottom)
    drawer.cuts(VIA4, *bottom)
    return island, bottom


# SENSE AND REFERENCE RESISTORS
# R_S in the centre, each R_REF group with two units either side, dummies at both ends.
# Current flows from the top terminal to the bottom one in every unit.
RES_ORDER = list("DD5432154321SSSS1234512345DD")
RES_TOP = {"S": "VDD_PA_REF", "1": "VDD_PA_REF", "2": "ref1", "3": "ref2", "4": "ref3", "5": "ref4", "D": "VSS"}
RES_BOTTOM = {"S": "V_SENSE", "1": "ref1", "2": "ref2", "3": "ref3", "4": "ref4", "5": "V_REF", "D": "VSS"}
RES_PITCH = 4.5
RES_TRACKS_TOP = ["VDD_PA_REF", "ref1", "ref2", "ref3", "ref4"]
RES_TRACKS_BOTTOM = ["ref1", "ref2", "ref3", "ref4", "V_REF", "VSS"]
RES_TRACK = 3.0
RES_TRACK_PITCH = 3.6
R_CENTRE = 155.0


def draw_resistors(drawer, y0):
    """The resistor row from y0 upwards; returns the named points the rest of the block needs."""
    x0 = R_CENTRE - RES_PITCH * len(RES_ORDER) / 2
    x_end = x0 + RES_PITCH * len(RES_ORDER)
    name, params, width, length = RES_UNIT
    bottom_track = {}
    for index, net in enumerate(reversed(RES_TRACKS_BOTTOM)):
        bottom_track[net] = y0 + RES_TRACK / 2 + RES_TRACK_PITCH * index
    zone_bottom = y0 + RES_TRACK_PITCH * len(RES_TRACKS_BOTTOM) + 0.6
    row_y = zone_bottom + 4.43
    zone_top = (row_y + 6.05, row_y + 10.35)
    top_track = {net: zone_top[1] + 0.6 + RES_TRACK / 2 + RES_TRACK_PITCH * index
                 for index, net in enumerate(RES_TRACKS_TOP)}

    for tracks in (bottom_track, top_track):
        for net, y in tracks.items():
            drawer.box(METAL3, x0 - 3.0, y - RES_TRACK / 2, x_end, y + RES_TRACK / 2)

    sense_slots = [index for index, group in enumerate(RES_ORDER) if group == "S"]
    for index, group in enumerate(RES_ORDER):
        x = x0 + index * RES_PITCH + 1.25
        drawer.place(name, params, x, row_y)
        pad_x = (x - 0.9, x + width + 0.9)
        for zone in ((zone_bottom, row_y - 0.13), zone_top):
            drawer.via(METAL1, METAL2, pad_x[0], zone[0], pad_x[1], zone[1])
        if group == "D":
            drawer.box(METAL2, pad_x[0], bottom_track["VSS"] - 1.5, pad_x[1], zone_top[1])
            drawer.cuts(VIA2, pad_x[0], bottom_track["VSS"] - 1.5, pad_x[1], bottom_track["VSS"] + 1.5)
            continue
        if group != "S":
            y = bottom_track[RES_BOTTOM[group]]
            drawer.box(METAL2, pad_x[0], y - 1.5, pad_x[1], zone_bottom)
            drawer.cuts(VIA2, pad_x[0], y - 1.5, pad_x[1], y + 1.5)
        if group != "S" or index in (sense_slots[0], sense_slots[-1]):
            y = top_track[RES_TOP[group]]
            drawer.box(METAL2, pad_x[0], zone_top[1], pad_x[1], y + 1.5)
            drawer.cuts(VIA2, pad_x[0], y - 1.5, pad_x[1], y + 1.5)

        # Each series node joins its bottom and top tracks over the unit that it feeds, on
        # Metal4 and Metal5 in parallel, so four links share the R_REF current.
        if group in "2345":
            net = RES_TOP[group]
            low, high = bottom_track[net] - 1.5, top_track[net] + 1.5
            for metal in (METAL4, METAL5):
                drawer.box(metal, pad_x[0], low, pad_x[1], high)
            for y in (bottom_track[net], top_track[net]):
                drawer.cuts(VIA3, pad_x[0], y - 1.5, pad_x[1], y + 1.5)
                drawer.cuts(VIA4, pad_x[0], y - 1.5, pad_x[1], y + 1.5)

    # R_S plates: the bottom one is V_SENSE, the top one joins R_S and the inner R_REF units
    first = x0 + sense_slots[0] * RES_PITCH + 0.35
    last = x0 + (sense_slots[-1] + 1) * RES_PITCH - 0.35
    drawer.box(METAL2, first, zone_bottom, last, row_y - 0.13)
    drawer.box(METAL2, first - RES_PITCH, zone_top[0], last + RES_PITCH, zone_top[1])

    # Supply at the centre of the top plate, replica current and both taps at the bottom one
    centre = R_CENTRE
    drawer.via(METAL2, METAL4, centre - 1.5, zone_top[0], centre + 1.5, zone_top[1])
    drawer.via(METAL2, METAL4, centre + 3.0, zone_bottom, centre + 6.0, row_y - 0.13)
    drawer.via(METAL2, METAL4, centre - 1.5, zone_bottom, centre + 1.5, row_y - 0.13)
    y = bottom_track["V_REF"]
    drawer.cuts(VIA3, centre + 3.0, y - 1.5, centre + 6.0, y + 1.5)
    drawer.box(METAL4, centre + 3.0, y - 1.5, centre + 6.0, y + 1.5)

    # current into R_REF and the dummies' ground from the west ends of their tracks
    for net, spine in (("V_REF", "V_REF_i"), ("VSS", "VSS")):
        y = bottom_track[net]
        drawer.cuts(VIA2, x0 - 3.0, y - 1.5, x0 - 0.5, y + 1.5)
        drawer.box(METAL2, x0 - 3.0, y - 1.5, x0 - 0.5, y + 1.5)
        drawer.spine_tap(spine, y, x0 - 3.0, width=1.0)

    return {
        "top": top_track[RES_TRACKS_TOP[-1]] + RES_TRACK / 2,
        "supply": (zone_top[0], zone_top[1]),
        "sense_tap": row_y - 0.13,
        "sense_current": row_y - 0.13,
        "ref_tap": y0,
        "ref_tap_top": bottom_track["V_REF"] + 1.5,
    }


# DAC BUFFERS
BUFFER_BITS = [("TC4", "c4"), ("TC3", "c3"), ("TC2", "c2"), ("TC1", "c1"), ("TC0", "c0"), ("ROUND", "cr")]
BUFFER_X0 = ARRAY_X0 + 2.0
BUFFER_PITCH = 6.0


def inverter(drawer, x, y):
    """nmos under pmos with a shared gate; returns the gate pad and the output strip."""
    drawer.place("nmos", {"w": "1u", "l": "0.13u"}, x, y)
    drawer.place("pmos", {"w": "2u", "l": "0.13u"}, x, y + 3.0)
    drawer.box(POLY, x + 0.34, y + 1.0, x + 0.47, y + 3.0)
    pad = (x - 0.9, y + 1.6, x - 0.1, y + 2.4)
    drawer.box(POLY, pad[0], pad[1], x + 0.47, pad[3])
    drawer.cuts(CONT, *pad)
    drawer.box(METAL1, *pad)
    drawer.box(METAL1, x + 0.51, y, x + 0.81, y + 5.0)                # output
    drawer.box(METAL1, x + 0.0, y - 1.0, x + 0.3, y + 1.0)            # source to the ground rail
    drawer.box(METAL1, x + 0.0, y + 3.0, x + 0.3, y + 6.2)            # source to the supply rail
    return pad, (x + 0.51, x + 0.81)


def draw_buffers(drawer, y):
    """Two inverters a bit between the trim code pins and the switch gates."""
    x_end = BUFFER_X0 + BUFFER_PITCH * len(BUFFER_BITS)
    west = BUFFER_X0 - 1.5
    drawer.substrate_tie(west, x_end, y - 0.7)

    # supply rail on an n-well tie above the pmos row
    drawer.box(ACTIV, west, y + 5.6, x_end, y + 6.2)
    drawer.cuts(CONT, west, y + 5.6, x_end, y + 6.2)
    drawer.box(METAL1, west, y + 5.6, x_end, y + 6.2)
    drawer.box(NWELL, west - 0.5, y + 2.69, x_end + 0.5, y + 6.6)
    drawer.cuts(VIA1, west, y + 5.6, west + 1.2, y + 6.2)
    drawer.spine_tap("VDD", y + 5.9, west + 1.2, width=0.6)

    for position, (pin, net) in enumerate(BUFFER_BITS):
        x = BUFFER_X0 + BUFFER_PITCH * position
        pad, output = inverter(drawer, x, y)
        pad_b, output_b = inverter(drawer, x + 3.0, y)
        drawer.box(METAL1, output[0], pad_b[1], pad_b[2], pad_b[3])

        # input from the pin straight up on Metal3
        drawer.via(METAL1, METAL3, *pad)
        drawer.box(METAL3, pad[0] + 0.1, 0.0, pad[2] - 0.1, pad[3])

        # output north on Metal2, then west to the spine; western bits turn lower
        turn = y + 7.5 + 0.8 * position
        drawer.cuts(VIA1, output_b[0] - 0.05, y + 1.7, output_b[1] + 0.05, y + 2.3)
        drawer.box(METAL2, output_b[0] - 0.05, y + 1.7, output_b[1] + 0.05, turn + 0.3)
        drawer.spine_tap(net, turn, output_b[1] + 0.05)
    return y + 7.5 + 0.8 * len(BUFFER_BITS)


# PINS
# Labelled Metal3 pins at the north and south edges, x of the pin centre in the cell's own um.
# The two V_SENSE pins are one net: the north one carries the replica current into R_S, and
# the south one is the comparator's tap, taken at the R_S terminals (Kelvin).
NORTH_PINS = {
    "VDD_PA_REF": R_CENTRE - 4.5,
    "V_SENSE": R_CENTRE + 4.5,
    "VSS": spine_x("VSS"),
    "VDD": spine_x("VDD"),
    "nd": spine_x("nd"),
}
SOUTH_PINS = {
    "VSS": spine_x("VSS"),
    "VDD": spine_x("VDD"),
    "IREF": spine_x("IREF"),
    "NB": spine_x("NB"),
    "VG_OUT": spine_x("VG_OUT"),
    "V_REF": spine_x("V_REF"),
    "V_SENSE": spine_x("V_SENSE"),
    **{pin: BUFFER_X0 + BUFFER_PITCH * position - 0.5 for position, (pin, _) in enumerate(BUFFER_BITS)},
}
NORTH_PIN_WIDTH = {"VSS": 2.0, "VDD": 2.0, "VDD_PA_REF": 12.0, "V_SENSE": 3.0}
SOUTH_PIN_WIDTH = {"VSS": 2.0, "VDD": 2.0}


def draw_generator(drawer, x0, y0, x_east):
    """Generator return, follower and its bias over a channel of their own."""
    channel = Channel(drawer, ["nd", "gen_c", "VSS", "gen", "VDD", "VG_OUT"], y0, x_east)
    groups = framed(["sfb"] * 13, "NB")
    top = drawer.unit_row(LV_UNIT, x0, channel.top + 0.5, 2.6, groups, {},
                          {"sfb": "VG_OUT", "dummy": "VSS"}, "VSS", tie_bottom=True)

    y = channel.top + 2.5
    devices = [
        (x0 + 52.0, ("nmos", {"w": "20u", "l": "2u", "ng": "2"}, 2.0), "VSS", "nd", "nd"),       # XMngd
        (x0 + 62.0, ("nmos", {"w": "20u", "l": "2u", "ng": "2"}, 2.0), "VSS", "gen_c", "nd"),    # XMngo
        (x0 + 72.0, ("nmos", {"w": "20u", "l": "0.13u", "ng": "2"}, 0.13), "VG_OUT", "VDD", "gen"),  # XMsf
    ]
    for x, (name, params, length), source_net, drain_net, gate_net in devices:
        source, drain, pad = finger_device(drawer, name, params, length, 10.0, 2, x, y)
        drawer.box(METAL2, source[2], source[1], source[2] + 1.5, source[3])
        channel.jumper(source_net, source[2] + 1.0, (source[1] + source[3]) / 2)
        channel.jumper(drain_net, (drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2)
        channel.jumper(gate_net, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    drawer.substrate_tie(x0 + 50.0, x0 + 78.0, y + 12.5)
    return channel, max(top, y + 13.1)


def draw_compensation(drawer, channel, x, y0):
    """Cvg, Ccomp1 and Ccomp2 stacked east of the arrays, taken north on Metal4."""
    lines = {"VG_OUT": (x - 11.0, x - 8.0), "gen": (x - 7.2, x - 4.2), "VSS": (x + 77.0, x + 80.0)}
    y = y0
    reach = {}
    for size, net in ((58.0, "VG_OUT"), (70.7, "gen"), (70.7, "gen")):
        island, bottom = mim(drawer, size, x, y, ("W", y + size / 2 - 3.0), ("E", y + size / 2 - 3.0))
        west, east = lines[net]
        drawer.box(METAL4, west, island[1], island[2], island[3])
        drawer.box(METAL4, bottom[0], bottom[1], lines["VSS"][1], bottom[3])
        reach.setdefault(net, island[1])
        reach.setdefault("VSS", bottom[1])
        y += size + 6.0
    for net, (west, east) in lines.items():
        drawer.box(METAL4, west, reach[net], east, channel.track[net] + 0.3)
        channel.land(net, west, east)


def draw_mirror(drawer, channel, x0, y):
    """XMpd, XMpd, XMpo, XMpd, XMpd in one row under a shared source bus."""
    params = {"w": "160u", "l": "2u", "ng": "16"}
    sources = []
    for index, drain_net in enumerate(["isum", "isum", "gen", "isum", "isum"]):
        x = x0 + 1.5 + 42.0 * index
        source, drain, pad = finger_device(drawer, "pmos", params, 2.0, 10.0, 16, x, y)
        sources.append(source)
        channel.jumper(drain_net, (drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2)
        channel.jumper("isum", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    west, east = sources[0][0], sources[-1][2]
    top = y + 10.0
    drawer.box(METAL2, west, top + 0.7, east, top + 2.2)

    # n-well tie along the source bus
    drawer.box(ACTIV, west, top + 1.6, east, top + 2.2)
    drawer.cuts(CONT, west, top + 1.6, east, top + 2.2)
    drawer.box(METAL1, west, top + 1.6, east, top + 2.2)
    drawer.cuts(VIA1, west, top + 1.6, east, top + 2.2)
    drawer.box(NWELL, west - 1.0, y - 0.31, east + 1.0, top + 2.6)
    return (west, top + 0.7, east, top + 2.2)


def draw_trim(layout):
    cell = layout.create_cell("pa_core_trim")
    drawer = Drawer(layout, cell)
    x0 = ARRAY_X0

    y = draw_buffers(drawer, 2.5)
    y = draw_lv_array(drawer, x0, y + 1.0)[0]
    y = draw_switches(drawer, x0, y + 1.0)
    y = draw_hv_array(drawer, x0, y + 1.0)

    # generator return, follower and the east capacitors
    x_mim = 226.0
    channel, y = draw_generator(drawer, x0, y + 1.0, x_mim + 81.0)
    draw_compensation(drawer, channel, x_mim, 12.0)

    # kickback capacitors side by side under the mirror and the resistor row
    bottom = y + 8.5
    top = bottom + 58.0
    sense_pad, ground_pad = mim(drawer, 58.0, R_CENTRE - 62.0, bottom, ("N", R_CENTRE - 10.0), ("S", R_CENTRE - 62.0))
    ref_pad, _ = mim(drawer, 58.0, R_CENTRE + 4.0, bottom, ("N", R_CENTRE + 4.0), ("S", R_CENTRE + 52.0))
    drawer.box(METAL5, R_CENTRE - 4.6, bottom + 5.0, R_CENTRE + 4.6, bottom + 11.0)
    drawer.via(METAL2, METAL4, ground_pad[0], ground_pad[1], ground_pad[2], ground_pad[3])
    drawer.spine_tap("VSS", (ground_pad[1] + ground_pad[3]) / 2, ground_pad[0], width=1.0)
    drawer.via(METAL2, METAL4, sense_pad[0], top + 4.6, sense_pad[2], top + 7.2)
    drawer.spine_tap("V_SENSE", top + 5.9, sense_pad[0], width=1.0)
    drawer.via(METAL2, METAL4, ref_pad[0], top + 1.6, ref_pad[2], top + 3.0)
    drawer.spine_tap("V_REF", top + 2.3, ref_pad[0], width=0.6)

    # DAC output mirror
    mirror_channel = Channel(drawer, ["isum", "gen"], top + 8.0, ARRAY_X0 + 215.0)
    mirror_y = mirror_channel.top + 2.5
    source_bus = draw_mirror(drawer, mirror_channel, ARRAY_X0, mirror_y)

    # resistor row and the north edge
    points = draw_resistors(drawer, source_bus[3] + 1.5)
    y_top = points["top"] + 2.6
    north = y_top - 2.0

    # VDD_PA_REF from its pin to the top plate and to the mirror's source bus
    pin_x = NORTH_PINS["VDD_PA_REF"]
    drawer.box(METAL4, R_CENTRE - 1.5, points["supply"][0], R_CENTRE + 1.5, y_top)
    drawer.box(METAL4, R_CENTRE - 10.5, source_bus[1], R_CENTRE - 7.5, y_top)
    drawer.via(METAL2, METAL4, R_CENTRE - 10.5, source_bus[1], R_CENTRE - 7.5, source_bus[3])
    drawer.box(METAL3, R_CENTRE - 10.5, north, R_CENTRE + 1.5, y_top)
    drawer.cuts(VIA3, R_CENTRE - 10.5, north, R_CENTRE - 7.5, y_top)
    drawer.cuts(VIA3, R_CENTRE - 1.5, north, R_CENTRE + 1.5, y_top)

    # replica current in, comparator taps out to the kickback capacitors
    drawer.box(METAL4, R_CENTRE + 3.0, points["sense_current"] - 4.3, R_CENTRE + 6.0, y_top)
    drawer.box(METAL3, R_CENTRE + 3.0, north, R_CENTRE + 6.0, y_top)
    drawer.cuts(VIA3, R_CENTRE + 3.0, north, R_CENTRE + 6.0, y_top)
    drawer.box(METAL4, R_CENTRE - 1.5, sense_pad[1], R_CENTRE + 1.5, points["sense_tap"])
    drawer.box(METAL4, sense_pad[0], sense_pad[1], R_CENTRE + 1.5, sense_pad[3])
    drawer.box(METAL4, R_CENTRE + 3.0, ref_pad[1], R_CENTRE + 6.0, points["ref_tap_top"])

    for net, x in SOUTH_PINS.items():
        if net in SPINES:
            drawer.spine_extend(net, 0.0)
        drawer.pin(net, x, 0.0, width=SOUTH_PIN_WIDTH.get(net, 0.6))
    for net in ("VSS", "VDD", "nd"):
        drawer.spine_extend(net, y_top)
    for net, x in NORTH_PINS.items():
        drawer.pin(net, x, north, width=NORTH_PIN_WIDTH.get(net, 0.6), height=2.0)
    drawer.draw_spines()
    return cell


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw_trim(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/pa_core_trim.gds")
    box = cell.dbbox()
    print(f"pa_core_trim {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
