import sys
from pathlib import Path

from devices import CONTACT, Drawing, grid, plate, spine_line, via_stack
from ota import draw_ota

# REFRESH OF THE HELD GATE
# Still being sized. Groups are (width, length, strip nets, gate nets) in the rows below.
REFRESH_NMOS = [(0.84, 0.15, ["p", "gs"], ["rf"]),       # xrn
                (0.42, 0.15, ["gs", "gs"], ["rfb"])]     # xrdn
REFRESH_PMOS = [(0.84, 0.15, ["p", "gs"], ["rfb"]),      # xrp
                (0.42, 0.15, ["gs", "gs"], ["rf"])]      # xrdp
GATE_RESISTOR = (10, 21.5)  # xrg from gs to g, segments and length of each, 215 um in all
HELD_CAP = 30.0             # xcg side

# OTHER DEVICES
SWITCH = (0.42, 0.15)
COMPENSATION = 21.2         # xcc side
FILTER_CAP = 15.8           # xcio side
OTA_SIZES = {"win": 1, "lin": 16, "ktail": 2, "ksrc": 2}
OTA_PORTS = {"out": "p", "inp": "x", "inn": "vcm"}

# NETS
# The spine holds the ports, the nets that the model reads and the OTA's own nets. x keeps to quiet
# neighbours there.
PORTS = ["in", "iout", "vref", "vcm", "ib", "s1", "s1b", "s2", "s2b", "rf", "rfb", "pd", "pdb", "vdd", "vss"]
LABELLED = ["x", "n", "p", "g", "gs", "y", "cs_b", "cv_a", "cv_b", "cd_a", "cd_b", "pc", "mc", "vbc", "vbm"]
SPINE = ["vss", "iout", "vbm", "vdd", "gs", "ib", "pd", "pdb", "s1", "s1b", "s2", "s2b", "rf", "rfb", "in",
         "vref", "cs_b", "y", "cv_a", "cv_b", "cd_a", "cd_b", "pc", "n", "p", "vbc", "vcm", "x", "vbp",
         "vbpc", "vbnc", "tail", "n1", "n2", "o1", "f1", "f2", "g", "mc"]

# SHIELDS
# In s1 x is alone on its plates, and every fF from x to a net that changes between the phases
# moves n between s1 and s2 by about 2 mV per volt of the change. A vss track runs between x or g
# and these nets, and the strips of x and g take the tracks nearest their rows, which keeps their
# met1 runs beside the switched strips short.
CLOCKS = {"s1", "s1b", "s2", "s2b", "rf", "rfb", "pd", "pdb"}
SWITCHED = {"n", "p", "gs", "in", "vref", "y", "cs_b", "cv_a", "cv_b", "cd_a", "cd_b"}
# iout, mc and vbm carry the held output current, so they get the same shields from the switched
# nets, from x and from the pass path (pc, vbc). Their tracks are ordered so that the few runs of
# the pass device's cascode and of p cross them, not the many runs of the mirror. iout and vbm have
# the first spine lines, where only vss tracks cross them, and mc the last, so that its tracks
# cross no spine line of pc. gs reaches g through xrg while the refresh is open, so it is kept
# from p and the pass path too, by its spine line beside vdd and by vss tracks.
OUTPUT = {"iout", "mc", "vbm"}
# The pass device's cascode gate vbc is a bias line with only gate capacitance on it, and p drives
# the pass gate: a fF from the hold's switched plates to either kicks the pass current at each edge
# and, in the extraction, doubled the solver's Newton iterations of a whole-macro run. Both get
# shields from the clocks and from those plates.
HOLD_PLATES = {"in", "cs_b", "y", "cv_a", "cv_b", "cd_a", "cd_b"}
SHIELDED = [({"x"}, CLOCKS | SWITCHED | {"g"}), ({"g"}, CLOCKS | SWITCHED),
            (OUTPUT, CLOCKS | SWITCHED | {"x", "pc", "vbc"}), ({"gs"}, {"p", "n", "pc", "vbc"}),
            ({"vbc", "p"}, CLOCKS | HOLD_PLATES)]
