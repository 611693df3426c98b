# rajamp amplifier core layout

import os
import sys

import klayout.db as db

# Devices: flavour, W and L (um), fingers, drain, gate, source, body
DEVICES = {
    "m5": ("pfet_01v8_lvt", 23.0, 1.5, 5, "cs", "vbp", "vdda", "vdda"),
    "m1": ("pfet_01v8_lvt", 41.0, 2.5, 8, "a", "inn_i", "cs", "vdda"),
    "m2": ("pfet_01v8_lvt", 41.0, 2.5, 8, "o1", "inp_i", "cs", "vdda"),
    "m3": ("nfet_01v8_lvt", 11.0, 2.25, 4, "a", "a", "vssa", "vssa"),
    "m4": ("nfet_01v8_lvt", 11.0, 2.25, 4, "o1", "a", "vssa", "vssa"),
    "m6": ("nfet_01v8_lvt", 3.6, 1.0, 18, "out", "o1", "vssa", "vssa"),
    "m7": ("pfet_01v8_lvt", 8.0, 1.0, 18, "out", "g7", "vddsw", "vddsw"),
    "mfn": ("nfet_01v8_lvt", 8.0, 4.0, 4, "g7", "vfn", "o1", "vssa"),
    "mfp": ("pfet_01v8_lvt", 8.0, 1.0, 4, "o1", "vfp", "g7", "g7"),
    "ib_sw": ("pfet_01v8", 4.0, 0.15, 1, "ib_mid", "pd_a", "vdda", "vdda"),
    "ib": ("pfet_01v8_lvt", 24.0, 4.5, 6, "g7", "vbp", "ib_mid", "vdda"),
    "sink": ("nfet_01v8_lvt", 8.0, 8.0, 2, "o1", "vbn_ab", "sink_src", "vssa"),
    "mz": ("nfet_01v8_lvt", 2.5, 0.5, 1, "z", "vrz_sw", "o1", "vssa"),
}
MIM = {"cc": (42.0, 42.0, "z", "out")}   # W, L (um), top plate, bottom plate
RESISTORS = {"rsink": (0.35, 30.0, 2, "sink_src", "vssa")}   # W, L (um), count, end nets

# Dummies at each end of the mirror row
MIRROR_DUMMIES = 2

