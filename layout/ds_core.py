# Demi-stretch core layout

import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

OUTPUT = Path("build/layout/ds_core.gds")

# Devices in um: width, length and the fingers that the width is split into
DEVICES = {
    "unit": (3.25, 16, 1),                 # XMNR, XMNF1..14, XMNS, XMNPB, XMNCP
    "unit_cascode": (4, 4, 1),             # XMNRC, XMNFC, XMNSC, XMNCPC
    "pair": (120, 8, 16),                  # XMPR, XMPS
    "pair_cascode": (20, 0.5, 4),          # XMPRC, XMPSC
    "source_centre": (3, 8, 1),            # XMPSK
    "source_switch": (2, 0.35, 1),         # XMPSW, XMPSD
    "source_dump": (4, 1, 1),              # ds_source XMND, low-Vt
    "sink_switch": (0.42, 0.15, 1),        # XMNSW, XMNSD
    "sink_dump": (4, 0.6, 1),              # ds_sink XMND, low-Vt
    "sink_dump_bias": (2, 2, 1),           # XMNDB
    "reset_n": (3, 0.15, 1),               # ds_cap XMNR
    "reset_n_dummy": (1.5, 0.15, 1),       # XMNRD
    "reset_p": (2, 0.35, 1),               # ds_cap XMPR
    "reset_p_dummy": (1, 0.35, 1),         # XMPRD
    "vbpc_replica": (5.71, 0.5, 1),        # XMPPB
    "vbpc_drop": (2, 1.5, 1),              # XMPPA
    "vbnc_feed": (2.5, 4, 1),              # XMPNB
    "vbnc_diode": (0.42, 6, 1),            # XMNNB
    "comparator_p_diode": (4, 2, 1),       # XMPCP
    "comparator_n_mirror": (8.57, 8, 1),   # XMPCN
    "comparator_n_cascode": (1, 0.35, 1),  # XMPCNC
    "comparator_n_diode": (2, 2, 1),       # XMNCN
    "decoupling_n": (10, 10, 1),           # XCDN, XCDNC
    "decoupling_p": (10, 10, 1),           # XCDP
    "conversion_cap": (9.07, 9.07),        # XC1
    "decoupling_cap": (22, 22),            # XCDPC
}

# NMOS array, top row first: F feed, C comparator bias, B VBPC bias, R reference, S sink, D dummy.
# The sink cascode sits with the sink switches, so that SNKOUT stays short and the long route
# runs on SNKTAIL.
ARRAY = [
    "DDDDDDDDDD",
    "DFCBFFBCFD",
    "DFFFSRFFFD",
    "DFCBFFBCFD",
    "DDDDDDDDDD",
]
UNITS = {
    "F": ("FEEDTAIL", "VBP"),
    "C": ("CMPPTAIL", "VCMP_P"),
    "B": ("VBPC", None),
    "R": ("REFTAIL", "IREF"),
    "S": ("SNKTAIL", None),
    "D": ("VSSA", "VSSA"),
}

# PMOS pair rows, bottom row first: R reference XMPR, S source XMPS
PAIR = ["RRSSSSRR", "SSRRRRSS", "SSRRRRSS", "RRSSSSRR"]

# Vertical met3 lines: the array's side of the channel, the other blocks' side, and the collectors
# on the right. Tracks from either side end on their own side's lines, so that they never cross.
ARRAY_LINES = {
    "FEEDTAIL": 56000, "CMPPTAIL": 57000, "VCMP_P": 58000, "SNKTAIL": 59000, "VBPC": 60000, "VBP": 61000,
    "IREF": 62000,
}
LINES = {
    "VBNC": 63500, "VCMP_N": 64500, "VCMP_P": 65500, "SNKTAIL": 66500, "VBPC": 67500, "VBP": 68500,
    "IREF": 69500, "PREFTAIL": 141500, "SRCTAIL": 142500,
}

# Left edge of the blocks right of the channel
RIGHT = 71000

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Rules and pitches in nm
LICON, LICON_SPACE = 170, 170
MCON, MCON_SPACE = 170, 190
GATE_TO_LICON = 80
DIFF_ENCLOSURE = 80
SD = GATE_TO_LICON + LICON + DIFF_ENCLOSURE
POLY_END = 130
HEAD_GAP, HEAD = 200, 330
IMPLANT = 130
LVT = 180
WELL = 400
TAP = 410
DIFF_SPACE = 270
TRACK = 700


def nm(value):
    return int(round(value * 200)) * 5


def size(name):
    width, length, fingers = DEVICES[name]
    return nm(width / fingers), nm(length), fingers


class Sheet:
    """Boxes in nm on named layers, drawn through the current placement. Each box keeps the net
    that it carries, so that a drawing can be checked against the schematic's nets while it is edited."""

    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.text_index = {name: layout.layer(*pair) for name, pair in TEXTS.items()}
        self.trans = db.Trans()
        self.shapes = []
        self.lines = dict(LINES)
        self.line_points = {}

    @contextmanager
    def placed(self, x, y, rotation=0):
        saved = self.trans
        self.trans = saved * db.Trans(rotation, False, x, y)
        try:
            yield
        finally:
            self.trans = saved

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = self.trans * db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(shape)
        self.shapes.append((layer, shape, net))
        return shape

    def label(self, layer, net, x, y):
        point = self.trans * db.Point(x, y)
        self.cell.shapes(self.text_index[layer]).insert(db.Text(net, point.x, point.y))