# The channel's buses land on the spine through met2 that crosses every spine line left of its
# target. iout's line therefore stops at its lowest track, where its pin is, and not at the pins'
# edge below the channel: the hold's plates crossing it kicked iout at each s1 edge.
RAISED = {"iout"}
NEAR = {"x", "g", "mc"}
FAR = ["vbm", "iout"]
LOW = ["pc", "vbc", "vbm", "p"]


# ROWS
def switch(strips, gates):
    return (SWITCH[0], SWITCH[1], strips, gates)


EXTRA = {
    "bias": [(1, 2, ["vbc", "vss", "vbm"], ["ib", "ib"])],  # xmb, xmb2
    "pair_crossed": [switch(["in", "cs_b", "vcm", "y", "x", "cd_a", "n"], ["s1", "s2", "s1", "s2", "s2", "s1"]),
                     switch(["cd_b", "vss", "cv_a", "x"], ["s1", "s1", "s2"]),
                     switch(["vref", "cv_b", "vss"], ["s1", "s2"])] + REFRESH_NMOS,
    "sources": ["tie", (0.42, 20, ["vdd", "vbc"], ["vbc"])],  # xmd
}
PMOS_SWITCHES = ("p", [switch(["in", "cs_b", "vcm", "y", "x"], ["s1b", "s2b", "s1b", "s2b"]),
                       switch(["cd_a", "x", "cv_a"], ["s2b", "s2b"]),
                       switch(["cd_b", "vdd", "vbc"], ["s2b", "pdb"])]
                 + REFRESH_PMOS
                 + [(0.42, 1, ["vdd", "p"], ["pdb"]),             # xq1
                    "tie",
                    switch(["vdd", "vbm"], ["pdb"]),               # xq3, away from the strips of p and vbc
                    (0.42, 20, ["vdd", "vbm"], ["vbm"])])         # xmd2

# MIRROR AND PASS DEVICE
# Fingers of W = 1 um. The pass device's two fingers sit in the middle of the mirror's eight, with a
# dummy at each end, so both share one centroid. Their cascodes have different sources, so they are
# three diffusions in the same order, each with a dummy at both ends and with a well tie between
# them, which keeps the runs of mc and pc apart. A dummy's gate is tied to its own diffusion, which
# LVS drops. The mirror's gates right of the pass device are drawn as g_right, which has no spine
# line, and reach xcg from the right.
MIRROR = ("p", [(1, 2, ["vdd", "vdd", "mc", "vdd", "mc", "vdd", "pc", "vdd", "mc", "vdd", "mc", "vdd", "vdd"],
                 ["vdd", "g", "g", "g", "g", "p", "p", "g_right", "g_right", "g_right", "g_right", "vdd"])])
END_TIE = 0.5 + 0.2 + 0.41  # from a row's last diffusion to the end of its closing tie
MIRROR_CASCODE = (1, 1, ["mc", "mc", "iout", "mc", "iout", "mc", "mc"], ["mc", "vbm", "vbm", "vbm", "vbm", "mc"])
CASCODES = ("p", [MIRROR_CASCODE, "tie", (1, 1, ["pc", "pc", "n", "pc", "pc"], ["pc", "vbc", "vbc", "pc"]), "tie",
                  MIRROR_CASCODE])


def block(draw, x0, y0):
    return draw_ota(draw, x0, y0, SPINE, sizes=OTA_SIZES, ports=OTA_PORTS, extra=EXTRA,
                    more_rows=[PMOS_SWITCHES, CASCODES, MIRROR], shielded=SHIELDED, near=NEAR,
                    far=FAR, low=LOW)


# HOLD CAPACITORS
UNIT = 7.76            # 7.756 in the schematic is off the 5 nm grid
UNIT_TAB = 0.6         # bottom plate below the capm, for the via2
PITCH_X = 10.04
PITCH_Y = 9.75
PLATES = {"f": ("x", "n"), "s": ("y", "cs_b"), "v": ("cv_a", "cv_b"), "d": ("cd_a", "cd_b"),
          "e": ("cd_a", "vss"), "x": ("x", "vcm")}  # top and bottom plate of xcf, xcs, xcv, xcd1-3, xcd4, xcx
