import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130_layers import LAYERS, cut_grid  # noqa: E402

OUT = globals().get("out", "build/gds/dac_switches.gds")

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("dac_switches")
el = ly.create_cell("dac_element")
layers = {name: ly.layer(n, d) for name, (n, d) in LAYERS.items()}
ROWS = []                                  # the element's diffusions and ties, for the gaps' dummies


def box(c, layer, x1, y1, x2, y2):
    c.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(c, layer, size, x1, x2, y1, y2, pitch):
    """a row, column or grid of square cuts centred in the span, at the given pitch"""
    for cut in cut_grid(size, x1, x2, y1, y2, pitch):
        box(c, layer, *cut)


def label(layer, text, x, y):
    top.shapes(layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def chain(c, x, y, w, toks, pmos):
    """a diffusion strip of height w from x: "c" a contacted node 0.29 wide (licon 0.06 off each
    gate), "m" one 0.4 wide, "u" an uncontacted node 0.21 wide (poly spacing), a number a gate of
    that length. Returns the contacted nodes' centres and the gates' spans; the caller draws the
    gates' poly, which rows share."""
    nodes, gates, x0 = [], [], x
    for t in toks:
        if t in ("c", "m"):
            d = 0.29 if t == "c" else 0.4
            nodes.append(round(x + d / 2, 3))
            x += d
        elif t == "u":
            x += 0.21
        else:
            gates.append((round(x, 3), round(x + t, 3)))
            x += t
    box(c, "diff", x0, y, x, y + w)
    box(c, "psdm" if pmos else "nsdm", x0 - 0.125, y - 0.125, x + 0.125, y + w + 0.125)
    if c is el:
        ROWS.append(("diff", x0, x, y, w, "psdm" if pmos else "nsdm"))
    nl = int((w - 0.29) / 0.34 + 1e-6) + 1
    ly0 = y + (w - (nl - 1) * 0.34 - 0.17) / 2
    for xm in nodes:
        cuts(c, "licon", 0.17, xm - 0.085, xm + 0.085, ly0, ly0 + (nl - 1) * 0.34 + 0.17, 0.34)
        box(c, "li", xm - 0.085, ly0 - 0.08, xm + 0.085, ly0 + (nl - 1) * 0.34 + 0.25)
    return nodes, gates, (round(ly0 - 0.08, 3), round(ly0 + (nl - 1) * 0.34 + 0.25, 3))


def pad(c, xc, yc):
    """poly contact: poly 0.27 x 0.33 around the licon (0.05 and 0.08), li 0.17 x 0.33, npc 0.1 around"""
    box(c, "poly", xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
    box(c, "licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    box(c, "li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
    box(c, "npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)


def stack(c, x, y, upto):
    """li up to metal1, 2 or 3 at one point: mcon, via and via2 stacked"""
    box(c, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(c, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    if upto >= 2:
        box(c, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(c, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    if upto >= 3:
        box(c, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def tap(c, y, xl, xr, pwell):
    """a tie 0.35 high under a supply rail; its li between xl and xr clears the li columns beside it"""
    box(c, "tap", 0.35, y, 1.99, y + 0.35)
    box(c, "psdm" if pwell else "nsdm", 0.225, y - 0.125, 2.115, y + 0.475)
    ROWS.append(("tap", 0.35, 1.99, y, 0.35, "psdm" if pwell else "nsdm"))
    cuts(c, "licon", 0.17, xl + 0.08, xr - 0.08, y + 0.09, y + 0.26, 0.34)
    box(c, "li", xl, y + 0.09, xr, y + 0.26)


# ---------------------------------------------------------------------------------------------
# One element in a column 2.34 um wide. The array's c<k> pins stand 2.34 um apart in groups of
# four (10.8 um a group), so the 32 elements fit one row, each centred under its own pin, and every
# c<k> strap is the same straight metal2 line. The element is a stack of device rows, bottom to
# top: the master latch (pmos A, nmos B), M13 (row C), the write pair M11/M12 (R), the slave's
# cross-coupled pair (nmos E, pmos F), the drivers (pmos G, nmos H) and the switch pair (I) at the
# top, nearest the array, so the c node is the shortest wire. An inverter's pmos and nmos share one
# poly gate across the gap between their rows; gate contacts sit in the gaps, staggered where two
# gates are closer than a contact's 0.27 plus 0.21. li joins a row's nodes, metal1 carries S, sb
# and t across rows, metal2 the data line and the c strap, metal3 the horizontal rails and clocks.
# Rows with a 0.4 um middle node: two 0.15 gates 0.55 apart, so each gate's contact clears the other
# gate's poly by 0.22 and the outer node's li by 0.17.
# ---------------------------------------------------------------------------------------------
e = el
TRACK = {}                                 # metal3 lines that the top cell draws: name -> (y0, y1)

# master, c2mos, inverting: [mp] mn [VDD or VSS] D (n1 or n2) ck [mn]
MT = ["c", 0.15, "m", 0.15, "u", 0.15, "c"]
tap(e, 0.20, 0.37, 1.97, False)            # the master pmos's n tap
stack(e, 1.5, 0.375, 3)
TRACK["VDD0"] = (0.10, 0.65)
YA, YB = 0.82, 2.72
(mpx, midx, mnx), (g_mn, g_d, g_ck), liA = chain(e, 0.35, YA, 0.42, MT, True)
_, _, liB = chain(e, 0.35, YB, 0.42, MT, False)
box(e, "li", midx - 0.085, 0.29, midx + 0.085, liA[0] + 0.1)          # pmos source to the tap
for g in (g_mn, g_d):                                                  # shared gates
    box(e, "poly", g[0], YA - 0.13, g[1], YB + 0.55)
box(e, "li", mpx - 0.085, liA[0], mpx + 0.085, liB[1])                # mp: both drains
box(e, "li", mnx - 0.085, liA[0], mnx + 0.085, liB[1])                # mn: both drains
# ck gates leave sideways past the ends of the rows to contacts at x 2.32 (0.245 from the pmos
# diffusion: licon.9 asks 0.235), clear of the d and mn gates
XCK = 2.32
AT = YA + 0.42
box(e, "poly", g_ck[0], YA - 0.13, g_ck[1], AT + 0.225)               # pmos: ckp
box(e, "poly", g_ck[0], AT + 0.075, XCK + 0.135, AT + 0.225)
pad(e, XCK, AT + 0.15)
stack(e, XCK, AT + 0.15, 3)
TRACK["ckp"] = (AT + 0.15 - 0.2, AT + 0.15 + 0.2)
box(e, "poly", g_ck[0], YB - 0.225, g_ck[1], YB + 0.55)               # nmos: ckn
box(e, "poly", g_ck[0], YB - 0.225, XCK + 0.135, YB - 0.075)
pad(e, XCK, YB - 0.15)
stack(e, XCK, YB - 0.15, 3)
TRACK["ckn"] = (YB - 0.15 - 0.2, YB - 0.15 + 0.2)
# d: its contact 0.21 above the ckp branch; d's metal2 comes up from the bottom edge at x 0.5
YD = AT + 0.225 + 0.21 + 0.165
pad(e, (g_d[0] + g_d[1]) / 2, YD)
stack(e, (g_d[0] + g_d[1]) / 2, YD, 2)
XD = 0.5
box(e, "met2", XD - 0.07, 0.0, XD + 0.07, YD + 0.14)
box(e, "met2", XD - 0.07, YD - 0.14, (g_d[0] + g_d[1]) / 2, YD + 0.14)
# mn back to its gate: contact 0.54 above d's, li across the row to the mn column
YMN = YD + 0.54
XMN = g_mn[0] + 0.485 - 0.29
pad(e, XMN, YMN)
box(e, "poly", g_mn[0], YMN - 0.165, XMN + 0.135, YMN + 0.165)
box(e, "li", XMN - 0.085, YMN - 0.085, mnx + 0.085, YMN + 0.085)
# the nmos source to the p tap above
tap(e, 3.41, 0.75, 1.59, True)
box(e, "li", midx - 0.085, liB[0], midx + 0.085, 3.6)
stack(e, 1.17, 3.585, 3)
TRACK["VSS1"] = (3.3, 3.9)

# M13, the write path's foot: [VSS] ckp [t], w=2; its gate leaves to a contact at x 2.3 above it
YC = 4.03
(vsx, tcx), (g13,), liC = chain(e, 0.80, YC, 2.0, ["c", 0.15, "c"], False)
box(e, "li", vsx - 0.085, 3.5, vsx + 0.085, liC[1])
box(e, "poly", g13[0], YC - 0.13, g13[1], YC + 2.225)
box(e, "poly", g13[0], YC + 2.075, XCK + 0.135, YC + 2.225)
pad(e, XCK, YC + 2.15)
stack(e, XCK, YC + 2.15, 3)
TRACK["ckp2"] = (YC + 2.15 - 0.2, YC + 2.15 + 0.2)

# write pair: [S] mp [t] mn [sb], w=1.5; gate contacts below it, mp's 0.21 above M13's branch
YR = 7.46
RT = ["c", 0.15, "m", 0.15, "c"]
(sx, trx, sbx), (g11, g12), liR = chain(e, 0.53, YR, 1.5, RT, False)
YMP2, YMN2 = YC + 2.225 + 0.21 + 0.165, YC + 2.225 + 0.21 + 0.165 + 0.54
pad(e, g11[0] + 0.195, YMP2)
pad(e, g12[1] - 0.195, YMN2)
box(e, "poly", g11[0], YMP2 - 0.165, g11[1], YR + 1.5 + 0.13)
box(e, "poly", g12[0], YMN2 - 0.165, g12[1], YR + 1.5 + 0.13)
box(e, "li", mpx - 0.085, liB[1] - 0.1, mpx + 0.085, YMP2 + 0.085)   # mp up past the tap and M13
box(e, "li", mpx - 0.085, YMP2 - 0.085, g11[0] + 0.28, YMP2 + 0.085)
box(e, "li", mnx - 0.085, liB[1] - 0.1, mnx + 0.085, YMN2 + 0.085)   # mn likewise on the right
box(e, "li", g12[1] - 0.28, YMN2 - 0.085, mnx + 0.085, YMN2 + 0.085)
# t: metal1 from M13's drain to the pair's common source
box(e, "mcon", tcx - 0.085, liC[1] - 0.25, tcx + 0.085, liC[1] - 0.08)
box(e, "mcon", trx - 0.085, liR[0] + 0.08, trx + 0.085, liR[0] + 0.25)
box(e, "met1", tcx - 0.115, liC[1] - 0.31, tcx + 0.115, liR[0] + 0.31)
box(e, "met1", trx - 0.115, liR[0] + 0.02, tcx + 0.115, liR[0] + 0.31)
tap(e, 9.23, 0.93, 1.41, True)
stack(e, 1.17, 9.405, 3)
TRACK["VSS2"] = (9.1, 9.7)

# slave: cross-coupled pair, nmos E and pmos F: [S] sb [VSS or VDD] S [sb]
YE, YF = 9.85, 11.43
(s2x, m2x, sb2x), (gl, gr), liE = chain(e, 0.53, YE, 0.42, RT, False)
_, _, liF = chain(e, 0.53, YF, 0.42, RT, True)
box(e, "li", m2x - 0.085, 9.3, m2x + 0.085, liE[1])                  # nmos source to the p tap
box(e, "li", m2x - 0.085, liF[0], m2x + 0.085, 12.33)                 # pmos source to the n tap
box(e, "li", sx - 0.085, liR[1] - 0.1, sx + 0.085, liF[1])           # S: M11, M8 and M7 drains
box(e, "li", sbx - 0.085, liR[1] - 0.1, sbx + 0.085, liF[1])         # sb: M12, M10 and M9 drains
for g in (gl, gr):
    box(e, "poly", g[0], YE - 0.13, g[1], YF + 0.55)
YLO, YHI = YE + 0.42 + 0.3, YE + 0.42 + 0.3 + 0.54
pad(e, gr[1] - 0.195, YLO)                                            # S gate, lower, to S
box(e, "li", sx - 0.085, YLO - 0.085, gr[1] - 0.195, YLO + 0.085)
pad(e, gl[0] + 0.195, YHI)                                            # sb gate, upper, to sb
box(e, "li", gl[0] + 0.195, YHI - 0.085, sbx + 0.085, YHI + 0.085)
tap(e, 12.12, 0.93, 1.41, False)
stack(e, 1.17, 12.295, 3)
TRACK["VDD1"] = (12.0, 12.6)

# drivers: pmos G w=1 l=0.15 and nmos H w=0.42 l=0.3 share gates: [gp] S [VDD or VSS] sb [gn]
YG, YH = 12.74, 14.93
(gpx, m3x, gnx), (gs, gsb), liG = chain(e, 0.53, YG, 1.0, RT, True)
(gpx2, m4x, gnx2), (hs, hsb), liH = chain(e, 0.38, YH, 0.42, ["c", 0.3, "m", 0.3, "c"], False)
box(e, "li", m3x - 0.085, 12.33, m3x + 0.085, liG[1])                 # pmos source to the n tap
box(e, "poly", gs[0], YG - 0.13, gs[1], YH)
box(e, "poly", gsb[0], YG - 0.13, gsb[1], YH)
box(e, "poly", hs[0], YH - 0.13, hs[1], YH + 0.55)
box(e, "poly", hsb[0], YH - 0.13, hsb[1], YH + 0.55)
YS, YSB = YG + 1.0 + 0.35, YG + 1.0 + 0.35 + 0.54
XS, XSB = 1.02, 1.32
pad(e, XS, YS)
pad(e, XSB, YSB)
box(e, "li", gpx - 0.085, liG[1] - 0.1, gpx + 0.085, YH + 0.2)        # gp: both drains
box(e, "li", gpx2 - 0.085, YH - 0.4, gpx + 0.085, YH + 0.2)
box(e, "li", gnx - 0.085, liG[1] - 0.1, gnx + 0.085, YH + 0.2)        # gn: both drains
box(e, "li", gnx - 0.085, YH - 0.4, gnx2 + 0.085, YH + 0.2)
# S and sb up on metal1 from the latch to the drivers' gates
for x, y, xp in ((sx, YS, XS), (sbx, YSB, XSB)):
    box(e, "mcon", x - 0.085, liF[1] - 0.25, x + 0.085, liF[1] - 0.08)
    box(e, "met1", x - 0.115, liF[1] - 0.31, x + 0.115, y + 0.145)
    box(e, "mcon", xp - 0.085, y - 0.085, xp + 0.085, y + 0.085)
    box(e, "met1", min(x, xp) - 0.115, y - 0.145, max(x, xp) + 0.115, y + 0.145)
XSLAB, YSLAB = sx, 13.03                                                # S<k> is labelled here
box(e, "li", m4x - 0.085, liH[0], m4x + 0.085, 15.88)                  # nmos source to the p tap
tap(e, 15.62, 0.78, 1.56, True)
stack(e, 1.17, 15.795, 3)
TRACK["VSS3"] = (15.5, 16.1)

# switch pair: [IOP] gp [C] gn [ION], w=2, the gate contacts below it, staggered
YI = 17.19
(iox, cx, inx), (ggp, ggn), liI = chain(e, 0.53, YI, 2.0, RT, False)
YGP, YGN = 16.29, 16.83
pad(e, ggp[0] + 0.195, YGP)
pad(e, ggn[1] - 0.195, YGN)
box(e, "poly", ggp[0], YGP - 0.165, ggp[1], YI + 2.13)
box(e, "poly", ggn[0], YGN - 0.165, ggn[1], YI + 2.13)
box(e, "li", gpx2 - 0.085, YH, gpx2 + 0.085, YGP + 0.085)
box(e, "li", gpx2 - 0.085, YGP - 0.085, ggp[0] + 0.28, YGP + 0.085)
box(e, "li", gnx2 - 0.085, YH, gnx2 + 0.085, YGN + 0.085)
box(e, "li", ggn[1] - 0.28, YGN - 0.085, gnx2 + 0.085, YGN + 0.085)
YT = liI[1] - 0.165                                                    # top licon row
for x in (iox, cx, inx):
    stack(e, x, YT, 2)
ETOP = 23.3
TRACK["IOP"] = (19.5, 21.0)
TRACK["ION"] = (21.4, 22.9)
box(e, "met2", iox - 0.14, YT - 0.185, iox + 0.14, 20.25 + 0.185)
box(e, "via2", iox - 0.1, 20.15, iox + 0.1, 20.35)
box(e, "met2", inx - 0.14, YT - 0.185, inx + 0.14, 22.15 + 0.185)
box(e, "via2", inx - 0.1, 22.05, inx + 0.1, 22.25)
box(e, "met2", cx - 0.15, YT - 0.185, cx + 0.15, ETOP)                # the c strap, to the top edge

# npc: one box over each gap's staggered contacts (two npc boxes closer than 0.27 must merge)
for x0, x1, y0, y1 in ((XMN - 0.185, (g_d[0] + g_d[1]) / 2 + 0.185, YD - 0.185, YMN + 0.185),
                       (g11[0] + 0.01, g12[1] + 0.0, YMP2 - 0.185, YMN2 + 0.185),
                       (gl[0] + 0.01, gr[1] + 0.0, YLO - 0.185, YHI + 0.185),
                       (XS - 0.185, XSB + 0.185, YS - 0.185, YSB + 0.185),
                       (ggp[0] + 0.01, ggn[1] + 0.0, YGP - 0.185, YGN + 0.185)):
    box(e, "npc", x0, y0, x1, y1)

# ---------------------------------------------------------------------------------------------
# placement: each element centred under its c<k> pin of layout/dac_array.py (x in the array's own
# coordinates: four pins 2.34 apart from 1.44 + 10.8 c; the array's unit k sits at column c of its
# placement), its bottom at y = 0
# ---------------------------------------------------------------------------------------------
PIN = {k: x for k, x in enumerate([1.44, 12.24, 23.04, 33.84, 84.06, 73.26, 62.46, 51.66,
                                    3.78, 14.58, 25.38, 36.18, 81.72, 70.92, 60.12, 49.32,
                                    6.12, 16.92, 27.72, 38.52, 79.38, 68.58, 57.78, 46.98,
                                    8.46, 19.26, 30.06, 40.86, 77.04, 66.24, 55.44, 44.64])}
X0, X1 = -13.725, 97.205                   # the array's extent; x < -1.5 stays free of metal2 for
YBOT = -15.3                               # the array's VBN and VBC on their way down
XS0 = sorted(PIN.values())
for k, xp in PIN.items():
    top.insert(db.DCellInstArray(el.cell_index(), db.DTrans(db.DVector(xp - 1.17, 0))))
    label("met2_text", f"C{k}", xp, ETOP - 0.2)
    xd = xp - 1.17 + XD                    # data line: straight down to the bottom edge
    box(top, "met2", xd - 0.07, YBOT, xd + 0.07, 0.1)
    label("met2_text", f"D{k}", xd, YBOT + 0.2)
    label("met1_text", f"S{k}", xp - 1.17 + XSLAB, YSLAB)

# wells: one band over each row of pmos, the whole width (bands of single elements would leave
# gaps under 1.27 um between groups), the outer gaps included for their dummies
box(top, "nwell", XS0[0] - 2.61, -0.2, XS0[-1] + 2.61, 1.9)
box(top, "nwell", XS0[0] - 2.61, 10.93, XS0[-1] + 2.61, 14.23)

# groups of four elements: each has its own metal3 clock lines, fed at its centre by the tree
GROUPS = [XS0[4 * g:4 * g + 4] for g in range(8)]
for grp in GROUPS:
    for name in ("ckp", "ckn", "ckp2"):
        y0, y1 = TRACK[name]
        box(top, "met3", grp[0] - 1.27, y0, grp[-1] + 1.45, y1)

# ---------------------------------------------------------------------------------------------
# rails. Drivers and latches draw <= 0.22 mA on average (0.4 mW at 1.8 V); at an edge the 16
# elements that switch draw about 30 fC each within some 150 ps, 3 mA together. Metal3 at
# 0.047 ohm/sq, 0.6 um wide, 110.9 um long: 8.7 ohm end to end. Every rail is tied by metal2
# straps (0.32 um, 0.125 ohm/sq, 16 um: 6.3 ohm) in each of the 9 gaps between and beside the
# groups, 10.8 um apart: between two straps 0.047 x 10.8 / 0.6 = 0.85 ohm, so 3 mA spread along
# the rows drops 3 mA / 9 x 0.85 / 8 = 35 uV between a strap and the middle of its span, and the
# straps' 6.3 ohm are alike for every group. The average current drops under 1 mV anywhere. IOP and
# ION: metal3 1.5 um wide, 0.031 ohm/um, carry at most 640 uA (0.43 mA/um); with all 32 units on
# one side the farthest element sees 20 uA x 32 x 55 um x 0.031 ohm/um = 1.1 mV more than the
# nearest, which moves its c node 1.1 mV on a cascode of some 100 Mohm: 11 pA, 6e-7 of a unit.
# ---------------------------------------------------------------------------------------------
for name in ("VDD0", "VSS1", "VSS2", "VDD1", "VSS3", "IOP", "ION"):
    y0, y1 = TRACK[name]
    box(top, "met3", X0, y0, X1, y1)
label("met3_text", "VDD", X1 - 1.0, sum(TRACK["VDD0"]) / 2)
label("met3_text", "VSS", X1 - 1.0, sum(TRACK["VSS1"]) / 2)
label("met3_text", "IOP", X1 - 1.0, sum(TRACK["IOP"]) / 2)
label("met3_text", "ION", X1 - 1.0, sum(TRACK["ION"]) / 2)

# the buffer's rails, metal1 under the data lines
YN, YP = -13.2, -11.4                      # buffer rows: nmos w=1 and pmos w=2
RVSS, RVDD = (-15.0, -14.2), (-8.4, -7.6)
box(top, "met1", X0, RVSS[0], X1, RVSS[1])
box(top, "met1", X0, RVDD[0], X1, RVDD[1])


def via_at(c, x, y, lower):
    """a via (lower=1) or via2 (lower=2) with its two metals' pads"""
    if lower == 1:
        box(c, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(c, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        box(c, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    elif lower == 2:
        box(c, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(c, "met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
        box(c, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    else:
        box(c, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(c, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box(c, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# straps: in each gap between groups and beside the outer ones, vdd 0.3 um and vss 0.9 um into it
XC = 42.75                                 # the centre gap, where CLK comes in
gaps = [XS0[0] - 1.17 - 1.44] + [grp[-1] + 1.17 for grp in GROUPS]
for gl in gaps:
    xv, xs = gl + 0.46, gl + 0.98
    low = 0.0 if abs(gl + 0.72 - XC) < 1 else None
    box(top, "met2", xv - 0.16, RVDD[0] if low is None else low, xv + 0.16, TRACK["VDD1"][1])
    box(top, "met2", xs - 0.16, RVSS[0] if low is None else low, xs + 0.16, TRACK["VSS3"][1])
    for n in ("VDD0", "VDD1"):
        via_at(top, xv, sum(TRACK[n]) / 2, 2)
    for n in ("VSS1", "VSS2", "VSS3"):
        via_at(top, xs, sum(TRACK[n]) / 2, 2)
    if low is None:
        via_at(top, xv, sum(RVDD) / 2, 1)
        via_at(top, xs, sum(RVSS) / 2, 1)

# dummies, so that the end elements of a group see at their outer edge what a middle one sees from
# its neighbour. Each row of the element, device rows and ties, gets one diffusion in each gap, and
# no poly across it (no device): its left edge where the next column's row starts (x0 past the
# gap's left edge), its right edge where the previous column's row ends (2.34 - x1 before the gap's
# right edge). The STI between an end element and the dummy is then the STI between two elements:
# 0.7 um at the master's rows and the ties, 0.76 at the drivers' nmos, 1.06 at the rest. M13's row
# stands 0.80 and 0.81 in from its column's edges, 1.61 apart, more than the gap: a strip of the
# minimum 0.15 at the gap's centre, 1.45 from either side. Each dummy is a tie of the well it stands
# in (p+ in the substrate, n+ in the n-well; the implant 0.125 around it, at least 0.45 from the
# device rows' own implant), so it holds its well's potential: a floating diffusion is a node that
# only capacitance holds, and 81 of them made the loop bench's operating points four times slower.
# The neighbours' own gates, 1.28 um or more from an end element's, would cross these dummies and
# are left out, and so is their clock poly, which a dummy could only hold floating.
# Two ties of one implant less than its 0.38 spacing apart share one implant box (closed by
# growing 0.19 and shrinking back).
TIE_IMPLANT = {"psdm": db.Region(), "nsdm": db.Region()}
for gl in gaps:
    for kind, x0, x1, y, w, imp in ROWS:
        a, b = gl + x0, gl + 1.44 - (2.34 - x1)
        if b - a < 0.15:
            a, b = (a + b) / 2 - 0.075, (a + b) / 2 + 0.075
        well_tie = imp if kind == "tap" else {"psdm": "nsdm", "nsdm": "psdm"}[imp]
        box(top, "tap", a, y, b, y + w)
        TIE_IMPLANT[well_tie].insert(db.Box(*(round(v * 1000) for v in (a - 0.125, y - 0.125, b + 0.125, y + w + 0.125))))
for imp, region in TIE_IMPLANT.items():
    top.shapes(layers[imp]).insert(region.sized(190).sized(-190))

# ---------------------------------------------------------------------------------------------
# clock tree: an H-tree in the channel under the elements, metal3 across and metal4 up, one for
# ckp (0.4 um left of each node) and one for ckn (0.4 um right). Every path from the root at the
# centre to a group's centre has the same length and the same turns; each group's metal3 lines
# reach its four elements within 2 x 2.34 um of the feed. L1 spans the halves, L2 the quarters,
# L3 the pairs of groups.
# ---------------------------------------------------------------------------------------------
LEAF = [grp[1] + 1.17 for grp in GROUPS]   # a group's centre, between its 2nd and 3rd element
LEVELS = {"ckp": (-6.0, -4.4, -2.8, -0.4), "ckn": (-5.2, -3.6, -2.0, 0.4)}
for name, (y1, y2, y3, dx) in LEVELS.items():
    nodes = [[sum(LEAF) / 8], [sum(LEAF[:4]) / 4, sum(LEAF[4:]) / 4],
             [sum(LEAF[2 * i:2 * i + 2]) / 2 for i in range(4)], LEAF]
    for lev, y in enumerate((y1, y2, y3)):
        for i, xn in enumerate(nodes[lev]):
            a, b = nodes[lev + 1][2 * i] + dx, nodes[lev + 1][2 * i + 1] + dx
            box(top, "met3", a - 0.2, y - 0.2, b + 0.2, y + 0.2)
            via_at(top, xn + dx, y, 3)
            for xe in (a, b):
                via_at(top, xe, y, 3)
                yup = (y2, y3)[lev] if lev < 2 else None
                if yup is not None:
                    box(top, "met4", xe - 0.2, y, xe + 0.2, yup)
                else:           # up into the group's lines
                    tops = [sum(TRACK[n]) / 2 for n in (("ckp", "ckp2") if name == "ckp" else ("ckn",))]
                    box(top, "met4", xe - 0.2, y, xe + 0.2, max(tops))
                    for yt in tops:
                        via_at(top, xe, yt, 3)

# ---------------------------------------------------------------------------------------------
# clock buffer (XMB1..XMB6): three inverters, each one pmos row (w=2 fingers) over one nmos row
# (w=1 fingers) on shared gates, the gates joined by a poly bar in the gap between the rows.
# XMB3 8 um as 4 x 2, XMB4 4 as 4 x 1, XMB5 4 as 2 x 2, XMB6 2 as 2 x 1; 0.4 um nodes.
# ---------------------------------------------------------------------------------------------
YG = -11.85                                # gate bars
box(top, "nwell", 41.0, YP - 0.18 - 0.2, 51.0, -7.4)
INV = [("XMB1", 42.275, 1, "CLK", "ck1"), ("XMB3", 44.3, 4, "ck1", "ckp"), ("XMB5", 47.8, 2, "ckp", "ckn")]
outs = {}
for name, x, nf, gin, gout in INV:
    toks = ["m"] + [0.15, "m"] * nf
    pn, gates, lip = chain(top, x, YP, 2.0, toks, True)
    nn, _, lin = chain(top, x, YN, 1.0, toks, False)
    for g in gates:
        box(top, "poly", g[0], YN - 0.13, g[1], YP + 2.13)
    gx0, gx1 = gates[0][0], gates[-1][1]
    box(top, "poly", gx0 - 0.1, YG - 0.165, gx1 + 0.1, YG + 0.165)
    cuts(top, "licon", 0.17, gx0, gx1, YG - 0.085, YG + 0.085, 0.34)
    box(top, "li", gx0 - 0.09, YG - 0.085, gx1 + 0.09, YG + 0.085)
    box(top, "npc", gx0 - 0.15, YG - 0.185, gx1 + 0.15, YG + 0.185)
    # supplies: even nodes; outputs: odd nodes (a single finger: node 0 supply, node 1 output)
    for i, (xp_, xn_) in enumerate(zip(pn, nn)):
        if i % 2 == 0:
            cuts(top, "mcon", 0.17, xp_ - 0.085, xp_ + 0.085, YP + 0.2, YP + 1.8, 0.36)
            box(top, "met1", xp_ - 0.115, YP + 0.14, xp_ + 0.115, RVDD[1])
            cuts(top, "mcon", 0.17, xn_ - 0.085, xn_ + 0.085, YN + 0.2, YN + 0.8, 0.36)
            box(top, "met1", xn_ - 0.115, RVSS[0], xn_ + 0.115, YN + 0.86)
        else:
            box(top, "li", xp_ - 0.085, lip[0], xp_ + 0.085, YP + 2.45)
            box(top, "li", xn_ - 0.085, YN - 0.45, xn_ + 0.085, lin[1])
    xe = pn[-1] + 0.55                     # the output's join, right of the inverter
    box(top, "li", pn[1] - 0.085, YP + 2.28, xe + 0.085, YP + 2.45)
    box(top, "li", nn[1] - 0.085, YN - 0.45, xe + 0.085, YN - 0.28)
    box(top, "mcon", xe - 0.085, YP + 2.28, xe + 0.085, YP + 2.45)
    box(top, "mcon", xe - 0.085, YN - 0.45, xe + 0.085, YN - 0.28)
    box(top, "met1", xe - 0.115, YN - 0.51, xe + 0.115, YP + 2.51)
    outs[gout] = xe
    if gin == "CLK":                       # the clock input: metal2 from the bottom edge
        xg = (gates[0][0] + gates[0][1]) / 2
        box(top, "mcon", xg - 0.085, YG - 0.085, xg + 0.085, YG + 0.085)
        via_at(top, xg, YG, 1)
        box(top, "met2", xg - 0.07, YBOT, xg + 0.07, YG)
        label("met2_text", "CLK", xg, YBOT + 0.2)
    else:                                  # the previous output's join reaches this gate bar
        xm = gx0 + 0.1
        box(top, "mcon", xm - 0.085, YG - 0.085, xm + 0.085, YG + 0.085)
        box(top, "met1", outs[gin] - 0.115, YG - 0.145, xm + 0.115, YG + 0.145)
# substrate and well ties under the buffer's rails
for (a, b), kind in ((RVSS, "psdm"), (RVDD, "nsdm")):
    box(top, "tap", 41.4, a + 0.15, 50.6, b - 0.15)
    box(top, kind, 41.275, a + 0.025, 50.725, b - 0.025)
    cuts(top, "licon", 0.17, 41.5, 50.5, a + 0.2, b - 0.2, 0.34)
    box(top, "li", 41.45, a + 0.2, 50.55, b - 0.2)
    cuts(top, "mcon", 0.17, 41.5, 50.5, a + 0.2, b - 0.2, 0.36)
# ckp and ckn from their joins to the tree's root on metal3, then up on metal4
for name, y in (("ckp", -10.2), ("ckn", -11.0)):
    xe, dx = outs[name], LEVELS[name][3]
    via_at(top, xe, y, 1)
    via_at(top, xe, y, 2)
    box(top, "met3", min(xe, XC + dx) - 0.2, y - 0.2, max(xe, XC + dx) + 0.2, y + 0.2)
    via_at(top, XC + dx, y, 3)
    box(top, "met4", XC + dx - 0.2, y, XC + dx + 0.2, LEVELS[name][0])

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
