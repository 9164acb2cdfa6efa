import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130_layers import LAYERS, cut_grid  # noqa: E402

OUT = globals().get("out", "build/gds/dac_array.gds")

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("dac_array")
layers = {name: ly.layer(n, d) for name, (n, d) in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, size, x1, x2, y1, y2, pitch):
    """a column or grid of square cuts centred in the span, at the given pitch"""
    for cut in cut_grid(size, x1, x2, y1, y2, pitch):
        box(layer, *cut)


SD = 0.29  # one licon column: 0.06 + 0.17 + 0.06 to the gate


def nmos(x, y, w, l, up, dummy):
    """nfet with its diffusion's lower left at x, y; gate contact above (up) or below; source left"""
    box("diff", x, y, x + 2 * SD + l, y + w)
    box("nsdm", x - 0.125, y - 0.125, x + 2 * SD + l + 0.125, y + w + 0.125)
    g0, g1 = x + SD, x + SD + l
    # gate contact row 0.35 off the diffusion (licon.14 0.19)
    cy = y + w + 0.35 if up else y - 0.52
    box("poly", g0, y - 0.13 if up else y - 0.6, g1, y + w + 0.6 if up else y + w + 0.13)
    cuts("licon", 0.17, g0 + 0.08, g1 - 0.08, cy, cy + 0.17, 0.34)
    n = int((l - 0.33) / 0.34 + 1e-6) + 1
    c0 = g0 + (l - (n - 1) * 0.34 - 0.17) / 2
    box("npc", c0 - 0.1, cy - 0.1, c0 + (n - 1) * 0.34 + 0.27, cy + 0.27)
    box("li", c0 - 0.08, cy - 0.08, c0 + (n - 1) * 0.34 + 0.25, cy + 0.25)
    if not dummy:
        cuts("mcon", 0.17, c0, c0 + (n - 1) * 0.34 + 0.17, cy, cy + 0.17, 0.68 if l > 1 else 0.36)
    # source and drain strips: licons, li, mcons, metal1
    nl = int((w - 0.29) / 0.34 + 1e-6) + 1
    ly0 = y + (w - (nl - 1) * 0.34 - 0.17) / 2
    nm = int((w - 0.46) / 0.36 + 1e-6) + 1
    my0 = y + (w - (nm - 1) * 0.36 - 0.17) / 2
    for s in (x, g1):
        cuts("licon", 0.17, s + 0.06, s + 0.23, ly0, ly0 + (nl - 1) * 0.34 + 0.17, 0.34)
        box("li", s + 0.06, ly0 - 0.08, s + 0.23, ly0 + (nl - 1) * 0.34 + 0.25)
        cuts("mcon", 0.17, s + 0.06, s + 0.23, my0, my0 + (nm - 1) * 0.36 + 0.17, 0.36)
        box("met1", s, my0 - 0.06, s + SD, my0 + (nm - 1) * 0.36 + 0.23)
    if dummy:
        # gate to source on li, drain to source on metal1
        box("li", x + 0.06, ly0, x + 0.23, cy + 0.25 if up else cy - 0.08)
        box("li", x + 0.06, cy - 0.08, c0 + 0.1, cy + 0.25)
        box("met1", x, y + w / 2 - 0.16, g1 + SD, y + w / 2 + 0.16)
    return my0 - 0.06, my0 + (nm - 1) * 0.36 + 0.23