# Inner sites, top row first. Every unit faces its like through the centre, except xcd4 (e),
# which faces an xcd.
MAP = ["x v d d x x",
       "x f s s f x",
       "x f s s f x",
       "x x e d v x"]
# The side of each inner column where each of its top-plate nets has its met4 strip
SIDES = [{"x": 1}, {"x": -1, "cv_a": 1}, {"y": -1, "cd_a": 1}, {"cd_a": -1, "y": 1}, {"cv_a": -1, "x": 1},
         {"x": -1}]
TRACKS = [-1.5, -0.5, 0.5, 1.5]  # bottom-plate tracks under a column, vss first


class Array:
    """The unit sites, the dummy ring included, and where the met2 tracks and met4 strips run."""

    def __init__(self, x0, y0):
        self.x0, self.y0 = x0, y0
        self.columns, self.rows = len(MAP[0].split()) + 2, len(MAP) + 2
        self.kind = {}
        for r, line in enumerate(reversed(MAP)):
            for c, kind in enumerate(line.split()):
                self.kind[c + 1, r + 1] = kind
        for (i, j), kind in self.kind.items():
            facing = self.kind[self.columns - 1 - i, self.rows - 1 - j]
            assert {kind, facing} <= {"d", "e"} or kind == facing, (i, j)
        self.slot = {}
        for i in range(self.columns):
            nets = ["vss"] + sorted({PLATES[k][1] for (c, _), k in self.kind.items() if c == i} - {"vss"})
            assert len(nets) <= len(TRACKS), i
            self.slot.update({(i, net): x for net, x in zip(nets, TRACKS)})
        # one strip where both neighbours use it, else each column's strip on its own side of the gap
        self.strips = {}
        for c, sides in enumerate(SIDES):
            assert {PLATES[k][0] for (i, _), k in self.kind.items() if i == c + 1} == set(sides), c
            for net, side in sides.items():
                gap = c + 1 + (side > 0)
                neighbour = SIDES[c + side] if 0 <= c + side < len(SIDES) else {}
                shared = neighbour.get(net) == -side
                self.strips[c + 1, net] = grid(self.x0 + PITCH_X * gap - (0 if shared else 0.4 * side))

    def centre(self, i, j):
        return grid(self.x0 + PITCH_X * (i + 0.5)), grid(self.y0 + PITCH_Y * (j + 0.5))

    def right(self):
        return self.x0 + PITCH_X * self.columns

    def net(self, i, j):
        return PLATES[self.kind[i, j]] if (i, j) in self.kind else ("vss", "vss")


def draw_array(draw, array, buses):
    """Units, their via2 to the bottom-plate tracks and their via3 to the top-plate strips, with the
    tracks and strips run down to their buses in the channel below."""
    unit = draw.child("output_stage_unit")
    unit.box("capm", -UNIT / 2, -UNIT / 2, UNIT / 2, UNIT / 2)
    unit.box("met3", -UNIT / 2 - 0.14, -UNIT / 2 - UNIT_TAB, UNIT / 2 + 0.14, UNIT / 2 + 0.14)
    tab = -UNIT / 2 - 0.3
    tracks, strips = {}, {}
    for i in range(array.columns):
        for j in range(array.rows):
            cx, cy = array.centre(i, j)
            draw.place(unit, cx, cy)
            top, bottom = array.net(i, j)
            x = cx + array.slot[i, bottom]
            draw.square("via2", x, cy + tab, 0.2)
            tracks[x, bottom] = max(tracks.get((x, bottom), cy + tab), cy + tab)
            if (i, j) not in array.kind:
                # dummy: top plate tied to its own bottom plate
                x = cx + UNIT / 2 - 0.24
                draw.square("via3", x, cy - UNIT / 2 + 0.24, 0.2)
                draw.square("via3", x, cy + tab, 0.2)
                draw.box("met4", x - 0.165, cy + tab - 0.165, x + 0.165, cy - UNIT / 2 + 0.405)
                continue
            side = SIDES[i - 1][top]
            edge = cx + side * (UNIT / 2 - 0.24)
            strip = array.strips[i, top]
            draw.square("via3", edge, cy, 0.2)
            draw.box("met4", edge - side * 0.165, cy - 0.165, strip + side * 0.15, cy + 0.165)
            strips[strip, top] = max(strips.get((strip, top), cy), cy)
    for (x, net), high in tracks.items():
        draw.box("met2", x - 0.14, buses[net] - 0.16, x + 0.14, high + 0.185)
        draw.square("via", x, buses[net], 0.15)
    for (x, net), high in strips.items():
        draw.box("met4", x - 0.15, buses[net] - 0.25, x + 0.15, high + 0.165)
        via_stack(draw, x, buses[net], "met1", "met4")
    starts = {}
    for x, net in list(tracks) + list(strips):
        starts[net] = min(starts.get(net, x), x)
    return starts


