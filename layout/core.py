#!/usr/bin/env python3
"""Layout of the vilvec core: the kit's PCells placed and wired by coordinates."""
import math
import os
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
kit = PDK_ROOT + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# device sizes in um, as in spice/vga.sp, spice/polyphase.sp and spice/core.sp
QUAD_NX = 2
SIGNAL_NX = 4
CROSSED_NX = 4
DUMMY_NX = 2
UNIT_W = 1.4            # DAC finger
UNIT_L = 1.0
BIT_UNITS = [1, 2, 4, 8, 16, 32, 64]   # two-finger units in each half-weight source
REF_UNITS = 5           # reference diode, 10 fingers
SHIFT_UNITS = 26        # quad base shift source, 52 fingers
ARRAY_ROWS = 7
ARRAY_UNITS = 41        # units in a row; 7 x 41 = 254 bit + 5 reference + 26 shift + 2 spare units
SWITCH_W = [0.3, 0.6, 1.2, 2.4, 4.8, 9.6, 19.2]
SWITCH_L = 0.13
TRICKLE_W = 1.4
TRICKLE_X_L = 4.0
CASCODE_W, CASCODE_L = 1.0, 0.45
SHIFT_SWITCH_W, SHIFT_SWITCH_L = 40.0, 0.45   # each base switch, two fingers around its drain
TRIM_NG = [2, 4, 8]     # reference trim fingers, 1.4 um each
TRIM_L = 2.0
TRIM_SWITCH_W = 2.0
RQ_W, RQ_L = 2.0, 4.6
CQC = 12.0              # quad base common-mode capacitor side
# switch drivers in placement order: nmos width, pmos width, input, output
DRIVERS = [
    (4.0, 8.0, "sign", "sgb"), (8.0, 16.0, "sgb", "sgt"),
    (2.0, 4.0, "mag0", "m0b"), (2.0, 6.0, "m0b", "m0t"),
    (2.0, 4.0, "mag1", "m1b"), (2.0, 6.0, "m1b", "m1t"),
    (2.0, 4.0, "mag2", "m2b"), (2.0, 6.0, "m2b", "m2t"),
    (2.0, 4.0, "mag3", "m3b"), (2.0, 6.0, "m3b", "m3t"),
    (1.0, 2.0, "mag4", "m4a"), (2.0, 6.0, "m4a", "m4t"), (2.0, 6.0, "m4t", "m4b"),
    (2.0, 4.0, "mag5", "m5a"), (3.9, 12.0, "m5a", "m5t"), (3.9, 12.0, "m5t", "m5b"),
    (4.0, 8.0, "mag6", "m6a"), (7.8, 24.0, "m6a", "m6t"), (7.8, 24.0, "m6t", "m6b"),
]
GTRIM_INV = (1.0, 2.0)
FINGER_MAX = 4.0        # drivers wider than this are folded
SHIFT_SWITCH_FINGERS = 2
REF_CAP = 60.0          # side of the gate-line MIM over the DAC, 0 for none
LOAD_W, LOAD_L = 8.0, 2.45
RF_METAL = "m5"         # base and output lines, the highest metal under the MIMs

POLY_R_W, POLY_R_L = 4.0, 0.65
POLY_C_FIRST = 8.97
POLY_C_SECOND = 4.85
TRIM_C = [3.89, 5.42, 7.38, 9.80]
TRIM_SW_W = [3.8, 5.32, 9.12, 15.2]
TRIM_SW_NG = [1, 2, 4, 4]
SWITCH_GAP = 1.3      # between trim switches, whose lines to the channel would couple neighbouring bits
TRIM_R_W, TRIM_R_L = 0.5, 9.5
TRIM_RG_L = 19.2
TRIM_INV = (0.5, 1.0)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0), "substrate": (40, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2),
       "tm2": (134, 2)}
