import sys
from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# TRIM ARRAY
UNIT = 1.67
HALF_UNIT = 1.14
PITCH_X = 3.4
PITCH_Y = 3.6
SITES = 12             # ring of dummies included
PLATE = (1.1, 1.31, 1.0)  # bottom plate beside, below and above the site centre
SLOTS = [-0.88, -0.44, 0.0, 0.44, 0.88]  # tracks under a column, vss nearest the com strip

# Inner sites of columns 1 to 5 (full-array numbering), rows 1 to 10 from the bottom. Columns 6 to 10
# are these turned through the array's centre. At the centre b0 faces bh, and b1 faces itself.
COLUMNS = [
    ["vss", "b5", "bz", "b5", "b4", "b4", "b5", "bz", "b5", "vss"],
    ["b5", "b4", "bz", "b5", "b3", "b3", "b5", "bz", "b4", "b5"],
    ["b5", "bz", "b4", "b5", "b2", "b2", "b5", "b4", "bz", "b5"],
    ["b4", "b5", "b3", "bz", "b5", "b5", "bz", "b3", "b5", "b4"],
    ["bz", "bz", "bz", "bz", "b0", "b1", "bz", "bz", "bz", "bz"],
]
BUSES = ["vss", "b0", "bh", "b1", "b2", "b3", "b4", "b5", "bz"]
FACING = {"b0": "bh"}

# CAPACITORS
CFB = 35.2
CHOLD = 22.2
MIM_TAB = 0.45         # bottom plate beyond the capm where its via2 sit

# OTA ROWS
# Each row holds groups of fingers (width, length, strip nets, finger nets) between two ties, and
# more ties where a PMOS would be 15 um from one. Rows 2 and 3 begin with the halves of the input
# pair, one above the other, crossed.
ROWS = [
    ("n", [(1, 20, ["vbnc", "vbnx", "vss"], ["vbnc", "vbnc"])]),
    ("n", [(1, 2, ["ib", "vss", "vbp"], ["ib", "ib"]),
           (1, 2, ["vbpc", "vss", "tail", "vss", "tail", "vss"], ["ib"] * 5),
           (1, 4, ["n1", "vss", "n2"], ["o1", "o1"]),
           (0.42, 0.15, ["ib", "vss", "vbnc"], ["pd", "pd"])]),
    ("n", [(2, 1, ["f1", "tail", "f2"], ["inp", "inn"]),
           (1, 1, ["o1", "n1"], ["vbnc"]),
           (1, 1, ["n2", "out"], ["vbnc"])]),
    ("n", [(2, 1, ["f2", "tail", "f1"], ["inn", "inp"]),
           (0.42, 0.15, ["vhold", "vcm"], ["s2"]),
           (1, 0.15, ["com", "out"], ["s2"])]),
    ("p", [(1, 4, ["vdd", "f1", "vdd", "f2", "vdd"], ["vbp"] * 4),
           "tie",
           (1, 4, ["vdd", "f2", "vdd", "f1", "vdd"], ["vbp"] * 4)]),
    ("p", [(1, 1, ["f1", "o1"], ["vbpc"]),
           (1, 1, ["f2", "out", "f2"], ["vbpc", "vbpc"]),
           (1, 1, ["o1", "f1"], ["vbpc"]),
           (1, 4, ["vbp", "vdd", "vbnc"], ["vbp", "vbp"]),
           "tie",
           (0.42, 20, ["vbpc", "vdd"], ["vbpc"]),
           "tie",
           (0.42, 0.15, ["vbp", "vdd", "vbpc"], ["pdb", "pdb"]),
           (0.84, 0.15, ["vhold", "vcm"], ["s2b"]),
           (2, 0.15, ["com", "out"], ["s2b"])]),
]
INPUTS = {"inp": "vhold", "inn": "com"}
SPINE = ["vss", "vdd", "vcm", "s2", "s2b", "ib", "pd", "pdb", "vhold", "com", "out",
         "vbp", "vbpc", "vbnc", "tail", "n1", "n2", "o1", "f1", "f2"]