# RESISTORS
# Equal segments of res_high_po joined in li at alternate ends, so that with an even count both ends
# are on the same side. A dummy segment on each side has both ends on its own met1 line.
SEGMENT_WIDTH = 0.35
SEGMENT_PITCH = 1.0
HEAD = 2.16            # poly beyond the body, for the 0.19 by 2 um contact


class Turned:
    """Draws in coordinates turned a quarter clockwise about (x0, y0), so segments run along x."""

    def __init__(self, draw, x0, y0):
        self.draw, self.x0, self.y0 = draw, x0, y0

    def point(self, x, y):
        return self.x0 + y, self.y0 - x

    def box(self, layer, x1, y1, x2, y2):
        self.draw.box(layer, *self.point(x1, y1), *self.point(x2, y2))


def draw_resistor(draw, x0, y0, segments, length, dummies=True):
    """Segments from x0 with their bodies from y0 up. Returns the met1 at the lower end of the first
    segment, of the last one and of each dummy, as (x, y), and the right edge."""
    assert segments % 2 == 0
    half = SEGMENT_WIDTH / 2
    low, high = y0 - HEAD + 0.08, y0 + length + 0.08  # lower edges of the two contacts
    first = -1 if dummies else 0
    ends = {"dummies": []}

    def terminal(cx, y):
        draw.box("li", cx - half, y, cx + half, y + 2.0)
        for k in range(4):
            draw.box("mcon", cx - 0.085, y + 0.2 + 0.46 * k, cx + 0.085, y + 0.37 + 0.46 * k)
        draw.box("met1", cx - 0.16, y + 0.1, cx + 0.16, y + 1.9)

    for k in range(first, segments - first):
        cx = x0 + SEGMENT_PITCH * (k - first) + half
        draw.box("poly", cx - half, y0 - HEAD, cx + half, y0 + length + HEAD)
        draw.box("polyres", cx - half, y0, cx + half, y0 + length)
        for y in (low, high):
            draw.box("licon", cx - 0.095, y, cx + 0.095, y + 2.0)
        if k in (-1, segments):
            terminal(cx, low)
            terminal(cx, high)
            draw.box("met1", cx - 0.16, low + 0.1, cx + 0.16, high + 1.9)
            ends["dummies"].append((cx, low + 1.0))
        elif k in (0, segments - 1):
            terminal(cx, low)
            ends["last" if k else "first"] = (cx, low + 1.0)
        if 0 <= k < segments - 1:
            y = high if k % 2 == 0 else low
            draw.box("li", cx - half, y, cx + SEGMENT_PITCH + half, y + 2.0)
    right = cx + half
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.1)):
        draw.box(layer, x0 - margin, y0 - HEAD - margin, right + margin, y0 + length + HEAD + margin)
    return ends, right


MAIN_RESISTOR = (24, 47.4)  # xr1 to xr24

# CHANNEL BELOW THE ARRAY AND THE RESISTOR
# Buses in met1 from the top. x is last, below a vss shield, so that no track crosses it. The second
# vss is that shield.
BUSES = ["cv_a", "y", "cd_a", "vss", "n", "cs_b", "cv_b", "cd_b", "vcm", "vss", "x"]
BUS_PITCH = 0.6