CUTS = ["v1", "v2", "v3", "v4", "tv1", "tv2"]

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {name: layout.layer(*spec) for name, spec in PIN.items()}
pcells = {}
wires = []       # (cell name, metal, net, box in um) for the short check


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2, net=None):
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    cell.shapes(layer[name]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    if net is not None and name in METALS:
        wires.append((cell.name, name, net, (x1, y1, x2, y2)))


def hwire(cell, name, net, x1, x2, y, width):
    box(cell, name, x1, y - width / 2, x2, y + width / 2, net)


def vwire(cell, name, net, x, y1, y2, width):
    box(cell, name, x - width / 2, y1, x + width / 2, y2, net)


def via(cell, net, x, y, low, high, cols=1, rows=1, pads=True):
    """Cuts from metal low to metal high, with pads on every metal they touch."""
    for level in range(METALS.index(low), METALS.index(high)):
        cut = CUTS[level]
        if cut == "tv1":
            size, space, inner, outer = 0.42, 0.42, 0.1, 0.42
        elif cut == "tv2":
            size, space, inner, outer = 0.9, 1.06, 0.5, 0.5
        else:
            size, space, inner, outer = 0.19, 0.22, 0.05, 0.05
        pitch = size + space
        width = cols * pitch - space
        height = rows * pitch - space
        for i in range(cols):
            for j in range(rows):
                cx = x - width / 2 + size / 2 + i * pitch
                cy = y - height / 2 + size / 2 + j * pitch
                box(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        if not pads:
            continue
        for metal, margin in ((METALS[level], inner), (METALS[level + 1], outer)):
            pad_w, pad_h = width + 2 * margin, height + 2 * margin
            if metal == "m1":
                pad_w, pad_h = max(pad_w, 0.31), max(pad_h, 0.31)
            elif metal == "tm1":
                pad_w, pad_h = max(pad_w, 1.64), max(pad_h, 1.64)
            elif metal == "tm2":
                pad_w, pad_h = max(pad_w, 2.0), max(pad_h, 2.0)
            elif metal not in (low, high):
                pad_w, pad_h = max(pad_w, 0.39), max(pad_h, 0.39)
            box(cell, metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2, net)


def polycon(cell, net, x, y):
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155, net)


def label(cell, metal, net, x, y, size=0.4):
    box(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
    cell.shapes(pin_layer[metal]).insert(
        db.Box(um(x - size / 2), um(y - size / 2), um(x + size / 2), um(y + size / 2)))
    cell.shapes(pin_layer[metal]).insert(db.Text(net, db.Trans(um(x), um(y))))


def place(cell, device, params, x, y):
    key = (device, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(device, "SG13_dev", params).cell_index()
    cell.insert(db.CellInstArray(pcells[key], db.Trans(um(x), um(y))))


def pcell_box(device, params, name):
    """Bounding box in um of one layer of a PCell, as placed at the origin."""
    key = (device, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(device, "SG13_dev", params).cell_index()
    return layout.cell(pcells[key]).dbbox_per_layer(layer[name])


def fmt(value):
    return f"{value:.6g}u"


def mos(cell, kind, w, l, ng, x, y):
    """Places a MOS PCell with its active's lower left corner at (x, y); gives column x and finger width."""
    device = {"n": "nmos", "p": "pmos", "hv": "nmosHV"}[kind]
    place(cell, device, {"w": fmt(w), "l": fmt(l), "ng": ng}, x, y)
    pitch = l + 0.38
    columns = [x + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
    return columns, gates, w / ng


def ptap(cell, x1, x2, y):
    """Substrate tie strip 0.78 um tall with its lower edge at y."""
    place(cell, "ptap1", {"w": fmt(x2 - x1), "l": "0.78u"}, x1, y)
    box(cell, "m1", x1 + 0.16, y + 0.09, x2 - 0.16, y + 0.69, "vss")


def ring(cell, x1, y1, x2, y2):
    """Substrate tie ring with its outer edge on the given box."""
    x1, y1, x2, y2 = (round(v, 2) for v in (x1, y1, x2, y2))
    ptap(cell, x1, x2, y1)
    ptap(cell, x1, x2, y2 - 0.78)
    place(cell, "ptap1", {"w": "0.78u", "l": fmt(y2 - y1 - 1.56)}, x1, y1 + 0.78)
    place(cell, "ptap1", {"w": "0.78u", "l": fmt(y2 - y1 - 1.56)}, x2 - 0.78, y1 + 0.78)
    box(cell, "m1", x1 + 0.09, y1 + 0.09, x1 + 0.69, y2 - 0.09, "vss")
    box(cell, "m1", x2 - 0.69, y1 + 0.09, x2 - 0.09, y2 - 0.09, "vss")


class Channel:
    """Horizontal tracks, one a net, on Metal3 unless raised, reached by vertical M2 stubs."""

    def __init__(self, cell, nets, top, pitch=0.8, width=0.4, raised=()):
        self.cell = cell
        self.metal = {net: RF_METAL for net in raised}
        self.y = {}
        for i, entry in enumerate(nets):
            for net in (entry if isinstance(entry, tuple) else (entry,) if entry else ()):
                self.y[net] = top - i * pitch
        self.width = width
        self.span = {}
        self.bottom = top - (len(nets) - 1) * pitch - width / 2

    def stub(self, key, x, y, width=0.3, cols=1):
        """A net's second track is keyed 'net@tag'."""
        net = key.split("@")[0]
        track = self.y[key]
        vwire(self.cell, "m2", net, x, min(y, track), max(y, track), width)
        via(self.cell, net, x, track, "m2", self.metal.get(key, "m3"), cols=cols)
        self.reach(key, x)

    def drop(self, key, x, y, width=0.3, cols=1):
        """A Metal4 line from a Metal1 pad at (x, y) to the track, over other rows' Metal2 stubs."""
        net = key.split("@")[0]
        track = self.y[key]
        via(self.cell, net, x, y, "m1", "m4", cols=cols)
        vwire(self.cell, "m4", net, x, min(y, track) - 0.15, max(y, track) + 0.15, width)
        metal = self.metal.get(key, "m3")
        via(self.cell, net, x, track, *sorted(("m4", metal), key=METALS.index), cols=cols)
        self.reach(key, x)

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def balance(self, first, second):
        """Both tracks of a pair span the union of their reaches, so they load alike."""
        low = min(self.span[first][0], self.span[second][0])
        high = max(self.span[first][1], self.span[second][1])
        self.span[first] = self.span[second] = (low, high)

    def draw(self):
        for key, (low, high) in self.span.items():
            hwire(self.cell, self.metal.get(key, "m3"), key.split("@")[0], low - 0.3, high + 0.3, self.y[key],
                  self.width)


def npn(cell, nx, x_left, y):
    """Places an npn13G2 with its bounding box's left edge at x_left; gives emitter, base and collector x."""
    origin = x_left + 3.35
    place(cell, "npn13G2", {"Nx": nx}, origin, y)
    centre = origin + 0.925 * (nx - 1)
    return centre, centre - 1.2, centre + 1.2, origin + 5.2 + 1.85 * (nx - 2)


def switch_pair(cell, channel_up, channel_down, w, l, x, top, drains, gates, source, kind="n"):
    """Two single-finger switches sharing a source, drains up, source and gates down."""
    columns, fingers, _ = mos(cell, kind, 2 * w, l, 2, x, top - w)
    bottom = top - w
    for column, net in zip((columns[0], columns[2]), drains):
        vwire(cell, "m1", net, column, top - 0.1, top + 0.75, 0.16)
        via(cell, net, column, top + 0.6, "m1", "m2")
        channel_up.stub(net, column, top + 0.6)
    for side, (gate, net) in enumerate(zip(fingers, gates)):
        pad = columns[0] - 0.75 if side == 0 else columns[2] + 0.75
        box(cell, "poly", gate - l / 2, bottom - 0.18, gate + l / 2, bottom - 0.9)
        box(cell, "poly", min(pad, gate) - 0.15, bottom - 0.9, max(pad, gate) + 0.15, bottom - 0.6)
        polycon(cell, net, pad, bottom - 0.75)
        via(cell, net, pad, bottom - 0.75, "m1", "m2")
        channel_down.stub(net, pad, bottom - 0.75)
    vwire(cell, "m1", source, columns[1], bottom + 0.1, bottom - 1.45, 0.16)
    return columns, bottom


def single(cell, kind, w, l, x, top, drain, gate, source, channel_up, channel_down, ng=1):
    """One device with its drains up and its gate and sources down; gives its right edge."""
    columns, fingers, _ = mos(cell, kind, w, l, ng, x, top - w / ng)
    bottom = top - w / ng
    for index, column in enumerate(columns):
        if index % 2:
            vwire(cell, "m1", drain, column, top - 0.1, top + 0.75, 0.16)
            via(cell, drain, column, top + 0.6, "m1", "m2")
            channel_up.stub(drain, column, top + 0.6)
        else:
            vwire(cell, "m1", source, column, bottom + 0.1, bottom - 1.45, 0.16)
            via(cell, source, column, bottom - 1.3, "m1", "m2")
            channel_down.stub(source, column, bottom - 1.3)
    pad = columns[-1] + 0.65
    for finger in fingers:
        box(cell, "poly", finger - l / 2, bottom - 0.18, finger + l / 2, bottom - 0.9)
    box(cell, "poly", fingers[0] - l / 2, bottom - 0.9, pad + 0.15, bottom - 0.6)
    polycon(cell, gate, pad, bottom - 0.75)
    via(cell, gate, pad, bottom - 0.75, "m1", "m2")
    channel_down.stub(gate, pad, bottom - 0.75)
    return pad + 0.5


def folds(wn, wp):
    return max(1, math.ceil(max(wn, wp) / FINGER_MAX - 1e-9))


def inverter(cell, x, gap, wn, wp, net_in, net_out, channel, rail_low, rail_high, high_stubs=False):
    """nmos below, pmos above a 1.2 um gap, folded alike; input and output reach the channel below."""
    ng = folds(wn, wp)
    narrow = wn / ng < 0.3
    columns = [x + 0.15 + 0.51 * i for i in range(ng + 1)]
    if narrow:
        # The PCell draws a finger under 0.3 um as a dog-bone with its gate 0.03 um further right.
        assert ng == 1
        mos(cell, "n", wn, 0.13, 1, x - 0.03, gap - 0.3)
        n_columns, n_height = [x + 0.12, x + 0.69], 0.3
    else:
        mos(cell, "n", wn, 0.13, ng, x, gap - wn / ng)
        n_columns, n_height = columns, wn / ng
    mos(cell, "p", wp, 0.13, ng, x, gap + 1.2)
    middle = gap + 0.6
    for i in range(ng):
        box(cell, "poly", x + 0.34 + 0.51 * i, gap + 0.05, x + 0.47 + 0.51 * i, gap + 1.1)
    box(cell, "poly", x - 0.5, middle - 0.15, x + 0.47 + 0.51 * (ng - 1), middle + 0.15)
    polycon(cell, net_in, x - 0.35, middle)
    reach(cell, channel, net_in, x - 0.35, middle, high_stubs)
    out_x = columns[-1] + 0.6
    for i, (column, n_column) in enumerate(zip(columns, n_columns)):
        if i % 2:
            vwire(cell, "m1", net_out, n_column, gap - 0.1, middle, 0.16)
            vwire(cell, "m1", net_out, column, middle, gap + 1.3, 0.16)
        else:
            vwire(cell, "m1", "vss", n_column, gap - n_height + 0.1, rail_low, 0.16)
            vwire(cell, "m1", "vdd_dig", column, gap + 1.2 + wp / ng - 0.1, rail_high, 0.16)
    hwire(cell, "m1", net_out, min(columns[1], n_columns[1]) - 0.08, out_x + 0.15, middle, 0.31)
    reach(cell, channel, net_out, out_x, middle, high_stubs)
    return out_x + 1.25


def reach(cell, channel, net, x, y, high):
    """From a Metal1 pad to the channel, on Metal2 or, over another row, on Metal4."""
    if high:
        channel.drop(net, x, y)
    else:
        via(cell, net, x, y, "m1", "m2")
        channel.stub(net, x, y)


def driver_extent(stages):
    """Finger widths of the tallest nmos and pmos of a driver row."""
    return (max(wn / folds(wn, wp) for wn, wp, _, _ in stages),
            max(wp / folds(wn, wp) for wn, wp, _, _ in stages))


def driver_row(cell, x, gap, stages, channel, avoid=None, high_stubs=False):
    """Inverters between a substrate tie strip below and an n-well tie strip above.

    Stubs keep 0.7 um from the x positions in avoid (lines of the same metal that pass by),
    and the row's own stubs are added to it. With high_stubs the row reaches the channel on
    Metal4, over a row below it."""
    avoid = [] if avoid is None else avoid
    taken = list(avoid)

    def clear(*xs):
        return all(abs(a - b) >= 0.7 for a in xs for b in taken)

    finger_n, finger_p = driver_extent(stages)
    low = gap - finger_n - 0.6
    high = gap + 1.2 + finger_p + 0.6
    while not clear(x - 1.7):
        x += 0.05
    start = x - 1.0
    mine = [start - 0.7]
    for wn, wp, net_in, net_out in stages:
        while not clear(x - 0.35, x + 0.75 + 0.51 * folds(wn, wp)):
            x += 0.05
        mine += [x - 0.35, x + 0.75 + 0.51 * folds(wn, wp)]
        x = inverter(cell, x, gap, wn, wp, net_in, net_out, channel, low - 0.3, high + 0.3, high_stubs)
    end = x - 0.5
    while not clear(end + 0.7):
        end += 0.05
    mine.append(end + 0.7)
    avoid.extend(mine)
    ptap(cell, start - 1.2, end, low - 0.78)
    place(cell, "ntap1", {"w": fmt(end + 1.2 - start), "l": "1u"}, start, high)
    box(cell, "m1", start + 0.16, high + 0.03, end + 1.04, high + 0.97, "vdd_dig")
    box(cell, "nwell", start - 0.24, gap + 1.2 - 0.31, end + 1.44, high + 1.24)
    reach(cell, channel, "vss", start - 0.7, low - 0.39, high_stubs)
    reach(cell, channel, "vdd_dig", end + 0.7, high + 0.5, high_stubs)
    return end + 1.2


def dac_plan():
    """Net of every two-finger unit in the DAC array, row by row from the top.

    Units mirrored through the array's centre form pairs. Every bit puts its a-source in one
    place of a pair and its b-source in the other, so each bit is centred on the array. The
    reference diode takes the places nearest the centre and spare units the corners. The rest
    of the upper half is dealt out to the bits and the shift source in proportion to their
    weight, which interleaves them. A spare unit is a tied-off dummy."""
    rows, units = ARRAY_ROWS, ARRAY_UNITS
    plan = [[None] * units for _ in range(rows)]
    spare = rows * units - 2 * sum(BIT_UNITS) - REF_UNITS - SHIFT_UNITS
    assert spare >= 0, spare

    def mirror(r, u):
        return rows - 1 - r, units - 1 - u

    def pair(r, u, a, b):
        mr, mu = mirror(r, u)
        plan[r][u], plan[mr][mu] = a, b

    centre = (rows // 2, units // 2) if rows % 2 and units % 2 else None
    half = [(r, u) for r in range(rows) for u in range(units) if (r, u) < mirror(r, u)]
    near = sorted(half, key=lambda p: ((p[0] - (rows - 1) / 2) ** 2 + (p[1] - (units - 1) / 2) ** 2, p))
    ref, shift = REF_UNITS, SHIFT_UNITS
    places = iter(near)
    if centre:
        plan[centre[0]][centre[1]] = "iref" if ref % 2 else "vss"
        if ref % 2:
            ref -= 1
        else:
            spare -= 1
    elif ref % 2:
        pair(*next(places), "iref", "hsh")
        ref, shift = ref - 1, shift - 1
    for _ in range(ref // 2):
        pair(*next(places), "iref", "iref")
    for r, u in half[:spare // 2]:
        pair(r, u, "vss", "vss")
    assert spare % 2 == 0 and shift % 2 == 0, (spare, shift)

    counts = {f"s{k}": n for k, n in enumerate(BIT_UNITS)}
    counts["hsh"] = shift // 2
    free = [(r, u) for r, u in half if plan[r][u] is None]
    assert len(free) == sum(counts.values()), (len(free), sum(counts.values()))
    dealt = {name: 0 for name in counts}
    for index, (r, u) in enumerate(free):
        share = {name: (index + 1) * n / len(free) - dealt[name] for name, n in counts.items()}
        name = max(share, key=lambda key: (share[key], -counts[key]))
        dealt[name] += 1
        pair(r, u, *((name + "a", name + "b") if name.startswith("s") else (name, name)))
    return plan


def shift_switches(cell, channel_up, channel_down, x, top):
    """Both quad base switches as one four-finger HV device: hsh, qb0, hsh, qb1, hsh."""
    finger = SHIFT_SWITCH_W / SHIFT_SWITCH_FINGERS
    l = SHIFT_SWITCH_L
    columns, fingers, _ = mos(cell, "hv", 2 * SHIFT_SWITCH_W, l, 4, x, top - finger)
    bottom = top - finger
    for column, net in ((columns[1], "qb0"), (columns[3], "qb1")):
        vwire(cell, "m1", net, column, top - 0.1, top + 0.75, 0.16)
        via(cell, net, column, top + 0.6, "m1", "m2")
        channel_up.stub(net, column, top + 0.6)
    for pair, net in (((0, 1), "sgt"), ((2, 3), "sgb")):
        left_gate, right_gate = fingers[pair[0]], fingers[pair[1]]
        for gate in (left_gate, right_gate):
            box(cell, "poly", gate - l / 2, bottom - 0.18, gate + l / 2, bottom - 0.9)
        box(cell, "poly", left_gate - l / 2, bottom - 0.9, right_gate + l / 2, bottom - 0.6)
        pad = (left_gate + right_gate) / 2
        polycon(cell, net, pad, bottom - 0.75)
        via(cell, net, pad, bottom - 0.75, "m1", "m2")
        channel_down.stub(net, pad, bottom - 0.75)
    for column in (columns[0], columns[2], columns[4]):
        vwire(cell, "m1", "hsh", column, bottom + 0.1, bottom - 2.15, 0.16)
    hwire(cell, "m1", "hsh", columns[0] - 0.08, columns[4] + 0.08, bottom - 2.0, 0.3)
    stack(cell, "hsh", columns[2], bottom - 2.0, "m1", "m4")
    return columns, bottom


def stack(cell, net, x, y, low, high):
    via(cell, net, x, y, low, high)


def draw_vga():
    """One VGA, inner edge at x = 0, HBT emitters on y = 0; vga_i is its mirror image."""
    cell = layout.create_cell("vga_layout")
    edges = {}

    # HBT row from the inner side: signal and crossed pairs, quad, dummies; each pair centred in its group
    hbts = [
        (CROSSED_NX, "ca", "inn", "tx", False), (SIGNAL_NX, "ca", "inp", "ts", False),
        (SIGNAL_NX, "cb", "inn", "ts", False), (CROSSED_NX, "cb", "inp", "tx", False),
        (QUAD_NX, "outn", "qb0", "ca", True), (QUAD_NX, "outn", "qb1", "cb", True),
        (QUAD_NX, "outp", "qb0", "cb", True), (QUAD_NX, "outp", "qb1", "ca", True),
        (DUMMY_NX, "ca", "inp", "tda", False), (DUMMY_NX, "cb", "inp", "tdb", False),
        (DUMMY_NX, "cb", "inn", "tdb", False), (DUMMY_NX, "ca", "inn", "tda", False),
    ]
    ring_left = 1.0
    ring_bottom, ring_top = -3.33 - 0.5 - 0.78, 3.78 + 0.5 + 0.78
    # Empty tracks keep the output and base lines apart from each other and from the rest.
    channel_a = Channel(cell, ["outp", None, "ca", "cb", None, "outn"], ring_top + 0.6 + 5 * 0.8,
                        raised=("outp", "outn"))
    channel_b = Channel(cell, ["inp", None, None, "inn", None, "qb0", "qb1", "vcc", "tx", "ts", "tda", "tdb"],
                        ring_bottom - 0.6, raised=("inp", "inn"))
    x = ring_left + 0.78 + 0.5
    for nx, collector, base, emitter, emitter_up in hbts:
        centre, base_x, collector_x, x_right = npn(cell, nx, x, 0.0)
        # The quad collectors rise on Metal4. On Metal2 each ran 0.55 um beside its own emitter
        # line, which put 1.5 fF more on outp and 0.8 fF more on outn.
        if emitter_up:
            channel_a.drop(collector, collector_x, 1.24, width=0.7, cols=2)
        else:
            via(cell, collector, collector_x, 1.24, "m1", "m2", cols=2)
            channel_a.stub(collector, collector_x, 1.24, width=0.7, cols=2)
        via(cell, base, base_x, -1.15, "m1", "m2", cols=2)
        channel_b.stub(base, base_x, -1.15, width=0.7, cols=2)
        (channel_a if emitter_up else channel_b).stub(emitter, centre, 0.0, width=0.6, cols=1)
        x = x_right + 0.5
    hbt_ring_right = x + 0.78
    ring(cell, ring_left, ring_bottom, hbt_ring_right, ring_top)
    for net in ("inp", "inn"):
        channel_b.reach(net, 0.0)
    for net in ("outp", "outn"):
        channel_a.reach(net, 0.0)
    edges["hbt_top"] = channel_a.y["outp"] + 0.5

    # switch row, tops aligned under its own channel, which joins channel B on M4
    channel_s = Channel(cell, ["qb0", "qb1", "vcc", "tx", "ts", "tda", "tdb"], channel_b.bottom - 0.8)
    for i, net in enumerate(channel_s.y):
        join = 24.0 + 9.0 * i
        vwire(cell, "m4", net, join, channel_s.y[net] - 0.3, channel_b.y[net] + 0.3, 0.6)
        via(cell, net, join, channel_s.y[net], "m3", "m4", cols=2)
        via(cell, net, join, channel_b.y[net], "m3", "m4", cols=2)
        channel_s.reach(net, join)
        channel_b.reach(net, join)
    top = channel_s.bottom - 1.2
    tallest = max(SWITCH_W[-1], SHIFT_SWITCH_W / SHIFT_SWITCH_FINGERS)
    stages = DRIVERS
    finger_n, finger_p = driver_extent(stages)
    driver_gap = top - 3.5 - finger_p
    driver_pitch = finger_n + 0.6 + 0.78 + 1.2 + finger_p + 0.6 + 1.24 + 1.0
    driver_bottom = driver_gap - driver_pitch - finger_n - 0.6 - 0.78
    # Switch gate lines and pin lines keep an empty track between them: at one track apart,
    # neighbours that switch the other way doubled each line's load and kicked the quiet ones.
    spaced = lambda nets: [entry for net in nets for entry in (net, None)]
    channel_c_nets = (spaced([f"m{k}t" for k in range(7)]) + spaced([f"m{k}b" for k in range(7)])
                      + ["sgt", "sgb", "qc", "hx", "iref", "vss", "vdd_dig"]
                      + spaced(["sign"] + [f"mag{k}" for k in range(7)]))
    channel_c_nets += sorted({net for stage in DRIVERS for net in stage[2:]} - set(channel_c_nets))
    channel_c = Channel(cell, channel_c_nets, min(top - tallest - 3.0, driver_bottom - 0.8), pitch=0.6,
                        width=0.3)
    sources = {}
    x = 4.6
    for drain in ("ts", "tda", "tdb"):
        x = single(cell, "n", TRICKLE_W, UNIT_L, x, top, drain, "iref", "vss", channel_s, channel_c)
    x = single_down(cell, TRICKLE_W, TRICKLE_X_L, x, top, "hx", "iref", "vss", channel_c) + 0.5
    x = single(cell, "hv", CASCODE_W, CASCODE_L, x, top, "tx", "vdd_dig", "hx", channel_s, channel_c)
    x += 0.8
    for k, w in enumerate(SWITCH_W):
        for half, dummy in (("a", "tda"), ("b", "tdb")):
            columns, bottom = switch_pair(cell, channel_s, channel_c, w, SWITCH_L, x + 0.9, top,
                                          ("ts", dummy), (f"m{k}t", f"m{k}b"), f"s{k}{half}")
            stack(cell, f"s{k}{half}", columns[1], bottom - 1.3, "m1", "m4")
            sources[f"s{k}{half}"] = (columns[1], bottom - 1.3)
            x = columns[2] + 1.6
            if w > 4:
                island(cell, x + 0.2, top - w / 2, channel_c)
                x += 1.6
    x += 0.4
    for upper in ("qb0", "qb1", "vcc"):
        origin = top - 5.13
        place(cell, "rppd", {"w": fmt(RQ_W), "l": fmt(RQ_L)}, x, origin)
        via(cell, upper, x + RQ_W / 2, origin + RQ_L + 0.28, "m1", "m2")
        channel_s.stub(upper, x + RQ_W / 2, origin + RQ_L + 0.28)
        via(cell, "qc", x + RQ_W / 2, origin - 0.28, "m1", "m2")
        channel_c.stub("qc", x + RQ_W / 2, origin - 0.28)
        x += RQ_W + 1.4
    x += 0.6
    if SHIFT_SWITCH_FINGERS == 1:
        columns, bottom = switch_pair(cell, channel_s, channel_c, SHIFT_SWITCH_W, SHIFT_SWITCH_L, x + 0.9,
                                      top, ("qb0", "qb1"), ("sgt", "sgb"), "hsh", kind="hv")
        stack(cell, "hsh", columns[1], bottom - 1.3, "m1", "m4")
        sources["hsh"] = (columns[1], bottom - 1.3)
    else:
        columns, bottom = shift_switches(cell, channel_s, channel_c, x + 0.9, top)
        sources["hsh"] = (columns[2], bottom - 2.0)
    x = columns[-1] + 1.8
    island(cell, x, top - SHIFT_SWITCH_W / SHIFT_SWITCH_FINGERS / 2, channel_c)
    x += 2.4

    # switch drivers in two rows, the upper one on Metal4 over the lower one
    drivers_left = x
    rows = ([], [])
    for stage in stages:
        width = [sum(2.5 + 0.51 * folds(wn, wp) for wn, wp, _, _ in row) for row in rows]
        rows[width.index(min(width))].append(stage)
    lower_end = driver_row(cell, x + 1.0, driver_gap - driver_pitch, rows[0], channel_c)
    upper_end = driver_row(cell, x + 1.0, driver_gap, rows[1], channel_c, [drivers_left + 8.0],
                           high_stubs=True)
    x = max(lower_end, upper_end)

    # quad base common-mode capacitor over the drivers
    cap_x, cap_y = drivers_left + 2.0, top - 14.0
    place(cell, "cmim", {"w": fmt(CQC), "l": fmt(CQC)}, cap_x, cap_y)
    box(cell, "m5", cap_x + 5.0, cap_y + CQC, cap_x + 7.0, cap_y + CQC + 2.0, "vcc")
    stack(cell, "vcc", cap_x + 6.0, cap_y + CQC + 1.2, "m4", "m5")
    vwire(cell, "m4", "vcc", cap_x + 6.0, cap_y + CQC + 1.2, channel_s.y["vcc"], 0.6)
    via(cell, "vcc", cap_x + 6.0, channel_s.y["vcc"], "m3", "m4", cols=2)
    channel_s.reach("vcc", cap_x + 6.0)
    box(cell, "tm1", cap_x + 5.0, cap_y + 1.0, cap_x + 7.0, cap_y - 3.0, "qc")
    via(cell, "qc", cap_x + 6.0, cap_y - 2.0, "m5", "tm1")
    stack(cell, "qc", cap_x + 6.0, cap_y - 2.0, "m4", "m5")
    vwire(cell, "m4", "qc", cap_x + 6.0, cap_y - 2.0, channel_c.y["qc"], 0.6)
    via(cell, "qc", cap_x + 6.0, channel_c.y["qc"], "m3", "m4", cols=2)
    channel_c.reach("qc", cap_x + 6.0)

    channel_d = draw_dac(cell, channel_c, sources, edges)

    # supplies and control lines along the outer edge, down to the bottom edge
    outer = max(x, hbt_ring_right, edges["array"][2]) + 1.5
    bottom = channel_d.bottom - 2.0
    edges["bottom"] = bottom
    # The sign and magnitude pins are 2 um apart, so a pin that switches does not slow or kick its neighbours.
    verticals = ["vss", "vdd_dig", "sign"] + [f"mag{k}" for k in range(7)] + ["vcc"]
    pitches = [1.0, 2.0] + [2.0] * 8 + [1.0]
    edges["pins"] = {}
    for i, net in enumerate(verticals):
        vx = outer + sum(pitches[:i])
        if net == "vcc":
            vwire(cell, "m4", net, vx, channel_b.y[net] - 0.3, edges["hbt_top"] + 2.0, 0.6)
            via(cell, net, vx, channel_b.y[net], "m3", "m4", cols=2)
            channel_b.reach(net, vx)
            edges["vcc"] = vx
            continue
        top_y = channel_c.y[net] + 0.3
        if net == "vss":
            ring_y = -3.33 - 0.5 - 0.78 + 0.39
            top_y = ring_y + 0.3
            stack(cell, "vss", hbt_ring_right - 0.39, ring_y, "m1", "m4")
            hwire(cell, "m4", "vss", hbt_ring_right - 0.39, vx, ring_y, 0.6)
        vwire(cell, "m4", net, vx, bottom, top_y, 0.6)
        via(cell, net, vx, channel_c.y[net], "m3", "m4", cols=2)
        channel_c.reach(net, vx)
        if net in channel_d.y:
            via(cell, net, vx, channel_d.y[net], "m3", "m4", cols=2)
            channel_d.reach(net, vx)
        edges["pins"][net] = vx

    # iref and gain trim pins under channel D
    for i, net in enumerate(["iref", "gtrim0", "gtrim1", "gtrim2"]):
        vx = edges["array"][0] + 2.0 + i * 1.0 if net == "iref" else edges["gtrim_x"] + i * 1.0
        vwire(cell, "m4", net, vx, bottom, channel_d.y[net] + 0.3, 0.6)
        via(cell, net, vx, channel_d.y[net], "m3", "m4", cols=2)
        channel_d.reach(net, vx)
        edges["pins"][net] = vx

    channel_a.balance("outp", "outn")
    channel_a.balance("ca", "cb")
    channel_b.balance("inp", "inn")
    for channel in (channel_a, channel_b, channel_s, channel_c, channel_d):
        channel.draw()
    edges["outer"] = outer + sum(pitches)
    edges["channel_a"] = channel_a
    edges["channel_b"] = channel_b
    return cell, edges


def single_down(cell, w, l, x, top, drain, gate, source, channel):
    """One finger with drain, source and gate all taken down."""
    columns, fingers, _ = mos(cell, "n", w, l, 1, x, top - w)
    bottom = top - w
    for column, net in zip(columns, (source, drain)):
        vwire(cell, "m1", net, column, bottom + 0.1, bottom - 1.45, 0.16)
        via(cell, net, column, bottom - 1.3, "m1", "m2")
        channel.stub(net, column, bottom - 1.3)
    pad = columns[1] + 0.65
    box(cell, "poly", fingers[0] - l / 2, bottom - 0.18, fingers[0] + l / 2, bottom - 0.9)
    box(cell, "poly", fingers[0] - l / 2, bottom - 0.9, pad + 0.15, bottom - 0.6)
    polycon(cell, gate, pad, bottom - 0.75)
    via(cell, gate, pad, bottom - 0.75, "m1", "m2")
    channel.stub(gate, pad, bottom - 0.75)
    return pad + 0.5


def island(cell, x, y, channel):
    """Substrate tie beside a tall device, taken to vss in the channel below."""
    place(cell, "ptap1", {"w": "0.78u", "l": "2u"}, x, y - 1.0)
    via(cell, "vss", x + 0.39, y, "m1", "m2")
    channel.stub("vss", x + 0.39, y)


def trim_row(cell, track_top, centre, iref_x, x_end, ring_left, ring_right):
    """Reference trim fingers and their switches as one row in the middle of the DAC array.

    Each trim is split into two halves about the array's axis (trim 0 sits on it), the
    switches close the row's ends, and every column reaches a track above like the array's
    drains. Gives the next row's track top and where the gate tracks can be met on Metal4."""
    nets = ["gsrc0", "gsrc1", "gsrc2", "gt0b", "gt1b", "gt2b", "iref"]
    y = track_top - (3.2 + 0.5 * (len(nets) - 1) + 0.125)
    track = {net: y + 3.2 + 0.5 * i for i, net in enumerate(nets)}
    ptap(cell, ring_left + 0.78, ring_right - 0.78, y - 1.6)
    pitch = TRIM_L + 0.38
    pieces = [2, 1, 0, 1, 2]
    widths = [TRIM_NG[k] // (1 if k == 0 else 2) * pitch + 0.3 for k in pieces]
    x = centre - (sum(widths) + 1.6 * (len(pieces) - 1)) / 2

    def up(net, column, bottom_top):
        vwire(cell, "m1", net, column, bottom_top - 0.1, y + 2.65, 0.16)
        via(cell, net, column, y + 2.5, "m1", "m2")
        vwire(cell, "m2", net, column, y + 2.4, track[net] + 0.15, 0.3)
        via(cell, net, column, track[net], "m2", "m3", pads=False)

    spans = {}
    for k, width in zip(pieces, widths):
        ng = TRIM_NG[k] // (1 if k == 0 else 2)
        columns, gates, _ = mos(cell, "n", UNIT_W * ng, TRIM_L, ng, x, y)
        for gate in gates:
            box(cell, "poly", gate - TRIM_L / 2, y + 1.5, gate + TRIM_L / 2, y + 1.85)
        box(cell, "poly", x - 1.3, y + 1.8, gates[-1] + TRIM_L / 2, y + 2.1)
        polycon(cell, "iref", x - 0.9, y + 1.95)
        via(cell, "iref", x - 0.9, y + 1.95, "m1", "m2")
        vwire(cell, "m2", "iref", x - 0.9, y + 1.95, track["iref"] + 0.15, 0.3)
        via(cell, "iref", x - 0.9, track["iref"], "m2", "m3", pads=False)
        for i, column in enumerate(columns):
            up("iref" if i % 2 else f"gsrc{k}", column, y + UNIT_W)
        spans.setdefault(f"gsrc{k}", []).extend([x, x + width])
        x += width + 1.6

    # switches at the ends of the row, sources on the tie strip
    gate_tracks = []
    left = centre - (sum(widths) + 1.6 * (len(pieces) - 1)) / 2
    right = x - 1.6
    places = [left - 6.0, left - 3.5, right + 1.5]
    for k, sx in enumerate(places):
        columns, gates, _ = mos(cell, "n", TRIM_SWITCH_W, 0.13, 1, sx, y)
        up(f"gsrc{k}", columns[0], y + TRIM_SWITCH_W)
        vwire(cell, "m1", "vss", columns[1], y + 0.1, y - 1.0, 0.16)
        box(cell, "poly", gates[0] - 0.065, y + TRIM_SWITCH_W + 0.1, gates[0] + 0.065, y + TRIM_SWITCH_W + 0.7)
        box(cell, "poly", gates[0] - 0.065, y + TRIM_SWITCH_W + 0.4, columns[1] + 0.45, y + TRIM_SWITCH_W + 0.7)
        pad_x = columns[1] + 0.3
        polycon(cell, f"gt{k}b", pad_x, y + TRIM_SWITCH_W + 0.55)
        via(cell, f"gt{k}b", pad_x, y + TRIM_SWITCH_W + 0.55, "m1", "m2")
        vwire(cell, "m2", f"gt{k}b", pad_x, y + TRIM_SWITCH_W + 0.55, track[f"gt{k}b"] + 0.15, 0.3)
        via(cell, f"gt{k}b", pad_x, track[f"gt{k}b"], "m2", "m3", pads=False)
        spans.setdefault(f"gsrc{k}", []).append(columns[0])
        spans.setdefault(f"gt{k}b", []).append(pad_x)
        gate_tracks.append((iref_x + 3.0 + 1.0 * k, track[f"gt{k}b"]))
        spans[f"gt{k}b"].append(gate_tracks[-1][0])
    for net, xs in spans.items():
        hwire(cell, "m3", net, min(xs) - 0.3, max(xs) + 0.3, track[net], 0.25)
    hwire(cell, "m3", "iref", iref_x - 0.3, x_end, track["iref"], 0.25)
    via(cell, "iref", iref_x, track["iref"], "m2", "m3", pads=False)
    return y - 1.6 - 0.3, gate_tracks


def draw_dac(cell, channel_c, sources, edges):
    """DAC array under channel C, then the trims and gain-trim drivers, then channel D."""
    plan = dac_plan()
    fingers = 2 * ARRAY_UNITS + 2
    pitch = UNIT_L + 0.38
    x0 = 4.0
    x_end = x0 + fingers * pitch + 0.3
    iref_x = x0 - 0.9
    ring_left, ring_right = x0 - 2.6, x_end + 1.8
    ring_top = channel_c.bottom - 0.8
    channel_c.stub("vss", ring_left + 0.39, ring_top - 0.39)
    via(cell, "vss", ring_left + 0.39, ring_top - 0.39, "m1", "m2")
    track_top = ring_top - 0.78 - 0.4
    lowest = {}
    row_bottoms = []
    for r, row in enumerate(plan):
        nets = sorted(set(row) - {"vss"}, key=lambda n: (n == "iref", n == "hsh", n))
        y = track_top - (3.2 + 0.5 * (len(nets) - 1) + 0.125)
        track = {net: y + 3.2 + 0.5 * i for i, net in enumerate(nets)}
        mos(cell, "n", UNIT_W * fingers, UNIT_L, fingers, x0, y)
        columns = [x0 + 0.15 + i * pitch for i in range(fingers + 1)]
        gates = [x0 + 0.34 + UNIT_L / 2 + i * pitch for i in range(fingers)]

        # sources and the tie strip
        ptap(cell, ring_left + 0.78, ring_right - 0.78, y - 1.6)
        for i in range(1, fingers + 1, 2):
            vwire(cell, "m1", "vss", columns[i], y + 0.1, y - 1.0, 0.16)
        vwire(cell, "m1", "vss", columns[0], y + 0.1, y - 1.0, 0.16)
        vwire(cell, "m1", "vss", columns[-1], y + 0.1, y - 1.0, 0.16)

        # edge dummies and spare units tied off, the rest on the iref bar
        dummies = {0, fingers - 1}
        for u, net in enumerate(row):
            if net == "vss":
                dummies |= {2 * u + 1, 2 * u + 2}
                vwire(cell, "m1", "vss", columns[2 * u + 2], y + 0.1, y - 1.0, 0.16)
        for i in range(fingers):
            if i in dummies:
                box(cell, "poly", gates[i] - UNIT_L / 2, y - 0.18, gates[i] + UNIT_L / 2, y - 0.7)
                polycon(cell, "vss", gates[i], y - 0.5)
                vwire(cell, "m1", "vss", gates[i], y - 0.5, y - 0.95, 0.31)
            else:
                box(cell, "poly", gates[i] - UNIT_L / 2, y + 1.5, gates[i] + UNIT_L / 2, y + 1.85)
        box(cell, "poly", x0 - 1.3, y + 1.8, gates[fingers - 2] + UNIT_L / 2, y + 2.1)
        polycon(cell, "iref", iref_x, y + 1.95)
        via(cell, "iref", iref_x, y + 1.95, "m1", "m2")

        # drains to the row's tracks
        for u, net in enumerate(row):
            if net == "vss":
                continue
            column = columns[2 * u + 2]
            vwire(cell, "m1", net, column, y + 1.3, y + 2.65, 0.16)
            via(cell, net, column, y + 2.5, "m1", "m2")
            vwire(cell, "m2", net, column, y + 2.4, track[net] + 0.15, 0.3)
            via(cell, net, column, track[net], "m2", "m3", pads=False)
        # Each source track spans only its own units and its riser: full-width tracks side by side
        # coupled neighbouring bits' sources by about 60 fF, so one bit's switching moved them all.
        for net, ty in track.items():
            if net == "iref":
                hwire(cell, "m3", net, iref_x - 0.3, x_end, ty, 0.25)
            else:
                ends = [columns[2 * u + 2] for u, unit in enumerate(row) if unit == net] + [sources[net][0]]
                hwire(cell, "m3", net, min(ends) - 0.3, max(ends) + 0.3, ty, 0.25)
            if net == "iref":
                via(cell, net, iref_x, ty, "m2", "m3", pads=False)
            else:
                via(cell, net, sources[net][0], ty, "m3", "m4", pads=False)
                lowest[net] = ty
        row_bottoms.append(y)
        track_top = y - 1.6 - 0.3
        if r == (ARRAY_ROWS - 1) // 2:
            track_top, gate_tracks = trim_row(cell, track_top, (x0 + x_end) / 2, iref_x, x_end,
                                              ring_left, ring_right)
    ring_bottom = track_top - 0.78 - 0.2
    ring(cell, ring_left, ring_bottom, ring_right, ring_top)

    # gate-line capacitor over the array, iref on the top plate
    if REF_CAP:
        cap_x = round((x0 + x_end - REF_CAP) / 2, 1)
        cap_y = round((ring_top + ring_bottom - REF_CAP) / 2, 1)
        place(cell, "cmim", {"w": fmt(REF_CAP), "l": fmt(REF_CAP)}, cap_x, cap_y)
        tie_y = row_bottoms[len(row_bottoms) // 2] - 1.2
        iref_y = row_bottoms[len(row_bottoms) // 2 - 1] - 1.2
        box(cell, "m5", ring_left + 0.05, tie_y - 0.8, cap_x, tie_y + 0.8, "vss")
        stack(cell, "vss", ring_left + 0.39, tie_y, "m1", "m5")
        box(cell, "tm1", iref_x - 0.82, iref_y - 0.82, cap_x + 2.0, iref_y + 0.82, "iref")
        via(cell, "iref", iref_x, iref_y, "m5", "tm1")
        stack(cell, "iref", iref_x, iref_y, "m2", "m5")

    # sources of every bit and of the shift current, from the switch row down
    for net, (x, y) in sources.items():
        vwire(cell, "m4", net, x, lowest[net] - 0.15, y, 0.3)

    # gain-trim drivers under the array, channel D under them
    x = x0 + 1.0
    gap = ring_bottom - 6.2
    channel_d = Channel(cell, ["iref", "vss", "vdd_dig", "gt0b", "gt1b", "gt2b",
                               "gtrim0", "gtrim1", "gtrim2"], gap - 4.5, pitch=0.6, width=0.3)
    for k, (gx, gy) in enumerate(gate_tracks):
        vwire(cell, "m4", f"gt{k}b", gx, channel_d.y[f"gt{k}b"] - 0.15, gy + 0.15, 0.3)
        via(cell, f"gt{k}b", gx, gy, "m3", "m4", pads=False)
        via(cell, f"gt{k}b", gx, channel_d.y[f"gt{k}b"], "m3", "m4")
        channel_d.reach(f"gt{k}b", gx)
    stages = [GTRIM_INV + (f"gtrim{k}", f"gt{k}b") for k in range(3)]
    edges["gtrim_x"] = x + 1.0
    driver_row(cell, x + 1.5, gap, stages, channel_d)
    vwire(cell, "m2", "iref", iref_x, channel_c.y["iref"] + 0.15, channel_d.y["iref"] - 0.15, 0.3)
    via(cell, "iref", iref_x, channel_c.y["iref"], "m2", "m3")
    via(cell, "iref", iref_x, channel_d.y["iref"], "m2", "m3")
    channel_c.reach("iref", iref_x)
    channel_d.reach("iref", iref_x)
    edges["array"] = (ring_left, ring_bottom, ring_right, ring_top)
    edges["channel_d"] = channel_d
    return channel_d


def resistor(cell, w, l, x, near_y, net_near, net_far, channel, channel_above):
    """Straight rppd; the head at near_y faces the channel, the far head reaches it beside the body."""
    if channel_above:
        origin = near_y - l - 0.28
        far_y = origin - 0.28
    else:
        origin = near_y + 0.28
        far_y = origin + l + 0.28
    place(cell, "rppd", {"w": fmt(w), "l": fmt(l)}, x, origin)
    via(cell, net_near.split("@")[0], x + w / 2, near_y, "m1", "m2")
    channel.stub(net_near, x + w / 2, near_y, width=0.26)
    box(cell, "m1", x + w - 0.1, far_y - 0.15, x + w + 0.8, far_y + 0.15, net_far.split("@")[0])
    via(cell, net_far.split("@")[0], x + w + 0.6, far_y, "m1", "m2")
    channel.stub(net_far, x + w + 0.6, far_y, width=0.26)
    return [x + w / 2, x + w + 0.6]


def trim_switch(cell, w, ng, x, top, net_s, net_g, net_d, channel):
    """Trim switch with each side's columns joined on a Metal3 bar just below it; gives the x after it.

    Only one line a side runs down to the channel, the source's from the first column and the
    drain's from past the gate pad, because side by side lines from every column put tens of fF
    across the open switch and halved the trim reach of the drawn core."""
    columns, fingers, finger_w = mos(cell, "n", w, 0.13, ng, x, top - w / ng)
    bottom = top - finger_w
    pad = columns[-1] + 0.7
    x_d = pad + 0.75
    bars = {net_s: bottom - 1.7, net_d: bottom - 2.6}
    for i, column in enumerate(columns):
        net = net_s if i % 2 == 0 else net_d
        vwire(cell, "m1", net, column, bottom + 0.1, bottom - 0.9, 0.16)
        via(cell, net, column, bottom - 0.75, "m1", "m2")
        if i == 0:
            channel.stub(net, column, bottom - 0.75, width=0.26)
        else:
            vwire(cell, "m2", net, column, bottom - 0.75, bars[net], 0.26)
        if i > 0 or ng > 1:
            via(cell, net, column, bars[net], "m2", "m3")
    sources, drains = columns[0::2], columns[1::2]
    if ng > 1:
        hwire(cell, "m3", net_s, sources[0] - 0.2, sources[-1] + 0.2, bars[net_s], 0.3)
    hwire(cell, "m3", net_d, drains[0] - 0.2, x_d + 0.2, bars[net_d], 0.3)
    via(cell, net_d, x_d, bars[net_d], "m2", "m3")
    channel.stub(net_d, x_d, bars[net_d], width=0.26)
    for finger in fingers:
        box(cell, "poly", finger - 0.065, top + 0.1, finger + 0.065, top + 0.45)
    box(cell, "poly", fingers[0] - 0.065, top + 0.4, pad + 0.15, top + 0.7)
    polycon(cell, net_g, pad, top + 0.55)
    via(cell, net_g, pad, top + 0.55, "m1", "m2")
    channel.stub(net_g, pad, top + 0.55, width=0.26)
    return x_d + 0.1


class Drops:
    """Vertical Metal4 lines from a point to a channel track, kept apart where they overlap."""

    def __init__(self, cell, channel, taken=()):
        self.cell, self.channel, self.taken = cell, channel, list(taken)

    def free(self, x, y, key):
        ty = self.channel.y[key]
        low, high = min(y, ty) - 1.0, max(y, ty) + 1.0
        return not any(abs(x - u) < 0.65 and low < b and a < high for u, a, b in self.taken)

    def __call__(self, x_low, x_high, y, key, step=0.05):
        ty = self.channel.y[key]
        low, high = min(y, ty) - 1.0, max(y, ty) + 1.0
        x = x_low
        while not self.free(x, y, key):
            x += step
        assert min(x_low, x_high) <= x <= max(x_low, x_high), (key, x_low, x_high)
        self.taken.append((x, low, high))
        net = key.split("@")[0]
        vwire(self.cell, "m4", net, x, min(y, ty) - 0.15, max(y, ty) + 0.15, 0.3)
        via(self.cell, net, x, ty, "m3", "m4")
        self.channel.reach(key, x)
        return x


def mims(cell, drop, x_low, x_high, y, caps, channel_below=False):
    """MIMs in rows from y down, each plate dropped on M4 to its track; gives the lowest edge.

    The top plate leaves by a TopMetal1 tab on the side that faces the channel, so its line
    does not run under the bottom plate."""
    x, row_height, lowest = x_low + 1.0, 0.0, y
    places = []
    for size, top_net, bottom_net in caps:
        if x + size + 0.5 > x_high:
            y -= row_height + 4.6
            x, row_height = x_low + 1.0, 0.0
        row_height = max(row_height, size + 2.0)
        places.append((x, y, size, top_net, bottom_net))
        x += size + 2.0
        lowest = min(lowest, y - row_height)

    for x, y, size, top_net, bottom_net in places:
        bottom_name, top_name = bottom_net.split("@")[0], top_net.split("@")[0]
        place(cell, "cmim", {"w": fmt(size), "l": fmt(size)}, x, y - size)
        box(cell, "m5", x + 0.3, y - size - 2.0, x + size - 0.3, y - size, bottom_name)
        xb = drop(x + 0.6, x + size - 0.6, y - size - 1.4, bottom_net)
        stack(cell, bottom_name, xb, y - size - 1.4, "m4", "m5")
        plate = pcell_box("cmim", {"w": fmt(size), "l": fmt(size)}, "tm1")
        if channel_below:
            tab_y, island_y = (y - size - 3.6, y - size + 1.0), y - size - 2.8
        else:
            tab_y, island_y = (y - 1.0, y + 2.6), y + 1.8
        box(cell, "tm1", x + plate.left, tab_y[0], x + plate.right, tab_y[1], top_name)

        # Where it can, a line to the channel passes between the bottom plates below, not under one.
        below = [(px - 0.6, px + psize + 0.6) for px, py, psize, _, pnet in places
                 if channel_below and py < y and pnet == bottom_net]
        gaps = [(a + b) / 2 for (_, a), (b, _) in zip(sorted(below), sorted(below)[1:])
                if x + 0.6 <= (a + b) / 2 <= x + size - 0.6]
        gaps = [g for g in gaps if drop.free(g, island_y, top_net)]
        xt = drop(gaps[0], gaps[0], island_y, top_net) if gaps else drop(x + 0.6, x + size - 0.6, island_y,
                                                                          top_net)
        via(cell, top_name, xt, island_y, "m5", "tm1")
        stack(cell, top_name, xt, island_y, "m4", "m5")
    return lowest


ARMS = {  # output: cap top net, resistor source net, trim control
    "ip": ("mid4", "mid1", "trimp"), "in": ("mid2", "mid3", "trimp"),
    "qn": ("mid3", "mid4", "trimn"), "qp": ("mid1", "mid2", "trimn"),
}
LANE = 4.6      # strip along an arm's output side kept for the lines to the shared tracks


def draw_arm(nets, top_track, row_s, width):
    """One arm of the last stage with its trim bank, output side to the right.

    Its nets are out (the output), ct (top plates of the second-stage and a-side MIMs), rs (the
    second-stage resistor's source) and c0 to c3 (trim controls); the polyphase cell ties
    them to ip, mid4, mid1 and trimp (and so on) in a strip along the output side."""
    cell = layout.create_cell("polyphase_arm")
    channel = Channel(cell, nets, top_track, pitch=0.5, width=0.29)
    drop = Drops(cell, channel)
    inner = width - LANE

    # switches and gate resistors
    x = 0.6
    for k in range(4):
        x = trim_switch(cell, TRIM_SW_W[k], TRIM_SW_NG[k], x + (0.6 if k == 0 else SWITCH_GAP), row_s - 1.0,
                        f"s{k}", f"g{k}", f"d{k}", channel)
    x += 0.3
    for k in range(4):
        resistor(cell, TRIM_R_W, TRIM_RG_L, x, row_s - TRIM_RG_L - 0.41, f"c{k}", f"g{k}", channel,
                 channel_above=False)
        x += TRIM_R_W + 1.5
    assert x < width + 0.5, x

    # second-stage resistor, its output head across the channel on M4, and the trim resistors
    head = channel.bottom - 1.2
    x = 1.0
    place(cell, "rppd", {"w": fmt(POLY_R_W), "l": fmt(POLY_R_L)}, x, head - POLY_R_L - 0.28)
    stack(cell, "out", x + POLY_R_W / 2, head, "m1", "m4")
    drop(x + POLY_R_W / 2, x + POLY_R_W - 0.3, head, "out")
    far_y = head - POLY_R_L - 0.56
    box(cell, "m1", x + POLY_R_W - 0.1, far_y - 0.15, x + POLY_R_W + 0.8, far_y + 0.15, "rs")
    via(cell, "rs", x + POLY_R_W + 0.6, far_y, "m1", "m2")
    channel.stub("rs", x + POLY_R_W + 0.6, far_y, width=0.26)
    x += POLY_R_W + 1.8
    for k in range(4):
        for terminal in "sd":
            resistor(cell, TRIM_R_W, TRIM_R_L, x, head, f"{terminal}{k}@r", "vss@r", channel, channel_above=True)
            x += TRIM_R_W + 1.5
    assert x < width + 0.5, x

    # output MIMs over the switches, the a-side MIMs under the resistors
    outputs = [(TRIM_C[k], f"d{k}", "out") for k in (3, 2, 1)]
    outputs += [(POLY_C_SECOND, "ct", "out"), (TRIM_C[0], "d0", "out")]
    mims(cell, drop, 0.0, inner, row_s - 1.0, outputs, channel_below=True)
    lowest = mims(cell, drop, 0.0, inner, channel.bottom - 14.0,
                  [(TRIM_C[k], "ct", f"s{k}@r") for k in range(4)])

    # switch-side nets joined to their second tracks
    for k in range(4):
        for terminal in "sd":
            net = f"{terminal}{k}"
            x = drop(0.5, inner, channel.y[net], net + "@r")
            via(cell, net, x, channel.y[net], "m3", "m4")
            channel.reach(net, x)
    # These tracks stop 0.3 um short of the output side, where the mirrored partner's meet them.
    for key in ["out", "ct", "rs"] + [f"c{k}" for k in range(4)]:
        channel.reach(key, width - LANE)
        channel.reach(key, width - 0.6)
    channel.draw()
    return cell, drop.taken, lowest


def draw_polyphase(half, y_top, bases, ends):
    """Polyphase network between the VGAs: four mirrored arms, the first stage and trim drivers in the middle.

    Each arm's output side faces its partner's (ip and in, qn and qp), so the four arms are a
    symmetric group about the axis and about the middle of each half."""
    cell = layout.create_cell("polyphase_layout")
    left, right = -half, half
    middle = 26.0
    quarter = (2 * half - middle) / 4
    spans = {"ip": (left, left + quarter), "in": (left + quarter, left + 2 * quarter),
             "qn": (middle / 2, middle / 2 + quarter), "qp": (middle / 2 + quarter, right)}
    nets = ["out", None, None] + [f"{p}{k}" for p in ("ptrim", "trimn", "trimp") for k in range(4)]
    nets += ["vdd_dig"] + [f"c{k}" for k in range(4)] + [f"g{k}" for k in range(4)]
    nets += [f"{t}{k}" for k in range(4) for t in "sd"] + ["vss"] + [f"{t}{k}@r" for k in range(4) for t in "sd"]
    nets += ["vss@r", "ct", "rs", "mid1", "mid2", "mid3", "mid4", "inp", "inn"]
    row_s = y_top - 2.5
    top_track = row_s - TRIM_RG_L - 3.0
    channel = Channel(cell, nets, top_track, pitch=0.5, width=0.29)
    arm_cell, arm_drops, lowest = draw_arm(nets, top_track, row_s, quarter)

    # ip and qn as drawn, in and qp mirrored
    placements = {"ip": (spans["ip"][0], False), "in": (spans["in"][1], True),
                  "qn": (spans["qn"][0], False), "qp": (spans["qp"][1], True)}

    def place_x(arm, x):
        origin, mirrored = placements[arm]
        return origin - x if mirrored else origin + x

    taken = []
    for arm, (origin, mirrored) in placements.items():
        trans = db.Trans(db.Trans.M90 if mirrored else db.Trans.R0, um(origin), 0)
        cell.insert(db.CellInstArray(arm_cell.cell_index(), trans))
        taken += [(place_x(arm, x), low, high) for x, low, high in arm_drops]
    drop = Drops(cell, channel, taken)

    # substrate tie along the top, trim drivers in the middle
    ptap(cell, left, right, row_s + 1.2)
    via(cell, "vss", middle / 2 - 0.8, row_s + 1.59, "m1", "m2")
    channel.stub("vss", middle / 2 - 0.8, row_s + 1.59, width=0.26)
    channel.reach("vss@r", left + 0.3)
    channel.reach("vss@r", right - 0.3)
    stages = []
    for k in range(4):
        stages += [(TRIM_INV[0], TRIM_INV[1], f"ptrim{k}", f"trimn{k}"),
                   (TRIM_INV[0], TRIM_INV[1], f"trimn{k}", f"trimp{k}")]
    end = driver_row(cell, -middle / 2 + 2.0, row_s - 5.5, stages, channel)
    assert end < middle / 2, end

    # first stage in the middle
    head = channel.bottom - 1.2
    x = -middle / 2 + 1.5
    for near, far in (("inp", "mid1"), ("inp", "mid2"), ("inn", "mid3"), ("inn", "mid4")):
        resistor(cell, POLY_R_W, POLY_R_L, x, head, near, far, channel, channel_above=True)
        x += POLY_R_W + 1.5
    lowest = min(lowest, mims(cell, drop, -middle / 2, middle / 2, channel.bottom - 14.0,
                              [(POLY_C_FIRST, "inn", "mid1"), (POLY_C_FIRST, "inp", "mid2"),
                               (POLY_C_FIRST, "inp", "mid3"), (POLY_C_FIRST, "inn", "mid4")]))
    x = drop(-middle / 2, middle / 2, channel.y["vss"], "vss@r")
    via(cell, "vss", x, channel.y["vss"], "m3", "m4")
    channel.reach("vss", x)

    # each arm's output up to its VGA's base line, far from its partner's, and its ties in the strip
    def line_length(arm):
        y_base, x_base = bases[arm]
        return abs(place_x(arm, quarter - LANE + 0.3) - x_base) + y_base - channel.y["out"]

    for arm, (cap_top, source, control) in ARMS.items():
        y_base, x_base = bases[arm]
        lane = sorted((place_x(arm, quarter - LANE + 0.3), place_x(arm, quarter - 0.8)))
        vx = place_x(arm, quarter - LANE + 0.3)
        assert not any(abs(vx - u) < 0.65 and a < y_base for u, a, b in drop.taken), arm
        drop.taken.append((vx, channel.y["out"] - 1.0, y_base + 1.0))
        vwire(cell, "m4", arm, vx, channel.y["out"] - 0.15, y_base + 0.15, 0.3)
        via(cell, arm, vx, channel.y["out"], "m3", "m4")
        via(cell, arm, vx, y_base, "m4", RF_METAL)

        # The nearer output of a pair gets an open end past its riser, so both lines load alike.
        partner = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}[arm]
        extra = max(0.0, line_length(partner) - line_length(arm))
        far = vx + extra if vx > x_base else vx - extra
        hwire(cell, RF_METAL, arm, min(far, x_base) - 0.2, max(far, x_base) + 0.2, y_base, 0.4)
        ties = [("ct", cap_top), ("rs", source)] + [(f"c{k}", f"{control}{k}") for k in range(4)]
        for local, net in ties:
            x = drop(lane[0], lane[1], channel.y[local], net)
            via(cell, net, x, channel.y[local], "m3", "m4")
    pins = {}
    for net, px in (("inp", -1.5), ("inn", 1.5), ("ptrim0", -9.0), ("ptrim1", -6.0), ("ptrim2", 6.0),
                    ("ptrim3", 9.0), ("vss", -middle / 2 + 1.0), ("vdd_dig", middle / 2 - 4.0)):
        pins[net] = drop(px, right, ends[net], net + "@r" if net == "vss" else net)
    channel.draw()
    return cell, pins, lowest


def check_shorts():
    """Fails on wires of two nets that touch or sit closer than the metal's spacing."""
    space = {"m1": 0.18, "tm1": 1.64, "tm2": 2.0}
    by_layer = {}
    for cell_name, metal, net, (x1, y1, x2, y2) in wires:
        by_layer.setdefault((cell_name, metal), {}).setdefault(net.split("@")[0], db.Region()).insert(
            db.Box(um(x1), um(y1), um(x2), um(y2)))
    problems = []
    for (cell_name, metal), nets in by_layer.items():
        gap = um(space.get(metal, 0.21)) - 1
        names = sorted(nets)
        merged = {net: nets[net].merged() for net in names}
        for i, net in enumerate(names):
            grown = merged[net].sized(gap)
            for other in names[i + 1:]:
                hit = grown & merged[other]
                if not hit.is_empty():
                    problems.append(f"{cell_name} {metal}: {net} / {other} near {hit.bbox().to_dtype(0.001)}")
    return problems


def draw_load(top, channel_a, offset):
    """Summing load on the axis above channel A, outputs and vcc leaving upward."""
    y_outp, y_outn = channel_a.y["outp"], channel_a.y["outn"]
    for net, y in (("outp", y_outp), ("outn", y_outn)):
        hwire(top, RF_METAL, net, -offset - 0.3, offset + 0.3, y, channel_a.width)
    base = y_outp + 3.0
    heads = {}
    for i, net in enumerate(("outn", "outp")):
        origin = base + i * 6.0
        place(top, "rppd", {"w": fmt(LOAD_W), "l": fmt(LOAD_L)}, -LOAD_W / 2, origin)
        heads[net] = (origin - 0.28, origin + LOAD_L + 0.43)
    top_edge = base + 6.0 + LOAD_L + 8.0
    rail = top_edge - 4.0
    for net, x, y in (("outn", -2.0, y_outn), ("outp", 2.0, y_outp)):
        vwire(top, "m4", net, x, y - 0.3, top_edge, 0.6)
        via(top, net, x, y, "m4", RF_METAL, cols=2)
        stack(top, net, x, heads[net][0], "m1", "m4")
        label(top, "m4", net, x, top_edge - 0.3, 0.6)
    for net in ("outn", "outp"):
        x = -3.2 if net == "outn" else 3.2
        stack(top, "vcc", x, heads[net][1], "m1", "m4")
        vwire(top, "m4", "vcc", x, heads[net][1] - 0.3, rail + 2.0, 0.6)
        stack(top, "vcc", x, rail + 2.0, "m4", "tm1")
    return rail, top_edge


def picture(gds, png):
    """Small PNG of the finished layout for the README."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(os.path.abspath(gds), 0)
    view.load_layer_props(PDK_ROOT + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    box_um = layout.top_cell().dbbox()
    view.save_image(os.path.abspath(png), 1200, int(1200 * box_um.height() / box_um.width()) + 40)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else None
    vga, edges = draw_vga()
    top = layout.create_cell("core")
    offset = 68.0
    top.insert(db.CellInstArray(vga.cell_index(), db.Trans(db.Trans.R0, um(offset), 0)))
    top.insert(db.CellInstArray(vga.cell_index(), db.Trans(db.Trans.M90, um(-offset), 0)))
    rail, top_edge = draw_load(top, edges["channel_a"], offset)

    # vcc rail on top, vss and vdd_dig rails along the bottom edge
    width = offset + edges["outer"] + 2.0
    box(top, "tm1", -width, rail, width, rail + 4.0, "vcc")
    label(top, "tm1", "vcc", -width + 1.0, rail + 2.0, 1.64)
    bottom = edges["bottom"]
    edge = bottom - 10.0
    box(top, "tm1", -width, bottom - 6.0, width, bottom - 2.0, "vss")
    label(top, "tm1", "vss", -width + 1.0, bottom - 4.0, 1.64)
    box(top, "m5", -width, bottom - 9.0, width, bottom - 7.0, "vdd_dig")
    label(top, "m5", "vdd_dig", -width + 0.5, bottom - 8.0, 0.8)

    for side, prefix in ((1, "q"), (-1, "i")):
        vx = side * (offset + edges["vcc"])
        vwire(top, "m4", "vcc", vx, edges["hbt_top"], rail + 2.0, 0.6)
        stack(top, "vcc", vx, rail + 2.0, "m4", "tm1")
        for net, x in edges["pins"].items():
            gx = side * (offset + x)
            if net == "vss" or (prefix == "i" and net in ("gtrim0", "gtrim1")):
                vwire(top, "m4", "vss", gx, bottom - 4.0, bottom, 0.6)
                stack(top, "vss", gx, bottom - 4.0, "m4", "tm1")
            elif net == "vdd_dig" or (prefix == "i" and net == "gtrim2"):
                vwire(top, "m4", "vdd_dig", gx, bottom - 8.0, bottom, 0.6)
                via(top, "vdd_dig", gx, bottom - 8.0, "m4", "m5", cols=2, rows=2)
            else:
                name = {"sign": f"{prefix}_sign", "iref": f"iref_{prefix}"}.get(net, net)
                if net.startswith("mag"):
                    name = f"{prefix}_{net}"
                vwire(top, "m4", name, gx, edge, bottom, 0.6)
                label(top, "m4", name, gx, edge + 0.3, 0.6)

    # polyphase network between the VGAs
    channel_b = edges["channel_b"]
    bases = {"ip": (channel_b.y["inp"], -offset), "in": (channel_b.y["inn"], -offset),
             "qp": (channel_b.y["inp"], offset), "qn": (channel_b.y["inn"], offset)}
    ends = {net: edge for net in ("inp", "inn", "ptrim0", "ptrim1", "ptrim2", "ptrim3")}
    ends.update({"vss": bottom - 4.0, "vdd_dig": bottom - 8.0})
    polyphase, pins, _ = draw_polyphase(offset - 4.0, channel_b.y["inn"] - 2.0, bases, ends)
    top.insert(db.CellInstArray(polyphase.cell_index(), db.Trans()))
    for net, px in pins.items():
        if net == "vss":
            stack(top, "vss", px, bottom - 4.0, "m4", "tm1")
        elif net == "vdd_dig":
            via(top, "vdd_dig", px, bottom - 8.0, "m4", "m5", rows=2)
        else:
            label(top, "m4", net, px, edge + 0.15, 0.3)

    problems = check_shorts()
    for line in problems:
        print("short:", line)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    if problems:
        sys.exit(1)
    if png:
        picture(out, png)


if __name__ == "__main__":
    main()
