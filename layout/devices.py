import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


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

    def child(self, name):
        """A new cell in the same layout, drawn like this one and placed with place()."""
        other = Drawing.__new__(Drawing)
        other.layout, other.index, other.text = self.layout, self.index, self.text
        other.cell = self.layout.create_cell(name)
        return other

    def place(self, child, x, y):
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), kdb.Trans(nm(x), nm(y))))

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
MIM_TAB = 0.45         # bottom plate beyond the capm where its via2 sit


def plate(draw, x0, y0, side, tab, strap):
    """A capm square on its met3 bottom plate. The bottom plate reaches out MIM_TAB on the side tab
    for its via2; the top plate is reached by a row of via3 along the side strap, under a met4 strap
    that keeps off the rest of the plate. Returns the capm's box."""
    x1, y1 = x0 + side, y0 + side
    draw.box("capm", x0, y0, x1, y1)
    grow = {edge: 0.14 for edge in "lrbt"}
    grow[tab] = MIM_TAB
    draw.box("met3", x0 - grow["l"], y0 - grow["b"], x1 + grow["r"], y1 + grow["t"])
    count = int((side - 1.0) / 1.2) + 1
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


# ROWS OF FINGERS
# A row is (kind, groups). A group is (width, length, strip nets, finger nets) on one diffusion, or
# "tie" for a tie between groups. Strips reach the channel above their row and gates the channel
# below, where each net has a met2 track that runs to its met1 line in the spine on the left.
SPINE_PITCH = 0.5
TRACK_PITCH = 0.44


def draw_rows(draw, x0, y0, rows, spine_nets, shielded=(), near=(), far=(), low=()):
    """Returns the spine's x of each net, the y span of its tracks, the top of the block and the y
    span of each row's diffusion. Strips of the nets in near get the tracks nearest their row, which
    keeps their met1 runs short, and strips of the nets in far the farthest, in that order. Gates of
    the nets in low get the lowest tracks of their channel, in that order, so that their runs cross
    the other gates' tracks and not the reverse."""
    spine = {net: grid(x0 + SPINE_PITCH * k) for k, net in enumerate(spine_nets)}
    left = grid(x0 + SPINE_PITCH * len(spine_nets) + 0.8)

    def strip_nets(row):
        nets = [n for group in row[1] if group != "tie" for n in group[2] if n in spine]
        nets = ["vss" if row[0] == "n" else "vdd"] + [n for n in nets if n in near] + nets
        nets = list(dict.fromkeys(nets))
        return [n for n in nets if n not in far] + [n for n in far if n in nets[1:]]

    def finger_nets(row):
        nets = list(dict.fromkeys(n for group in row[1] if group != "tie" for n in group[3]))
        return [n for n in low if n in nets] + [n for n in nets if n not in low]

    def shield(entries):
        order = entries[:1]
        for entry in entries[1:]:
            pair = {order[-1][1], entry[1]}
            if any(pair & quiet and pair & noisy for quiet, noisy in shielded):
                order.append((entry[0], "shield"))
            order.append(entry)
        return order

    y, runs, tracks, shields, wells, waiting, bands = y0, [], [], [], [], [], []
    for r in range(len(rows) + 1):
        below = [("up", net) for net in strip_nets(rows[r - 1])] if r else []
        above = [("down", net) for net in finger_nets(rows[r])] if r < len(rows) else []
        order = shield(below + above)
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
            wells.append((left - 0.4, yb - 0.8, x + 0.4, yb + height + 0.4, r))
        bands.append((yb, yb + height, x))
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
        if net not in spine:
            # gates of a net without a spine line are joined to each other only, for the host to reach
            draw.box("met2", min(xs) - 0.16, ty - 0.13, max(xs) + 0.16, ty + 0.13)
            span[net] = (ty, ty)
            reach[net, ty] = max(xs)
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

    # WELLS, one over each run of neighbouring PMOS rows
    runs_of_wells = []
    for well in wells:
        if runs_of_wells and runs_of_wells[-1][-1][4] == well[4] - 1:
            runs_of_wells[-1].append(well)
        else:
            runs_of_wells.append([well])
    for group in runs_of_wells:
        draw.box("nwell", min(w[0] for w in group), min(w[1] for w in group),
                 max(w[2] for w in group), max(w[3] for w in group))
    return spine, span, y, bands


def spine_line(draw, x, y1, y2):
    draw.box("met1", x - 0.13, min(y1, y2) - 0.2, x + 0.13, max(y1, y2) + 0.2)
