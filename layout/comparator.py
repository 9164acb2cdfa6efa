# The comparator's core, drawn: input swap, preamplifier (pair, loads, capacitors), clocked latch,
# set-reset latch and driver, as rows of hand-drawn transistors with metal2 tracks in the channels
# between them and metal3 spines joining the tracks; the load resistors and capacitors from the
# kit's Magic generators (layout/comparator_devices.tcl). Every port is labelled on its spine.
# make build/gds/comparator.gds; the GDS is a build product, never committed.
import os
import subprocess
import sys
import tempfile
import klayout.db as db

OUT = globals().get("out", "build/gds/comparator.gds")
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from sky130_layers import LAYERS  # noqa: E402

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("comparator")
layers = {name: ly.layer(n, d) for name, (n, d) in LAYERS.items()}


def g(v):
    """snap to the 5 nm manufacturing grid"""
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def column(layer, size, cx, y1, y2, pitch):
    """a column of square cuts centred on cx, spread over y1..y2; returns the cuts' span"""
    n = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    y0 = g((y1 + y2) / 2 - ((n - 1) * pitch + size) / 2)
    for j in range(n):
        box(layer, cx - size / 2, y0 + j * pitch, cx + size / 2, y0 + j * pitch + size)
    return y0, y0 + (n - 1) * pitch + size


def row_of(layer, size, x1, x2, y0, pitch):
    """a row of square cuts spread over x1..x2 with bottom edge y0; returns the cuts' span"""
    n = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    x0 = g((x1 + x2) / 2 - ((n - 1) * pitch + size) / 2)
    for i in range(n):
        box(layer, x0 + i * pitch, y0, x0 + i * pitch + size, y0 + size)
    return x0, x0 + (n - 1) * pitch + size


def via1(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# ---------------------------------------------------------------------------------------------
# one device: nf gates side by side on one diffusion. strips are the nets of the nf + 1 source and
# drain strips, gates the nets of the gates. Gates on one net share a poly bar with its contact;
# the strip between gates of two nets widens to 0.4 when l < 0.5, so their contacts stand 0.55
# apart (li 0.17 and npc 0.27 spacing). up: gate contacts above the diffusion (its terminals
# leave upward), sources and drains leave downward; else the other way round.
# returns the terminals: (net, x, y of the metal1 end that faces the channel, direction)
def mos(x, y, kind, w, l, strips, gates, up):
    n = len(gates)
    sw = [0.29 if i in (0, n) or gates[i - 1] == gates[i] or l >= 0.5 else 0.4 for i in range(n + 1)]
    xs = [x + sum(sw[:i]) + i * l for i in range(n + 1)]        # strip left edges
    x1 = xs[-1] + sw[-1]
    box("diff", x, y, x1, y + w)
    box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    terms = []
    # sources and drains: licon, li, mcon, metal1
    for i, net in enumerate(strips):
        cx = xs[i] + sw[i] / 2
        c, d = column("licon", 0.17, cx, y + 0.06, y + w - 0.06, 0.34)
        a, b = column("mcon", 0.17, cx, y + 0.06, y + w - 0.06, 0.36)
        box("li", cx - 0.085, min(a, c - 0.08), cx + 0.085, max(b, d + 0.08))
        box("met1", cx - 0.145, a - 0.06, cx + 0.145, b + 0.06)
        terms.append((net, cx, a - 0.06 if up else b + 0.06, "down" if up else "up"))
    # gates: poly fingers, one bar a run of equal nets, its contacts 0.35 off the diffusion
    yc = y + w + 0.35 if up else y - 0.52
    runs = []
    for i, net in enumerate(gates):
        gx = xs[i] + sw[i]
        box("poly", gx, y - 0.13 if up else yc, gx + l, yc if up else y + w + 0.13)
        if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
            runs[-1] = (net, runs[-1][1], i, runs[-1][3], gx + l)
        else:
            runs.append((net, i, i, gx, gx + l))
    spans = []
    for net, i0, i1, a, b in runs:
        c = (a + b) / 2
        a, b = min(a, c - 0.135), max(b, c + 0.135)
        box("poly", a, yc - 0.08, b, yc + 0.25)
        p, q = row_of("licon", 0.17, a + 0.05, b - 0.05, yc, 0.34)
        spans += [p, q]
        box("li", p - 0.08, yc - 0.08, q + 0.08, yc + 0.25)
        cx = g(c)
        box("mcon", cx - 0.085, yc, cx + 0.085, yc + 0.17)
        box("met1", cx - 0.145, yc - 0.06, cx + 0.145, yc + 0.23)
        terms.append((net, cx, yc + 0.23 if up else yc - 0.06, "up" if up else "down"))
    # one nitride cut over the device's gate contacts (npc spacing 0.27 would part runs 0.55 apart)
    box("npc", min(spans) - 0.1, yc - 0.1, max(spans) + 0.1, yc + 0.27)
    return x1, terms


def tap(x, y, h, kind, net, up):
    """a substrate (p) or well (n) tie 0.41 wide, its metal1 leaving as a source would"""
    box("tap", x, y, x + 0.41, y + h)
    box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + 0.535, y + h + 0.125)
    cx = x + 0.205
    c, d = column("licon", 0.17, cx, y + 0.06, y + h - 0.06, 0.34)
    a, b = column("mcon", 0.17, cx, y + 0.06, y + h - 0.06, 0.36)
    box("li", cx - 0.085, min(a, c - 0.08), cx + 0.085, max(b, d + 0.08))
    box("met1", cx - 0.145, a - 0.06, cx + 0.145, b + 0.06)
    return x + 0.41, [(net, cx, a - 0.06 if up else b + 0.06, "down" if up else "up")]


