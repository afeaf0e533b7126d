# Draws the mixer_core layout: klayout -b -r layout/mixer_core.py -rd output=build/gds/mixer_core.gds

import klayout.db as db

# device sizes (um), as in the schematic
MAIN_W, MAIN_L, MAIN_NF = 75, 0.18, 25
AUX_W, AUX_L, AUX_NF = 60, 0.18, 30
BLEED_W, BLEED_L, BLEED_NF = 192, 0.35, 48
CASCODE_W, CASCODE_L, CASCODE_NF = 192, 0.15, 48
QUAD_W, QUAD_L, QUAD_NF = 24, 0.15, 6
LO_P_W, LO_P_L, LO_P_NF = 48, 0.15, 12
LO_N_W, LO_N_L, LO_N_NF = 10, 0.15, 4
LOAD_SEGMENT_W, LOAD_L = 2.85, 10.225   # two parallel segments a load

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}


def nm(value):
    """um to the 5 nm grid, in nm."""
    return int(round(value * 200)) * 5


layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("mixer_core")


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer]) if layer in LAYERS else layout.layer(*layer)
    cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def row_of(size, space, low, high):
    """Centres of as many cuts as fit between low and high."""
    count = max(1, (high - low + space) // (size + space))
    start = low + ((high - low) - (count * size + (count - 1) * space)) // 10 * 5
    return [start + size // 2 + n * (size + space) for n in range(count)]


def cuts(layer, size, space, x1, y1, x2, y2):
    for x in row_of(size, space, x1, x2):
        for y in row_of(size, space, y1, y2):
            rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


# contact rules (nm)
LICON, LICON_SPACE, LICON_GATE = 170, 170, 55
MCON, MCON_SPACE = 170, 190
VIA, VIA_SPACE = 150, 170
VIA2, VIA2_SPACE = 200, 200
STRIP_M1 = 260
BAR_GAP = 340       # diffusion edge to gate bar
BAR_POLY = 270
TAP_H = 410


def via1(x1, y1, x2, y2):
    """met1 to met2 over the overlap box, which has the metals' end margins already."""
    cuts("via", VIA, VIA_SPACE, x1, y1, x2, y2)


def via2(x1, y1, x2, y2):
    cuts("via2", VIA2, VIA2_SPACE, x1, y1, x2, y2)


class Row:
    pass


def mos_row(x0, y0, kind, width, length, sides, strips, buses, short=()):
    """One diffusion of fingers at x0, y0 (lower left of the first contact strip).

    sides: 'top' or 'bottom' per finger, the gate bar that finger hangs from.
    strips: net of each source/drain strip, one more than the fingers.
    buses: (net, y1, y2) met2 tracks over the diffusion, relative to y0.
    short: nets whose strips get met1 only from their track to the nearer end, to keep capacitance off them.
    """
    w, l = nm(width), nm(length)
    pitch = LICON + 2 * LICON_GATE + l
    row = Row()
    row.strip_x = [x0 + n * pitch + LICON // 2 for n in range(len(strips))]
    row.gate_x = [x0 + LICON + LICON_GATE + n * pitch for n in range(len(sides))]
    row.x1, row.x2 = x0 - 40, row.strip_x[-1] + LICON // 2 + 40
    row.y1, row.y2 = y0, y0 + w
    implant = "nsdm" if kind == "n" else "psdm"
    rect("diff", row.x1, y0, row.x2, y0 + w)
    rect(implant, row.x1 - 125, y0 - 125, row.x2 + 125, y0 + w + 125)

    # source and drain strips
    licon_y = row_of(LICON, LICON_SPACE, y0 + 60, y0 + w - 60)
    li_y1, li_y2 = licon_y[0] - LICON // 2 - 80, licon_y[-1] + LICON // 2 + 80
    mcon_y = row_of(MCON, MCON_SPACE, li_y1, li_y2)
    m1_y1, m1_y2 = mcon_y[0] - MCON // 2 - 60, mcon_y[-1] + MCON // 2 + 60
    for x, net in zip(row.strip_x, strips):
        for y in licon_y:
            rect("licon", x - 85, y - 85, x + 85, y + 85)
        rect("li", x - 85, li_y1, x + 85, li_y2)
        low, high = m1_y1, m1_y2
        if net in short:
            b1, b2 = next((y0 + b1, y0 + b2) for bus_net, b1, b2 in buses if bus_net == net)
            if b1 + b2 > 2 * y0 + w:
                low = b1 - 100
            else:
                high = b2 + 100
        for y in mcon_y:
            if low + 60 <= y - 85 and y + 85 <= high - 60:
                rect("mcon", x - 85, y - 85, x + 85, y + 85)
        rect("met1", x - STRIP_M1 // 2, low, x + STRIP_M1 // 2, high)
        for bus_net, b1, b2 in buses:
            if bus_net == net:
                via1(x - 75, y0 + b1 + 55, x + 75, y0 + b2 - 55)
    row.bus = {}
    for bus_net, b1, b2 in buses:
        xs = [x for x, net in zip(row.strip_x, strips) if net == bus_net]
        if xs:
            rect("met2", min(xs) - 160, y0 + b1, max(xs) + 160, y0 + b2)
            row.bus[bus_net] = (min(xs) - 160, y0 + b1, max(xs) + 160, y0 + b2)

    # gates and their bars
    row.bar = {}
    for side in ("top", "bottom"):
        fingers = [x for x, s in zip(row.gate_x, sides) if s == side]
        if not fingers:
            continue
        if side == "top":
            p1, p2 = y0 + w + BAR_GAP, y0 + w + BAR_GAP + BAR_POLY
        else:
            p1, p2 = y0 - BAR_GAP - BAR_POLY, y0 - BAR_GAP
        for x in fingers:
            if side == "top":
                rect("poly", x, y0 - 130, x + l, p2)
            else:
                rect("poly", x, p1, x + l, y0 + w + 130)
        b1, b2 = fingers[0], fingers[-1] + l
        if b2 - b1 < LICON + 160:
            middle = (b1 + b2) // 2 // 5 * 5
            b1, b2 = middle - 165, middle + 165
        rect("poly", b1, p1, b2, p2)
        licon_x = row_of(LICON, LICON_SPACE, b1 + 80, b2 - 80)
        c1, c2 = p1 + 50, p1 + 50 + LICON
        for x in licon_x:
            rect("licon", x - 85, c1, x + 85, c2)
        lx1, lx2 = licon_x[0] - 85 - 80, licon_x[-1] + 85 + 80
        rect("li", lx1, c1, lx2, c2)
        rect("npc", licon_x[0] - 185, c1 - 100, licon_x[-1] + 185, c2 + 100)
        mcon_x = row_of(MCON, MCON_SPACE, lx1, lx2)
        for x in mcon_x:
            rect("mcon", x - 85, c1, x + 85, c2)
        middle = (b1 + b2) // 2
        m1 = (min(mcon_x[0] - 145, middle - 165), c1 - 60, max(mcon_x[-1] + 145, middle + 165), c2 + 60)
        rect("met1", *m1)
        rect("met2", *m1)
        via1(m1[0] + 85, m1[1] + 55, m1[2] - 85, m1[3] - 55)
        row.bar[side] = m1
    return row


def tap_strip(x1, x2, y, kind):
    """Substrate (kind 'p') or n-well (kind 'n') tap, licon to met2; returns the met2 box."""
    rect("tap", x1, y, x2, y + TAP_H)
    rect("psdm" if kind == "p" else "nsdm", x1 - 125, y - 125, x2 + 125, y + TAP_H + 125)
    licon_x = row_of(LICON, LICON_SPACE, x1 + 120, x2 - 120)
    c1, c2 = y + 120, y + 120 + LICON
    for x in licon_x:
        rect("licon", x - 85, c1, x + 85, c2)
    rect("li", licon_x[0] - 165, c1, licon_x[-1] + 165, c2)
    mcon_x = row_of(MCON, MCON_SPACE, licon_x[0] - 165, licon_x[-1] + 165)
    for x in mcon_x:
        rect("mcon", x - 85, c1, x + 85, c2)
    m1 = (mcon_x[0] - 145, y + 5, mcon_x[-1] + 145, y + TAP_H - 5)
    rect("met1", *m1)
    via1(m1[0] + 85, m1[1] + 55, m1[2] - 85, m1[3] - 55)
    rect("met2", *m1)
    return m1


def resistor(x, y, width, length):
    """res_high_po body from (x, y) upwards, with a contact head at each end; returns the heads' met1 boxes."""
    w, l = nm(width), nm(length)
    head = 2100
    rect("poly", x, y - head, x + w, y + l + head)
    rect("polyres", x, y, x + w, y + l)
    heads = []
    for h1, h2 in ((y - head, y), (y + l, y + l + head)):
        inner = h2 - 20 if h2 == y else h1 + 20
        c1, c2 = (inner - 2000, inner) if h2 == y else (inner, inner + 2000)
        for cx in row_of(190, 520, x + 50, x + w - 50):
            rect("licon", cx - 95, c1, cx + 95, c2)
        rect("li", x, c1 - 80, x + w, c2 + 80)
        m1 = (x + 50, c1 - 60, x + w - 50, c2 + 60)
        cuts("mcon", MCON, MCON_SPACE, m1[0] + 60, c1, m1[2] - 60, c2)
        rect("met1", *m1)
        heads.append(m1)
    return heads


def resistor_implants(x1, y1, x2, y2):
    """Marker and implants around the resistor bodies and heads in the box."""
    rect("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    rect("psdm", x1 - 110, y1 - 110, x2 + 110, y2 + 110)
    rect("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)


def interleave(units, source, devices):
    """Gate sides and strip nets for units of two fingers around a drain (upper case) or of one (lower case, at a row end)."""
    sides, strips = [], []
    for n, unit in enumerate(units):
        drain, side = devices[unit.upper()]
        if unit.isupper():
            strips += [source] * (not strips) + [drain, source]
            sides += [side, side]
        elif n == 0:
            strips += [drain, source]
            sides.append(side)
        else:
            strips.append(drain)
            sides.append(side)
    return sides, strips


def centred(strip_count, length, centre=0):
    """x0 of a row of that many strips whose middle lies at centre."""
    pitch = LICON + 2 * LICON_GATE + nm(length)
    return centre - LICON // 2 - (strip_count - 1) * pitch // 2


def trunk(x, y1, y2, boxes, width=400):
    """Vertical met3 from y1 to y2, with via2 down onto each of the given met2 boxes."""
    rect("met3", x - width // 2, y1 - 100, x + width // 2, y2 + 100)
    for bx1, by1, bx2, by2 in boxes:
        x1, x2 = max(x - width // 2 + 65, bx1 + 85), min(x + width // 2 - 65, bx2 - 85)
        if x2 - x1 < VIA2:
            raise ValueError(f"met2 box {bx1}..{bx2} does not reach the trunk at x = {x}")
        via2(x1, by1 + 40, x2, by2 - 40)


def strap(box, x):
    """Runs a bar's met1 and met2 sideways to x; returns the new end box."""
    x1, y1, x2, y2 = box
    end = (min(x1, x), y1, max(x2, x), y2)
    rect("met1", *end)
    rect("met2", *end)
    return end


def label(net, layer, x1, y1, x2, y2):
    rect(PIN[layer], x1, y1, x2, y2)
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(net, (x1 + x2) // 2, (y1 + y2) // 2))


def name(net, layer, box):
    """Text alone on an inner net, so that it keeps its name in the extraction."""
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))


def pin(net, sign, box):
    """Port label on the last 0.5 um of a track that ends at the core's side."""
    x = box[0] if sign < 0 else box[2]
    label(net, "met2", min(x, x - sign * 500), box[1], max(x, x - sign * 500), box[3])


def span(left, right):
    """One box over two halves of a track bridged across the axis."""
    return (left[0], left[1], right[2], left[3])


def finger_order(pairs, mirrored, lone=False):
    """Order of two devices' finger pairs, A and B, with their centroids as close as the count allows.

    Upper case is a pair of fingers around one drain, lower case a lone finger at a row end. A mirrored
    order reads the same backwards with A and B exchanged, so the p device stays on the left.
    """
    best = None
    for bits in range(1 << (pairs if mirrored else 2 * pairs)):
        units = "".join("AB"[bits >> k & 1] for k in range(pairs if mirrored else 2 * pairs))
        if mirrored:
            units += units[::-1].translate(str.maketrans("AB", "BA"))
        elif units.count("A") != pairs:
            continue
        if lone:
            units = "a" + units + "b"
        fingers = "".join(unit.upper() * (1 + unit.isupper()) for unit in units)
        middle = {key: sum(n for n, f in enumerate(fingers) if f == key) / fingers.count(key) for key in "AB"}
        changes = sum(a != b for a, b in zip(units, units[1:]))
        key = (round(abs(middle["A"] - middle["B"]), 6), -changes)
        if best is None or key < best[0]:
            best = (key, units)
    return best[1]


def island(x0, y, order, source, devices):
    """One quad pair as rows on a common finger grid, with the diffusion broken where the order has a gap."""
    unit = 2 * (LICON + 2 * LICON_GATE + nm(QUAD_L))
    rows, start = [], 0
    for part in order.split("."):
        sides, strips = interleave(part, source, devices)
        rows.append(mos_row(x0 + start * unit, y, "n", QUAD_W / QUAD_NF, QUAD_L, sides, strips,
                            [(source, 300, 900), ("if_p", 1700, 2100), ("if_n", 2900, 3300)]))
        start += len(part) + 1
    pair = Row()
    pair.x1, pair.x2, pair.y1, pair.y2 = rows[0].x1, rows[-1].x2, rows[0].y1, rows[0].y2
    rect("nsdm", pair.x1 - 125, pair.y1 - 125, pair.x2 + 125, pair.y2 + 125)
    pair.bus = {net: span(rows[0].bus[net], rows[-1].bus[net]) for net in rows[0].bus}
    pair.bar = {side: span(rows[0].bar[side], rows[-1].bar[side]) for side in rows[0].bar}
    for box in pair.bus.values():
        rect("met2", *box)
    for box in pair.bar.values():
        rect("met1", *box)
        rect("met2", *box)
    return pair


MAIN_ORDER = finger_order(MAIN_NF // 2, True, lone=MAIN_NF % 2 == 1)
AUX_ORDER = finger_order(AUX_NF // 2, True)
BLEED_ORDER = finger_order(BLEED_NF // 4, True)     # two rows

# Three pairs of fingers each cannot share one centroid in a row of six, so the middle of seven
# places stays empty: both switches of a pair then centre on the pair, and neither takes both ends.
QUAD_ORDER = "ABB.AAB"

# Each LO phase is symmetric about the axis by itself, so that it couples alike to the tp and tn sides.
PULL_UP_ORDER = "AB" * (LO_P_NF // 4) + "BA" * (LO_P_NF // 4)
PULL_DOWN_ORDER = "AB" * (LO_N_NF // 4)             # left half, mirrored on the right
LOAD_ORDER = "dABBAd"       # d: dummy segment, both ends on vss

# floorplan (nm)
TAP_GAP = 800               # diffusion to tap where a gate bar lies between
QUAD_GAP = 2000             # tap to quad diffusion, which keeps the gb bar off the gp bar below
PAIR_GAP = 1200             # between the p and n islands of a pair
CASCODE_GAP = 2400          # between the two cascodes' wells
WELL_SPACE = 1300           # n-wells on different nets
PULL_DOWN_GAP = 1000        # pull-up diffusion to the pull-downs beside it, across the well edge
SEGMENT_GAP = 600
EDGE_MARGIN = 600
TP_X, BP_X, IF_X, GA_X = 2000, 4000, 1000, 3000
VSS_X = (5000, 10500)
BLEED_VDD_X = 10000


def left_of(x2, strip_count, length):
    """x0 of a row of that many strips whose diffusion ends at x2."""
    return x2 - 40 - LICON - (strip_count - 1) * (LICON + 2 * LICON_GATE + nm(length))


CASCODE_ROW = "A" * (CASCODE_NF // 4)
cascode_x0 = {-1: left_of(-CASCODE_GAP // 2, 2 * len(CASCODE_ROW) + 1, CASCODE_L), 1: CASCODE_GAP // 2 + 40}
half = -centred(2 * len(BLEED_ORDER) + 1, BLEED_L) + 40
edge = half + EDGE_MARGIN
n_devices = {"A": ("tp", "top"), "B": ("tn", "bottom")}

# transconductor rows and substrate taps
taps = [tap_strip(-half, half, 0, "p")]
sides, strips = interleave(AUX_ORDER, "vss", n_devices)
aux = mos_row(centred(len(strips), AUX_L), TAP_H + TAP_GAP, "n", AUX_W / AUX_NF, AUX_L, sides, strips,
              [("tn", 100, 450), ("vss", 750, 1250), ("tp", 1550, 1900)], short={"tp", "tn"})
taps.append(tap_strip(-half, half, aux.y2 + TAP_GAP, "p"))

sides, strips = interleave(MAIN_ORDER, "vss", n_devices)
main = mos_row(centred(len(strips), MAIN_L), taps[-1][3] + 5 + TAP_GAP, "n", MAIN_W / MAIN_NF, MAIN_L,
               sides, strips, [("tn", 200, 600), ("vss", 1050, 1950), ("tp", 2400, 2800)], short={"tp", "tn"})
taps.append(tap_strip(-half, half, main.y2 + TAP_GAP, "p"))

# quad, two pairs mirrored about the axis with ga on the upper bars and gb on the lower
y = taps[-1][3] + 5 + QUAD_GAP
quad_p = island(left_of(-PAIR_GAP // 2, 2 * len(QUAD_ORDER) + 1, QUAD_L), y, QUAD_ORDER, "tp",
                {"A": ("if_p", "top"), "B": ("if_n", "bottom")})
quad_n = island(PAIR_GAP // 2 + 40, y, QUAD_ORDER[::-1], "tn", {"A": ("if_n", "top"), "B": ("if_p", "bottom")})

# Both IF buses run over both pairs, so that they shield tp and tn alike.
for net in ("if_p", "if_n"):
    both = (quad_p.bus["tp"][0], quad_p.bus[net][1], quad_n.bus["tn"][2], quad_p.bus[net][3])
    quad_p.bus[net] = quad_n.bus[net] = both
    rect("met2", *both)
gate = {}
for phase, side in (("ga", "top"), ("gb", "bottom")):
    gate[phase] = span(quad_p.bar[side], quad_n.bar[side])
    rect("met1", *gate[phase])
    rect("met2", *gate[phase])

# A substrate tap above the quad, as below it, so that both LO gate bars face ground.
quad_tap = tap_strip(-half, half, quad_p.y2 + TAP_GAP, "p")

# last LO inverters on the axis: pull-ups in a well of their own, pull-down halves either side
y = quad_tap[3] + 5 + TAP_GAP
lo_devices = {"A": ("ga", "top"), "B": ("gb", "bottom")}
lo_buses = [("ga", 1000, 1400), ("gb", 1750, 2150)]
sides, strips = interleave(PULL_UP_ORDER, "vdd", lo_devices)
pull_up = mos_row(centred(len(strips), LO_P_L), y, "p", LO_P_W / LO_P_NF, LO_P_L, sides, strips,
                  lo_buses + [("vdd", 2800, 3400)])
pull_down = {}
for sign, order in ((-1, PULL_DOWN_ORDER), (1, PULL_DOWN_ORDER[::-1])):
    sides, strips = interleave(order, "vss", lo_devices)
    end = pull_up.x1 - PULL_DOWN_GAP
    x0 = left_of(end, len(strips), LO_N_L) if sign < 0 else -end + 40
    pull_down[sign] = mos_row(x0, y, "n", LO_N_W / LO_N_NF, LO_N_L, sides, strips, lo_buses + [("vss", 150, 650)])
lo_line = {phase: span(pull_down[-1].bus[phase], pull_down[1].bus[phase]) for phase in ("ga", "gb")}
for box in lo_line.values():
    rect("met2", *box)

# LO inputs: lo_b joins the lower bars, lo_a the upper ones, and each runs to both sides
lo_b = (-edge, pull_up.bar["bottom"][1], edge, pull_up.bar["bottom"][3])
lo_a = (-edge, pull_up.bar["top"][1], edge, pull_up.bar["top"][3])
for box in (lo_a, lo_b):
    rect("met1", *box)
    rect("met2", *box)
for down in pull_down.values():
    x1, y1, x2, y2 = down.bar["top"]
    rect("met1", x1, y1, x2, lo_a[3])
    rect("met2", x1, y1, x2, lo_a[3])
lo_tap = tap_strip(pull_up.x1, pull_up.x2, lo_a[3] + 200, "n")
lo_well = (pull_up.x1 - 180, pull_up.y1 - 180, pull_up.x2 + 180, lo_tap[3] + 5 + 180)
rect("nwell", *lo_well)

# cascodes, each two rows from one gate bar in a well of its own tied to its source
y = lo_well[3] + WELL_SPACE + 180
cascode, cascode_tap, wells = {}, {}, {}
for sign, source, drain in ((-1, "bp", "tp"), (1, "bn", "tn")):
    sides, strips = interleave(CASCODE_ROW, source, {"A": (drain, "top")})
    buses = [(source, 400, 1000), (drain, 2800, 3400)]
    w_cascode = CASCODE_W / CASCODE_NF
    lower = mos_row(cascode_x0[sign], y, "p", w_cascode, CASCODE_L, sides, strips, buses, short={source, drain})
    upper = mos_row(cascode_x0[sign], lower.y2 + 2 * BAR_GAP + BAR_POLY, "p", w_cascode, CASCODE_L,
                    ["bottom"] * len(sides), strips, buses, short={source, drain})
    cascode[sign] = (lower, upper)
    cascode_tap[sign] = tap_strip(lower.x1, lower.x2, upper.y2 + 400, "n")
    wells[sign] = (lower.x1 - 180, lower.y1 - 180, lower.x2 + 180, cascode_tap[sign][3] + 5 + 180)
    rect("nwell", *wells[sign])

# bleeding sources, two rows hanging from one shared gate bar, in the supply's well
y = wells[1][3] + WELL_SPACE + 180 + 200
sides, strips = interleave(BLEED_ORDER, "vdd", {"A": ("bp", "top"), "B": ("bn", "top")})
bleed_buses = [("vdd", 200, 1000), ("bp", 1600, 2200), ("bn", 2800, 3400)]
w_bleed = BLEED_W / BLEED_NF
bleed = [mos_row(centred(len(strips), BLEED_L), y, "p", w_bleed, BLEED_L, sides, strips, bleed_buses)]
y = bleed[0].y2 + 2 * BAR_GAP + BAR_POLY
bleed.append(mos_row(centred(len(strips), BLEED_L), y, "p", w_bleed, BLEED_L, ["bottom"] * len(sides), strips,
                     bleed_buses))
taps.append(tap_strip(-half, half, bleed[1].y2 + 400, "n"))
supply_well_top = taps[-1][3] + 5 + 180
rect("nwell", -half - 180, wells[1][3] + WELL_SPACE, half + 180, supply_well_top)

# loads, segments side by side over the substrate, with a tap below
taps.append(tap_strip(-half, half, supply_well_top + 600, "p"))
segment_w = nm(LOAD_SEGMENT_W)
body_y = taps[-1][3] + 5 + 800 + 2100
first = -(len(LOAD_ORDER) * (segment_w + SEGMENT_GAP) - SEGMENT_GAP) // 2
load_x = [first + n * (segment_w + SEGMENT_GAP) for n in range(len(LOAD_ORDER))]
heads = [resistor(x, body_y, LOAD_SEGMENT_W, LOAD_L) for x in load_x]
resistor_implants(load_x[0], body_y - 2100, load_x[-1] + segment_w, body_y + nm(LOAD_L) + 2100)
low = {"if_p": (body_y - 900, body_y - 400), "if_n": (body_y - 1800, body_y - 1300)}
high = (body_y + nm(LOAD_L) + 500, body_y + nm(LOAD_L) + 1500)
load_bus = {}
outer = [x for x, kind in zip(load_x, LOAD_ORDER) if kind != "d"]
for net, (b1, b2) in low.items():
    load_bus[net] = (outer[0] + 50, b1, outer[-1] + segment_w - 50, b2)
    rect("met2", *load_bus[net])
load_bus["vdd"] = (-BLEED_VDD_X - 300, high[0], BLEED_VDD_X + 300, high[1])
rect("met2", *load_bus["vdd"])
for x, kind, (bottom, top) in zip(load_x, LOAD_ORDER, heads):
    if kind == "d":
        rect("met1", bottom[0], taps[-1][1], bottom[2], top[3])
        continue
    b1, b2 = low["if_p" if kind == "A" else "if_n"]
    via1(bottom[0] + 85, b1 + 55, bottom[2] - 85, b2 - 55)
    via1(top[0] + 85, high[0] + 55, top[2] - 85, high[1] - 55)

# LO phases down to the quad gates: gb on the axis between the pairs, ga either side of it
trunk(0, gate["gb"][1], lo_line["gb"][3], [gate["gb"], lo_line["gb"]])
for sign in (-1, 1):
    trunk(sign * GA_X, gate["ga"][1], lo_line["ga"][3], [gate["ga"], lo_line["ga"]])

# supply from the pull-ups' well up through the bleeding sources to the loads, on the axis
supply = [pull_up.bus["vdd"], lo_tap, bleed[0].bus["vdd"], bleed[1].bus["vdd"], taps[3], load_bus["vdd"]]
trunk(0, pull_up.bus["vdd"][1], load_bus["vdd"][3], supply)

# trunks between the rows, mirrored about the axis
for sign, p in ((-1, "p"), (1, "n")):
    quad = quad_p if sign < 0 else quad_n
    t, b, i = "t" + p, "b" + p, "if_" + p
    lower, upper = cascode[sign]
    trunk(sign * TP_X, aux.bus[t][1], upper.bus[t][3],
          [aux.bus[t], main.bus[t], quad.bus[t], lower.bus[t], upper.bus[t]])
    trunk(sign * BP_X, lower.bus[b][1], bleed[1].bus[b][3],
          [cascode_tap[sign], lower.bus[b], upper.bus[b], bleed[0].bus[b], bleed[1].bus[b]])

    # Both IF trunks start at the lower bus, so that their met3 shades tp and tn alike.
    trunk(sign * IF_X, quad.bus["if_p"][1], load_bus[i][3], [quad.bus[i], load_bus[i]])

    # substrate and n-well
    ground = taps[:3] + [aux.bus["vss"], main.bus["vss"]]
    trunk(sign * VSS_X[0], taps[0][1], quad_tap[3], ground + [quad_tap])
    trunk(sign * VSS_X[1], taps[0][1], taps[2][3], ground)
    down = pull_down[sign]
    trunk((down.x1 + down.x2) // 2, quad_tap[1], down.bus["vss"][3], [quad_tap, down.bus["vss"]])
    trunk(sign * BLEED_VDD_X, bleed[0].bus["vdd"][1], load_bus["vdd"][3],
          [bleed[0].bus["vdd"], bleed[1].bus["vdd"], taps[3], load_bus["vdd"]])

    # gate inputs and bias out to the sides
    pin("g" + p, sign, strap(main.bar["top" if sign < 0 else "bottom"], sign * edge))
    pin("a" + p, sign, strap(aux.bar["top" if sign < 0 else "bottom"], sign * edge))
    pin("vbp", sign, strap(bleed[0].bar["top"], sign * edge))
    pin("vbpc", sign, strap(lower.bar["top"], sign * edge))

    # inner nets named for the benches' probes
    name(t, "met2", quad.bus[t])
    name(b, "met2", cascode_tap[sign])

rect("met1", *span(cascode[-1][0].bar["top"], cascode[1][0].bar["top"]))
rect("met2", *span(cascode[-1][0].bar["top"], cascode[1][0].bar["top"]))
name("ga", "met2", gate["ga"])
name("gb", "met2", gate["gb"])
pin("lo_a", -1, lo_a)
pin("lo_b", 1, lo_b)
label("vss", "met2", *taps[0])
label("vdd", "met2", *load_bus["vdd"])
label("if_p", "met2", *load_bus["if_p"])
label("if_n", "met2", *load_bus["if_n"])

layout.write(globals().get("output", "build/gds/mixer_core.gds"))
