"""Draws pa_core from the kit's PCells into build/gds/pa_core.gds."""

import os
import sys

import klayout.db as pya

sys.modules.setdefault('pya', pya)
KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
for folder in ('python', 'python/pycell4klayout-api/source/python'):
    sys.path.append(os.path.join(KIT, folder))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYER = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'TopVia2': (133, 0), 'TopMetal2': (134, 0),
}
ROUTED = ['Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']
CUT = {  # via, size, space, enclosure
    'Metal2': ('Via2', 0.19, 0.29, 0.05),
    'Metal3': ('Via3', 0.19, 0.29, 0.05),
    'Metal4': ('Via4', 0.19, 0.29, 0.05),
    'Metal5': ('TopVia1', 0.42, 0.42, 0.42),
    'TopMetal1': ('TopVia2', 0.9, 1.06, 0.5),
}

# ROW GEOMETRY
# Every device row keeps its fingers vertical, its source strap in the lower half and its
# drain strap in the upper half on Metal2, and its poly gate strap above the fingers.
ROW_PITCH = 9.0
TIE = (-1.6, -1.0)
SLOT = 18.0

# RF-PART CELLS
HV = ('nmosHV', {'w': '120u', 'l': '0.45u', 'ng': '20'})
LV = ('nmos', {'w': '120u', 'l': '0.13u', 'ng': '20'})
REP_LV = ('nmos', {'w': '12u', 'l': '0.13u', 'ng': '2'})
GEN_LV = ('nmos', {'w': '24u', 'l': '0.13u', 'ng': '4'})
GEN_HV = ('nmosHV', {'w': '72u', 'l': '0.45u', 'ng': '12'})
GEN_P = ('pmos', {'w': '40u', 'l': '1u', 'ng': '4'})
R_GATE = ('rppd', {'w': '0.5u', 'l': '4u'})
R_CAS = ('rppd', {'w': '2u', 'l': '0.8u'})
C_GATE = ('cmim', {'w': '66.4u', 'l': '66.4u'})
C_CAS = ('cmim', {'w': '71.6u', 'l': '71.6u'})
C_NEUT = ('cmim', {'w': '25.5u', 'l': '25.5u'})


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Drawing:
    """Net-tagged rectangles on the routing metals, with the cuts between them made last."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYER.items()}
        self.wires = {name: [] for name in ROUTED}
        self.variants = {}

    def shape(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(box(x1, y1, x2, y2))

    def wire(self, layer, net, x1, y1, x2, y2):
        self.wires[layer].append((net, box(x1, y1, x2, y2)))

    def pcell(self, kind):
        name, params = kind
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, 'SG13_dev', params)
        return self.variants[key]

    def place(self, kind, x, y, mirror=False):
        variant = self.pcell(kind)
        trans = pya.Trans(pya.Trans.R0, um(x), um(y))
        if mirror:
            trans = pya.Trans(pya.Trans.M90, um(x) + variant.bbox().right + variant.bbox().left, um(y))
        self.cell.insert(pya.CellInstArray(variant.cell_index(), trans))
        return variant, trans

    def cuts(self, layer, x1, y1, x2, y2, size, space, enclosure, grid=True):
        """Fills a rectangle with cuts on a global grid, so that neighbouring fills keep their space."""
        pitch = size + space
        left, right = x1 + enclosure, x2 - enclosure
        bottom, top = y1 + enclosure, y2 - enclosure
        if grid:
            # the x grid is symmetric about the centre line, so mirrored fills are equal
            origin = (EAST - size) / 2
            col = int(-(-(left - origin) // pitch))
            row0 = int(-(-bottom // pitch))
            xs = []
            while origin + col * pitch + size <= right + 1e-9:
                xs.append(origin + col * pitch)
                col += 1
            ys = []
            row = row0
            while row * pitch + size <= top + 1e-9:
                ys.append(row * pitch)
                row += 1
            # a narrow overlap gets one centred line of cuts
            if not xs and right - left >= size - 1e-9:
                xs = [(left + right - size) / 2]
            if not ys and top - bottom >= size - 1e-9:
                ys = [(bottom + top - size) / 2]
        else:
            nx = int((right - left + space) // pitch)
            ny = int((top - bottom + space) // pitch)
            x0 = (left + right - nx * pitch + space) / 2
            y0 = (bottom + top - ny * pitch + space) / 2
            xs = [x0 + i * pitch for i in range(nx)]
            ys = [y0 + j * pitch for j in range(ny)]
        shapes = self.cell.shapes(self.index[layer])
        for x in xs:
            for y in ys:
                shapes.insert(box(x, y, x + size, y + size))
        return len(xs) * len(ys)

    def finish(self):
        """Draws the routing metals, checks them for shorts and cuts every same-net overlap."""
        regions = {}
        for layer in ROUTED:
            nets = {}
            for net, shape in self.wires[layer]:
                nets.setdefault(net, pya.Region()).insert(shape)
            for net in nets:
                nets[net].merge()
            names = sorted(nets)
            for i, first in enumerate(names):
                for second in names[i + 1:]:
                    touch = nets[first].interacting(nets[second])
                    if not touch.is_empty():
                        raise SystemExit(f'{layer}: {first} touches {second} at {touch.bbox()}')
            regions[layer] = nets
            for region in nets.values():
                self.cell.shapes(self.index[layer]).insert(region)
        counts = {}
        for lower, upper in zip(ROUTED, ROUTED[1:]):
            via, size, space, enclosure = CUT[lower]
            for net, region in regions[lower].items():
                if net not in regions[upper]:
                    continue
                overlap = (region & regions[upper][net]).merged()
                for piece in overlap.each():
                    for part in piece.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
                        b = part.bbox()
                        n = self.cuts(via, b.left / 1000, b.bottom / 1000, b.right / 1000,
                                      b.top / 1000, size, space, enclosure)
                        counts[(via, net)] = counts.get((via, net), 0) + n
        return regions, counts

    def label(self, layer, net, x, y, half=0.5):
        spec = LAYER[layer]
        pin = self.layout.layer(spec[0], 2)
        self.cell.shapes(pin).insert(box(x - half, y - half, x + half, y + half))
        self.cell.shapes(pin).insert(pya.Text(net, pya.Trans(um(x), um(y))))


# DEVICE ROWS

def fingers(variant, layout, layer):
    index = layout.layer(*LAYER[layer])
    found = sorted({(s.bbox().left, s.bbox().right, s.bbox().bottom, s.bbox().top)
                    for s in variant.shapes(index).each() if s.is_box() or s.is_polygon()})
    return [tuple(v / 1000 for v in item) for item in found]


def device_row(d, kind, xs, base, height, mirror=False):
    """Places cells and draws their Metal1 strips, Via1 to the straps and the gate strap.

    Returns (source strips, drain strips) as x centres; straps are drawn by the caller."""
    lines = {'S': [], 'D': []}
    for x in xs:
        variant, trans = d.place(kind, x, base, mirror)
        strips = [s for s in fingers(variant, d.layout, 'Metal1') if s[3] - s[2] > 1.0]
        polys = fingers(variant, d.layout, 'GatPoly')
        offset = x
        flip = (lambda v: trans.disp.x / 1000 - v) if mirror else (lambda v: offset + v)
        centres = sorted(flip((s[0] + s[1]) / 2) for s in strips)
        gates = sorted((min(flip(p[0]), flip(p[1])), max(flip(p[0]), flip(p[1]))) for p in polys)
        for i, c in enumerate(centres):
            d.shape('Metal1', c - 0.13, base, c + 0.13, base + height)
            lo, hi = (0.2, height / 2 - 0.2) if i % 2 == 0 else (height / 2 + 0.2, height - 0.2)
            y = base + lo + 0.15
            while y + 0.19 <= base + hi - 0.15 + 1e-9:
                d.shape('Via1', c - 0.095, y, c + 0.095, y + 0.19)
                y += 0.48
            lines['S' if i % 2 == 0 else 'D'].append(c)
        g1, g2 = gates[0][0] - 0.1, gates[-1][1] + 0.1
        d.shape('GatPoly', g1, base + height + 0.18, g2, base + height + 0.88)
        for gl, gr in gates:
            gc = (gl + gr) / 2
            d.shape('Cont', gc - 0.08, base + height + 0.45, gc + 0.08, base + height + 0.61)
        d.shape('Metal1', g1, base + height + 0.38, g2, base + height + 0.78)
        x = g1 + 0.1
        while x + 0.19 <= g2 - 0.1:
            d.shape('Via1', x, base + height + 0.485, x + 0.19, base + height + 0.675)
            x += 0.6
    return lines


def straps(d, nets, x1, x2, base, height):
    """Source, drain and gate straps of one group of cells on Metal2."""
    source, drain, gate = nets
    d.wire('Metal2', source, x1, base + 0.2, x2, base + height / 2 - 0.2)
    d.wire('Metal2', drain, x1, base + height / 2 + 0.2, x2, base + height - 0.2)
    d.wire('Metal2', gate, x1, base + height + 0.38, x2, base + height + 0.78)


def ptap(d, x1, y1, x2, y2, skip=()):
    """Substrate tie: Activ in pSD with one line of contacts under Metal1.

    Contacts are left out inside the spans in skip, where a crossing tie brings its own."""
    d.shape('Activ', x1, y1, x2, y2)
    d.shape('pSD', x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    d.shape('Metal1', x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    horizontal = x2 - x1 > y2 - y1
    if horizontal:
        yc = (y1 + y2) / 2
        x = x1 + 0.2
        while x + 0.16 <= x2 - 0.2:
            if not any(a - 0.3 < x + 0.16 and x < b + 0.3 for a, b in skip):
                d.shape('Cont', x, yc - 0.08, x + 0.16, yc + 0.08)
            x += 0.5
    else:
        xc = (x1 + x2) / 2
        y = y1 + 0.2
        while y + 0.16 <= y2 - 0.2:
            if not any(a - 0.3 < y + 0.16 and y < b + 0.3 for a, b in skip):
                d.shape('Cont', xc - 0.08, y, xc + 0.08, y + 0.16)
            y += 0.5


# FLOORPLAN
# Slots of 18 um: P side 0 to 9, centre 10 to 12, N side 13 to 22. The N side is the mirror
# image of the P side about the centre line, stripe for stripe.
SIDE_SLOTS = 10
CENTRE = 3
SLOTS = 2 * SIDE_SLOTS + CENTRE
EAST = (SLOTS - 1) * SLOT + 16.9  # east edge of the last hv Activ
AXIS = EAST / 2
LV_ROWS = [0.0, ROW_PITCH]
HV_ROWS = [2 * ROW_PITCH + k * ROW_PITCH for k in range(6)]
H = 6.0  # finger width of every core, replica and generator cell
TOP_TIE = HV_ROWS[-1] + ROW_PITCH + TIE[0]
NORTH_BAR = (TOP_TIE + 1.6, TOP_TIE + 4.6)
TAP_BAR = (NORTH_BAR[0] - 2.0, NORTH_BAR[1] + 4.0)  # TopMetal2 tap bars over the vcas bar
GATE_BAR = (-6.0, -3.0)
RING = (-1.6, EAST + 1.0)


def slot_x(index):
    return index * SLOT


def mirror_x(x):
    return EAST - x


def stripe(d, net, slot, rel, y1, y2, layer='Metal3', mirror=False):
    x0 = slot_x(slot)
    a, b = rel
    if mirror:
        a, b = 16.9 - b, 16.9 - a
    d.wire(layer, net, x0 + a, y1, x0 + b, y2)
    return x0 + a, x0 + b


def hv_row_oxide(d, x1, x2, base):
    d.shape('ThickGateOx', x1 - 0.27, base - 0.52, x2 + 0.27, base + H + 0.52)


def draw_rows(d):
    """Core sides, replica and generator in one array of rows inside one substrate ring."""
    lv_top, hv_bottom, hv_top = LV_ROWS[-1], HV_ROWS[0], HV_ROWS[-1]
    p_span = (0.0, slot_x(SIDE_SLOTS - 1) + 16.9)
    n_span = (slot_x(SIDE_SLOTS + CENTRE), EAST)
    c = [slot_x(SIDE_SLOTS + j) for j in range(CENTRE)]

    # hv rows
    for base in HV_ROWS:
        device_row(d, HV, [slot_x(i) for i in range(SIDE_SLOTS)], base, H)
        device_row(d, HV, [slot_x(SIDE_SLOTS + CENTRE + i) for i in range(SIDE_SLOTS)], base, H, mirror=True)
        device_row(d, HV, [c[0]], base, H)
        device_row(d, HV, [c[2]], base, H, mirror=True)
        straps(d, ('x_p', 'TAP_P', 'vcas'), *p_span, base, H)
        straps(d, ('x_n', 'TAP_N', 'vcas'), *n_span, base, H)
        straps(d, ('x_rep', 'V_SENSE', 'vcas'), c[0], c[0] + 16.9, base, H)
        straps(d, ('x_rep', 'V_SENSE', 'vcas'), c[2], c[2] + 16.9, base, H)
        d.shape('ThickGateOx', -0.27, base - 0.52, EAST + 0.27, base + H + 0.52)
    device_row(d, GEN_HV, [c[1] + 3.45], hv_bottom, H)
    straps(d, ('x_gen', 'gd', 'vcas'), c[1], c[1] + 16.9, hv_bottom, H)

    # lv rows
    for base in LV_ROWS:
        device_row(d, LV, [slot_x(i) for i in range(SIDE_SLOTS)], base, H)
        device_row(d, LV, [slot_x(SIDE_SLOTS + CENTRE + i) for i in range(SIDE_SLOTS)], base, H, mirror=True)
        device_row(d, REP_LV, [c[0] + 0.25 + 1.7 * i for i in range(10)], base, H)
        device_row(d, REP_LV, [c[2] + 0.25 + 1.7 * i for i in range(10)], base, H)
        straps(d, ('VSS', 'x_p', 'gate_p'), *p_span, base, H)
        straps(d, ('VSS', 'x_n', 'gate_n'), *n_span, base, H)
        straps(d, ('VSS', 'x_rep', 'VG_IN'), c[0], c[0] + 16.9, base, H)
        straps(d, ('VSS', 'x_rep', 'VG_IN'), c[2], c[2] + 16.9, base, H)
    device_row(d, GEN_LV, [c[1] + 7.3], lv_top, H)
    straps(d, ('VSS', 'x_gen', 'VG_IN'), c[1], c[1] + 16.9, lv_top, H)

    # substrate ring and row ties
    west, east = RING
    ties = [b + TIE[0] for b in LV_ROWS + HV_ROWS] + [TOP_TIE]
    for y in ties:
        ptap(d, west, y, east + 0.6, y + 0.6)
        d.wire('Metal2', 'VSS', west + 0.05, y + 0.05, east + 0.55, y + 0.55)
        x = west + 0.3
        while x + 0.19 <= east + 0.3:
            d.shape('Via1', x, y + 0.205, x + 0.19, y + 0.395)
            x += 0.6
    spans = [(y, y + 0.6) for y in ties]
    ptap(d, west, ties[0], west + 0.6, TOP_TIE + 0.6, skip=spans)
    ptap(d, east, ties[0], east + 0.6, TOP_TIE + 0.6, skip=spans)

    # STRIPES ON METAL3
    lv_d = (LV_ROWS[0] + H / 2 + 0.2, lv_top + H / 2 - 0.2)
    south = -14.0
    for side in range(2):
        mirror = side == 1
        tap, x, gate = ('TAP_P', 'x_p', 'gate_p') if side == 0 else ('TAP_N', 'x_n', 'gate_n')
        for i in range(SIDE_SLOTS):
            slot = i if side == 0 else SIDE_SLOTS + CENTRE + i
            t = stripe(d, tap, slot, (0.0, 7.0), hv_bottom + H / 2 + 0.2, hv_top + H - 0.2, mirror=mirror)
            for layer in ('Metal4', 'Metal5', 'TopMetal1'):
                d.wire(layer, tap, t[0], hv_bottom + H / 2 + 0.2, t[1], hv_top + H - 0.2)
            stripe(d, x, slot, (7.6, 14.6), LV_ROWS[0] + H / 2 + 0.2, hv_top + H / 2 - 0.2, mirror=mirror)
            for layer in ('Metal4', 'Metal5'):
                stripe(d, x, slot, (7.6, 14.6), hv_bottom + 0.2, hv_top + H / 2 - 0.2, layer=layer, mirror=mirror)
            stripe(d, 'vcas', slot, (15.2, 16.8), hv_bottom + H + 0.3, NORTH_BAR[1], mirror=mirror)
            stripe(d, 'VSS', slot, (0.0, 7.0), TIE[0] + 0.05, lv_top + H / 2 - 0.2, mirror=mirror)
            stripe(d, gate, slot, (15.2, 16.8), GATE_BAR[0], lv_top + H + 0.9, mirror=mirror)
    for slot, mirror in ((SIDE_SLOTS, False), (SIDE_SLOTS + 2, True)):
        stripe(d, 'V_SENSE', slot, (0.0, 5.0), south, hv_top + H - 0.2, mirror=mirror)
        stripe(d, 'x_rep', slot, (5.6, 10.6), LV_ROWS[0] + H / 2 + 0.2, hv_top + H / 2 - 0.2, mirror=mirror)
        stripe(d, 'vcas', slot, (11.2, 12.8), hv_bottom + H + 0.3, NORTH_BAR[1], mirror=mirror)
        stripe(d, 'VSS', slot, (11.2, 14.2), TIE[0] + 0.05, lv_top + H / 2 - 0.2, mirror=mirror)
        stripe(d, 'VG_IN', slot, (14.8, 16.4), -10.0, lv_top + H + 0.9, mirror=mirror)
    # the two replica columns share x_rep
    base = HV_ROWS[1]
    d.wire('Metal4', 'x_rep', slot_x(SIDE_SLOTS) + 5.6, base + 0.2, mirror_x(slot_x(SIDE_SLOTS) + 5.6), base + 2.8)
    g = SIDE_SLOTS + 1
    stripe(d, 'gd', g, (0.0, 3.0), -30.0 + H / 2 + 2.2, hv_bottom + H - 0.2)
    stripe(d, 'x_gen', g, (3.6, 6.6), lv_top + H / 2 + 0.2, hv_bottom + H / 2 - 0.2)
    stripe(d, 'VSS', g, (7.2, 10.2), TIE[0] + 0.05, lv_top + H / 2 - 0.2)
    stripe(d, 'VG_IN', g, (10.8, 12.4), -10.0, lv_top + H + 0.9)
    stripe(d, 'vcas', g, (13.0, 14.6), -15.5, NORTH_BAR[1])

    # NORTH CASCODE BAR, SOUTH GATE BARS
    d.wire('Metal3', 'vcas', VCAS_EDGE[0], NORTH_BAR[0], mirror_x(VCAS_EDGE[0]), NORTH_BAR[1])

    # VSS PLATE OVER THE LV ROWS
    for layer in ('Metal4', 'Metal5', 'TopMetal1', 'TopMetal2'):
        d.wire(layer, 'VSS', VSS_EDGE[0], -1.5, mirror_x(VSS_EDGE[0]), lv_top + H + 0.9)

    # TAP COMBS
    # One TopMetal2 finger over each drain stripe, joined by the north bar, because a plate
    # wider than 30 um would need slits.
    for i in range(SIDE_SLOTS):
        for slot, mirror, net in ((i, False, 'TAP_P'), (SIDE_SLOTS + CENTRE + i, True, 'TAP_N')):
            stripe(d, net, slot, (0.0, 12.0), hv_bottom + H / 2 + 0.2, TAP_BAR[1],
                   layer='TopMetal2', mirror=mirror)
    for net, (x1, x2) in (('TAP_P', p_span), ('TAP_N', n_span)):
        d.wire('TopMetal2', net, x1, TAP_BAR[0], x2, TAP_BAR[1])
    d.label('TopMetal2', 'TAP_P', (p_span[0] + p_span[1]) / 2, NORTH_BAR[1] + 2.0)
    d.label('TopMetal2', 'TAP_N', (n_span[0] + n_span[1]) / 2, NORTH_BAR[1] + 2.0)
    d.label('TopMetal2', 'VSS', AXIS, lv_top / 2)
    return p_span, n_span


# CASCODE NEUTRALIZATION
# Two MIMs north of the centre column, mirror images: the west one from x_p to TAP_N, the
# east one from x_n to TAP_P. Each x node reaches its MIM on a Metal4 and Metal5 bus joined to
# its ten x stripes. TAP_N crosses west on TopMetal1 under the tap bars' level, TAP_P crosses
# east on TopMetal2 over the MIMs, so the two crossings sit on different metals.
NEUT = 25.5
NEUT_BUS = (TAP_BAR[1] + 1.0, TAP_BAR[1] + 8.0)  # x buses, 7 um for the 3 GHz current
NEUT_Y = NEUT_BUS[1] - 1.0                           # lower edge of both MIMs


def draw_neutralization(d, p_span, n_span):
    west_x = AXIS - 1.5 - NEUT
    east_x = mirror_x(west_x + NEUT)
    d.place(C_NEUT, west_x, NEUT_Y)
    d.place(C_NEUT, east_x, NEUT_Y)
    hv_bottom, hv_top = HV_ROWS[0], HV_ROWS[-1]
    for side in range(2):
        mirror = side == 1
        mx = mirror_x if mirror else (lambda v: v)
        x = 'x_p' if side == 0 else 'x_n'
        for i in range(SIDE_SLOTS):
            slot = i if side == 0 else SIDE_SLOTS + CENTRE + i
            for layer in ('Metal4', 'Metal5'):
                stripe(d, x, slot, (7.6, 14.6), hv_top + H / 2 - 1.0, NEUT_BUS[1], layer=layer,
                       mirror=mirror)
        for layer in ('Metal4', 'Metal5'):
            d.wire(layer, x, mx(7.6), NEUT_BUS[0], mx(west_x + 1.0), NEUT_BUS[1])

    # TAP_N: from under its tap bar on TopMetal1, west to the top plate of the west MIM
    d.wire('TopMetal1', 'TAP_N', west_x + 0.44, NORTH_BAR[0], n_span[0] + 16.0, TAP_BAR[1])
    d.wire('TopMetal1', 'TAP_N', west_x + 0.44, NORTH_BAR[0], west_x + NEUT - 0.44, NEUT_Y + NEUT - 0.44)
    # TAP_P: north from its tap bar on TopMetal2, east over both MIMs, down onto the east one
    d.wire('TopMetal1', 'TAP_P', east_x + 0.44, NEUT_Y + 0.44, east_x + NEUT - 0.44, NEUT_Y + NEUT - 0.44)
    top = NEUT_Y + NEUT + 2.5
    d.wire('TopMetal2', 'TAP_P', p_span[1] - 12.0, TAP_BAR[0], p_span[1], top + 4.0)
    d.wire('TopMetal2', 'TAP_P', p_span[1] - 12.0, top, east_x + NEUT - 1.0, top + 4.0)
    d.wire('TopMetal2', 'TAP_P', east_x + 1.0, NEUT_Y + 1.0, east_x + NEUT - 1.0, top + 4.0)


VCAS_EDGE = (-50.0, -46.0)
VSS_EDGE = (-62.0, -55.0)
C_GATE_Y = -70.5   # lower edge of the gate coupling MIMs
C_CAS_Y = -149.2   # lower edge of the cascode MIMs
BAND = (-76.2, -71.9)  # vcas bus between the two MIM rows


def mim_row(d, kind, side_east, count, y, size, mirror):
    """Equal MIM units in a row, the last one ending at side_east (mirrored for the N side).

    Returns the Metal5 spans and the TopMetal1 plates in drawing coordinates."""
    plates = []
    for k in range(count):
        m5_right = side_east - k * (size + 1.2 + 1.0)
        x = m5_right - 0.6 - size
        if mirror:
            x = mirror_x(x + size)
        d.place(kind, x, y)
        plates.append((x, y, x + size, y + size))
    return plates


def draw_south(d, p_span, n_span):
    """Gate bars and coupling MIMs, cascode MIMs, gate feeds and the centre column's foot."""
    for side in range(2):
        mirror = side == 1
        mx = mirror_x if mirror else (lambda v: v)
        gate, drv = ('gate_p', 'DRV_P') if side == 0 else ('gate_n', 'DRV_N')
        east = p_span[1]

        # gate coupling MIMs under their M5 gate bar
        gates = mim_row(d, C_GATE, east, 3, C_GATE_Y, 66.4, mirror)
        west = east - 3 * 67.6 - 2 * 1.0
        for layer in ('Metal3', 'Metal4', 'Metal5'):
            d.wire(layer, gate, mx(west + 0.6), GATE_BAR[0], mx(east), GATE_BAR[1])
        for x1, y1, x2, y2 in gates:
            d.wire('TopMetal1', drv, x1 + 0.44, y1 + 0.44, x2 - 0.44, y2 - 0.44)
        # drive comb on TopMetal2 over the top plates
        for top in (-7.0, -25.0, -43.0):
            d.wire('TopMetal2', drv, mx(west + 1.04), top - 12.0, mx(east - 1.04), top)
        d.wire('TopMetal2', drv, mx(east - 13.04), -55.0, mx(east - 1.04), -7.0)
        d.label('TopMetal2', drv, mx(east - 7.0), -31.0)

        # cascode MIMs, three under the P side and two under the N side
        count = 3 if side == 0 else 2
        cas = mim_row(d, C_CAS, east, count, C_CAS_Y, 71.6, mirror)
        cas_west = east - count * 72.8 - (count - 1) * 1.0
        for x1, y1, x2, y2 in cas:
            d.wire('TopMetal1', 'vcas', x1 + 0.44, y1 + 0.44, x2 - 0.44, y2 - 0.44)
        # TopMetal2 comb over the top plates. Its north finger runs on into the vcas bus, so
        # no slot narrower than 5 um lies along a finger wider than 5 um (TM2.bR); the other
        # fingers keep 6 um between them.
        for bottom, top in ((-91.0, BAND[0]), (-109.0, -97.0), (-127.0, -115.0), (-145.0, -133.0)):
            d.wire('TopMetal2', 'vcas', mx(cas_west + 1.04), bottom, mx(east - 1.04), top)
        d.wire('TopMetal2', 'vcas', mx(cas_west + 1.04), -145.0, mx(cas_west + 13.04), BAND[1])
        for layer in ('Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2'):
            d.wire(layer, 'vcas', mx(VCAS_EDGE[0] if layer == 'Metal3' else cas_west + 1.04), BAND[0],
                   mx(east), BAND[1])
        d.wire('Metal3', 'vcas', mx(VCAS_EDGE[0]), BAND[0], mx(VCAS_EDGE[1]), NORTH_BAR[1])

        # VSS foot under the cascode MIMs, tied to the plate over the lv rows by the edge strip
        d.wire('Metal5', 'VSS', mx(VSS_EDGE[0]), -158.0, mx(east), C_CAS_Y - 0.2)
        for layer in ('TopMetal1', 'TopMetal2'):
            d.wire(layer, 'VSS', mx(VSS_EDGE[0]), -158.0, mx(east), -151.0)
        d.wire('TopMetal2', 'VSS', mx(VSS_EDGE[0]), -158.0, mx(VSS_EDGE[1]), 0.0)

        # gate feed from VG_IN
        x = 171.9
        xr = mx(x + 0.5) if mirror else x
        d.place(R_GATE, xr, -12.0)
        x1, x2 = xr, xr + 0.5
        d.shape('Metal1', x1 + 0.02, -7.9, x2 - 0.02, -7.2)
        d.shape('Via1', x1 + 0.155, -7.6, x1 + 0.345, -7.41)
        d.wire('Metal2', gate, x1 - 0.1, -7.8, x2 + 0.1, -3.2)
        d.shape('Metal1', x1 + 0.02, -12.8, x2 - 0.02, -12.1)
        d.shape('Via1', x1 + 0.155, -12.6, x1 + 0.345, -12.41)
        d.wire('Metal2', 'VG_IN', x1 - 0.1, -13.0, x2 + 0.1, -12.0)
        d.wire('Metal3', 'VG_IN', x1 - 0.1, -13.0, x2 + 0.1, -8.5)

    # CENTRE FOOT
    left = 171.8
    d.wire('Metal4', 'VG_IN', left, -10.0, mirror_x(left), -8.5)
    d.label('Metal4', 'VG_IN', AXIS, -9.25)
    c0 = slot_x(SIDE_SLOTS)
    d.wire('Metal4', 'V_SENSE', c0, -14.0, mirror_x(c0), -12.5)
    d.label('Metal4', 'V_SENSE', AXIS, -13.25)

    # generator load: pmos diode and its copy in one NWell
    base, h = -30.0, 10.0
    g = slot_x(SIDE_SLOTS + 1)
    device_row(d, GEN_P, [g + 1.0], base, h)
    device_row(d, GEN_P, [g + 9.0], base, h)
    d.wire('Metal2', 'VDD_PA_REF', g + 1.0, base + 0.2, g + 14.9, base + h / 2 - 0.2)
    d.wire('Metal2', 'gd', g + 1.0, base + h / 2 + 0.2, g + 6.9, base + h - 0.2)
    d.wire('Metal2', 'nd', g + 9.0, base + h / 2 + 0.2, g + 14.9, base + h - 0.2)
    d.wire('Metal2', 'gd', g + 1.0, base + h + 0.38, g + 14.9, base + h + 0.78)
    d.shape('NWell', g + 0.5, -33.5, g + 15.5, base + h + 0.31)
    d.shape('Activ', g + 1.0, -32.6, g + 14.8, -32.0)
    d.shape('Metal1', g + 1.05, -32.55, g + 14.75, -32.05)
    d.wire('Metal2', 'VDD_PA_REF', g + 1.05, -32.55, g + 14.75, -32.05)
    x = g + 1.2
    while x + 0.44 <= g + 14.6:
        d.shape('Cont', x, -32.38, x + 0.16, -32.22)
        d.shape('Via1', x + 0.25, -32.395, x + 0.44, -32.205)
        x += 0.6
    d.wire('Metal3', 'nd', g + 9.2, -40.0, g + 11.2, base + h - 0.2)

    # cascode feed from VDD_PA_REF
    xr = g + 12.6
    d.place(R_CAS, xr, -17.0)
    d.shape('Metal1', xr + 0.02, -16.07, xr + 1.98, -15.3)
    d.shape('Via1', xr + 0.905, -15.65, xr + 1.095, -15.46)
    d.wire('Metal2', 'vcas', xr, -15.9, xr + 2.0, -15.0)
    d.shape('Metal1', xr + 0.02, -17.9, xr + 1.98, -17.13)
    d.shape('Via1', xr + 0.905, -17.75, xr + 1.095, -17.56)
    d.wire('Metal2', 'VDD_PA_REF', xr, -18.0, xr + 2.0, -17.3)
    d.wire('Metal3', 'VDD_PA_REF', xr, -40.0, xr + 2.0, -17.3)
    d.label('Metal3', 'VDD_PA_REF', xr + 1.0, -39.0)