# ---------------------------------------------------------------------------------------------
# placement table: rows from the bottom, each centred on x = 0 and drawn as its mirror image
# where the circuit has two sides (A left, B right). An element is ("t", h) for a tie, or
# (name, w, l, strips, gates). "up" rows have their gate contacts above the diffusion.
A, B = "ina", "inb"
ROWS = [
    # tail and bias: tail halves either side of the bias diode, one diffusion, 6 fingers of 10/2
    ("n", False, [("t", 10), ("XMT", 10, 2, ["VSS", "tail", "VSS", "IB", "VSS", "tail", "VSS"], ["IB"] * 6),
                  ("t", 10)]),
    # input pair, 8 fingers of 7.5/1.1 a side in two rows, ABBAABBA over BAABBAAB: common centroid
    # in both directions; a shorted dummy at each end (gate to VSS), so every finger sees a gate
    # beside it. Each row ends on its own drain, so the two rows together give PA and PB 5 strips each
    ("n", True, [("t", 7.5), ("XMI", 7.5, 1.1, ["PB", "PB", "tail", "PA", "tail", "PB", "tail", "PA", "tail", "PB", "PB"],
                              ["VSS", A, B, B, A, A, B, B, A, "VSS"]), ("t", 7.5)]),
    ("n", False, [("t", 7.5), ("XMI", 7.5, 1.1, ["PA", "PA", "tail", "PB", "tail", "PA", "tail", "PB", "tail", "PA", "PA"],
                               ["VSS", B, A, A, B, B, A, A, B, "VSS"]), ("t", 7.5)]),
    # swap and latch nmos, then pmos; the swap's gates at the two ends, mirrored: for ina
    # INN|SWAP|ina|swapb|INP, for inb INN|swapb|inb|SWAP|INP, so the mirror maps INP to INN and
    # ina to inb and keeps SWAP and swapb in place
    ("n", True, [("t", 2), ("XMTAn", 4, 0.15, ["INN", "ina", "INP"], ["SWAP", "swapb"]),
                 ("XMIAN", 0.42, 0.15, ["VSS", "sa"], ["ya"]),
                 ("XMNA", 2, 0.3, ["ya", "xa"], ["yb"]),
                 ("XMLA", 8, 0.5, ["xa", "lt"], ["PA"]), ("t", 2),
                 ("XMLT", 1, 0.15, ["lt", "VSS"], ["STROBE"]), ("t", 2),
                 ("XMLB", 8, 0.5, ["lt", "xb"], ["PB"]),
                 ("XMNB", 2, 0.3, ["xb", "yb"], ["ya"]),
                 ("XMIBN", 0.42, 0.15, ["sb", "VSS"], ["yb"]),
                 ("XMTBn", 4, 0.15, ["INN", "inb", "INP"], ["swapb", "SWAP"]), ("t", 2)]),
    ("p", False, [("t", 2), ("XMTAp", 8, 0.15, ["INN", "ina", "INP"], ["swapb", "SWAP"]),
                  ("XMIAP", 0.84, 0.15, ["VDD", "sa"], ["ya"]),
                  ("XMRCA", 1, 0.15, ["xa", "VDD", "ya"], ["STROBE", "STROBE"]),
                  ("XMPA", 2, 0.3, ["VDD", "ya"], ["yb"]), ("t", 2),
                  ("XMPB", 2, 0.3, ["yb", "VDD"], ["ya"]),
                  ("XMRBD", 1, 0.15, ["yb", "VDD", "xb"], ["STROBE", "STROBE"]),
                  ("XMIBP", 0.84, 0.15, ["sb", "VDD"], ["yb"]),
                  ("XMTBp", 8, 0.15, ["INN", "inb", "INP"], ["SWAP", "swapb"]), ("t", 2)]),
    # the set-reset latch and the output driver in rows of their own, beyond the latch's: q and
    # qb swing by the full supply when a decision differs from the last, and here no track or
    # stub of theirs runs beside the latch's nets or the inputs
    # (the driver and the swap's inverter in the middle, equally wide, so that the two nor gates
    # stand at mirrored places, and the latch's rows below keep their mirror symmetry)
    ("n", True, [("t", 2), ("XMR34", 0.5, 0.15, ["VSS", "qb", "VSS"], ["sa", "q"]), ("t", 2),
                 ("XMON", 1, 0.15, ["CMP", "VSS"], ["qb"]), ("XMSWN", 0.5, 0.15, ["VSS", "swapb"], ["SWAP"]),
                 ("t", 2), ("XMS34", 0.5, 0.15, ["VSS", "q", "VSS"], ["qb", "sb"]), ("t", 2)]),
    ("p", False, [("t", 2), ("XMR12", 2, 0.15, ["VDD", "nr1", "qb"], ["sa", "q"]), ("t", 2),
                  ("XMOP", 2, 0.15, ["CMP", "VDD"], ["qb"]), ("XMSWP", 1, 0.15, ["VDD", "swapb"], ["SWAP"]),
                  ("t", 2), ("XMS12", 2, 0.15, ["q", "ns1", "VDD"], ["qb", "sb"]), ("t", 2)]),
]
GAP = 0.7          # between elements: implants 0.125 beyond each and 0.38 apart