def cuts(sheet, layer, size, space, x1, y1, x2, y2, net=None):
    """Fill a box with centred square cuts and return the box that they take."""
    pitch = size + space
    nx = max(1, (x2 - x1 + space) // pitch)
    ny = max(1, (y2 - y1 + space) // pitch)
    cx = (x1 + x2 - nx * pitch + space) // 10 * 5
    cy = (y1 + y2 - ny * pitch + space) // 10 * 5
    for i in range(nx):
        for j in range(ny):
            sheet.box(layer, cx + i * pitch, cy + j * pitch, cx + i * pitch + size, cy + j * pitch + size, net)
    return cx, cy, cx + nx * pitch - space, cy + ny * pitch - space


def li_to_met1(sheet, x1, y1, x2, y2, net):
    mx1, my1, mx2, my2 = cuts(sheet, "mcon", MCON, MCON_SPACE, x1, y1, x2, y2, net)
    return sheet.box("met1", mx1 - 60, my1 - 60, mx2 + 60, my2 + 60, net)


def mos(sheet, kind, w, lengths, columns, gates, heads, implant=True, bare=(), sparse={}):
    """Fingers along x over a diffusion w high; return the met1 of each column and head.
    Columns on a bare net get li alone, and those on a sparse net three contacts at its given edge."""
    fingers = len(columns) - 1
    lengths = lengths if isinstance(lengths, list) else [lengths] * fingers
    gates = gates if isinstance(gates, list) else [gates] * fingers
    heads = heads if isinstance(heads, list) else [heads] * fingers
    starts, x = [], 0
    for length in lengths:
        starts.append(x)
        x += SD + length
    right = x + SD
    sheet.box("diff", 0, 0, right, w)
    if implant:
        sheet.box("nsdm" if kind.startswith("n") else "psdm", -IMPLANT, -IMPLANT, right + IMPLANT, w + IMPLANT)
    if kind.endswith("lvt"):
        sheet.box("lvtn", -LVT, -LVT, right + LVT, w + LVT)

    # contact each source and drain column, with li alone where a net must stay small
    found = {"columns": [], "heads": [], "li": [], "width": right}
    for index, net in enumerate(columns):
        x0 = starts[index] if index < fingers else right - SD
        low, high = DIFF_ENCLOSURE, w - DIFF_ENCLOSURE
        if net in sparse:
            reach = 3 * LICON + 2 * LICON_SPACE
            low, high = (max(low, high - reach), high) if sparse[net] == "top" else (low, min(high, low + reach))
        lx1, ly1, lx2, ly2 = cuts(sheet, "licon", LICON, LICON_SPACE, x0 + GATE_TO_LICON, low,
                                  x0 + GATE_TO_LICON + LICON, high, net)
        found["li"].append(sheet.box("li", lx1, ly1 - 80, lx2, ly2 + 80, net))
        found["columns"].append(None if net in bare else li_to_met1(sheet, lx1, ly1 - 80, lx2, ly2 + 80, net))

    # draw the gates, with one head for each run of fingers on the same gate net
    index = 0
    while index < fingers:
        last = index
        while heads[index] and last + 1 < fingers and (heads[last + 1], gates[last + 1]) == (heads[index], gates[index]):
            last += 1
        for finger in range(index, last + 1):
            gx = starts[finger] + SD
            low = -HEAD_GAP if heads[finger] == "bottom" else -POLY_END
            high = w + HEAD_GAP if heads[finger] == "top" else w + POLY_END
            sheet.box("poly", gx, low, gx + lengths[finger], high, gates[finger])
        if heads[index]:
            gx1, gx2 = starts[index] + SD, starts[last] + SD + lengths[last]
            middle = (gx1 + gx2) // 10 * 5
            bx1, bx2 = min(gx1, middle - HEAD // 2 - 5), max(gx2, middle + HEAD // 2 + 5)
            by1 = w + HEAD_GAP if heads[index] == "top" else -HEAD_GAP - HEAD
            found["heads"].append(head(sheet, bx1, by1, bx2, by1 + HEAD, gates[index]))
        index = last + 1
    return found


def head(sheet, x1, y1, x2, y2, net):
    """A contacted poly bar"""
    sheet.box("poly", x1, y1, x2, y2, net)
    lx1, ly1, lx2, ly2 = cuts(sheet, "licon", LICON, LICON_SPACE, x1 + 80, y1 + 80, x2 - 80, y2 - 80, net)
    sheet.box("npc", lx1 - 100, ly1 - 100, lx2 + 100, ly2 + 100)
    box = (lx1 - 80, ly1, lx2 + 80, ly2) if lx2 - lx1 >= ly2 - ly1 else (lx1, ly1 - 80, lx2, ly2 + 80)
    sheet.box("li", *box, net)
    return li_to_met1(sheet, *box, net)


def tap(sheet, kind, x1, y1, x2, y2, net, implant=True):
    sheet.box("tap", x1, y1, x2, y2, net)
    if implant:
        sheet.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    lx1, ly1, lx2, ly2 = cuts(sheet, "licon", LICON, LICON_SPACE, x1 + 120, y1 + 120, x2 - 120, y2 - 120, net)
    box = (lx1 - 80, ly1, lx2 + 80, ly2) if lx2 - lx1 >= ly2 - ly1 else (lx1, ly1 - 80, lx2, ly2 + 80)
    sheet.box("li", *box, net)
    return li_to_met1(sheet, *box, net)


def via(sheet, x, y, net=None):
    sheet.box("via", x - 75, y - 75, x + 75, y + 75, net)
    sheet.box("met1", x - 160, y - 160, x + 160, y + 160, net)
    sheet.box("met2", x - 160, y - 160, x + 160, y + 160, net)


def via2(sheet, x, y, net=None):
    sheet.box("via2", x - 100, y - 100, x + 100, y + 100, net)
    sheet.box("met2", x - 185, y - 185, x + 185, y + 185, net)
    sheet.box("met3", x - 250, y - 250, x + 250, y + 250, net)
    sheet.line_points.setdefault((net, x), []).append(y)


def via3(sheet, x, y, net=None):
    sheet.box("via3", x - 100, y - 100, x + 100, y + 100, net)
    sheet.box("met3", x - 250, y - 250, x + 250, y + 250, net)
    sheet.box("met4", x - 250, y - 250, x + 250, y + 250, net)
    sheet.line_points.setdefault((net, x), []).append(y)


def strap(sheet, layer, net, x1, y1, x2, y2, width):
    """A straight wire between two points on one axis"""
    half = width // 2
    if y1 == y2:
        return sheet.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half, net)
    return sheet.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half, net)


def track(sheet, net, xs, y, lines=None):
    """A met2 track over the given points, run on to the net's met3 line if it has one"""
    lines = sheet.lines if lines is None else lines
    xs = list(xs) + ([lines[net]] if net in lines else [])
    strap(sheet, "met2", net, min(xs), y, max(xs), y, 300)
    if net in lines:
        via2(sheet, lines[net], y, net)


def mim(sheet, x, y, w, l, top, bottom):
    """cap_mim_m3_1 with its top plate on met4"""
    sheet.box("capm", x, y, x + w, y + l, top)
    plate = sheet.box("met3", x - 140, y - 140, x + w + 140, y + l + 140, bottom)
    cuts(sheet, "via3", 200, 200, x + 140, y + 140, x + w - 140, y + l - 140, top)
    return sheet.box("met4", x, y, x + w, y + l, top), plate


def nmos_array(sheet, x0, y0):
    """The IREF units in rows of unit and cascode, dummies all round with their gates on VSSA"""
    uw, ul, _ = size("unit")
    cw, cl, _ = size("unit_cascode")
    column = max(uw, cw) + 1200
    unit_start = TAP + DIFF_SPACE
    cascode_start = unit_start + 2 * SD + ul + DIFF_SPACE
    row = cascode_start + 2 * SD + cl + DIFF_SPACE
    left = x0 + 1000
    right = left + len(ARRAY[0]) * column
    gate = (unit_start + SD, unit_start + SD + ul)
    cascode_gate = (cascode_start + SD, cascode_start + SD + cl)
    strip = (left + column // 2 + cw // 2 + POLY_END + 220, right - column // 2 - cw // 2 - POLY_END - 220)
    tail_tracks = {net: ul * (index + 1) // 5 // 5 * 5 for index, net in enumerate(("FEEDTAIL", "CMPPTAIL", "VBPC", "SNKTAIL"))}
    drain_tracks = {net: cl * (index + 1) // 5 // 5 * 5 for index, net in enumerate(("VBP", "VCMP_P", "IREF", "VBNC"))}
    assert cl >= 5 * TRACK, "the cascode gate must hold four tracks and the VBNC contact"
    iref_x = strip[0] + HEAD // 2
    vbnc_x = strip[1] - HEAD // 2
    tracks = {}

    for r, letters in enumerate([*reversed(ARRAY), ""]):
        base = y0 + r * row

        # tap the substrate under each row
        band = tap(sheet, "p", x0, base, right, base + TAP, "VSSA", implant=False)
        sheet.box("psdm", x0 - IMPLANT, base - 135, right + IMPLANT, base + TAP + 135)
        sheet.box("met1", x0 - 2000, band.bottom, right, base + unit_start + 310, "VSSA")
        if not letters:
            break
        sheet.box("nsdm", x0 - IMPLANT, base + TAP + 135, right + IMPLANT, base + row - 135)

        # tie a dummy row's gates to VSSA on the left
        if set(letters) == {"D"}:
            sheet.box("poly", x0, base + gate[0], right - 400, base + gate[1])
            sheet.box("poly", x0, base + cascode_gate[0], right - 400, base + cascode_gate[1])
            tie = head(sheet, x0, base + gate[0] + 500, x0 + HEAD, base + cascode_gate[1] - 200, "VSSA")
            sheet.box("met1", tie.left, band.top, tie.right, tie.bottom, "VSSA")

        # contact the gate strips, IREF at the left end and VBNC at the right
        else:
            sheet.box("poly", strip[0], base + gate[0], strip[1], base + gate[1], "IREF")
            sheet.box("poly", strip[0], base + cascode_gate[0], strip[1], base + cascode_gate[1], "VBNC")
            contact = head(sheet, strip[0], base + gate[0] + 500, strip[0] + HEAD, base + gate[1] - 500, "IREF")
            for y in range(contact.bottom + 300, contact.top - 200, 2000):
                via(sheet, iref_x, y, "IREF")
            head(sheet, strip[1] - HEAD, base + cascode_gate[0] + 200, strip[1], base + cascode_gate[1] - 200, "VBNC")
            via(sheet, vbnc_x, base + cascode_gate[0] + drain_tracks["VBNC"], "VBNC")
            via2(sheet, vbnc_x, base + cascode_gate[0] + drain_tracks["VBNC"], "VBNC")

        for c, letter in enumerate(letters):
            middle = left + c * column + column // 2
            tail, drain = UNITS[letter]
            outer = letter == "D" and set(letters) != {"D"} and c in (0, len(letters) - 1)
            side = ("top" if c == 0 else "bottom") if outer else None
            tied = outer or set(letters) == {"D"}
            with sheet.placed(middle + uw // 2, base + unit_start, 1):
                unit = mos(sheet, "nfet", uw, ul, ["VSSA", tail], "VSSA" if tied else "IREF", side, implant=False)
            joint = unit["columns"][1]
            if drain:
                with sheet.placed(middle + cw // 2, base + cascode_start, 1):
                    cascode = mos(sheet, "nfet", cw, cl, [tail, drain], "VSSA" if tied else "VBNC", side,
                                  implant=False)
                sheet.box("met1", middle - 300, joint.bottom, middle + 300, cascode["columns"][0].top, tail)
                top = cascode["columns"][1]

            # tie a dummy's tail to the band below, its drain to the band above and outer gates to VSSA
            if letter == "D":
                sheet.box("met1", middle - 300, base + unit_start + 310, middle + 300, joint.bottom, "VSSA")
                sheet.box("met1", middle - 300, top.bottom, middle + 300, base + row + 400, "VSSA")
                if outer:
                    inner, far = unit["heads"][0], cascode["heads"][0]
                    sheet.box("met1", min(inner.left, far.left), band.top, max(inner.right, far.right), inner.top, "VSSA")
                    sheet.box("met1", far.left, band.top, far.right, far.top, "VSSA")
                continue

            # drop each shared net onto its own met2 track
            for net, start, offsets, pad in ((tail, gate[0], tail_tracks, joint),
                                             (drain, cascode_gate[0], drain_tracks, top if drain else None)):
                if net not in offsets:
                    continue
                y = base + start + offsets[net]
                sheet.box("met1", middle - 200, y - 200, middle + 200, pad.bottom, net)
                via(sheet, middle, y, net)
                tracks.setdefault((net, y), []).append(middle)

    # run IREF up the left and over the top to its line
    top = y0 + len(ARRAY) * row
    strap(sheet, "met2", "IREF", iref_x, y0 + row + gate[0], iref_x, top + 1500, 320)
    track(sheet, "IREF", [iref_x], top + 1500, ARRAY_LINES)
    sheet.box("met1", x0 - 2000, y0, x0 - 1200, top + TAP, "VSSA")
    for (net, y), xs in tracks.items():
        if net == "IREF":
            strap(sheet, "met2", net, iref_x, y, max(xs), y, 300)
        else:
            track(sheet, net, xs, y, ARRAY_LINES)
    return {"row": row, "top": top, "right": right, "vbnc_x": vbnc_x, "band": (y0 + 60, y0 + unit_start + 310)}


def pmos_pair(sheet, x0, top):
    """XMPR and XMPS in common-centroid rows, VBP bars between row pairs and n-taps around them"""
    w, l, fingers = size("pair")
    assert all("".join(PAIR).count(letter) == fingers for letter in "RS")
    drains = {"R": "PREFTAIL", "S": "SRCTAIL"}
    width = len(PAIR[0]) * (SD + l) + SD
    bar = HEAD_GAP * 2 + HEAD
    y0 = top - len(PAIR) // 2 * (TAP + 2 * DIFF_SPACE + 2 * w + bar) - TAP
    y, bases, taps = y0, [], []
    for r in range(len(PAIR)):
        if r % 2 == 0:
            taps.append(y)
            y += TAP + DIFF_SPACE
        bases.append(y)
        y += w + (bar if r % 2 == 0 else DIFF_SPACE)
    taps.append(y)
    assert y + TAP == top

    # draw the well, implants and taps
    sheet.box("nwell", x0 - WELL, y0 - WELL, x0 + width + 2000, top + WELL)
    sheet.box("lvtn", x0 - LVT, bases[0] - LVT, x0 + width + LVT, bases[-1] + w + LVT)
    for y in taps:
        sheet.box("nsdm", x0 - IMPLANT, y - 135, x0 + width + IMPLANT, y + TAP + 135)
        band = tap(sheet, "n", x0, y, x0 + width, y + TAP, "VDDA", implant=False)
        sheet.box("met1", x0, band.bottom, x0 + width + 1400, band.top, "VDDA")
    for r in range(0, len(PAIR), 2):
        sheet.box("psdm", x0 - IMPLANT, bases[r] - 135, x0 + width + IMPLANT, bases[r + 1] + w + 135)

    # draw the rows, with VDDA columns run to the nearest tap and drains onto met2 tracks
    for r, letters in enumerate(PAIR):
        columns = ["VDDA"]
        for index in range(0, len(letters), 2):
            columns += [drains[letters[index]], "VDDA"]
        with sheet.placed(x0, bases[r]):
            found = mos(sheet, "pfet_lvt", w, l, columns, "VBP", "top" if r % 2 == 0 else "bottom", implant=False)
        edge = taps[r // 2 + r % 2] + TAP // 2
        points = {}
        for net, box in zip(columns, found["columns"]):
            if net == "VDDA":
                sheet.box("met1", box.left, min(box.bottom, edge), box.right, max(box.top, edge), "VDDA")
            else:
                y = bases[r] + w * (1 if net == "PREFTAIL" else 2) // 3 // 5 * 5
                via(sheet, box.center().x, y, net)
                points.setdefault((net, y), []).append(box.center().x)
        for (net, y), xs in points.items():
            track(sheet, net, xs, y)
        if r % 2 == 0:
            bar_met1 = found["heads"][0]
            sheet.box("met1", LINES["VBP"], bar_met1.bottom, bar_met1.left, bar_met1.top, "VBP")
            via(sheet, LINES["VBP"], bar_met1.center().y, "VBP")
            via2(sheet, LINES["VBP"], bar_met1.center().y, "VBP")
    strap(sheet, "met1", "VDDA", x0 + width + 1000, taps[0], x0 + width + 1000, top, 800)
    return {"bottom": y0, "right": x0 + width, "taps": taps, "vdda_x": x0 + width + 1000}


def device_row(sheet, x, y, model, devices, below, above, supply, rails):
    """Devices side by side on one baseline with their heads up. Columns drop to met2 tracks in a band
    below, heads rise to tracks in a band above, and supply columns reach a tap strip under the band."""
    pins, cursor, height = [], x, 0
    for device in devices:
        if callable(device):
            width, tall, more = device(sheet, cursor, y)
            pins += more
            cursor += width + 1200
            height = max(height, tall)
            continue
        name, columns, gate, *kind = device
        w, l, _ = size(name)
        with sheet.placed(cursor, y):
            found = mos(sheet, kind[0] if kind else model, w, l, columns, gate, "top")
        heads = found["heads"]

        # join a diode's head to its drain
        if gate in columns:
            drain = found["columns"][len(columns) - 1 - columns[::-1].index(gate)]
            bar = heads.pop()
            sheet.box("met1", bar.left, bar.bottom, max(bar.right, drain.right), bar.top, gate)
            sheet.box("met1", drain.left, drain.top - 100, drain.right, bar.bottom, gate)
        pins += [(net, box, "down") for net, box in zip(columns, found["columns"])]
        pins += [(gate, box, "up") for box in heads]
        cursor += found["width"] + 1200
        height = max(height, w)

    # draw the tap strip and the bands of tracks
    crest = y + height + HEAD_GAP + HEAD
    levels = {("down", net): y - 900 - i * TRACK for i, net in enumerate(below)}
    levels |= {("up", net): crest + 900 + i * TRACK for i, net in enumerate(above)}
    tap_top = y - 900 - (len(below) - 1) * TRACK - 400
    kind = "p" if supply == "VSSA" else "n"
    strip = tap(sheet, kind, x - 600, tap_top - TAP, cursor - 600, tap_top, supply)
    if kind == "n":
        sheet.box("nwell", x - 1000, tap_top - TAP - WELL, cursor - 200, y + height + WELL)
    if supply in rails:
        sheet.box("met1", strip.left, strip.bottom, rails[supply], strip.top, supply)

    points = {}
    for net, box, way in pins:
        middle = box.center().x
        if way == "down" and net == supply:
            # a local tap under each supply column keeps tall devices within latch-up reach
            tap(sheet, kind, middle - 300, y - DIFF_SPACE - TAP, middle + 300, y - DIFF_SPACE, supply)
            sheet.box("met1", middle - 145, strip.bottom, middle + 145, box.bottom, net)
        elif way == "strip":
            # a supply column inside a well of the other kind reaches the strip with no local tap
            sheet.box("met1", middle - 145, strip.bottom, middle + 145, box.bottom, net)
        elif (way, net) in levels:
            level = levels[way, net]
            sheet.box("met1", middle - 145, min(level - 160, box.bottom), middle + 145, max(level + 160, box.top), net)
            via(sheet, middle, level, net)
            points.setdefault((net, level), []).append(middle)
    for (net, level), xs in points.items():
        if net in rails:
            xs.append(rails[net])
            via(sheet, rails[net], level, net)
        track(sheet, net, xs, level)
    return {"right": cursor - 1200, "top": levels[("up", above[-1])] if above else crest,
            "bottom": tap_top - TAP, "strip": strip, "pins": pins, "levels": levels}


def source_stack(sheet, x, y):
    """XMPSC and XMPRC with their heads down, and both steering switches over the SRCOUT strips"""
    w, l, fingers = size("pair_cascode")
    sw, sl, _ = size("source_switch")
    source = ["SRCTAIL" if i % 2 == 0 else "SRCOUT" for i in range(fingers + 1)]
    reference = ["PREFTAIL" if i % 2 == 0 else "VBP" for i in range(fingers + 1)]
    with sheet.placed(x, y):
        sc = mos(sheet, "pfet_lvt", w, l, source, "VBPC", "bottom", bare={"SRCOUT", "SRCTAIL"},
                 sparse={"SRCOUT": "top"})
    rc_x = x + sc["width"] + 1000
    with sheet.placed(rc_x, y):
        rc = mos(sheet, "pfet_lvt", w, l, reference, "VBPC", "bottom")

    # centre the switches over the middle source strip and join SRCOUT in li
    middle = sc["li"][fingers // 2].center().x
    strip_x = middle - (SD + sl + SD // 2)
    strip_y = y + w + 550
    with sheet.placed(strip_x, strip_y):
        switches = mos(sheet, "pfet_lvt", sw, sl, ["CAP", "SRCOUT", "SRCDUMP"], ["SRC_CAP_B", "SRC_DUMP_B"],
                       "top", bare={"SRCOUT"}, sparse={"SRCOUT": "bottom"})
    sheet.box("psdm", x - IMPLANT, y, x + sc["width"] + IMPLANT, strip_y + sw)
    sheet.box("lvtn", x - LVT, y, x + sc["width"] + LVT, strip_y + sw)
    strips = [box for net, box in zip(source, sc["li"]) if net == "SRCOUT"]
    bar = sheet.box("li", strips[0].left, y + w + 170, strips[-1].right, y + w + 340, "SRCOUT")
    for box in strips:
        sheet.box("li", box.left, box.top, box.right, bar.bottom, "SRCOUT")
    joint = switches["li"][1]
    sheet.box("li", joint.left, bar.top, joint.right, joint.bottom, "SRCOUT")

    # run the tracks low over the cascodes, reaching SRCTAIL through pads to keep metal away from SRCOUT
    for device, columns, levels in ((sc, source, {"SRCTAIL": 1700}), (rc, reference, {"VBP": 900, "PREFTAIL": 2500})):
        for net, level in levels.items():
            strips = [box for name, box in zip(columns, device["li"]) if name == net]
            for box in strips:
                if net == "SRCTAIL":
                    li_to_met1(sheet, box.left, y + level - 85, box.right, y + level + 85, net)
                via(sheet, box.center().x, y + level, net)
            track(sheet, net, [box.center().x for box in strips], y + level)

    # step CAP and SRCDUMP out of the switch row onto their own met3 lines
    cap, dump = switches["columns"][0], switches["columns"][2]
    cap_pin = sheet.box("met1", cap.left - 600, cap.top - 290, cap.right, cap.top, "CAP")
    dump_pin = sheet.box("met1", dump.left, dump.top - 290, dump.right + 600, dump.top, "SRCDUMP")
    sheet.lines["CAP"] = cap_pin.left + 145
    sheet.lines["SRCDUMP"] = dump_pin.right - 145
    pins = [("VBPC", sc["heads"][0], "down"), ("VBPC", rc["heads"][0], "down"),
            ("CAP", db.Box(cap_pin.left, cap_pin.bottom, cap_pin.left + 290, cap_pin.top), "up"),
            ("SRCDUMP", db.Box(dump_pin.right - 290, dump_pin.bottom, dump_pin.right, dump_pin.top), "up"),
            ("SRC_CAP_B", switches["heads"][0], "label"), ("SRC_DUMP_B", switches["heads"][1], "label")]
    return rc_x + rc["width"] - x, w + 550 + sw + HEAD_GAP + HEAD, pins


def sink_follower(sheet, x, y):
    """XMND and its n-tap in the row, XMNDB over them in the same well"""
    fw, fl, _ = size("sink_dump")
    bw, bl, _ = size("sink_dump_bias")
    with sheet.placed(x, y):
        follower = mos(sheet, "pfet_lvt", fw, fl, ["SNKDUMP", "VSSA"], "VSSA", "top")
    tap_x = x + follower["width"] + DIFF_SPACE
    well_tap = tap(sheet, "n", tap_x, y, tap_x + TAP, y + fw, "VDDA")

    # set XMNDB over the gate head and 0.4 um to the left, which centres the well between the
    # NMOS neighbours of the row
    bias_x, bias_y = x - 400, y + fw + HEAD_GAP + HEAD + 400
    with sheet.placed(bias_x, bias_y):
        bias = mos(sheet, "pfet", bw, bl, ["SNKDUMP", "VDDA"], "VCMP_P", "top")
    sheet.box("nwell", bias_x - WELL, y - WELL, bias_x + bias["width"] + WELL, bias_y + bw + WELL)

    # tie the gate to VSSA, join the dump columns beside the gate head and VDDA to the tap
    bar, drain = follower["heads"][0], follower["columns"][1]
    sheet.box("met1", bar.left, bar.bottom, drain.right, bar.top, "VSSA")
    sheet.box("met1", drain.left, drain.top - 100, drain.right, bar.bottom, "VSSA")
    low, high = follower["columns"][0], bias["columns"][0]
    sheet.box("met1", high.left, low.top - 290, low.right, low.top, "SNKDUMP")
    sheet.box("met1", high.left, low.top - 290, high.right, high.bottom, "SNKDUMP")
    supply = bias["columns"][1]
    sheet.box("met1", well_tap.left, well_tap.top - 100, supply.right, supply.bottom, "VDDA")
    pins = [("SNKDUMP", low, "down"), ("VSSA", drain, "strip"), ("VDDA", well_tap, "down"),
            ("VCMP_P", bias["heads"][0], "up")]
    return tap_x + TAP - x, fw, pins


def draw(sheet):
    array = nmos_array(sheet, 2000, 0)
    pair = pmos_pair(sheet, RIGHT + 1000, array["top"] + TAP)
    rails = {"VDDA": pair["vdda_x"]}

    # place the NMOS bias row on the bottom band
    below = ["VBNC", "VCMP_N"]
    nbias = device_row(sheet, RIGHT + 1000, TAP + 1300 + (len(below) - 1) * TRACK, "nfet", [
        ("decoupling_n", ["VSSA", "VSSA"], "VBNC"),
        ("decoupling_n", ["VSSA", "VSSA"], "IREF"),
        ("vbnc_diode", ["VSSA", "VBNC"], "VBNC"),
        ("comparator_n_diode", ["VSSA", "VCMP_N"], "VCMP_N"),
    ], below, ["VBNC", "IREF"], "VSSA", rails)
    sheet.box("met1", array["right"], array["band"][0], nbias["strip"].left, nbias["strip"].top, "VSSA")

    # place the PMOS bias row
    below = ["VBPC", "CMPNTAIL", "VCMP_N", "VBNC", "PBIASMID", "VCMP_P", "SRCTAIL"]
    pbias = device_row(sheet, RIGHT + 1000, nbias["top"] + 2500 + len(below) * TRACK, "pfet_lvt", [
        ("decoupling_p", ["VDDA", "VDDA"], "VBP"),
        ("comparator_n_mirror", ["VDDA", "CMPNTAIL"], "VBP"),
        ("comparator_n_cascode", ["CMPNTAIL", "VCMP_N"], "VBPC"),
        ("vbnc_feed", ["VDDA", "VBNC"], "VBPC"),
        ("vbpc_drop", ["VDDA", "PBIASMID"], "VBPC"),
        ("vbpc_replica", ["PBIASMID", "VBPC"], "VBPC"),
        ("comparator_p_diode", ["VDDA", "VCMP_P"], "VCMP_P", "pfet"),
        ("source_centre", ["VDDA", "SRCTAIL"], "VBP"),
    ], below, ["VBP", "VBPC"], "VDDA", rails)

    # place the switch cluster: the source stack with the PMOS reset switch, and over it the NMOS
    # switches and the sink cascode, with CAP, SRCDUMP, VREF and the reset lines on short met3 lines
    cluster = 106000
    sheet.lines |= {"RST_B": cluster - 3500, "RST": cluster - 2500, "VREF": cluster - 1500}
    below = ["VBPC", "VREF", "CAP"]
    pswitch = device_row(sheet, cluster, pbias["top"] + 2500 + len(below) * TRACK, "pfet_lvt", [
        ("reset_p", ["VREF", "CAP"], "RST_B"),
        ("reset_p_dummy", ["CAP", "CAP"], "RST"),
        source_stack,
    ], below, ["RST_B", "RST", "CAP", "SRCDUMP"], "VDDA", rails)
    below = ["CAP", "VREF", "SNKOUT", "SNKTAIL", "SNKDUMP", "SRCDUMP", "VDDA"]
    nswitch = device_row(sheet, cluster, pswitch["top"] + 2500 + len(below) * TRACK, "nfet", [
        ("reset_n_dummy", ["CAP", "CAP"], "RST_B"),
        ("reset_n", ["VREF", "CAP"], "RST"),
        ("sink_switch", ["CAP", "SNKOUT"], "SNK_CAP"),
        ("sink_switch", ["SNKOUT", "SNKDUMP"], "SNK_DUMP"),
        ("unit_cascode", ["SNKOUT", "SNKTAIL"], "VBNC"),
        sink_follower,
        ("source_dump", ["VSSA", "SRCDUMP"], "SRCDUMP", "nfet_lvt"),
    ], below, ["RST_B", "RST", "VBNC"], "VSSA", rails)
    strap(sheet, "met1", "VDDA", rails["VDDA"], pbias["bottom"], rails["VDDA"], pair["bottom"], 800)

    # feed XMNDB's gate up a met3 line of its own from the PMOS bias row's VCMP_P track. A run to
    # the channel line would lie beside VBNC and SNKTAIL for about 50 um.
    diode = next(box for net, box, way in pbias["pins"] if net == "VCMP_P")
    gate = next(box for net, box, way in nswitch["pins"] if net == "VCMP_P")
    line_x, level = gate.center().x, pbias["levels"][("down", "VCMP_P")]
    strap(sheet, "met2", "VCMP_P", diode.center().x, level, line_x, level, 300)
    via2(sheet, line_x, level, "VCMP_P")
    via(sheet, line_x, gate.center().y, "VCMP_P")
    via2(sheet, line_x, gate.center().y, "VCMP_P")
    strap(sheet, "met3", "VCMP_P", line_x, level, line_x, gate.center().y, 500)

    # bring VSSA up a met3 line from the bottom band to the upper NMOS row
    tie = nswitch["strip"].left + 300
    sheet.box("met1", nbias["strip"].right, nbias["strip"].bottom, tie + 300, nbias["strip"].top, "VSSA")
    for level in (nbias["strip"].center().y, nswitch["strip"].center().y):
        via(sheet, tie, level, "VSSA")
        via2(sheet, tie, level, "VSSA")
    sheet.lines["VSSA"] = tie

    # put the conversion capacitor beside the cluster, its top plate on the CAP line
    cw, cl = (nm(value) for value in DEVICES["conversion_cap"])
    cx, cy = cluster + 21420, pswitch["bottom"]
    top_plate, plate = mim(sheet, cx, cy, cw, cl, "CAP", "VSSA")
    sheet.box("met4", sheet.lines["CAP"] - 250, cy + cl // 2 - 500, top_plate.left, cy + cl // 2 + 500, "CAP")
    via3(sheet, sheet.lines["CAP"], cy + cl // 2, "CAP")
    sheet.box("met3", plate.left, nswitch["strip"].bottom, plate.right, plate.bottom, "VSSA")
    sheet.box("met1", nswitch["strip"].right, nswitch["strip"].bottom, plate.right, nswitch["strip"].top, "VSSA")
    via(sheet, plate.center().x, nswitch["strip"].center().y, "VSSA")
    via2(sheet, plate.center().x, nswitch["strip"].center().y, "VSSA")

    # put the VBPC decoupling capacitor over the pair, its bottom plate down to the middle tap
    dw, dl = (nm(value) for value in DEVICES["decoupling_cap"])
    middle_tap = pair["taps"][len(pair["taps"]) // 2] + TAP // 2
    dx, dy = RIGHT + 5000, middle_tap - dl // 2
    top_plate, _ = mim(sheet, dx, dy, dw, dl, "VBPC", "VDDA")
    sheet.box("met3", dx + dw, dy - 140, dx + dw + 1600, dy + dl + 140, "VDDA")
    via(sheet, dx + dw + 900, middle_tap, "VDDA")
    via2(sheet, dx + dw + 900, middle_tap, "VDDA")
    strap(sheet, "met4", "VBPC", LINES["VBPC"], middle_tap, top_plate.left, middle_tap, 1000)
    via3(sheet, LINES["VBPC"], middle_tap, "VBPC")

    # join the two sides of the channel in met4
    shared = {net: ARRAY_LINES.get(net, array["vbnc_x"]) for net in ("VBNC", "VCMP_P", "SNKTAIL", "VBPC", "VBP", "IREF")}
    for index, (net, x) in enumerate(shared.items()):
        y = 4000 + index * 1000
        via3(sheet, x, y, net)
        via3(sheet, LINES[net], y, net)
        strap(sheet, "met4", net, x, y, LINES[net], y, 500)

    # draw each met3 line through the points that land on it, but none through a plate
    lines = {*sheet.lines.values(), *ARRAY_LINES.values(), array["vbnc_x"]}
    for (net, x), ys in sheet.line_points.items():
        if x in lines:
            strap(sheet, "met3", net, x, min(ys), x, max(ys), 500)

    # label the ports
    sheet.label("met1", "VSSA", 400, array["top"] // 2)
    sheet.label("met1", "VDDA", rails["VDDA"], pair["bottom"] - 1000)
    for net in ("IREF", "VCMP_P", "VCMP_N", "CAP", "VREF", "RST", "RST_B"):
        ys = sheet.line_points[(net, sheet.lines[net])]
        sheet.label("met3", net, sheet.lines[net], (min(ys) + max(ys)) // 2)
    for net, box, way in nswitch["pins"] + pswitch["pins"]:
        if net in ("SRC_CAP_B", "SRC_DUMP_B", "SNK_CAP", "SNK_DUMP"):
            sheet.label("met1", net, box.center().x, box.center().y)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, layout.create_cell("ds_core"))
    draw(sheet)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = sheet.cell.bbox()
    print(f"layout: wrote {OUTPUT}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
