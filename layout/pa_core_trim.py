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
    x = 1.0
    for name in SPINES:
        width = SPINE_WIDTH.get(name, 0.6)
        if name == net:
            return x + width / 2
        x += width + SPINE_SPACE
    raise KeyError(net)


SPINE_END = spine_x(SPINES[-1]) + 0.3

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
    # Odd counts leave one unit each, paired with a dummy in the mirrored slot
    singles = [group for group, count in left.items() if count % 2]
    pairs = {group: count // 2 for group, count in left.items() if count // 2}
    pairs["dummy"] = half - sum(pairs.values())
    if pairs["dummy"] < len(singles):
        raise ValueError("array too small for its groups")

    # Spread every group evenly over the first half in row order
    placed = {group: 0 for group in pairs}
    for index in range(half):
        group = max(pairs, key=lambda name: pairs[name] * (index + 1) / half - placed[name])
        grid[index] = group
        grid[slots - 1 - index] = group
        placed[group] += 1
    dummy_slots = [index for index in range(half) if grid[index] == "dummy"]
    for group, index in zip(singles, dummy_slots[len(dummy_slots) // 2:]):
        grid[index] = group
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
        top_nets = sorted({top[g] for g in groups if isinstance(g, str)})
        tap_nets = sorted({g[1] for g in groups if not isinstance(g, str)})
        below = bottom_nets + tap_nets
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
                self.cuts(CONT, x + 0.5, row_y - 0.1, x + 1.3, row_y + height + 0.1)
                self.box(METAL1, x + 0.55, row_y - 0.05, x + 1.25, row_y + height + 0.05)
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


def draw_lv_array(drawer, x0, y0):
    """Common-centroid array of lv units, dummy ring around it."""
    rows, columns = 5, 55
    grid = cc_assign(rows, columns, LV_GROUPS)
    dummies = ["dummy"] * (columns + 4)
    y = y0
    for row in [dummies] + [["dummy", "dummy"] + line + ["dummy", "dummy"] for line in grid] + [dummies]:
        y = drawer.unit_row(LV_UNIT, x0, y, 2.6, row, {}, LV_DRAIN, "NB", tie_bottom=True)
    return y, x0 + 2.6 * (columns + 4)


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
    rows, columns = 7, 43
    grid = cc_assign(rows, columns, HV_GROUPS)
    dummies = ["dummy"] * (columns + 4)
    y = y0
    for row in [dummies] + [["dummy", "dummy"] + line + ["dummy", "dummy"] for line in grid] + [dummies]:
        y = drawer.unit_row(HV_UNIT, x0, y, 3.6, row, HV_SOURCE, HV_DRAIN, "IREF")
        drawer.substrate_tie(x0, x0 + 3.6 * (columns + 4), y + 0.3)
        y += 1.2
    return y


# PINS
# Labelled Metal3 pins at the north and south edges, x of the pin centre in the cell's own um.
# The two V_SENSE pins are one net: the north one carries the replica current into R_S, and
# the south one is the comparator's tap, taken at the R_S terminals (Kelvin).
NORTH_PINS = {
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
}
PIN_WIDTH = {"VSS": 2.0, "VDD": 2.0, "VDD_PA_REF": 2.0}


def draw_trim(layout):
    cell = layout.create_cell("pa_core_trim")
    drawer = Drawer(layout, cell)
    x0 = SPINE_END + 4.0

    y = draw_lv_array(drawer, x0, 12.0)[0]
    y = draw_switches(drawer, x0, y + 1.0)
    y = draw_hv_array(drawer, x0, y + 1.0)

    for net in SOUTH_PINS:
        if net in SPINES:
            drawer.spine_extend(net, 0.0)
            drawer.pin(net, SOUTH_PINS[net], 0.0, width=SPINE_WIDTH.get(net, 0.6))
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