TRIM_TOP = -170.0  # north edge of the trim block, under the VSS foot


def draw_trim_block(d):
    """Places pa_core_trim under the core on the centre line and routes to its edge pins.

    The jogs run on Metal4 in the channel above the trim block, each on its own level."""
    import pa_core_trim
    trim = pa_core_trim.draw_trim(d.layout)
    bbox = trim.dbbox()
    ox = AXIS - pa_core_trim.R_CENTRE
    oy = TRIM_TOP - bbox.top
    d.cell.insert(pya.CellInstArray(trim.cell_index(), pya.Trans(um(ox), um(oy))))
    north = {net: ox + x for net, x in pya_items(pa_core_trim.NORTH_PINS)}
    south = {net: ox + x for net, x in pya_items(pa_core_trim.SOUTH_PINS)}
    y_pin = TRIM_TOP - 2.0

    levels = {'V_SENSE': TRIM_TOP + 1.5, 'VDD_PA_REF': TRIM_TOP + 4.5, 'nd': TRIM_TOP + 7.5}
    g = slot_x(SIDE_SLOTS + 1)
    columns = {'V_SENSE': (slot_x(SIDE_SLOTS), slot_x(SIDE_SLOTS) + 5.0, -14.0),
               'VDD_PA_REF': (g + 12.6, g + 14.6, -40.0),
               'nd': (g + 9.2, g + 11.2, -40.0)}
    widths = {'V_SENSE': 1.4, 'VDD_PA_REF': 4.0, 'nd': 0.6}
    for net, level in levels.items():
        x1, x2, top = columns[net]
        d.wire('Metal3', net, x1, level, x2, top)
        pin = north[net]
        half = widths[net] / 2
        d.wire('Metal3', net, pin - half, y_pin, pin + half, level + 1.5)
        d.wire('Metal4', net, min(pin - half, x1), level, max(pin + half, x2), level + 1.5)

    # VSS into the foot of the P side, VDD labelled at its pin
    x = north['VSS']
    d.wire('Metal3', 'VSS', x - 1.0, y_pin, x + 1.0, -152.0)
    d.wire('Metal4', 'VSS', x - 1.0, TRIM_TOP + 0.5, x + 1.0, -152.0)
    x = north['VDD']
    d.wire('Metal3', 'VDD', x - 0.3, y_pin, x + 0.3, TRIM_TOP + 1.0)
    d.label('Metal3', 'VDD', x, TRIM_TOP + 0.5, half=0.3)

    # south pins brought out as the ports they serve
    bottom = oy + bbox.bottom
    for net, x in south.items():
        half = 1.0 if net in ('VSS', 'VDD') else 0.3
        d.wire('Metal3', net, x - half, bottom - 3.0, x + half, bottom + 1.0)
        if net not in ('VSS', 'VDD', 'V_SENSE'):
            d.label('Metal3', net, x, bottom - 2.0, half=0.3)
    return trim


def pya_items(table):
    return sorted(table.items())


def draw(layout):
    top = layout.create_cell('pa_core')
    d = Drawing(layout, top)
    LAYER['ThickGateOx'] = (44, 0)
    d.index['ThickGateOx'] = layout.layer(44, 0)
    p_span, n_span = draw_rows(d)
    draw_neutralization(d, p_span, n_span)
    draw_south(d, p_span, n_span)
    if os.path.exists(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'pa_core_trim.py')):
        sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
        draw_trim_block(d)
    regions, counts = d.finish()
    return top, d, counts


def main():
    layout = pya.Layout()
    layout.technology_name = 'sg13g2'
    layout.dbu = 0.001
    top, d, counts = draw(layout)
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/pa_core.gds'
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    for key in sorted(counts):
        print(f'{key[0]} {key[1]}: {counts[key]}')


if __name__ == '__main__':
    main()