def width(e):
    if e[0] == "t":
        return 0.41
    _, w, l, strips, gates = e
    n = len(gates)
    return sum(0.29 if i in (0, n) or gates[i - 1] == gates[i] or l >= 0.5 else 0.4 for i in range(n + 1)) + n * l


# rows and the channels between them: a channel holds the row below's upward terminals on its
# lower tracks and the row above's downward ones on its upper tracks, so no two stubs can meet;
# tracks are metal2 0.3 wide at 0.5 pitch, stubs metal1 0.29 wide with a via at their track
PITCH = 0.5
all_terms = []     # (row, net, x, yend, direction)
row_y = []
row_tracks = {}    # (row, direction) -> ordered nets

# the two sides' nets, each with its mirror image. The set-reset latch's q and qb are drawn as
# mirror images too, but are routed as shared nets: they toggle only when a decision differs from
# the last, and a mirrored route would couple each more to one side of the latch (ya, yb) than
# the other, an offset that follows the last decision (hysteresis) and that the swap cannot cancel
PAIRS = [("INN", "INP"), ("ina", "inb"), ("PA", "PB"), ("xa", "xb"), ("ya", "yb"), ("sa", "sb")]
SIDE = {n for p in PAIRS for n in p}


def order(nets, flip):
    """a group's tracks from the row outward: the shared nets, then each pair of mirror nets side
    by side between VSS tracks. Both nets of a pair then lie as far from the row, so the stubs
    that cross one cross the other too, and both have a VSS track and each other beside them,
    over mirrored lengths (their tracks run out to mirrored spines). INN and INP, ahead of the
    swap, go outermost: no other net's stub crosses them, so the latch's swing at a decision
    reaches them alike, and what reaches them alike the swap cannot tell from a signal. The net
    nearer the row has the shorter stubs: A in the groups of terminals leaving upward, B in the
    others, so that over the rows (each side's net leaves both ways) the two come out alike"""
    pairs = [p for p in PAIRS[1:] + PAIRS[:1] if p[0] in nets or p[1] in nets]
    shared = [n for n in nets if n not in SIDE and n != "VSS"]
    if not pairs:
        return shared + (["VSS"] if "VSS" in nets else [])
    out = shared + ["VSS"]
    for k, (a, b) in enumerate(pairs):
        out += [b, a, f"VSS shield {k}"] if flip else [a, b, f"VSS shield {k}"]
    return out