PORTS = {
    "rajamp_stage1": "vdda vssa vbp inp_i inn_i o1 a",
    "rajamp_stage2": "vdda vddsw vssa vbp vbn_ab vfn vfp pd_a o1 g7 out vrz_sw",
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT_DIR = os.path.join(ROOT, "build", "layout")
DOC_DIR = os.path.join(ROOT, "doc")

# GDS layers
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
POLY, NPC, LICON = (66, 20), (95, 20), (66, 44)
LI, MCON, MET1 = (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2 = (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
CAPM, MET3_LABEL = (89, 44), (70, 5)
RPM, POLYRES = (86, 20), (66, 13)

# Rules (um)
CUT = 0.17            # licon and mcon
GATE_GAP = 0.065      # licon to gate, 0.055 minimum
DIFF_END = 0.06       # diffusion beyond its last licon
SD = CUT + 2 * GATE_GAP
SD_END = DIFF_END + CUT + GATE_GAP
ISLAND_GAP = 0.3      # diffusion break
POLY_OVER = 0.15      # gate beyond diffusion, 0.13 minimum
HEAD = 0.3            # diffusion edge to the gate contact, 0.19 minimum
TRACK = 0.3           # met2 track height
TRACK_PITCH = 0.6
SPINE = 0.8           # met3 spine width
SPINE_PITCH = 1.4
RING = 0.5            # tie ring width
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """One cell with its met2 tracks and met3 spines."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.tracks = []

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def square(self, layer, x, y, size):
        x1, y1 = snap(x - size / 2), snap(y - size / 2)
        self.rect(layer, x1, y1, x1 + size, y1 + size)

    def track(self, net, y, vias, ends=()):
        """Met2 track at y, via1 down at each x of vias, via2 up at each x of ends."""
        self.tracks.append({"net": net, "y": snap(y), "vias": list(vias), "ends": list(ends)})


# Contact stacks
def contact_column(canvas, x, y1, y2):
    """Licon, li, mcon and met1 over a diffusion column centred on x, between y1 and y2."""
    count = int((y2 - y1 - 2 * DIFF_END - CUT) / 0.34 + 1e-6) + 1
    first = snap(y1 + (y2 - y1 - (count - 1) * 0.34 - CUT) / 2)
    for i in range(count):
        canvas.square(LICON, x, first + i * 0.34 + CUT / 2, CUT)
    li_low, li_high = first - 0.08, first + (count - 1) * 0.34 + CUT + 0.08
    canvas.rect(LI, x - CUT / 2, li_low, x + CUT / 2, li_high)
    count = int((li_high - li_low - CUT) / 0.36 + 1e-6) + 1
    first = snap(li_low + (li_high - li_low - (count - 1) * 0.36 - CUT) / 2)
    for i in range(count):
        canvas.square(MCON, x, first + i * 0.36 + CUT / 2, CUT)
    canvas.rect(MET1, x - 0.13, min(y1, first - 0.06), x + 0.13,
                max(y2, first + (count - 1) * 0.36 + CUT + 0.06))


def via1(canvas, x, y):
    canvas.square(VIA1, x, y, 0.15)


def via2(canvas, x, y):
    canvas.square(VIA2, x, y, 0.2)


# Finger rows
def arrange(order, dummies=1):
    """Diffusion tokens for fingers in this order: net, gate net, net, ... with '|' at each break."""
    best = None
    for source_first in (True, False):
        tokens = []
        for i, name in enumerate(order):
            drain, gate, source = DEVICES[name][4:7]
            left, right = (source, drain) if (i % 2 == 0) == source_first else (drain, source)
            if tokens and tokens[-1] != left:
                tokens += ["|", left]
            elif not tokens:
                tokens.append(left)
            tokens += [gate, right]
        if best is None or tokens.count("|") < best.count("|"):
            best = tokens

    # Add dummies on the row's own diffusion, gates on the rail
    # Both sides of a dummy take the net at the row end, which keeps it free of current. The end
    # fingers then sit between gates at the inner pitch, away from the diffusion edge (LOD).
    rail = DEVICES[order[0]][7]
    for _ in range(dummies):
        best = [best[0], rail] + best + [rail, best[-1]]
    return best


def islands(tokens):
    result, current = [], []
    for token in tokens + ["|"]:
        if token == "|":
            result.append(current)
            current = []
        else:
            current.append(token)
    return result


def row_width(tokens, length):
    width = 0.0
    for island in islands(tokens):
        gates = len(island) // 2
        width += 2 * SD_END + gates * length + (gates - 1) * SD + ISLAND_GAP
    return snap(width - ISLAND_GAP)


def finger_row(canvas, tokens, device, x0, y0):
    """Gates of one device type over shared diffusion, with a met2 track for every net."""
    flavour, width, length = DEVICES[device][:3]
    pmos = flavour.startswith("pfet")
    top = y0 + width
    columns, gates = [], []

    # Diffusion, gates and contacts
    x = x0
    for island in islands(tokens):
        start = x
        for i, token in enumerate(island):
            if i % 2 == 0:
                end = i in (0, len(island) - 1)
                span = SD_END if end else SD
                centre = x + (DIFF_END if i == 0 else GATE_GAP) + CUT / 2
                contact_column(canvas, centre, y0, top)
                columns.append((token, centre))
                x += span
            else:
                canvas.rect(POLY, x, y0 - POLY_OVER, x + length, top + HEAD + CUT + 0.08)
                gates.append((token, x + length / 2))
                x += length
        canvas.rect(DIFF, start, y0, x, top)
        x += ISLAND_GAP
    x -= ISLAND_GAP

    # Implants
    canvas.rect(PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x + 0.125, top + 0.125)
    if flavour.endswith("lvt"):
        canvas.rect(LVTN, x0 - 0.18, y0 - 0.18, x + 0.18, top + 0.18)

    # Gate contacts
    contact_y = top + HEAD + CUT / 2
    canvas.rect(NPC, gates[0][1] - 0.185, contact_y - 0.185, gates[-1][1] + 0.185, contact_y + 0.185)
    for _, gx in gates:
        if length < CUT + 0.1:
            # Widen a short gate into a pad that encloses its licon
            canvas.rect(POLY, gx - CUT / 2 - 0.05, contact_y - CUT / 2 - 0.08,
                        gx + CUT / 2 + 0.05, contact_y + CUT / 2 + 0.08)
        canvas.square(LICON, gx, contact_y, CUT)
        canvas.rect(LI, gx - CUT / 2, contact_y - 0.185, gx + CUT / 2, contact_y + 0.185)
        canvas.square(MCON, gx, contact_y, CUT)

    # Source and drain tracks over the diffusion
    nets = list(dict.fromkeys(net for net, _ in columns))
    pitch = min(max(TRACK_PITCH, (width - 0.4) / len(nets)), 2.0)
    if (len(nets) - 1) * pitch + 0.64 > width:
        sys.exit("layout: %d tracks do not fit over %s at W = %g um" % (len(nets), device, width))
    first = y0 + width / 2 - pitch * (len(nets) - 1) / 2
    for i, net in enumerate(nets):
        y = first + i * pitch
        xs = [cx for name, cx in columns if name == net]
        for cx in xs:
            via1(canvas, cx, y)
        canvas.track(net, y, xs)

    # Gate tracks above the row, reached by a met1 stub from each gate
    for i, net in enumerate(dict.fromkeys(net for net, _ in gates)):
        y = top + 1.0 + i * TRACK_PITCH
        xs = [gx for name, gx in gates if name == net]
        for gx in xs:
            canvas.rect(MET1, gx - 0.13, contact_y - CUT / 2 - 0.06, gx + 0.13, y + 0.16)
            via1(canvas, gx, y)
        canvas.track(net, y, xs)
    return db.DBox(x0, y0 - POLY_OVER, x, top + 1.0 + i * TRACK_PITCH + TRACK / 2)


# Tie rings
def tap_strip(canvas, x1, y1, x2, y2, ntap):
    """Tap, li and met1 strip, contacted along its length, in its implant."""
    canvas.rect(TAP, x1, y1, x2, y2)
    canvas.rect(NSDM if ntap else PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.rect(LI, x1, y1, x2, y2)
    canvas.rect(MET1, x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    for cut, pitch in ((LICON, 0.34), (MCON, 0.36)):
        count = int((length - 0.3 - CUT) / pitch) + 1
        offset = (length - (count - 1) * pitch) / 2
        for i in range(count):
            if horizontal:
                canvas.square(cut, x1 + offset + i * pitch, (y1 + y2) / 2, CUT)
            else:
                canvas.square(cut, (x1 + x2) / 2, y1 + offset + i * pitch, CUT)


def tie_ring(canvas, box, ntap):
    """Tap ring inside box, in an n-well for an n-tap."""
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    tap_strip(canvas, x1, y1, x2, y1 + RING, ntap)
    tap_strip(canvas, x1, y2 - RING, x2, y2, ntap)
    tap_strip(canvas, x1, y1 + RING, x1 + RING, y2 - RING, ntap)
    tap_strip(canvas, x2 - RING, y1 + RING, x2, y2 - RING, ntap)
    if ntap:
        canvas.rect(NWELL, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


# MIM capacitor
def mim(canvas, x, y, width, length):
    """Capm of width x length at (x, y), met3 bottom plate with a via2 tab on its left, met4 top plate."""
    canvas.rect(CAPM, x, y, x + width, y + length)
    canvas.rect(MET3, x - 1.5, y - 0.14, x + width + 0.14, y + length + 0.14)
    canvas.rect(MET4, x + 0.5, y + 0.5, x + width - 0.5, y + length - 0.5)
    for i in range(int((width - 2) / 2) + 1):
        for j in range(int((length - 2) / 2) + 1):
            canvas.square(VIA3, x + 1 + i * 2, y + 1 + j * 2, 0.2)


# Poly resistors
def resistor_row(canvas, name, x0, y0):
    """Horizontal res_high_po strips stacked from (x0, y0), their left heads on one net and their right heads on the other."""
    width, length, count, left_net, right_net = RESISTORS[name]
    head = 2.16          # 2.0 um resistor licon and its 0.08 um poly end
    pitch = 1.4
    right = x0 + 2 * head + length
    centres = [snap(y0 + i * pitch + width / 2) for i in range(count)]
    for yc in centres:
        canvas.rect(POLY, x0, yc - width / 2, right, yc + width / 2)
        canvas.rect(POLYRES, x0 + head, yc - width / 2, right - head, yc + width / 2)
        for hx in (x0, right - head):
            canvas.rect(LICON, hx + 0.08, yc - 0.095, hx + head - 0.08, yc + 0.095)
            canvas.rect(LI, hx, yc - 0.175, hx + head, yc + 0.175)
            for mx in (hx + 0.5, hx + head / 2, hx + head - 0.5):
                canvas.square(MCON, mx, yc, CUT)
    top = centres[-1] + width / 2
    canvas.rect(RPM, x0 - 0.2, y0 - 0.2, right + 0.2, top + 0.2)
    canvas.rect(PSDM, x0 - 0.11, y0 - 0.11, right + 0.11, top + 0.11)
    canvas.rect(NPC, x0 - 0.095, y0 - 0.095, right + 0.095, top + 0.095)

    # Met1 bars over each side's heads, the right one reaching below the row for its own track
    mid = snap((centres[0] + centres[-1]) / 2 if count > 1 else centres[0])
    canvas.rect(MET1, x0 + 0.3, centres[0] - 0.2, x0 + head - 0.3, centres[-1] + 0.2)
    canvas.rect(MET1, right - head + 0.3, y0 - 0.9, right - 0.3, centres[-1] + 0.2)
    left_x, right_x = snap(x0 + head / 2), snap(right - head / 2)
    via1(canvas, left_x, mid)
    canvas.track(left_net, mid, [left_x])
    low = snap(y0 - 0.7)
    via1(canvas, right_x, low)
    canvas.track(right_net, low, [right_x])
    return db.DBox(x0 - 0.2, low - TRACK / 2, right + 0.2, top + 0.2)


# Spines and labels
def finish(canvas, spines, ports):
    """Draw the tracks out to their nearest spine, the spines and the port labels."""
    spines = {net: xs if isinstance(xs, list) else [xs] for net, xs in spines.items()}
    for track in canvas.tracks:
        if track["net"] in spines:
            centre = sum(track["vias"]) / len(track["vias"]) if track["vias"] else track["ends"][0]
            track["spine"] = min(spines[track["net"]], key=lambda sx: abs(sx - centre))
    for net, xs in spines.items():
        for n, sx in enumerate(xs):
            ys = [t["y"] for t in canvas.tracks if t.get("spine") == sx and t["net"] == net]
            if not ys:
                sys.exit("layout: the %s spine at x = %g um has no track" % (net, sx))
            canvas.rect(MET3, sx - SPINE / 2, min(ys) - 0.5, sx + SPINE / 2, max(ys) + 0.5)
            if net in ports and n == 0:
                label = db.DText(net, db.DTrans(snap(sx), snap((min(ys) + max(ys)) / 2)))
                canvas.cell.shapes(canvas.layout.layer(*MET3_LABEL)).insert(label)
    for track in canvas.tracks:
        ends = track["ends"] + ([track["spine"]] if "spine" in track else [])
        xs = track["vias"] + ends
        canvas.rect(MET2, min(xs) - 0.3, track["y"] - TRACK / 2, max(xs) + 0.3, track["y"] + TRACK / 2)
        for ex in ends:
            via2(canvas, ex, track["y"])


def spine_positions(nets, right_edge):
    return {net: snap(right_edge - SPINE / 2 - i * SPINE_PITCH) for i, net in enumerate(nets)}


def connect_ring(canvas, box, net, corner_y, side="left"):
    """Track from one side of a ring to its spine."""
    x = box.left + RING / 2 if side == "left" else box.right - RING / 2
    y = corner_y
    via1(canvas, x, y)
    canvas.track(net, y, [x])


# Stage 1
def pair_rows():
    """Four rows of shared-drain finger pairs, bottom to top, the outer two alike and the inner two swapped.

    Each row holds a quarter of the fingers, so no p-diffusion lies more than 15 um from the well's
    n-tap ring (LU.3) with 41 um fingers.
    """
    fingers = DEVICES["m1"][3]
    if fingers != DEVICES["m2"][3] or fingers % 4:
        sys.exit("layout: the pair needs equal finger counts per side, a multiple of 4")
    half = [name for name in ["m1" if i % 2 == 0 else "m2" for i in range(fingers // 4)] for _ in range(2)]
    swapped = [{"m1": "m2", "m2": "m1"}[name] for name in half]
    return [half, swapped, swapped, half]


def mirror_order():
    """M3 and M4 interleaved about the centre."""
    count3, count4 = DEVICES["m3"][3], DEVICES["m4"][3]
    half = []
    while len(half) < (count3 + count4) // 2:
        half.append("m3" if half.count("m3") * count4 <= half.count("m4") * count3 else "m4")
    order = half + half[::-1]
    if order.count("m3") != count3 or order.count("m4") != count4:
        sys.exit("layout: the mirror needs even finger counts on M3 and M4")
    return order


def stack(canvas, rows, centre, y, gap=1.2):
    """Rows centred on x = centre, bottom to top from y; returns their boxes."""
    boxes = []
    for device, tokens in rows:
        width = row_width(tokens, DEVICES[device][2])
        box = finger_row(canvas, tokens, device, snap(centre - width / 2), snap(y + POLY_OVER))
        boxes.append(box)
        y = box.top + gap
    return boxes


def stage1(layout):
    canvas = Canvas(layout, "rajamp_stage1")
    pair = pair_rows()
    pair_width = max(row_width(arrange(pair[0]), DEVICES["m1"][2]), row_width(arrange(mirror_order(), MIRROR_DUMMIES), DEVICES["m3"][2]))
    centre = snap(pair_width / 2)

    # Mirror below the n-well
    mirror = stack(canvas, [("m3", arrange(mirror_order(), MIRROR_DUMMIES))], centre, 0.0)[0]

    # Pair and tail in the n-well, with its tap ring
    well_y = mirror.top + 2.0
    rows = [("m1", arrange(order)) for order in pair] + [("m5", arrange(["m5"] * DEVICES["m5"][3]))]
    boxes = stack(canvas, rows, centre, well_y + RING + 1.2)
    well = db.DBox(min(b.left for b in boxes) - 1.5, well_y,
                   max(b.right for b in boxes) + 1.5, boxes[-1].top + 1.0 + RING)
    tie_ring(canvas, well, ntap=True)

    # Substrate ring round both
    ring = db.DBox(min(well.left - 1.8, mirror.left - 1.0 - RING), mirror.bottom - 1.0 - RING,
                   max(well.right + 1.8, mirror.right + 1.0 + RING), well.top + 1.8)
    tie_ring(canvas, ring, ntap=False)
    connect_ring(canvas, well, "vdda", well.top - RING / 2)
    connect_ring(canvas, ring, "vssa", ring.bottom + RING / 2)

    nets = ["vssa", "a", "o1", "cs", "vdda", "inp_i", "inn_i", "vbp"]
    finish(canvas, spine_positions(nets, ring.left - 1.0), PORTS["rajamp_stage1"].split())
    return canvas.cell


# Stage 2
def stage2(layout):
    canvas = Canvas(layout, "rajamp_stage2")

    def tokens(name, dummies=0):
        return arrange([name] * DEVICES[name][3], dummies)

    def width(name, row):
        return row_width(row, DEVICES[name][2])

    m6_tokens, m7_tokens = tokens("m6", 1), tokens("m7", 1)
    switch_tokens, source_tokens = tokens("ib_sw"), tokens("ib")
    # Leave room between the switch and the lvt source for the ib_mid spine
    split = 2.6
    bias_width = width("ib_sw", switch_tokens) + split + width("ib", source_tokens)
    inner = max(width("m6", m6_tokens), width("m7", m7_tokens), bias_width)
    centre = snap(inner / 2)

    # M6 at the bottom, its out track running on to Cc
    m6 = stack(canvas, [("m6", m6_tokens)], centre, 0.0)[0]

    # M7 in its own n-well on the switched supply, the well no wider than the row for latch-up
    bar_y = m6.top + 0.8
    m7_well_y = bar_y + RING + 1.5
    m7 = stack(canvas, [("m7", m7_tokens)], centre, m7_well_y + RING + 1.2)[0]
    m7_well = db.DBox(m7.left - 1.5, m7_well_y, m7.right + 1.5, m7.top + 1.0 + RING)
    tie_ring(canvas, m7_well, ntap=True)

    # Ib switch and source in an n-well on vdda, right above the M7 gates
    bar2_y = m7_well.top + 1.5
    bias_well_y = bar2_y + RING + 1.5
    row_y = snap(bias_well_y + RING + 1.2 + POLY_OVER)
    switch_x = snap(centre - bias_width / 2)
    switch = finger_row(canvas, switch_tokens, "ib_sw", switch_x, row_y)
    source = finger_row(canvas, source_tokens, "ib", snap(switch.right + split), row_y)
    bias_well = db.DBox(switch.left - 1.5, bias_well_y, source.right + 1.5, source.top + 1.0 + RING)
    tie_ring(canvas, bias_well, ntap=True)
    ib_mid_x = snap(switch.right + split / 2)

    # Spines for g7 and o1 between the columns
    column_a = max(m6.right, m7_well.right, bias_well.right) + 0.3
    g7_x = snap(column_a + 1.0 + SPINE / 2)
    o1_x = snap(g7_x + SPINE_PITCH)
    column_x = snap(o1_x + SPINE / 2 + 3.0)

    # Mz, Mfn, Mfp in its n-well on g7, then the sinks
    # Mfn and Mfp sit level with the M7 gate track, which keeps every g7 track short.
    mz = finger_row(canvas, tokens("mz"), "mz", column_x, snap(m6.top + 1.2 + POLY_OVER))
    mfn = finger_row(canvas, tokens("mfn"), "mfn", column_x, snap(mz.top + 1.2 + POLY_OVER))
    fp_well_y = mfn.top + 1.5
    mfp = finger_row(canvas, tokens("mfp"), "mfp", column_x, snap(fp_well_y + RING + 1.2 + POLY_OVER))
    fp_well = db.DBox(mfp.left - 1.5, fp_well_y, mfp.right + 1.5, mfp.top + 1.0 + RING)
    tie_ring(canvas, fp_well, ntap=True)
    # The sink sits above a substrate bar, which keeps its diffusion within 15 um of a p-tap (LU.2)
    sub_bar_y = snap(fp_well.top + 0.9)
    sink = finger_row(canvas, tokens("sink"), "sink", column_x, snap(sub_bar_y + RING + 1.5 + POLY_OVER))

    # Substrate ring round both columns, with bars below and above the M7 well
    parts = [m6, m7_well, bias_well, mz, mfn, fp_well, sink]
    ring = db.DBox(min(b.left for b in parts) - 1.8, m6.bottom - 1.0 - RING,
                   max(b.right for b in parts) + 1.8, max(b.top for b in parts) + 1.8)
    tie_ring(canvas, ring, ntap=False)
    for y in (bar_y, bar2_y):
        tap_strip(canvas, ring.left + RING, y, column_a, y + RING, ntap=False)
    tap_strip(canvas, fp_well.left, sub_bar_y, ring.right - RING, sub_bar_y + RING, ntap=False)
    connect_ring(canvas, m7_well, "vddsw", m7_well.top - RING / 2)
    connect_ring(canvas, bias_well, "vdda", bias_well.top - RING / 2)
    connect_ring(canvas, fp_well, "g7", fp_well.top - RING / 2)
    connect_ring(canvas, ring, "vssa", ring.bottom + RING / 2)
    connect_ring(canvas, ring, "vssa", ring.bottom + RING / 2, side="right")

    # Sink's degeneration resistors outside the ring, above every track of the column
    # Poly needs no tap, and inside the ring their length would take Mfn beyond 15 um of a p-tap (LU.2).
    rsink = resistor_row(canvas, "rsink", snap(ring.right + 1.2), snap(sink.top + 1.0))

    # Spines left of the ring, between the columns and right of the resistors
    spines = spine_positions(["vssa", "out", "vddsw", "vdda", "vbp", "pd_a"], ring.left - 1.0)
    spines.update({"g7": g7_x, "o1": o1_x, "ib_mid": ib_mid_x})
    right_nets = ["vssa", "vrz_sw", "vfn", "vfp", "vbn_ab", "sink_src"]
    right_edge = max(ring.right, rsink.right)
    right = {net: snap(right_edge + 1.0 + SPINE / 2 + i * SPINE_PITCH) for i, net in enumerate(right_nets)}
    spines["vssa"] = [spines["vssa"], right.pop("vssa")]
    spines.update(right)

    # Cc right of the spines, bottom plate tab reached by the M6 out track
    # Other met3 must keep 1.2 um from the bottom plate and 1.34 um from capm, so the z pad sits 1.6 um off.
    width_cc, length, top_net, bottom_net = MIM["cc"]
    pad_x = snap(max(right.values()) + SPINE / 2 + 1.4)
    cap_x = snap(pad_x + 0.8 + 2.0 + 1.5)
    cap_y = snap(m6.bottom)
    mim(canvas, cap_x, cap_y, width_cc, length)
    for track in canvas.tracks:
        if track["net"] == bottom_net and m6.bottom < track["y"] < m6.top:
            track["ends"].append(cap_x - 0.75)

    # Top plate to the Mz drain through a met3 pad clear of the bottom plate
    z_track = next(t for t in canvas.tracks if t["net"] == top_net)
    zy = z_track["y"]
    z_track["ends"].append(pad_x)
    canvas.rect(MET3, pad_x - 0.4, zy - 0.4, pad_x + 1.2, zy + 0.4)
    canvas.square(VIA3, pad_x + 0.8, zy, 0.2)
    canvas.rect(MET4, pad_x + 0.4, zy - 0.4, cap_x + 1.0, zy + 0.4)

    finish(canvas, spines, PORTS["rajamp_stage2"].split())
    return canvas.cell


# Pictures
def render(gds, name, png):
    """Headless picture of one cell with a title line naming its generator."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.active_cellview().cell_name = name
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    title = "%s, drawn by layout/rajamp_core.py" % name
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.top)
    ruler.p2 = db.DPoint(box.left, box.top)
    ruler.fmt = title
    ruler.style = lay.Annotation.StyleLine
    ruler.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(ruler)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.06))
    view.save_image_with_options(png, 640, int(640 * box.height() / box.width()) + 40, 0, 0, 0, db.DBox(), False)


def main():
    os.makedirs(OUT_DIR, exist_ok=True)
    for name, draw in (("rajamp_stage1", stage1), ("rajamp_stage2", stage2)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        gds = os.path.join(OUT_DIR, name + ".gds")
        layout.write(gds)
        box = cell.dbbox()
        print("layout: %s %.2f x %.2f um, %.0f um2 -> %s" % (name, box.width(), box.height(),
                                                             box.width() * box.height(), gds))
        if "--no-png" not in sys.argv:
            png = os.path.join(DOC_DIR, "layout_%s.png" % name.split("_")[1])
            render(gds, name, png)
            print("layout: picture %s (%d bytes)" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main()