def land(draw, spine, reach, net, x, y):
    """A met2 wire at y from x to the net's spine line, which it meets through a via."""
    draw.box("met2", min(x, spine[net]) - 0.16, y - 0.14, max(x, spine[net]) + 0.16, y + 0.14)
    draw.square("via", spine[net], y, 0.15)
    low, high = reach.get(net, (y, y))
    reach[net] = (min(low, y), max(high, y))


def level(bands, row, step=0):
    """A y in a row of the block, where no met2 track runs, for a landing from the side."""
    return grid(bands[row][0] - 0.6 + 0.6 * step)


def main(path):
    draw = Drawing("output_stage")

    # FLOORPLAN: resistor, array, spine and rows, then the capacitors and the gate resistor
    levels = [grid(-0.4 - BUS_PITCH * k) for k in range(len(BUSES))]
    buses = {net: levels[BUSES.index(net)] for net in BUSES}
    port_y = grid(-0.4 - BUS_PITCH * len(BUSES))
    ends, resistor_right = draw_resistor(draw, 0.0, 3.0, *MAIN_RESISTOR)
    array = Array(grid(resistor_right + 1.5), 0.9)
    spine_x = grid(array.right() + 1.6)
    spine, span, block_top, bands = block(draw, spine_x, 0.2)
    reach = dict(span)

    # ARRAY, RESISTOR AND CHANNEL
    starts = draw_array(draw, array, buses)
    for net, (x, y) in [("vss", ends["first"]), ("n", ends["last"])] + [("vss", end) for end in ends["dummies"]]:
        draw.square("via", x, y, 0.15)
        draw.box("met2", x - 0.14, buses[net] - 0.16, x + 0.14, y + 0.16)
        draw.square("via", x, buses[net], 0.15)
        starts[net] = min(starts[net], x)
    turn = grid(spine_x - 0.8)
    for k, (net, y) in enumerate(zip(BUSES, levels)):
        start = starts[net] if y == buses[net] else min(starts[BUSES[k - 1]], starts[BUSES[k + 1]])
        draw.box("met1", start - 0.2, y - 0.15, turn + 0.2, y + 0.15)
        draw.square("via", turn, y, 0.15)
        land(draw, spine, reach, net, turn, y)

    # RIGHT OF THE ROWS
    # xcc at the bottom, the gate resistor above it and xcg at the top. The top plates take the
    # track of p in the pair row's channel and the track of the mirror's right gates on to the
    # right, and the other terminals land on the spine through met2 in a row of the block. Each
    # plate's left edge carries its top plate's strap and its bottom plate's via2.
    cap_x = grid(max(b[2] for b in bands) + 0.4 + 2.9)
    output_track, gate_track = span["p"][0], span["g_right"][0]
    # the mirror's last g gate, inside its end dummy and the well tie that closes the row
    finger = MIRROR[1][0][1]
    last_gate = grid(bands[-1][2] - END_TIE - 2 * CONTACT - 1.5 * finger)
    cc = plate(draw, cap_x, 1.0, COMPENSATION, "l", "l")
    cg = plate(draw, cap_x, grid(block_top - HELD_CAP - 1.0), HELD_CAP, "l", "l")
    for capacitor, top_y, start, bottom_net, bottom_y in ((cc, output_track, spine["p"], "n", level(bands, 1)),
                                                          (cg, gate_track, last_gate, "vdd", level(bands, 7))):
        assert capacitor[1] + 0.6 < min(top_y, bottom_y) and max(top_y, bottom_y) < capacitor[3] - 0.6
        stack = grid(capacitor[0] - 0.45 - 1.3 - 0.25)
        draw.box("met4", stack - 0.25, top_y - 0.165, capacitor[0] + 0.405, top_y + 0.165)
        via_stack(draw, stack, top_y, "met2", "met4")
        draw.box("met2", start, top_y - 0.13, stack, top_y + 0.13)
        for k in range(3):
            draw.square("via2", capacitor[0] - 0.26, bottom_y - 0.4 + 0.4 * k, 0.2)
        draw.box("met2", capacitor[0] - 0.445, bottom_y - 0.585, capacitor[0] - 0.075, bottom_y + 0.585)
        land(draw, spine, reach, bottom_net, capacitor[0] - 0.26, bottom_y)

    # The mirror's gates left of the pass device reach xcg over the top of the block, because a
    # track of g below the pass device's gates would be crossed by their runs. A vss track keeps
    # that line off the pc track below it.
    stack = grid(cg[0] - 0.45 - 1.3 - 0.25)
    top_shield, top_line = grid(block_top), grid(block_top + 0.6)
    draw.box("met2", spine["vss"] - 0.16, top_shield - 0.13, bands[-1][2], top_shield + 0.13)
    draw.square("via", spine["vss"], top_shield, 0.15)
    reach["vss"] = (reach["vss"][0], top_shield)
    draw.box("met2", spine["g"] - 0.16, top_line - 0.13, stack + 0.14, top_line + 0.13)
    draw.square("via", spine["g"], top_line, 0.15)
    draw.box("met2", stack - 0.14, gate_track, stack + 0.14, top_line + 0.13)
    reach["g"] = (reach["g"][0], top_line)

    # OUTPUT FILTER CAPACITOR
    # xcio fills the corner above the array, left of the spine. Its plates land on the lines of
    # iout and vss, the first two, so that neither landing crosses another net's line. They land
    # at the heights of the top two rows, where no met2 track runs.
    co = plate(draw, grid(spine_x - 3.0 - FILTER_CAP), grid(block_top - FILTER_CAP - 1.0), FILTER_CAP, "r", "r")
    top_y, bottom_y = level(bands, 8), level(bands, 7)
    assert co[1] + 0.6 < bottom_y < top_y < co[3] - 0.6
    filter_stack = grid(co[2] + 0.45 + 1.3 + 0.25)
    draw.box("met4", co[2] - 0.405, top_y - 0.165, filter_stack + 0.25, top_y + 0.165)
    via_stack(draw, filter_stack, top_y, "met2", "met4")
    land(draw, spine, reach, "iout", filter_stack, top_y)
    for k in range(3):
        draw.square("via2", co[2] + 0.26, bottom_y - 0.4 + 0.4 * k, 0.2)
    draw.box("met2", co[2] + 0.075, bottom_y - 0.585, co[2] + 0.445, bottom_y + 0.585)
    land(draw, spine, reach, "vss", co[2] + 0.26, bottom_y)

    # gate resistor, its segments along x with both ends on the left
    segments, length = GATE_RESISTOR
    gate_y = grid(level(bands, 4) + SEGMENT_WIDTH / 2 + 0.6)
    turned = Turned(draw, grid(cap_x - 0.45 + HEAD), gate_y)
    gate_ends, _ = draw_resistor(turned, 0.0, 0.0, segments, length, dummies=False)
    # gs lands in the row of the folding sources, and g goes up beside the rows to the track on
    # to xcg, so that no switched track crosses a spine line of g.
    for net, end, target in (("g", gate_ends["first"], gate_track),
                             ("gs", gate_ends["last"], level(bands, 4, 0))):
        x, y = turned.point(*end)
        draw.square("via", x, y, 0.15)
        draw.box("met2", x - 0.14, min(y, target) - 0.16, x + 0.14, max(y, target) + 0.16)
        if net == "g":
            draw.box("met2", stack, target - 0.13, x + 0.14, target + 0.13)
        else:
            land(draw, spine, reach, net, x, target)

    # SPINE LINES AND LABELS
    for net in SPINE:
        if net in reach:
            low = port_y if net in PORTS and net not in RAISED else reach[net][0]
            spine_line(draw, spine[net], low, reach[net][1])
    for net in PORTS + LABELLED:
        low = port_y if net in PORTS and net not in RAISED else reach[net][0]
        draw.label("met1", net, spine[net], low)
    draw.write(Path(path))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/output_stage.gds")
