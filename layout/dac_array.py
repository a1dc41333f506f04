# usage: python3 layout/dac_array.py OUT.gds [OUT.png]
import sys

import gdstk

# LAYERS
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, NWELL = (93, 44), (94, 20), (125, 44), (64, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)

# All sizes in nm, so that every vertex stays on the 5 nm grid.
WIDTH = 4000                  # every finger 4 um wide; the refp pfet is three of them
TILE_Y = 9750
# gatep and gaten a double pitch from their neighbours: the bootstrap drives them
GATE_TRACK = [500, 1460] + [2420 + 480 * k for k in range(8)]
DIFF_X = GATE_TRACK[-1] + 780
SD_TRACK = [DIFF_X + WIDTH + 600 + 720 * k for k in range(6)]    # sources and bodies
BOTTOM_X = SD_TRACK[-1] + 480                                    # bottom plate's riser
STRIP_END = BOTTOM_X + 200
PLATE_X, PLATE_Y, PLATE = STRIP_END + 1020, 800, 8150
CAPM_END = PLATE_X + 200 + 7750
# Both top-plate trunks on met3, capm.11 needs 1.34 um from capm; the far side's straps cross the
# near trunk. Trunks 0.34 wide, 2.66 um apart and 3 um from the mirrored column's: topp to topn
# loads the summing nodes twice, as a differential load.
NEAR_X = (CAPM_END + 1400, CAPM_END + 1740)
FAR_X = (CAPM_END + 4400, CAPM_END + 4740)
TILE_X = FAR_X[1] + 1500
EAR_END = PLATE_X + PLATE + 750                 # dummy's met3 ear
TAB_Y = 4875
STACK_Y = 1000
VIA3_INSET = 2000
STRAP_HALF = 250
BUS_PITCH = 1000
ROWS_TOP = 6 * TILE_Y
# met4 top-plate buses between vss shields, so that each sees the same neighbours; 1.5 um gaps,
# as the shields load the summing nodes
SHIELD_LOW = (ROWS_TOP + 700, ROWS_TOP + 1200)
TOPP_BUS = (ROWS_TOP + 2700, ROWS_TOP + 3200)
SHIELD_MID = (ROWS_TOP + 4700, ROWS_TOP + 5200)
TOPN_BUS = (ROWS_TOP + 6700, ROWS_TOP + 7200)
SHIELD_HIGH = (ROWS_TOP + 8700, ROWS_TOP + 9200)
SWITCH_Y = ROWS_TOP + 10200
LINK_Y = {"p1": SWITCH_Y + 4600, "p2": SWITCH_Y + 5600, "vcmi": SWITCH_Y + 6600}
# Order the buses so that each p line has the n line's neighbours at the same distances.
BUS_ORDER = ["vss", "gatep", "vdd", "inp", "refp", "refn", "refp", "inn", "vdd", "gaten", "vss"]
TRACK_BOTTOM = -1000 - BUS_PITCH * len(BUS_ORDER)
SD_NETS = ["inp", "inn", "refp", "refn", "vdd", "vss"]

