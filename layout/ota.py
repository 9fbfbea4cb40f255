from devices import draw_rows

SIZES = {"win": 4, "lin": 1, "ktail": 4, "ksrc": 4, "wmir": 1, "lmir": 4, "wpcas": 2, "wncas": 1}  # .subckt ota
ROW_NAMES = ["diodes", "bias", "pair", "pair_crossed", "sources", "cascodes"]


def ota_rows(sizes):
    """The OTA's rows by name, from the bias diodes at the bottom to the PMOS cascodes at the top.
    Each row is (kind, groups) as draw_rows takes them, in the OTA's own net names."""
    size = dict(SIZES, **sizes)
    unknown = set(sizes) - set(SIZES)
    if unknown:
        raise ValueError(f"not a parameter of the OTA: {sorted(unknown)}")
    win, lin, ktail, ksrc = size["win"], size["lin"], size["ktail"], size["ksrc"]

    tail = ["vbpc", "vss"] + ["tail", "vss"] * (ktail // 2) + ["tail"] * (ktail % 2)
    rows = {
        "diodes": ("n", [(1, 20, ["vbnc", "vbnx", "vss"], ["vbnc", "vbnc"])]),
        "bias": ("n", [(1, 2, ["ib", "vss", "vbp"], ["ib", "ib"]),
                       (1, 2, tail, ["ib"] * (len(tail) - 1)),
                       (size["wmir"], size["lmir"], ["n1", "vss", "n2"], ["o1", "o1"]),
                       (0.42, 0.15, ["ib", "vss", "vbnc"], ["pd", "pd"])]),
        "pair": ("n", [(size["wncas"], 1, ["o1", "n1"], ["vbnc"]),
                       (size["wncas"], 1, ["n2", "out"], ["vbnc"])]),
        "pair_crossed": ("n", []),
    }

    # INPUT PAIR
    # Cross-quad halves on a shared tail where each half is still 1 um wide, otherwise the two
    # devices side by side, because narrower fingers move the threshold.
    if win >= 2:
        rows["pair"][1].insert(0, (win / 2, lin, ["f1", "tail", "f2"], ["inp", "inn"]))
        rows["pair_crossed"][1].append((win / 2, lin, ["f2", "tail", "f1"], ["inn", "inp"]))
    else:
        rows["pair"][1].insert(0, (win, lin, ["f1", "tail", "f2"], ["inp", "inn"]))

    # FOLDING SOURCES in fingers of W = 1 um, two of each device in a group, split by well ties
    if ksrc == 2:
        sources = [(1, 4, ["f1", "vdd", "f2", "vdd", "f1"], ["vbp"] * 4)]
    elif ksrc % 4 == 0:
        sources = []
        for k in range(ksrc // 2):
            sources += ["tie"] if sources else []
            order = ["f1", "f2"] if k % 2 == 0 else ["f2", "f1"]
            sources.append((1, 4, ["vdd", order[0], "vdd", order[1], "vdd"], ["vbp"] * 4))
    else:
        raise ValueError(f"ksrc = {ksrc}: the sources are drawn for 2 or a multiple of 4 fingers")
    rows["sources"] = ("p", sources)

    half = size["wpcas"] / 2
    rows["cascodes"] = ("p", [(half, 1, ["f1", "o1"], ["vbpc"]),
                              (half, 1, ["f2", "out", "f2"], ["vbpc", "vbpc"]),
                              (half, 1, ["o1", "f1"], ["vbpc"]),
                              (1, 4, ["vbp", "vdd", "vbnc"], ["vbp", "vbp"]),
                              "tie",
                              (0.42, 20, ["vbpc", "vdd"], ["vbpc"]),
                              "tie",
                              (0.42, 0.15, ["vbp", "vdd", "vbpc"], ["pdb", "pdb"])])
    return rows


def draw_ota(draw, x0, y0, spine, sizes=None, ports=None, extra=None, more_rows=(), shielded=(), near=(),
             far=(), low=()):
    """Draws the OTA for the given sizes in rows of fingers with the host's own groups appended
    (extra, by row name) and its own rows above (more_rows). ports maps the OTA's ports to the
    host's nets. shielded, near, far and low go to draw_rows, and its results are returned."""
    ports = ports or {}
    rows = ota_rows(sizes or {})
    for name, groups in (extra or {}).items():
        rows[name][1].extend(groups)

    def rename(group):
        if group == "tie":
            return group
        width, length, strips, fingers = group
        return width, length, [ports.get(n, n) for n in strips], [ports.get(n, n) for n in fingers]

    drawn = []
    for name in ROW_NAMES:
        kind, groups = rows[name]
        if groups:
            drawn.append((kind, [rename(group) for group in groups]))
    drawn += list(more_rows)
    return draw_rows(draw, x0, y0, drawn, spine, shielded, near, far, low)