# which nets leave each row in which direction (a net on one strip alone stays inside its device)
count = {}
for kind, up, elems in ROWS:
    for e in elems:
        if e[0] != "t":
            for net in e[3]:
                count[net] = count.get(net, 0) + 1
            for net in set(e[4]):
                count[net] = count.get(net, 0) + 1
for r, (kind, up, elems) in enumerate(ROWS):
    gate_dir = "up" if up else "down"
    sd_dir = "down" if up else "up"
    ups, downs = [], []
    tie = "VSS" if kind == "n" else "VDD"
    for e in elems:
        nets = [(tie, sd_dir)] if e[0] == "t" else [(n, sd_dir) for n in e[3]] + [(n, gate_dir) for n in e[4]]
        for net, d in nets:
            if count.get(net, 2) < 2:
                continue
            lst = ups if d == "up" else downs
            if net not in lst:
                lst.append(net)
    # the channel's tracks stack upward: a row's downward group is listed from the far side
    row_tracks[(r, "up")] = order(ups, False)
    row_tracks[(r, "down")] = order(downs, True)[::-1]

# vertical placement: channel 0 under row 0, channel r + 1 above row r
chan_y = {}        # (row, direction, net) -> track y
y = 0.0
for r, (kind, up, elems) in enumerate(ROWS):
    # the channel under row r: row r - 1's upward tracks, then row r's downward tracks
    if r > 0:
        for net in row_tracks[(r - 1, "up")]:
            chan_y[(r - 1, "up", net)] = y
            y += PITCH
        y += 0.3
    for net in row_tracks[(r, "down")]:
        chan_y[(r, "down", net)] = y
        y += PITCH
    hmax = max(e[1] for e in elems)
    y_row = g(y + 0.4 + (0 if up else 0.6))
    row_y.append(y_row)
    y = y_row + hmax + (0.6 if up else 0) + 0.4
for net in row_tracks[(len(ROWS) - 1, "up")]:
    chan_y[(len(ROWS) - 1, "up", net)] = y
    y += PITCH
Y_TOP_ROWS = y

# draw the rows
XMIN, XMAX = 0, 0
for r, (kind, up, elems) in enumerate(ROWS):
    total = sum(width(e) for e in elems) + GAP * (len(elems) - 1)
    x = g(-total / 2)
    XMIN, XMAX = min(XMIN, x), max(XMAX, x + total)
    yr = row_y[r]
    hmax = max(e[1] for e in elems)
    for e in elems:
        if e[0] == "t":
            x1, terms = tap(x, yr, e[1], "p" if kind == "n" else "n", "VSS" if kind == "n" else "VDD", up)
        else:
            x1, terms = mos(x, yr, kind, e[1], e[2], e[3], e[4], up)
        for net, tx, ty, d in terms:
            if count.get(net, 2) >= 2:
                all_terms.append((r, net, tx, ty, d))
        x = x1 + GAP
    if kind == "p":
        # n well 0.18 beyond the p diffusion and the ties, over the gate contacts too
        box("nwell", -total / 2 - 0.4, yr - 1.0, total / 2 + 0.4, yr + hmax + 0.4)

# stubs: each terminal's metal1 runs to its net's track in the channel it faces
tracks = {}        # (y, net) -> [xmin, xmax]
for (r, d, net), yt in chan_y.items():
    if net.startswith("VSS"):
        tracks[(yt, "VSS")] = [0, 0]
for r, net, tx, ty, d in all_terms:
    yt = chan_y[(r, d, net)]
    box("met1", tx - 0.145, min(ty, yt - 0.16), tx + 0.145, max(ty, yt + 0.16))
    via1(tx, yt)
    t = tracks.setdefault((yt, net), [tx, tx])
    t[0], t[1] = min(t[0], tx), max(t[1], tx)

# ---------------------------------------------------------------------------------------------
# passive devices from the kit's generators (layout/comparator_devices.tcl)
def import_cell(path):
    src = db.Layout()
    src.read(path)
    cell = ly.create_cell(src.top_cell().name)
    cell.copy_tree(src.top_cell())
    return cell


