import sys
from pathlib import Path

from devices import MIM_TAB, Drawing, grid, plate, spine_line, via_stack
from ota import draw_ota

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

# OTA
# The switches of the hold and the reset share the OTA's rows.
OTA_PORTS = {"inp": "vhold", "inn": "com"}
SWITCHES = {
    "pair_crossed": [(0.42, 0.15, ["vhold", "vcm"], ["s2"]),
                     (1, 0.15, ["com", "out"], ["s2"])],
    "cascodes": [(0.84, 0.15, ["vhold", "vcm"], ["s2b"]),
                 (2, 0.15, ["com", "out"], ["s2b"])],
}
SPINE = ["vss", "vdd", "vcm", "s2", "s2b", "ib", "pd", "pdb", "vhold", "com", "out",
         "vbp", "vbpc", "vbnc", "tail", "n1", "n2", "o1", "f1", "f2"]

# A vss track runs between these pairs. A kick on vhold reaches the output five times over, through
# the integrator's noise gain, so s2 beside vhold alone moved the output by 9 mV.
SHIELDED = [({"vhold"}, {"s2", "s2b", "vcm"}), ({"com"}, {"s2", "s2b"})]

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


def ota(draw, x0, y0):
    return draw_ota(draw, x0, y0, SPINE, ports=OTA_PORTS, extra=SWITCHES, shielded=SHIELDED)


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
    ota_y0 = grid(cfb[3] - 2.0 - ota(Drawing("scratch"), 0, 0)[2])
    spine, span, ota_top, _ = ota(draw, ota_x0, ota_y0)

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