SPINE_PITCH = 0.5
TRACK_PITCH = 0.44

# A vss track runs between these pairs. A kick on vhold reaches the output five times over, through
# the integrator's noise gain, so s2 beside vhold alone moved the output by 9 mV.
SHIELDED = [({"vhold"}, {"s2", "s2b", "vcm"}), ({"com"}, {"s2", "s2b"})]


def nm(value):
    dbu = round(value * 1000)
    if abs(value * 1000 - dbu) > 1e-6 or dbu % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return dbu


def grid(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.text = {key: self.layout.layer(*pair) for key, pair in TEXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(kdb.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.text[metal]).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# VIA STACK
METALS = ["met1", "met2", "met3", "met4"]
CUTS = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PADS = {"met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}


def via_stack(draw, x, y, bottom, top):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        draw.square(metal, x, y, PADS[metal])
    for metal in levels[:-1]:
        cut, side = CUTS[metal]
        draw.square(cut, x, y, side)


# MOSFET
CONTACT = 0.36         # source or drain strip between fingers
GATE_CUT = (0.52, 0.35)  # gate licon below the diffusion's lower edge


def contact_column(draw, x, y1, y2, margin):
    """Licons, li, mcons and met1 up a column between y1 and y2; returns the met1's ends."""
    count = max(1, int((y2 - y1 - 2 * margin - 0.17) / 0.36 + 1e-9) + 1)
    first = grid((y1 + y2 - (count - 1) * 0.36 - 0.17) / 2)
    for n in range(count):
        low = first + n * 0.36
        draw.box("licon", x - 0.085, low, x + 0.085, low + 0.17)
        draw.box("mcon", x - 0.085, low, x + 0.085, low + 0.17)
    last = first + (count - 1) * 0.36 + 0.17
    draw.box("li", x - 0.085, first - 0.1, x + 0.085, last + 0.1)
    draw.box("met1", x - 0.13, first - 0.06, x + 0.13, last + 0.06)
    return first - 0.06, last + 0.06


def mosfet(draw, kind, x0, yb, width, length, strips, fingers):
    """Fingers on one diffusion, from x0 with its lower edge at yb. Returns the end x, each strip as
    (net, x, top of its met1) and each finger as (net, x, bottom of its met1)."""
    assert len(strips) == len(fingers) + 1
    x1 = x0 + len(strips) * CONTACT + len(fingers) * length
    draw.box("diff", x0, yb, x1, yb + width)
    draw.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, yb - 0.125, x1 + 0.125, yb + width + 0.125)
    drains, gates = [], []
    for n, net in enumerate(strips):
        x = x0 + n * (CONTACT + length) + CONTACT / 2
        _, top = contact_column(draw, x, yb, yb + width, 0.06)
        drains.append((net, x, top))
    low, high = yb - GATE_CUT[0], yb - GATE_CUT[1]
    for n, net in enumerate(fingers):
        left = x0 + CONTACT + n * (CONTACT + length)
        x = left + length / 2
        draw.box("poly", left, low - 0.08, left + length, yb + width + 0.13)
        if length < 0.33:
            draw.box("poly", x - 0.135, low - 0.08, x + 0.135, high + 0.08)
        draw.box("licon", x - 0.085, low, x + 0.085, high)
        draw.box("li", x - 0.085, low - 0.1, x + 0.085, high + 0.1)
        draw.box("mcon", x - 0.085, low, x + 0.085, high)
        draw.box("met1", x - 0.13, low - 0.06, x + 0.13, high + 0.06)
        gates.append((net, x, low - 0.06))
    draw.box("npc", gates[0][1] - 0.185, low - 0.1, gates[-1][1] + 0.185, high + 0.1)
    return x1, drains, gates


def tie(draw, kind, x0, yb, height):
    """A substrate tie (kind "n" row) or well tie (kind "p" row); returns its end x and its column."""
    x1 = x0 + 0.41
    implant = "psdm" if kind == "n" else "nsdm"
    draw.box("tap", x0, yb, x1, yb + height)
    draw.box(implant, x0 - 0.125, yb - 0.125, x1 + 0.125, yb + height + 0.125)
    _, top = contact_column(draw, x0 + 0.205, yb, yb + height, 0.12)
    return x1, x0 + 0.205, top


# MIM CAPACITOR

def plate(draw, x0, y0, side, tab, strap):
    """A capm square on its met3 bottom plate. The bottom plate reaches out MIM_TAB on the side tab
    for its via2; the top plate is reached by a row of via3 along the side strap, under a met4 strap
    that keeps off the rest of the plate. Returns the capm's box."""
    x1, y1 = x0 + side, y0 + side
    draw.box("capm", x0, y0, x1, y1)
    grow = {edge: 0.14 for edge in "lrbt"}
    grow[tab] = MIM_TAB
    draw.box("met3", x0 - grow["l"], y0 - grow["b"], x1 + grow["r"], y1 + grow["t"])
    count = int((side - 0.8) / 1.2) + 1
    start = grid((side - (count - 1) * 1.2) / 2)
    inner = 0.24  # via3 centre from the capm's edge
    for k in range(count):
        along = start + 1.2 * k
        x, y = {"l": (x0 + inner, y0 + along), "r": (x1 - inner, y0 + along),
                "b": (x0 + along, y0 + inner), "t": (x0 + along, y1 - inner)}[strap]
        draw.square("via3", x, y, 0.2)
    reach = inner + 0.165
    draw.box("met4", *{"l": (x0, y0 + 0.3, x0 + reach, y1 - 0.3), "r": (x1 - reach, y0 + 0.3, x1, y1 - 0.3),
                    "b": (x0 + 0.3, y0, x1 - 0.3, y0 + reach), "t": (x0 + 0.3, y1 - reach, x1 - 0.3, y1)}[strap])
    return x0, y0, x1, y1


# TRIM ARRAY

class Array:
    """Sites of the trim array, the net of each, and where each net's track runs under a column."""

    def __init__(self, x0, y0):
        self.x0, self.y0 = x0, y0
        self.net = {(i, j): "vss" for i in range(SITES) for j in range(SITES)}
        for c, column in enumerate(COLUMNS):
            for r, net in enumerate(column):
                self.net[c + 1, r + 1] = net
                self.net[SITES - 2 - c, SITES - 2 - r] = FACING.get(net, net)
        self.slot = {(0, "vss"): 0.0, (SITES - 1, "vss"): 0.0}
        for i in range(1, SITES // 2):
            slots = SLOTS[::-1] if i % 2 else SLOTS
            nets = ["vss"] + sorted({self.net[i, j] for j in range(SITES)} - {"vss"}, key=BUSES.index)
            assert len(nets) <= len(slots), (i, nets)
            for net, x in zip(nets, slots):
                self.slot[i, net] = x
                self.slot[SITES - 1 - i, FACING.get(net, net)] = -x

    def centre(self, i, j):
        return grid(self.x0 + PITCH_X * (i + 0.5)), grid(self.y0 + PITCH_Y * (j + 0.5))

    def right(self):
        return self.x0 + PITCH_X * SITES

    def top(self):
        return self.y0 + PITCH_Y * SITES


def draw_array(draw, array):
    """Units with their bottom-plate via2, com strips in the gaps between columns, bit-line tracks under
    the columns, and the bus channel below under a vss shield. Returns the strips' x, the vss bus, and
    the bit ports."""
    tops = {}
    for (i, j), net in array.net.items():
        cx, cy = array.centre(i, j)
        half = (HALF_UNIT if net == "bh" else UNIT) / 2
        draw.box("capm", cx - half, cy - half, cx + half, cy + half)
        draw.box("met3", cx - PLATE[0], cy - PLATE[1], cx + PLATE[0], cy + PLATE[2])
        draw.square("via2", cx + array.slot[i, net], cy - 1.1, 0.2)
        tops[i, net] = max(tops.get((i, net), cy), cy)
        if net == "vss":
            # dummy: top plate tied to its own bottom plate
            x = cx + half - 0.24
            draw.square("via3", x, cy - half + 0.24, 0.2)
            draw.square("via3", x, cy - 1.1, 0.2)
            draw.box("met4", x - 0.165, cy - 1.265, x + 0.165, cy - half + 0.405)
        else:
            # top plate: a via3 by the capm's side, and a met4 stub out to the strip that the column
            # shares with its neighbour
            way = 1 if i % 2 else -1
            edge = cx + way * (half - 0.24)
            draw.square("via3", edge, cy, 0.2)
            draw.box("met4", edge - way * 0.165, cy - 0.165, cx + way * (PITCH_X / 2 - 0.15), cy + 0.165)
    strips = [array.centre(i, 0)[0] + PITCH_X / 2 for i in range(1, SITES - 1, 2)]
    low = array.centre(0, 1)[1] - 0.165
    for x in strips:
        draw.box("met4", x - 0.15, low, x + 0.15, array.top() + 0.3)

    # CHANNEL
    # Buses run in met1 below the array, and each column's tracks drop to them in met2. The met3
    # shield keeps 1.2 um from the bottom plates.
    channel_top = array.y0 - 0.8
    bus_y = {net: grid(channel_top - 0.4 - 0.6 * k) for k, net in enumerate(BUSES)}
    spans = {}
    for (i, net), top in tops.items():
        x = array.centre(i, 0)[0] + array.slot[i, net]
        draw.box("met2", x - 0.14, bus_y[net] - 0.16, x + 0.14, top - 1.1 + 0.185)
        draw.square("via", x, bus_y[net], 0.15)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        if net == "vss":
            draw.square("via2", x, channel_top - 0.2, 0.2)
    bottom = bus_y[BUSES[-1]] - 0.6
    draw.box("met3", array.x0, bottom + 0.2, array.right(), channel_top)

    # PORTS in the gaps between columns, down to the channel's lower edge
    ports = {}
    for k, net in enumerate(BUSES[1:]):
        x = grid(array.x0 + PITCH_X * (2 + k))
        draw.box("met2", x - 0.14, bottom, x + 0.14, bus_y[net] + 0.16)
        draw.square("via", x, bus_y[net], 0.15)
        ports[net] = (x, bottom + 0.1)
        spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    spans["vss"] = (spans["vss"][0], array.right() + 0.7)
    for net, (low, high) in spans.items():
        draw.box("met1", low - 0.2, bus_y[net] - 0.15, high + 0.2, bus_y[net] + 0.15)
    return strips, (array.right() + 0.7, bus_y["vss"]), ports, bottom


# OTA

def draw_ota(draw, x0, y0):
    """Rows of fingers with met2 tracks in the channels between them, each track joined to its net's
    met1 line in the spine on the left. Returns the spine's x of each net, its y span, and the top."""
    spine = {net: grid(x0 + SPINE_PITCH * k) for k, net in enumerate(SPINE)}
    left = grid(x0 + SPINE_PITCH * len(SPINE) + 0.8)
    rows = [(kind, [group if group == "tie" else
                    (group[0], group[1], [INPUTS.get(n, n) for n in group[2]], [INPUTS.get(n, n) for n in group[3]])
                    for group in groups]) for kind, groups in ROWS]

    def strip_nets(row):
        nets = ["vss" if row[0] == "n" else "vdd"]
        nets += [n for group in row[1] if group != "tie" for n in group[2] if n in spine]
        return list(dict.fromkeys(nets))

    def finger_nets(row):
        return list(dict.fromkeys(n for group in row[1] if group != "tie" for n in group[3]))

    def shielded(entries):
        order = entries[:1]
        for entry in entries[1:]:
            pair = {order[-1][1], entry[1]}
            if any(pair & quiet and pair & noisy for quiet, noisy in SHIELDED):
                order.append((entry[0], "shield"))
            order.append(entry)
        return order

    y, runs, tracks, shields, wells, waiting = y0, [], [], [], [], []
    for r in range(len(rows) + 1):
        below = [("up", net) for net in strip_nets(rows[r - 1])] if r else []
        above = [("down", net) for net in finger_nets(rows[r])] if r < len(rows) else []
        order = shielded(below + above)
        level = {}
        for k, entry in enumerate(order):
            gap = 0 if entry[0] == "up" else 0.2  # runs from above and below never meet
            level[entry if entry[1] != "shield" else (k, "shield")] = grid(y + 0.35 + TRACK_PITCH * k + gap)
        for k, entry in enumerate(order):
            if entry[1] == "shield":
                shields.append((level[k, "shield"], [(net, level[way, net]) for way, net in (order[k - 1], order[k + 1])]))
        tracks += [(net, ty) for (way, net), ty in level.items() if net != "shield"]
        runs += [(net, x, top, level["up", net]) for net, x, top in waiting]
        y = grid(y + 0.8 + TRACK_PITCH * len(order))
        if r == len(rows):
            break
        kind, groups = rows[r]
        yb = grid(y + 0.75)
        height = max(max(group[0] for group in groups if group != "tie"), 0.41)
        supply = "vss" if kind == "n" else "vdd"
        implant = "nsdm" if kind == "n" else "psdm"
        x, tx, ttop = tie(draw, kind, left, yb, height)
        waiting = [(supply, tx, ttop)]
        x += 0.7
        start = x
        for group in groups + ["tie"]:
            if group == "tie":
                # one implant over the groups since the last tie
                draw.box(implant, start - 0.125, yb - 0.125, x - 0.375, yb + height + 0.125)
                x, tx, ttop = tie(draw, kind, x + 0.2, yb, height)
                waiting.append((supply, tx, ttop))
                x += 0.7
                start = x
                continue
            w, l, strips, fingers = group
            x, drains, gates = mosfet(draw, kind, x, yb, w, l, strips, fingers)
            waiting += [drain for drain in drains if drain[0] in spine]
            runs += [(net, gx, low, level["down", net]) for net, gx, low in gates]
            x += 0.5
        x -= 0.7
        if kind == "p":
            wells.append((left - 0.4, yb - 0.8, x + 0.4, yb + height + 0.4))
        y = grid(yb + height + 0.35)

    # RUNS from terminals to tracks, in met1
    ends = {}
    for net, x, start, ty in runs:
        if ty > start:
            draw.box("met1", x - 0.13, start - 0.2, x + 0.13, ty + 0.16)
        else:
            draw.box("met1", x - 0.13, ty - 0.16, x + 0.13, start + 0.2)
        draw.square("via", x, ty, 0.15)
        ends.setdefault((net, ty), []).append(x)

    # TRACKS to the spine, in met2
    span, reach = {}, {}
    for net, ty in tracks:
        xs = ends.get((net, ty), [])
        if not xs:
            continue
        draw.box("met2", spine[net] - 0.16, ty - 0.13, max(xs) + 0.16, ty + 0.13)
        draw.square("via", spine[net], ty, 0.15)
        low, high = span.get(net, (ty, ty))
        span[net] = (min(low, ty), max(high, ty))
        reach[net, ty] = max(xs)

    # SHIELDS as long as the longer of their neighbours
    for ty, neighbours in shields:
        end = max(reach.get(neighbour, spine["vss"]) for neighbour in neighbours)
        draw.box("met2", spine["vss"] - 0.16, ty - 0.13, end + 0.16, ty + 0.13)
        draw.square("via", spine["vss"], ty, 0.15)
        low, high = span["vss"]
        span["vss"] = (min(low, ty), max(high, ty))

    draw.box("nwell", min(w[0] for w in wells), min(w[1] for w in wells), max(w[2] for w in wells), max(w[3] for w in wells))
    return spine, span, y


def spine_line(draw, x, y1, y2):
    draw.box("met1", x - 0.13, min(y1, y2) - 0.2, x + 0.13, max(y1, y2) + 0.2)


def main(path):
    draw = Drawing("charge_amp")
    array = Array(0.0, 0.0)
    strips, vss_end, bit_ports, channel_bottom = draw_array(draw, array)

    # FEEDBACK CAPACITOR, its bottom plate (out) reaching right for its via2, and its top plate
    # strapped along the top edge up to the com bus above the array
    cfb = plate(draw, grid(array.right() + 1.7), grid(array.y0 + array.top() / 2 - CFB / 2), CFB, "r", "t")
    com_y = grid(array.top() + 0.6)
    draw.box("met4", cfb[0] + 0.3, cfb[3] - 0.4, cfb[0] + 1.3, com_y)

    # HOLD CAPACITOR under CFB, its bottom plate (vss) reaching up, its top plate strapped on the right
    hold = plate(draw, cfb[0], grid(cfb[1] - 0.14 - 1.4 - MIM_TAB - CHOLD), CHOLD, "t", "r")

    # OTA to the right of CFB, its top 2 um below CFB's
    ota_x0 = grid(cfb[2] + MIM_TAB + 2.0)
    ota_y0 = grid(cfb[3] - 2.0 - draw_ota(Drawing("scratch"), 0, 0)[2])
    spine, span, ota_top = draw_ota(draw, ota_x0, ota_y0)

    # OUT: CFB's tab to the spine above the OTA
    out_y = grid(ota_top + 0.6)
    for k in range(3):
        draw.square("via2", cfb[2] + 0.26, out_y - 0.6 * k, 0.2)
    draw.box("met2", cfb[2] + 0.04, out_y - 1.4, cfb[2] + 0.41, out_y + 0.2)
    draw.box("met2", cfb[2] + 0.04, out_y - 0.13, spine["out"] + 0.16, out_y + 0.13)
    draw.square("via", spine["out"], out_y, 0.15)
    spine_line(draw, spine["out"], out_y, span["out"][0])

    # COM: the bus above the array and CFB on to the spine
    draw.box("met4", strips[0] - 0.2, com_y - 0.3, spine["com"] + 0.25, com_y + 0.3)
    via_stack(draw, spine["com"], com_y, "met1", "met4")
    spine_line(draw, spine["com"], com_y, span["com"][0])

    # BOTTOM CONNECTIONS below the OTA: vss, vhold and the ports
    vss_y = grid(ota_y0 - 0.6)
    hold_y = grid(ota_y0 - 1.4)
    port_y = grid(ota_y0 - 2.4)
    draw.box("met1", vss_end[0] - 0.2, vss_end[1] - 0.15, vss_end[0] + 0.2, vss_end[1] + 0.15)
    draw.box("met2", vss_end[0] - 0.16, vss_y - 0.13, vss_end[0] + 0.16, vss_end[1] + 0.16)
    draw.square("via", vss_end[0], vss_end[1], 0.15)
    draw.box("met2", vss_end[0] - 0.16, vss_y - 0.13, spine["vss"] + 0.16, vss_y + 0.13)
    draw.square("via", spine["vss"], vss_y, 0.15)
    for k in range(4):
        via_stack(draw, hold[0] + 2 + 4 * k, hold[3] + 0.25, "met2", "met3")
        draw.box("met2", hold[0] + 2 + 4 * k - 0.16, hold[3] + 0.25, hold[0] + 2 + 4 * k + 0.16, vss_y)

    draw.box("met4", hold[2] - 0.405, hold_y - 0.25, spine["vhold"] + 0.25, hold_y + 0.25)
    via_stack(draw, spine["vhold"], hold_y, "met1", "met4")

    for net in SPINE:
        if net in span:
            spine_line(draw, spine[net], span[net][0], span[net][1])
    for net in ["vss", "vdd", "vcm", "s2", "s2b", "ib", "pd", "pdb", "vhold"]:
        spine_line(draw, spine[net], port_y, span[net][0])

    # LABELS
    for net in ["vss", "vdd", "vcm", "s2", "s2b", "ib", "pd", "pdb"]:
        draw.label("met1", net, spine[net], port_y - 0.1)
    draw.label("met1", "out", spine["out"], out_y)
    draw.label("met4", "com", strips[0], com_y)
    for net, (x, y) in bit_ports.items():
        draw.label("met2", net, x, y)
    draw.write(Path(path))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/charge_amp.gds")