def via1(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# placement: 8 x 8 source halves (w=7 l=9) in a ring of dummies, rows -1 and 8 and columns -1 and 8.
# unit k has half A at (row r, column c), c < 4, and half B at (7 - r, 7 - c): point-symmetric
# about the array's centre, so linear gradients of threshold and oxide cancel in every unit
P, Y = 10.8, 8.5            # column and row pitch
W, LS, WC, LC = 7.0, 9.0, 3.3, 0.5
UNITS = [(r, c) for r in range(8) for c in range(4)]     # unit k = 4 r + c, half A


def track_x(r, c):
    """metal2 drain track of the half at (r, c): eight tracks over each column's gates"""
    return c * P + 0.65 + 1.17 * r


# vss, each half's 10 uA: 20 licons 185/20 = 9.25 ohm, 19 mcons 0.49, metal1 1 um across 6.4 um 0.02,
# 42 vias 0.11, 16 via2 0.21, 16 via3 0.21 (3.41 each): 10.3 ohm, 103 uV, alike in all 64 halves,
# so it only degenerates (1/gm of a half is about 17 kohm); a 10 % spread of the cuts is 10 uV.
# the stacks land on one metal4 plate (below), so the halves differ only by the plate's drop
for r in range(-1, 9):
    for c in range(-1, 9):
        x0, y0 = c * P, r * Y
        dummy = not (0 <= r < 8 and 0 <= c < 8)
        m0, m1 = nmos(x0, y0, W, LS, True, dummy)
        # p tap beside each source for latch-up (n diffusion within 15 um of a tap), on the source's li
        box("tap", x0 - 0.7, y0, x0 - 0.29, y0 + W)
        box("psdm", x0 - 0.825, y0 - 0.125, x0 - 0.165, y0 + W + 0.125)
        cuts("licon", 0.17, x0 - 0.7, x0 - 0.29, y0 + 0.06, y0 + W - 0.06, 0.34)
        box("li", x0 - 0.7, y0 + 0.105, x0 + 0.23, y0 + W - 0.105)
        box("met1", x0 - 0.95, m0, x0 + SD, m1)
        v0, v1 = m0 + 0.085, m1 - 0.085
        cuts("via", 0.15, x0 - 0.865, x0 - 0.395, v0, v1, 0.32)
        box("met2", x0 - 0.95, v0 - 0.085, x0 - 0.31, v1 + 0.085)
        box("met3", x0 - 0.95, v0 - 0.085, x0 - 0.31, v1 + 0.085)
        cuts("via2", 0.2, x0 - 0.73, x0 - 0.53, v0 + 0.02, v1 - 0.02, 0.4)
        cuts("via3", 0.2, x0 - 0.73, x0 - 0.53, v0 + 0.02, v1 - 0.02, 0.4)
        if not dummy:
            # drain stub to this row's track
            xt, yv = track_x(r, c), y0 + W / 2
            box("met1", xt - 0.16, yv - 0.16, x0 + 2 * SD + LS, yv + 0.16)
            via1(xt, yv)

# vbn: a metal1 strap along each row's gate contacts, joined by one metal2 strap left of the array
XVBN, XVBC = -P - 1.6, -P - 0.8
for r in range(8):
    cy = r * Y + W + 0.35
    box("met1", XVBN - 0.16, cy - 0.08, 7 * P + 2 * SD + LS - 0.3, cy + 0.25)
    via1(XVBN, cy + 0.085)

# the join channel under the bottom dummy row, then the cascode row along the edge that faces the
# switches: the sources keep uniform surroundings, and the c lines stay short and alike
YJ = -Y - 0.7               # first join, metal1 at 0.45 pitch
YC = YJ - 0.45 * 31 - 0.75 - WC   # cascode diffusions' bottom
YV = YC + WC / 2            # cascode source and drain vias
cascodes = []
for k, (r, c) in enumerate(UNITS):
    yj = YJ - 0.45 * k
    halves = [(r, c), (7 - r, 7 - c)]
    xs = [track_x(*h) for h in halves]
    box("met1", min(xs) - 0.16, yj - 0.13, max(xs) + 0.16, yj + 0.13)
    # the cascode sits under whichever half has an even track, one cascode every other track
    under = halves[0] if r % 2 == 0 else halves[1]
    for (hr, hc), xt in zip(halves, xs):
        low = YV if (hr, hc) == under else yj
        box("met2", xt - 0.15, low - 0.16, xt + 0.15, hr * Y + W / 2 + 0.16)
        via1(xt, yj)
        if (hr, hc) == under:
            cascodes.append((track_x(hr, hc), k))

cascodes.sort()
XC0, XC1 = cascodes[0][0] - 2 * 2.34, cascodes[-1][0] + 2 * 2.34
YB = YC - 1.8              # ring's outer edge, the array's bottom
for xt, k in cascodes:
    xo = xt - SD / 2
    nmos(xo, YC, WC, LC, False, False)
    via1(xt, YV)
    # output track to the array's bottom edge
    xd = xo + SD + LC + SD / 2
    via1(xd, YV)
    box("met2", xd - 0.15, YB, xd + 0.15, YV + 0.16)
    top.shapes(layers["met2_text"]).insert(db.DText(f"C{k}", db.DTrans(db.DVector(xd, YB + 0.2))))
for xd in (XC0, XC0 + 2.34, XC1 - 2.34, XC1):
    nmos(xd - SD / 2, YC, WC, LC, False, True)

# vbc strap along the cascodes' gate contacts
box("met1", XVBC - 0.16, YC - 0.6, XC1 + 0.4, YC - 0.27)
via1(XVBC, YC - 0.435)
box("met2", XVBC - 0.15, YB, XVBC + 0.15, YC - 0.275)
box("met2", XVBN - 0.2, YB, XVBN + 0.2, 7 * Y + W + 0.6)
top.shapes(layers["met2_text"]).insert(db.DText("VBC", db.DTrans(db.DVector(XVBC, YB + 0.2))))
top.shapes(layers["met2_text"]).insert(db.DText("VBN", db.DTrans(db.DVector(XVBN, YB + 0.2))))

# substrate tie ring, p tap under li and metal1
X0, X1, Y1 = -P - 2.8, 8 * P + 2 * SD + LS + 1.1, 8 * Y + W + 1.4
for (a, b, c, d) in [(X0, YB, X1, YB + 0.5), (X0, Y1 - 0.5, X1, Y1), (X0, YB, X0 + 0.5, Y1), (X1 - 0.5, YB, X1, Y1)]:
    box("tap", a, b, c, d)
    box("psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    box("li", a, b, c, d)
    box("met1", a, b, c, d)
for (a, b, c, d) in [(X0, YB, X1, YB + 0.5), (X0, Y1 - 0.5, X1, Y1)]:
    cuts("licon", 0.17, a + 0.2, c - 0.2, b, d, 0.68)
    cuts("mcon", 0.17, a + 0.2, c - 0.2, b, d, 0.72)
for (a, b, c, d) in [(X0, YB + 0.7, X0 + 0.5, Y1 - 0.7), (X1 - 0.5, YB + 0.7, X1, Y1 - 0.7)]:
    cuts("licon", 0.17, a, c, b, d, 0.68)
    cuts("mcon", 0.17, a, c, b, d, 0.72)
# end dummies of the cascode row to the ring
box("met1", X0, YV - 0.16, XC0 + 2.34 + 1.0, YV + 0.16)
box("met1", XC1 - 2.34 - 0.2, YV - 0.16, X1, YV + 0.16)

# vss plate: metal4, 0.047 ohm/sq, 110.7 um wide over rows 59.5 um apart. Fed along its top edge, the
# 640 uA gathers row by row: top to bottom row 640 uA * (59.5 um / 2) * 0.047 / 110.7 um = 8.1 uV
# (a 0.5 um grid solution: 8.8 uV; one 10 um feed at the top's centre 14 uV, at a corner 26 uV),
# against 50 uV; the ring carries no current and joins the plate through stacks
YP = -Y - 0.3
box("met4", X0, YP, X1, Y1)
top.shapes(layers["met4_text"]).insert(db.DText("VSS", db.DTrans(db.DVector((X0 + X1) / 2, Y1 - 0.25))))
stacks = [(x, Y1 - 0.25) for x in [round((X0 + 0.25 + i * (X1 - X0 - 0.5) / 10) / 0.005) * 0.005 for i in range(11)]]
stacks += [(x, YP + 1.0 + j * 7.0) for x in (X0 + 0.25, X1 - 0.25) for j in range(11)]
for x, y in stacks:
    via1(x, y)
    box("met2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