# COMMON CENTROID
# P at the corners and the centre, N on the edges: both linear and quadratic gradients cancel.
# Each p unit sits beside the n unit of the same index. Rows counted from the bottom.
# Columns 2 and 4 are the mirror images of columns 1 and 3 with p and n exchanged.
PLACE = [["p0", "n0", "n4", "p4"],
         ["n1", "p1", "p5", "n5"],
         ["n6", "p6", "p2", "n2"],
         ["p7", "n7", "n3", "p3"]]


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.flip = None        # x of the mirror's axis, doubled

    def rect(self, layer, x0, y0, x1, y1):
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        if self.flip is not None:
            x0, x1 = self.flip - x1, self.flip - x0
        for v in (x0, y0, x1, y1):
            assert v % 5 == 0, v
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, xc, yc, size):
        self.rect(layer, xc - size // 2, yc - size // 2, xc + size // 2, yc + size // 2)

    def label(self, layer, text, x, y):
        """on the metal's own layer, texttype 5; LVS ignores 0/0 labels"""
        if self.flip is not None:
            x = self.flip - x
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=5))

    def via1(self, x, y):
        """via1 on a met1 line; the met1 pad is 0.29 tall for via.4a"""
        self.rect(VIA1, x - 75, y - 75, x + 75, y + 75)
        self.rect(MET1, x - 160, y - 145, x + 160, y + 145)

    def via2(self, x, y):
        self.rect(VIA2, x - 100, y - 100, x + 100, y + 100)
        self.rect(MET2, x - 185, y - 185, x + 185, y + 185)

    def contact_row(self, x0, ylow, cut, wide):
        """licon row in a diffusion, li1 strip, mcon row, met1 strip to the tracks"""
        n = (wide - 120 - 170) // 340 + 1
        start = x0 + (wide - (n - 1) * 340 - 170) // 2
        for k in range(n):
            self.rect(LICON, start + 340 * k, ylow, start + 340 * k + 170, ylow + 170)
        li0, li1 = start - 80, start + (n - 1) * 340 + 170 + 80
        self.rect(LI, li0, ylow, li1, ylow + 170)
        m = (li1 - li0 - 170) // 360 + 1
        mstart = li0 + (li1 - li0 - (m - 1) * 360 - 170) // 2
        for k in range(m):
            self.rect(MCON, mstart + 360 * k, ylow, mstart + 360 * k + 170, ylow + 170)
        self.rect(MET1, mstart - 60, ylow - 30, cut, ylow + 200)
        return ylow + 85

    def mos(self, ox, yb, channel, length, fingers, nets, tracks, gate_x):
        """Fingers stacked upwards, gates joined by a poly spine on the left.

        nets: one per source/drain strip, bottom first; tracks: net to x of its met2 track.
        Returns the top of the diffusion."""
        x0 = ox + DIFF_X
        height = 2 * 290 + fingers * length + (fingers - 1) * 280
        self.rect(DIFF, x0, yb, x0 + WIDTH, yb + height)
        implant = NSDM if channel == "n" else PSDM
        self.rect(implant, x0 - 125, yb - 125, x0 + WIDTH + 125, yb + height + 125)
        # strips and gates
        y = yb + 65
        gates = []
        for k in range(fingers + 1):
            yc = self.contact_row(x0, y, ox + STRIP_END, WIDTH)
            if nets[k] in tracks:
                self.via1(tracks[nets[k]], yc)
            if k < fingers:
                yg = y + 170 + 55
                self.rect(POLY, x0 - 250, yg, x0 + WIDTH + 130, yg + length)
                gates.append((yg, yg + length))
                y = yg + length + 55
        # spine and pad
        mid = gates[len(gates) // 2]
        yc = (mid[0] + mid[1]) // 2
        self.rect(POLY, x0 - 580, min(gates[0][0], yc - 165), x0 - 250, max(gates[-1][1], yc + 165))
        self.rect(NPC, x0 - 600, min(gates[0][0], yc - 165) - 20, x0 - 230,
                  max(gates[-1][1], yc + 165) + 20)
        self.rect(LICON, x0 - 500, yc - 85, x0 - 330, yc + 85)
        self.rect(LI, x0 - 580, yc - 95, x0 - 250, yc + 95)
        self.rect(MCON, x0 - 500, yc - 85, x0 - 330, yc + 85)
        self.rect(MET1, ox + GATE_TRACK[0] - 200, yc - 115, x0 - 270, yc + 115)
        self.via1(gate_x, yc)
        return yb + height

    def tap(self, ox, yb, kind, track_x):
        x0 = ox + DIFF_X
        self.rect(TAP, x0, yb, x0 + WIDTH, yb + 410)
        self.rect(PSDM if kind == "p" else NSDM, x0 - 125, yb - 125, x0 + WIDTH + 125, yb + 535)
        yc = self.contact_row(x0, yb + 120, ox + STRIP_END, WIDTH)
        self.via1(track_x, yc)
        return yb + 410

    def mim(self, ox, oy, top_end, top_via):
        """MIM unit; the met4 strap leaves its top plate to the right"""
        px, py = ox + PLATE_X, oy + PLATE_Y
        self.rect(MET3, px, py, px + PLATE, py + PLATE)
        cx, cy = px + 200, py + 200
        self.rect(CAPM, cx, cy, cx + 7750, cy + 7750)
        # Keep met4 well inside capm: its fringe onto the bottom plate's met3 rim adds to the unit.
        count = (7750 - 2 * VIA3_INSET - 200) // 400 + 1
        first = (7750 - (count - 1) * 400 - 200) // 2
        for i in range(count):
            for j in range(count):
                x, y = cx + first + 400 * i, cy + first + 400 * j
                self.rect(VIA3, x, y, x + 200, y + 200)
        self.rect(MET4, cx + first - 65, cy + first - 65, cx + 7750 - first + 65,
                  cy + 7750 - first + 65)
        ly = oy + TAB_Y
        self.rect(MET4, cx + 7750 - first - 200, ly - STRAP_HALF, ox + top_end, ly + STRAP_HALF)
        if top_via is not None:
            self.square(VIA3, ox + top_via, ly, 200)
        # bottom plate tab to its met2 riser
        self.rect(MET3, ox + BOTTOM_X - 185, ly - 250, px + 100, ly + 250)
        self.via2(ox + BOTTOM_X, ly)


def tile_nets(name):
    """gate nets of a unit: (refp switch, refn switch, input switch, input source)"""
    side, index = name[0], name[1]
    if side == "p":
        return f"hin{index}", f"lo{index}", "gatep", "inp"
    return f"lon{index}", f"hi{index}", "gaten", "inn"


def other(side):
    return "n" if side == "p" else "p"


def track(lay, x, net, top):
    lay.rect(MET2, x - 130, TRACK_BOTTOM, x + 130, top)
    if net in BUS_ORDER:
        for k, bus in enumerate(BUS_ORDER):
            if bus == net:
                lay.via1(x, -1000 - BUS_PITCH * k)
    else:
        lay.label(MET2, net, x, TRACK_BOTTOM + 200)


def dummy_column(lay, ox):
    for x in GATE_TRACK + SD_TRACK:
        track(lay, ox + x, "vss", ROWS_TOP)
    for row in range(6):
        dummy(lay, ox, row * TILE_Y)


def dummy(lay, ox, oy):
    """plates shorted by a via3 on a met3 ear, tied to vss"""
    lay.mim(ox, oy, EAR_END, EAR_END - 300)
    lay.rect(MET3, ox + PLATE_X + PLATE, oy + TAB_Y - 500, ox + EAR_END, oy + TAB_Y + 500)
    lay.via1(ox + BOTTOM_X, oy + TAB_Y)
    lay.rect(MET1, ox + SD_TRACK[5] - 160, oy + TAB_Y - 145, ox + BOTTOM_X + 160,
             oy + TAB_Y + 145)
    lay.via1(ox + SD_TRACK[5], oy + TAB_Y)


def column(lay, col, far):
    """four units; the side `far` connects to the outer trunk"""
    ox = col * TILE_X
    units = [PLACE[row][col - 1] for row in range(4)]
    controls = []
    for unit in units:
        controls += list(tile_nets(unit)[:2])
    gate_nets = ["gate" + far, "gate" + other(far)] + controls
    sd_nets = ["in" + far, "in" + other(far)] + SD_NETS[2:]
    # a real column's gate tracks end above its last unit, far from any plate
    for x, net in zip(GATE_TRACK, gate_nets):
        track(lay, ox + x, net, 5 * TILE_Y)
    for x, net in zip(SD_TRACK, sd_nets):
        track(lay, ox + x, net, ROWS_TOP)
    # TRUNKS
    for x in (NEAR_X, FAR_X):
        lay.rect(MET3, ox + x[0], 0, ox + x[1], TOPN_BUS[1])
    trunk_net = {"top" + far: FAR_X, "top" + other(far): NEAR_X}
    for net, bus in (("topp", TOPP_BUS), ("topn", TOPN_BUS)):
        x = trunk_net[net]
        lay.square(VIA3, ox + (x[0] + x[1]) // 2, sum(bus) // 2, 200)
    for row in (0, 5):
        dummy(lay, ox, row * TILE_Y)
    # UNITS
    tracks = {net: ox + x for x, net in zip(SD_TRACK, sd_nets)}
    tracks["bottom"] = ox + BOTTOM_X
    gx = {net: ox + x for x, net in zip(GATE_TRACK, gate_nets)}
    for row, name in enumerate(units, 1):
        oy = row * TILE_Y
        refp_gate, refn_gate, input_gate, source = tile_nets(name)
        y = oy + STACK_Y
        y = lay.tap(ox, y, "p", tracks["vss"]) + 300
        y = lay.mos(ox, y, "n", 150, 1, ["refn", "bottom"], tracks, gx[refn_gate]) + 1000
        lvt_low = y - 180
        y = lay.mos(ox, y, "n", 150, 1, [source, "bottom"], tracks, gx[input_gate]) + 520
        pfet_low = y
        y = lay.mos(ox, y, "p", 350, 3, ["refp", "bottom", "refp", "bottom"], tracks,
                    gx[refp_gate])
        lay.rect(LVTN, ox + DIFF_X - 760, lvt_low, ox + DIFF_X + WIDTH + 310, y + 180)
        y = lay.tap(ox, y + 300, "n", tracks["vdd"])
        lay.rect(NWELL, ox + DIFF_X - 800, pfet_low - 180, ox + DIFF_X + WIDTH + 180, y + 180)
        # bottom plate riser over the four drain strips
        lay.rect(MET2, ox + BOTTOM_X - 185, oy + STACK_Y + 1100, ox + BOTTOM_X + 185,
                 oy + STACK_Y + 5950)
        trunk = FAR_X if name[0] == far else NEAR_X
        lay.mim(ox, oy, trunk[1] + 50, (trunk[0] + trunk[1]) // 2)


def switches(lay, ox, side):
    """top-plate switches of one side, drawn like a unit's stack, gate tracks on the left"""
    top, total = "top" + side, "sum" + side
    gate_top = {"p1": ox + GATE_TRACK[0], "p2": ox + GATE_TRACK[1]}
    tracks = {"vcmi": ox + SD_TRACK[0], total: ox + SD_TRACK[1], top: ox + SD_TRACK[2],
              "vss": ox + SD_TRACK[5]}
    y = SWITCH_Y
    y = lay.tap(ox, y, "p", tracks["vss"]) + 300
    lvt_low = y - 180
    y = lay.mos(ox, y, "n", 150, 1, ["vcmi", top], tracks, gate_top["p1"]) + 400
    y = lay.mos(ox, y, "n", 150, 3, [total, top, total, top], tracks, gate_top["p2"])
    lay.rect(LVTN, ox + DIFF_X - 760, lvt_low, ox + DIFF_X + WIDTH + 310, y + 180)
    # one nsdm over both: nsdm.1 wants 0.38 um between pieces
    lay.rect(NSDM, ox + DIFF_X - 125, lvt_low + 55, ox + DIFF_X + WIDTH + 125, y + 125)
    stack_top = y + 500
    for net, x in list(gate_top.items()) + list(tracks.items()):
        low = {top: TOPP_BUS[0], "vss": SHIELD_HIGH[0]}.get(net, SWITCH_Y - 500)
        high = LINK_Y[net] + 200 if net in LINK_Y else stack_top
        lay.rect(MET2, x - 130, low, x + 130, high)
        if net in LINK_Y:
            lay.via2(x, LINK_Y[net])
    lay.label(MET2, total, tracks[total], stack_top - 200)
    # both top tracks run down to the lower bus, each joining its own
    bus = TOPP_BUS if side == "p" else TOPN_BUS
    for x, band in ((tracks[top], bus), (tracks["vss"], SHIELD_HIGH)):
        stack_via(lay, x, sum(band) // 2)
    return stack_top


def stack_via(lay, x, y):
    """met2 to met4"""
    lay.via2(x, y)
    lay.rect(MET3, x - 250, y - 250, x + 250, y + 250)
    lay.square(VIA3, x, y, 200)


def draw(path, picture=None):
    lay = Layout("dac_array")
    # mirror axes, doubled
    flips = {2: 5 * TILE_X, 4: 9 * TILE_X, 5: 11 * TILE_X}
    # COLUMNS
    for col in range(6):
        lay.flip = flips.get(col)
        if col in (0, 5):
            dummy_column(lay, col * TILE_X)
        else:
            column(lay, col, "n" if col in flips else "p")
    lay.flip = None
    # BUSES
    for k, net in enumerate(BUS_ORDER):
        y = -1000 - BUS_PITCH * k
        lay.rect(MET1, -500, y - 150, 6 * TILE_X + 500, y + 150)
        if net not in BUS_ORDER[:k]:
            lay.label(MET1, net, -400, y)

    # TOP-PLATE SWITCHES
    # mirror images about the boundary of columns 1 and 2, so that the p1 and p2 links are short
    lay.flip = 3 * TILE_X
    stack_top = switches(lay, TILE_X, "p")
    lay.flip = None
    switches(lay, 2 * TILE_X, "n")
    # the shields' vss: columns 1 and 2 carry their vss tracks up through the buses
    for flip in (None, flips[2]):
        lay.flip = flip
        x = (1 if flip is None else 2) * TILE_X + SD_TRACK[5]
        lay.rect(MET2, x - 130, ROWS_TOP - 500, x + 130, SHIELD_HIGH[1])
        for band in (SHIELD_LOW, SHIELD_MID, SHIELD_HIGH):
            stack_via(lay, x, sum(band) // 2)
    lay.flip = None
    # TOP-PLATE BUSES AND SHIELDS
    left = TILE_X + SD_TRACK[5] - 250
    right = 5 * TILE_X - NEAR_X[0]
    for band in (SHIELD_LOW, TOPP_BUS, SHIELD_MID, TOPN_BUS, SHIELD_HIGH):
        lay.rect(MET4, left, band[0], right, band[1])
    # LINKS between the two sides' p1, p2 and vcmi
    for net, y in LINK_Y.items():
        x = {"p1": GATE_TRACK[0], "p2": GATE_TRACK[1], "vcmi": SD_TRACK[0]}[net]
        lay.rect(MET3, 2 * TILE_X - x - 250, y - 200, 2 * TILE_X + x + 250, y + 200)
        lay.label(MET3, net, 2 * TILE_X + x, y)
    assert stack_top + 300 < min(LINK_Y.values()) - 200

    library = gdstk.Library("dac_array", unit=1e-6, precision=1e-9)
    library.add(lay.cell)
    library.write_gds(path)
    if picture:
        plot(lay.cell, picture)


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    colours = {DIFF: "#2e8b57", TAP: "#556b2f", POLY: "#d62728", NWELL: "#c8c8ff",
               MET1: "#1f77b4", MET2: "#e377c2", MET3: "#17becf", MET4: "#ff7f0e", CAPM: "#8c564b"}
    order = [NWELL, DIFF, TAP, POLY, MET1, MET2, MET3, CAPM, MET4]
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=110)
    for layer in order:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colours[layer], edgecolors="none",
                                           alpha=0.45))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("dac_array: 16 MIM units, dummy ring, columns 2 and 4 mirrored")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