with tempfile.TemporaryDirectory() as tmp:
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc"),
                    os.path.join(HERE, "comparator_devices.tcl")],
                   cwd=tmp, env=dict(os.environ, DEVICES=os.path.join(tmp, "dev")), check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    res = import_cell(os.path.join(tmp, "dev_res.gds"))
    cap = import_cell(os.path.join(tmp, "dev_cap.gds"))

# the load resistors: 16 bars of 0.69 x 18.775 at 1.17 pitch, heads (metal1) at +-9.335 to 11.44
# from the array's centre. Bars ABBABAAB ABBABAAB: each side's 8 segments have their centroid in
# the middle, and the mirror image of A's bars is B's, so the two chains are drawn as mirror images.
# Series chains by metal2 jumpers on the heads, top and bottom alternately:
# A (to PA): PA at bar 0's bottom, 0-3 top, 3-5 bottom, 5-6 top, 6-8 bottom, 8-11 top, 11-13 bottom,
# 13-14 top, VDD at 14's bottom; B (to PB) the mirror: PB at bar 15's bottom ... VDD at 1's bottom
RP, RH0, RH1 = 1.17, 9.335, 11.44
YR = g(Y_TOP_ROWS + 1.5 + RH1)                   # array centre
top.insert(db.DCellInstArray(res.cell_index(), db.DTrans(db.DVector(0, YR))))
bar_x = [g(-7.5 * RP + i * RP) for i in range(16)]
# plain poly stripes beyond each end bar keep its surroundings like the others' (no device)
for xd in (bar_x[0] - 1.3, bar_x[-1] + 1.3):
    box("poly", xd - 0.345, YR - RH1, xd + 0.345, YR + RH1)
HT = [RH0 + 0.265 + k * PITCH for k in range(4)]   # four metal2 tracks inside a head: 9.6 to 11.1


def jumper(i, j, side, k):
    yt = YR + side * HT[k]
    for b in (i, j):
        via1(bar_x[b], yt)
    box("met2", bar_x[i] - 0.2, yt - 0.15, bar_x[j] + 0.2, yt + 0.15)


# top: the outer jumpers on the first track, those nested in them on the second, mirrored
for i, j in [(0, 3), (4, 7), (8, 11), (12, 15)]:
    jumper(i, j, 1, 0)
for i, j in [(1, 2), (5, 6), (9, 10), (13, 14)]:
    jumper(i, j, 1, 1)
# bottom: 6-8 (A) and its mirror 7-9 (B) overlap, so they take different tracks
for i, j in [(2, 4), (6, 8), (11, 13)]:
    jumper(i, j, -1, 0)
for i, j in [(3, 5), (7, 9), (10, 12)]:
    jumper(i, j, -1, 1)
# ends on the bottom heads, as tracks that the spines below reach
for net, b, k in [("VDD", 1, 2), ("VDD", 14, 2), ("PA", 0, 3), ("PB", 15, 3)]:
    yt = g(YR - HT[k])
    via1(bar_x[b], yt)
    t = tracks.setdefault((yt, net), [bar_x[b], bar_x[b]])
    t[0], t[1] = min(t[0], bar_x[b]), max(t[1], bar_x[b])

# the preamplifier's capacitors, CA left and CB mirrored right, above the resistors; their bottom
# plates (metal3) joined by a bridge for VSS; each top plate (metal4) leaves by a strap downward
CX, CY = 6.6, g(YR + RH1 + 1.5 + 5.2)
top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(-CX, CY))))
top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(CX, CY))))
box("met3", -CX + 5.9, CY - 3, CX - 5.9, CY + 3)

