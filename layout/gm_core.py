import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

GRID = 0.005
SD = 0.29
TAP = 0.41
GAP = 0.27
TRACK = 0.58
HOLE = 0.34
WALL = 0.84
CELLS = "abc"

PORTS = ["vdd", "vss", "vc", "isk", "vcp", "ioa", "ixa", "oa", "iob", "ixb", "ob", "obq", "ioc", "ixc", "oc"]

# cell nets that leave gm_core; oq of cells a and c is grounded
OUTSIDE = {"io_a": "ioa", "ix_a": "ixa", "o_a": "oa", "oq_a": "vss",
           "io_b": "iob", "ix_b": "ixb", "o_b": "ob", "oq_b": "obq",
           "io_c": "ioc", "ix_c": "ixc", "o_c": "oc", "oq_c": "vss"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gm_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def net(name, cell):
    return OUTSIDE.get(f"{name}_{cell}", f"{name}_{cell}")


def strip(width, length, diffs, gates):
    return ("strip", width, length, diffs, gates)


def tap(name, height=1.0):
    return ("tap", height, name)


def pocket(*items):
    return ("pocket", items)


class Row:
    def __init__(self, name, kind, base=0.15, order=("vss", "*")):
        self.name, self.kind, self.base, self.order = name, kind, base, order
        self.segments, self.left, self.right = [], [], []
        self.pins, self.items, self.holes = [], [], []

    def segment(self, center, items):
        self.segments.append((center, items))


# contacts
def cuts(layer, x, y1, y2, pitch):
    count = max(1, int((y2 - y1 - 0.17) / pitch + 1e-6) + 1)
    start = snap((y1 + y2 - 0.17 - (count - 1) * pitch) / 2)
    for n in range(count):
        rect(layer, x - 0.085, start + n * pitch, x + 0.085, start + n * pitch + 0.17)
    return start, start + (count - 1) * pitch + 0.17


def contact_row(row, x, y1, y2, name):
    first, last = cuts("licon", x, y1 + 0.06, y2 - 0.06, 0.34)
    rect("li", x - 0.085, first - 0.1, x + 0.085, last + 0.1)
    low, high = cuts("mcon", x, first, last, 0.36)
    row.pins.append({"x": x, "net": name, "low": low - 0.06, "high": high + 0.06, "half": 0.115})


def gate_contact(row, x1, x2, y, name):
    x = (x1 + x2) / 2
    rect("poly", x1, y, x2, y + 0.5)
    rect("licon", x - 0.085, y + 0.25, x + 0.085, y + 0.42)
    rect("mcon", x - 0.085, y + 0.25, x + 0.085, y + 0.42)
    rect("npc", x - 0.185, y + 0.15, x + 0.185, y + 0.52)
    rect("li", x - 0.165, y + 0.17, x + 0.165, y + 0.5)
    row.pins.append({"x": x, "net": name, "low": y + 0.19, "high": y + 0.48, "half": 0.145})


# devices
def transistor(row, x, y, width, length, diffs, gates):
    end = x + len(diffs) * SD + len(gates) * length
    rect("diff", x, y, end, y + width)
    for n, name in enumerate(diffs):
        left = x + n * (SD + length)
        if n == 0:
            middle = left + SD - 0.14
        elif n == len(diffs) - 1:
            middle = left + 0.14
        else:
            middle = left + SD / 2
        contact_row(row, middle, y, y + width, name)
    for n, name in enumerate(gates):
        left = x + SD + n * (SD + length)
        rect("poly", left, y - 0.13, left + length, y + width)
        gate_contact(row, left, left + length, y + width, name)
    row.items.append({"x1": x, "x2": end, "y1": y, "y2": y + width, "implant": "nsdm" if row.kind == "n" else "psdm"})
    return end


def well_tap(row, x, y, height, name):
    rect("tap", x, y, x + TAP, y + height)
    contact_row(row, x + TAP / 2, y, y + height, name)
    row.items.append({"x1": x, "x2": x + TAP, "y1": y, "y2": y + height, "implant": "psdm" if row.kind == "n" else "nsdm"})
    return x + TAP


def length_of(items):
    total = GAP * (len(items) - 1)
    for n, item in enumerate(items):
        if item[0] == "strip":
            total += len(item[3]) * SD + len(item[4]) * item[2]
        elif item[0] == "tap":
            total += TAP
        else:
            total += length_of(item[1]) + 2 * HOLE + (WALL - GAP if n else 0.0)
    return total


def place(row, x, y, items):
    for n, item in enumerate(items):
        if n:
            x += GAP
        if item[0] == "strip":
            x = transistor(row, x, y, *item[1:])
        elif item[0] == "tap":
            x = well_tap(row, x, y, item[1], item[2])
        else:
            if n:
                x += WALL - GAP
            start = x
            x = place(row, x + HOLE, y, item[1]) + HOLE
            row.holes.append((start, x))
    return x


def place_row(row, y, centers):
    row.y = y
    ends = []
    for cell, items in row.segments:
        start = snap(centers[cell] - length_of(items) / 2)
        ends.append((start, place(row, start, y, items)))
    if row.left:
        place(row, ends[0][0] - GAP - length_of(row.left), y, row.left)
    if row.right:
        place(row, ends[-1][1] + GAP, y, row.right)


# rows
def vc_row():
    row = Row("vc", "n", base=2.3, order=("vss", "nb", "nh", "*", "vc"))
    for cell in CELLS:
        nb, nh = net("nb", cell), net("nh", cell)
        row.segment(cell, [
            tap("vss", 4),
            strip(4, 1, ["vss", nb, "vss", nh, "vss", nb, "vss"], ["vc"] * 6),
            tap("vss", 4),
        ])
    row.left = [strip(4, 1, ["vss", "vss"], ["vss"])]
    row.right = [strip(4, 1, ["vss", "vss"], ["vss"])]
    return row


def sink_row():
    row = Row("sink", "n", order=("vss", "*", "isk"))
    ms = {cell: net("ms", cell) for cell in CELLS}
    sh = {cell: net("sh", cell) for cell in CELLS}
    unit = ["isk", "isk"]
    row.segment("b", [
        tap("vss", 3),
        strip(3, 3, ["vss", "vss"], ["vss"]),
        strip(3, 3, ["vcp", "vss", "sk"], unit),
        tap("vss", 3),
        strip(3, 3, [ms["c"], "vss", ms["b"]], unit),
        strip(3, 3, [ms["a"], "vss", sh["a"]], unit),
        strip(3, 3, ["vss", sh["b"]], ["isk"]),
        strip(3, 3, [sh["c"], "vss", ms["a"]], unit),
        strip(3, 3, [ms["b"], "vss", ms["c"]], unit),
        tap("vss", 3),
        strip(3, 3, ["sk", "vss", "vcp"], unit),
        strip(3, 3, ["vss", "vss"], ["vss"]),
        tap("vss", 3),
    ])
    return row


# cascodes of the sink copies, each under its own cell, the reference's at the row's left end
def cascode_row():
    row = Row("cascode", "n", order=("vss", "ms", "sh", "sk", "*", "vcs"))
    for cell in CELLS:
        ix, y, ms, sh = (net(name, cell) for name in ("ix", "y", "ms", "sh"))
        row.segment(cell, [
            tap("vss", 3),
            strip(6, 4, [ix, ms, ix, ms, ix], ["vcs"] * 4),
            strip(6, 4, [y, sh, y], ["vcs", "vcs"]),
            tap("vss", 3),
        ])
    row.left = [strip(6, 4, ["vss", "vss"], ["vss"]), strip(6, 4, ["isk", "sk", "isk", "sk", "isk"], ["vcs"] * 4), tap("vss", 3)]
    row.right = [tap("vss", 3), strip(1, 2, ["vcs", "vss"], ["vcs"]), strip(6, 4, ["vss", "vss"], ["vss"])]
    return row


def stack_row():
    row = Row("stack", "n", order=("vss", "nb", "nh", "y", "*", "ix", "n4"))
    for cell in CELLS:
        n4, ix, nb, nh, y = (net(name, cell) for name in ("n4", "ix", "nb", "nh", "y"))
        row.segment(cell, [
            tap("vss"),
            strip(1, 2, [n4, "vss", n4], [n4, n4]),
            strip(1, 2, [ix, nb], [ix]),
            strip(1, 2, [y, nh], [ix]),
            strip(1, 2, [nb, ix], [ix]),
            strip(1, 2, [n4, "vss", n4], [n4, n4]),
            tap("vss"),
        ])
    row.left = [strip(1, 2, ["vss", "vss"], ["vss"])]
    row.right = [strip(1, 2, ["vss", "vss"], ["vss"])]
    return row


def pocket_row():
    row = Row("pocket", "n", order=("ix", "x", "*", "io", "n4"))
    for cell in CELLS:
        n4, ix, io, x, x3, t3 = (net(name, cell) for name in ("n4", "ix", "io", "x", "x3", "t3"))

        # the row's end dummies sit in the outer pockets of cells a and c, tied to n4
        # each outer pocket holds one finger of the output cascode xm3k, the middle one xmtk
        first = strip(1, 2, [n4, n4, x3, n4], [n4, io, io]) if cell == "a" else strip(1, 2, [n4, x3, n4], [io, io])
        last = strip(1, 2, [n4, x3, n4, n4], [io, io, n4]) if cell == "c" else strip(1, 2, [n4, x3, n4], [io, io])
        row.segment(cell, [
            pocket(tap(n4), first, strip(4, 0.6, [x3, x], [io])),
            pocket(tap(ix), strip(1, 2, [ix, t3, ix], [io, io]), strip(4, 0.6, [t3, io], [io])),
            pocket(strip(4, 0.6, [x, x3], [io]), last, tap(n4)),
        ])
    return row


def pmos_row():
    row = Row("pmos", "p", base=4.8, order=("x", "vdd", "dd", "z", "y", "*", "vcp"))
    for cell in CELLS:
        dd, z, x, y = (net(name, cell) for name in ("dd", "z", "x", "y"))
        row.segment(cell, [
            tap("vdd"),
            strip(8, 2, [dd, x, dd, x, dd], ["vcp"] * 4),
            tap("vdd"),
            strip(8, 2, [z, y, z, y, z, y, z, y, z], ["vcp"] * 8),
            tap("vdd"),
            strip(8, 2, [dd, x, dd, x, dd], ["vcp"] * 4),
            strip(2.4, 0.6, [dd, "vdd", z, "vdd", dd], [x] * 4),
            tap("vdd"),
            strip(0.42, 14, ["vdd", net("ms", cell)], ["vcp"]),
            tap("vdd"),
        ])
    row.left = [strip(8, 1, ["vdd", "vdd"], ["vdd"])]
    row.right = [strip(1.5, 2, ["vcp", "vdd", "vcn"], ["vcp", "vcp"]), strip(1.5, 2, ["vdd", "vcs"], ["vcp"]), tap("vdd"),
                 strip(8, 1, ["vdd", "vdd"], ["vdd"])]
    return row


def output_row():
    row = Row("output", "n", base=1.8, order=("y", "vss", "yd", "od", "oqd", "*", "vcn"))
    for cell in CELLS:
        oqd, yd, od, y = (net(name, cell) for name in ("oqd", "yd", "od", "y"))
        row.segment(cell, [
            tap("vss"),
            strip(1, 1, [oqd, "vss", yd], [y, y]),
            strip(1, 1, [od, "vss", oqd], [y, y]),
            strip(1, 1, [od, "vss", yd], [y, y]),
            strip(1, 1, ["vss", oqd], [y]),
            strip(4, 1, [yd, y], ["vcn"]),
            strip(4, 1, [od, net("o", cell)], ["vcn"]),
            strip(3, 1, [oqd, net("oq", cell), oqd], ["vcn", "vcn"]),
            tap("vss"),
        ])
    row.left = [strip(1, 1, ["vss", "vss"], ["vss"])]
    row.right = [strip(1, 1, ["vss", "vss"], ["vss"]), strip(0.42, 4, ["vcn", "vss"], ["vcn"]), tap("vss")]
    return row


# implants and wells
def implants(row):
    items = sorted(row.items, key=lambda item: item["x1"])
    for n, item in enumerate(items):
        left, right = item["x1"] - 0.125, item["x2"] + 0.125
        if n > 0 and item["x1"] - items[n - 1]["x2"] < 1.0:
            left = (item["x1"] + items[n - 1]["x2"]) / 2
        if n + 1 < len(items) and items[n + 1]["x1"] - item["x2"] < 1.0:
            right = (item["x2"] + items[n + 1]["x1"]) / 2
        rect(item["implant"], left, item["y1"] - 0.125, right, item["y2"] + 0.125)
    rect("lvtn", items[0]["x1"] - 0.18, row.y - 0.18, max(item["x2"] for item in items) + 0.18, diff_top(row) + 0.18)


def diff_top(row):
    return max(item["y2"] for item in row.items)


def pocket_wells(row):
    y1, y2 = row.y - HOLE, diff_top(row) + HOLE
    x1, x2 = row.holes[0][0], row.holes[-1][1]
    rect("dnwell", x1 - 1.03, y1 - 1.03, x2 + 1.03, y2 + 1.03)
    outer = (x1 - 1.43, y1 - 1.43, x2 + 1.43, y2 + 1.43)
    rect("nwell", outer[0], outer[1], outer[2], y1)
    rect("nwell", outer[0], y2, outer[2], outer[3])
    edges = [outer[0]] + [x for hole in row.holes for x in hole] + [outer[2]]
    for left, right in zip(edges[0::2], edges[1::2]):
        rect("nwell", left, y1, right, y2)
    return outer


# wiring: met1 from each pin to a met2 track of its row, met3 between rows
def vertical_wires(rows):
    spans = {}
    for number, row in enumerate(rows):
        for pin in row.pins:
            if pin["net"] not in ("vss", "vdd"):
                low, high = spans.setdefault(pin["net"], {}).get(number, (pin["x"], pin["x"]))
                spans[pin["net"]][number] = (min(low, pin["x"]), max(high, pin["x"]))
    placed, wires = [], {}
    for name in sorted(spans, key=lambda name: -len(spans[name])):
        reach = spans[name]
        if len(reach) < 2:
            continue
        low, high = min(reach), max(reach)

        def added(x):
            return sum(max(0.0, left - x, x - right) for left, right in reach.values())

        target = snap(min((edge for span in reach.values() for edge in span), key=added))
        for step in range(400):
            x = target + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
            if all(abs(x - other) >= 0.7 or other_high < low or other_low > high for other, other_low, other_high in placed):
                break
        placed.append((x, low, high))
        wires[name] = (x, {rows[number].name for number in reach})
    return wires


def assign_tracks(row, wires, ground):
    spans = {}
    for pin in row.pins:
        low, high = spans.get(pin["net"], (pin["x"], pin["x"]))
        spans[pin["net"]] = (min(low, pin["x"]), max(high, pin["x"]))
    for name, (x, names) in wires.items():
        if row.name in names:
            low, high = spans[name]
            spans[name] = (min(low, x), max(high, x))
    spans = {name: (low - 0.2, high + 0.2) for name, (low, high) in spans.items()}
    if "vss" in spans:
        spans["vss"] = ground

    # gate nets take the tracks nearest the gate contacts
    def rank(name):
        base = next((key for key, value in OUTSIDE.items() if value == name != "vss"), name).split("_")[0]
        return row.order.index(base) if base in row.order else row.order.index("*")

    ends, row.tracks = [], {}
    for name in sorted(spans, key=lambda name: (rank(name), spans[name][0])):
        low, high = spans[name]
        number = next((n for n, end in enumerate(ends) if low > end + 0.14), len(ends))
        if number < len(ends):
            ends[number] = high
        else:
            ends.append(high)
        row.tracks[name] = (number, low, high)
    row.count = len(ends)


def track_y(row, name):
    return row.y + row.base + row.tracks[name][0] * TRACK


def last_track(row):
    return row.y + row.base + (row.count - 1) * TRACK


def draw_tracks(row):
    for name, (_, low, high) in row.tracks.items():
        y = track_y(row, name)
        rect("met2", low, y - 0.15, high, y + 0.15)
    for pin in row.pins:
        x, y, half = pin["x"], track_y(row, pin["net"]), pin["half"]
        rect("met1", x - half, min(pin["low"], y - 0.16), x + half, max(pin["high"], y + 0.16))
        rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def draw_verticals(rows, wires):
    for name, (x, names) in wires.items():
        heights = [track_y(row, name) for row in rows if row.name in names]
        rect("met3", x - 0.165, min(heights) - 0.165, x + 0.165, max(heights) + 0.165)
        for y in heights:
            rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# guard ring on vss, with every vss track brought out to it
def guard_ring(x1, y1, x2, y2, rows):
    sides = [(x1 - TAP, y1 - TAP, x1, y2 + TAP), (x2, y1 - TAP, x2 + TAP, y2 + TAP),
             (x1, y1 - TAP, x2, y1), (x1, y2, x2, y2 + TAP)]
    for n, (a, b, c, d) in enumerate(sides):
        for layer in ("tap", "li", "met1"):
            rect(layer, a, b, c, d)
        rect("psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
            if n < 2:
                cuts(layer, a + TAP / 2, b + 0.15, d - 0.15, pitch)
            else:
                for along in range(int((c - a - 0.77) / pitch) + 1):
                    start = snap(a + 0.3) + along * pitch
                    rect(layer, start, (b + d) / 2 - 0.085, start + 0.17, (b + d) / 2 + 0.085)
    for row in rows:
        if "vss" in row.tracks:
            y = track_y(row, "vss")
            rect("met2", x1 - TAP, y - 0.15, x2 + TAP, y + 0.15)
            for x in (x1 - TAP / 2, x2 + TAP / 2):
                rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def label(layer, text, x, y):
    top.shapes(index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def build():
    rows = [vc_row(), sink_row(), cascode_row(), stack_row(), pocket_row(), pmos_row(), output_row()]

    # cell columns as wide as the widest cell segment of any row
    pitch = 0.0
    for row in rows:
        if len(row.segments) == 3:
            lengths = [length_of(items) for _, items in row.segments]
            spacing = WALL if row.name == "pocket" else GAP
            pitch = max(pitch, *((a + b) / 2 + spacing for a, b in zip(lengths, lengths[1:])))
    centers = {cell: n * snap(pitch + 0.3) for n, cell in enumerate(CELLS)}

    # the pins' x do not depend on the row heights, so a first placement fixes tracks and verticals
    for row in rows:
        place_row(row, 0.0, centers)
    xs = [pin["x"] for row in rows for pin in row.pins]
    wires = vertical_wires(rows)
    for row in rows:
        assign_tracks(row, wires, (min(xs) - 2.0, max(xs) + 2.0))
    top.clear()

    y, below, wells = 0.0, None, None
    for row in rows:
        row.pins, row.items, row.holes = [], [], []
        if below:
            y = max(diff_top(below) + 0.9, last_track(below) + 0.5)
            if row.name == "pocket":
                y = max(y, diff_top(below) + 0.34 + 1.43 + HOLE)
            if below.name == "pocket":
                y = max(y, wells[3] + 0.6)
        place_row(row, snap(y), centers)
        implants(row)
        if row.name == "pocket":
            wells = pocket_wells(row)
        below = row

    for row in rows:
        draw_tracks(row)
    draw_verticals(rows, wires)

    # the p-channel well joins the pocket ring, which ties the deep n-well to vdd
    pmos = next(row for row in rows if row.name == "pmos")
    rect("nwell", min(item["x1"] for item in pmos.items) - 0.18, wells[3] - 0.5,
         max(item["x2"] for item in pmos.items) + 0.18, diff_top(pmos) + 0.18)

    box = top.dbbox()
    guard_ring(box.left - 0.6, box.bottom - 0.6, box.right + 0.6, box.top + 0.6, rows)

    named = set()
    for row in rows:
        for name, (_, low, high) in row.tracks.items():
            if name in PORTS and name not in named and name != "vss":
                named.add(name)
                label("met2.label", name, (low + high) / 2, track_y(row, name))
    ring = top.dbbox()
    label("met1.label", "vss", ring.left + TAP / 2, ring.center().y)
    top.transform(db.Trans(-top.bbox().left, -top.bbox().bottom))


build()
layout.write(sys.argv[1])