# ---------------------------------------------------------------------------------------------
# spines: metal3 lines (0.4 wide) joining a net's tracks through via2; the two sides' nets at
# mirrored places left and right of the rows, so that INP and INN, ina and inb, PA and PB see the
# same wiring, and each shared net on both sides, so that its tracks span the rows symmetrically.
# Rails, by arithmetic (metal2 0.125 ohm/sq, metal3 0.047, via 4.5 ohm, via2 3.4 ohm a cut):
# - VSS: the tail's 20 uA and the bias diode's 10 uA leave the tail row's source strips on one
#   metal2 track that runs to both VSS spines, 19.2 um from the centre: 0.125 x 19.2 / 0.3 =
#   8 ohm, 15 uA a side, 0.12 mV at the row's centre. The track serves the tail's sources only,
#   whose drop is common to both halves of the pair; it degenerates the tail by 0.12 mV.
# - VDD: each load takes 10 uA from its end bar (1 for B, 14 for A, mirror images, 7.6 um off
#   the centre) on one metal2 track to both VDD spines at 21.9 um: 14.3 um of 0.3 wide to the
#   nearer, 6 ohm, at most 60 uV, alike at both ends, so the loads see the same supply.
# - Each stub has one via (4.5 ohm) and each track one via2 (3.4 ohm) a spine: at 10 uA 45 and
#   34 uV, alike on both sides. The latch draws about 100 uA for 1 ns at a decision: 1 mV on its
#   rails for that nanosecond, common to both sides.
# The latch's own nets (xa to qb) have their spines over the latch's middle instead, mirrored
# about it: their tracks stay short, so the regeneration is not slowed by wiring (ya and yb
# carried 33 fF each with spines at the sides). Tracks run out to their spines.
SP = 0.9
ZONE = PAIRS[:3] + [("VSS", "VSS"), ("VDD", "VDD"), ("tail", "tail"), ("IB", "IB"), ("STROBE", "STROBE"),
                    ("SWAP", "SWAP"), ("swapb", "swapb"), (None, "CMP")]
LOCAL = PAIRS[3:] + [("q", "q"), ("qb", "qb")]
XS0 = max(-XMIN, XMAX, bar_x[-1] + 2.0) + 1.0
spines = {}        # net -> its spines' x: a side's net on its side, a shared net on both
for x0, zone in ((XS0, ZONE), (0.45, LOCAL)):
    for k, (a, b) in enumerate(zone):
        for net, x in ((a, -x0 - k * SP), (b, x0 + k * SP)):
            if net:
                spines.setdefault(net, []).append(x)
PORTS = ["VDD", "VSS", "INP", "INN", "SWAP", "STROBE", "IB", "CMP", "PA", "PB"]
ntracks = {}
for yt, net in tracks:
    ntracks[net] = ntracks.get(net, 0) + 1
span = {}          # (net, x) -> y range of that spine
for (yt, net), (a, b) in tracks.items():
    xs = spines.get(net, [])
    if not xs or (ntracks[net] < 2 and net not in PORTS):
        box("met2", a - 0.2, yt - 0.15, b + 0.2, yt + 0.15)
        continue
    box("met2", min([a] + xs) - 0.2, yt - 0.15, max([b] + xs) + 0.2, yt + 0.15)
    for sx in xs:
        via2(sx, yt)
        lo, hi = span.get((net, sx), (yt, yt))
        span[(net, sx)] = (min(lo, yt), max(hi, yt))
spine_x = {net: xs[0] for net, xs in spines.items()}

# PA and PB reach their capacitor's top plate: spine up to a pad under the plate's strap, via3,
# and a metal4 strap up onto the plate (the top plate lies 0.195 inside the 10 x 10 capm)
YCS = g(CY - 5.2 - 1.2)
for net, s in (("PA", -1), ("PB", 1)):
    sx = spine_x[net]
    lo, hi = span[(net, sx)]
    span[(net, sx)] = (lo, YCS)
    box("met3", sx - 0.3, YCS - 0.3, sx + 0.3, YCS + 0.3)
    box("via3", sx - 0.1, YCS - 0.1, sx + 0.1, YCS + 0.1)
    xp = s * (CX + 0.7)      # under the top plate, clear of the bottom plate's contact strip
    box("met4", min(sx, xp) - 0.5, YCS - 0.5, max(sx, xp) + 0.5, YCS + 0.5)
    box("met4", xp - 0.5, YCS - 0.5, xp + 0.5, CY)
# VSS up to the capacitors' bottom plates, on metal3 at the plates' height from both sides
for sx in spines["VSS"]:
    lo, hi = span[("VSS", sx)]
    span[("VSS", sx)] = (lo, CY)
    box("met3", sx, CY - 0.5, (1 if sx > 0 else -1) * CX, CY + 0.5)

for (net, sx), (lo, hi) in span.items():
    box("met3", sx - 0.2, lo - 0.2, sx + 0.2, hi + 0.2)

# ports: labels on the spines (a shared net's left one), at their lower ends
for net in PORTS:
    sx = spine_x[net]
    top.shapes(layers["met3_text"]).insert(db.DText(net, db.DTrans(db.DVector(sx, span[(net, sx)][0]))))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
