# Stage 3 drawn on the kit's PCells (cmim, nmos, pmos, ptap1, ntap1).
# Run: klayout -zz -r layout/stage3.py  (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)
# Writes $STAGE3_GDS (default build/layout/stage3.gds), top cell hacstep_array3: the capacitor array
# (cells/hacstep_array3.sp) alone; and $STAGE3_CORE_GDS (default build/layout/stage3_core.gds), top
# cell hacstep_stage3: the array with the stage's switches, drivers and phase buffers (second part
# of this script, below the array's).
#
# Floorplan (um; columns c = 0..26 at 3.4, rows r = 0..31 at 3.5, plus 1.5 wherever a p row meets
# an n row):
#   - Row r holds the units of ONE side. Its top plates (PLUS, TopMetal1) join in one TopMetal1 strip
#     over the row; the strip leaves through TopVia2 to a TopMetal2 bus over the ring: sp on the left
#     (over column 0), sn on the right (over column 26). The summing nodes thus run only over their
#     own plates and over the vss ring: never over a bottom-plate or clock line.
#   - Bottom plates (MINUS, Metal5) drop through Via4/Via3 (Via2) onto tracks under the row (up to
#     seven, one per group present in the row, on Metal3 and Metal2 by turns), which run out under the ring to one Metal4 bus a
#     net, p nets on the left, n nets on the right; the buses end below the array as its ports.
#   - Ring: every cell of columns 0 and 26 and rows 0 and 31 is a Cu3 dummy; their Metal5 plates and
#     TopMetal1 plates are each merged into one loop, shorted by TopVia1 and labelled vss. Spares
#     (9 a side) at row ends and the trim rows' free places join the ring the same way.
#   - Unit rows 4..27 (24 rows, Cu3): sides in runs p3 n6 p6 n6 p3 (block row i = r - 4), so that
#     both sides' centroids are the array's centre while only four long strip edges face the
#     other side (sp-sn: alternate rows made 75 fF, these runs 27 fF, and 16 fF with the 1.5 um
#     more at each p-n boundary). Every group's units are point-symmetric about the array's centre
#     (common centroid): a unit at (c, i) has its partner at (26 - c, 23 - i), on the same side; the
#     n side repeats the p side's column pattern in its own rows.
#   - Trim rows 1..3 and 28..30 (Ct, 12 places a row at 25 x 3.4 / 12): rows A (bits 4, 3 and the Cf
#     quad) at 1 (p) and 30 (n), mirrored; rows B (bits 4, 3, 2 and the bit-0 quad) and C (the bit-1
#     pair) in p/n pairs at 2-3 and 29-28. From the exit end: the parallel bits, the series chain
#     (head first, its top plate on the strip), then fillers joined to the ring at the far end. Each
#     link of a chain is a TopVia1 from one cap's Metal5 to the next cap's TopMetal1, and those inner
#     nets carry their schematic names as labels.
#   - Substrate: two ptap1 under corner dummies, stacked up to the ring (vss).
import math
import os
import pya

GDS = os.environ.get("STAGE3_GDS", "build/layout/stage3.gds")
PC, PR = 3.4, 3.5            # column and row pitch: TopMetal1 1.64 width and space (TM1.a/b), and
                             # the 1.9 um TopMetal1 pad under a TopVia2 (TV2.c) beside the next row
NC, NR = 27, 32
CU, CT = 1.775, 1.205        # unit sides (cells/hacstep_array3.sp)
STRIP = 1.645                # TopMetal1 strip height, inside the Cu3 plate (1.775)
TRK0, TRKP = 0.40, 0.45      # Metal3 tracks: first centre above the row's edge, pitch (0.2 wide)
BUSP = 0.9                   # Metal4 bus pitch (0.24 wide, 0.66 apart: 0.5 coupled neighbours by 19 fF)
NCT = 12
SCT = 25 * PC / NCT          # trim places

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("hacstep_array3")
L = {n: ly.layer(*ld) for n, ld in {
    "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0),
    "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0),
    "M4t": (50, 25), "M5t": (67, 25), "TM1t": (126, 25), "TM2t": (134, 25),
    "M4p": (50, 2), "M5p": (67, 2), "TM1p": (126, 2), "TM2p": (134, 2)}.items()}
pcell = {w: ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % w}) for w in (CU, CT)}


def gr(v):                      # onto the 5 nm grid, halves upwards (the unit centres sit on halves)
    return math.floor(v / 0.005 + 0.5 + 1e-6) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(gr(min(x1, x2)), gr(min(y1, y2)), gr(max(x1, x2)), gr(max(y1, y2))))


def label(layer, name, x, y):
    top.shapes(L[layer + "t"]).insert(pya.DText(name, pya.DTrans(pya.DVector(gr(x), gr(y)))))
    box(layer + "p", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def cap(w, x, y):             # one unit centred at (x, y), one PCell instance a unit
    top.insert(pya.DCellInstArray(pcell[w].cell_index(), pya.DTrans(pya.DVector(gr(x - w / 2), gr(y - w / 2)))))


def xc(c):                     # unit centres on a half grid step, so that a unit's corners are on grid
    return c * PC + PC / 2 + 0.0025


def yc(r):
    return ROWB[r] + PR / 2 + 0.0025


def xt(side, k):               # trim place k counted from the row's exit end (p: left, n: right)
    kk = k if side == "p" else NCT - 1 - k
    return gr(PC + (kk + 0.5) * SCT) + 0.0025


# ---- what sits where: units[(c, r)] = (net of the bottom plate, net of the top plate, size) ----
P_BLOCK = (0, 1, 2, 9, 10, 11, 12, 13, 14, 21, 22, 23)     # p3 n6 p6 n6 p3
side_of = {4 + i: ("p" if i in P_BLOCK else "n") for i in range(24)}
# (rows 3 and 28 take the side that the unit block's end rows don't, for TopMetal1 space at TopVia2)
TRIM = {1: ("p", "A"), 2: ("p", "B"), 3: ("n", "B"), 28: ("n", "C"), 29: ("p", "C"), 30: ("n", "A")}
side_of.update({r: s for r, (s, _) in TRIM.items()})
# rows' lower edges: 1.5 um more wherever a p row meets an n row (sp-sn: 27 fF at 1.86 um)
GAP = 1.5
ROWB = [0.0]
for r in range(1, NR):
    ROWB.append(ROWB[-1] + PR + (GAP if 1 < r < NR - 1 and side_of[r] != side_of[r - 1] else 0.0))
units = {}                     # (x, y) -> (bottom net, top net, size)
HALF = {"p": (11, 10, 9, 2, 1, 0), "n": (8, 7, 6, 5, 4, 3)}  # lower-half rows, centre outward
TA, TB = (2, 8, 14, 20), (5, 11, 17, 23)
for s in ("p", "n"):
    for j, ip in enumerate(HALF[s]):
        im = 23 - ip
        row = {}
        for c in TA:           # two thermometer groups a half row, their partners in row 23 - i
            row[c] = "t%d" % (2 * j)
        for c in TB:
            row[c] = "t%d" % (2 * j + 1)
        if j == 0:             # binary groups and the odd units of Cf and base, nearest the centre
            row[13] = "b0"
            row[10] = "b1"
            row[7] = row[19] = "b2"
        else:
            row[1] = "spare"
        free = [c for c in range(1, 26) if c not in row]
        nbb = (len(free) + 1) // 2 if j == 0 else len(free) // 2    # 47 base and 46 Cf pairs a side
        for k, c in enumerate(free):   # base then Cf in one run each: fewer base-Cf plate edges
            row[c] = "bb" if k < nbb else "cf"
        for c, g in row.items():
            mirror = g
            if j == 0 and c == 13:
                mirror = "cf"           # b0's partner place: Cf's 93rd unit
            if j == 1 and c == 1:
                mirror = "bb"           # a spare's partner place: the base's 95th unit
            for (cc, ii, gg) in ((c, ip, g), (26 - c, im, mirror)):
                net = "vss" if gg == "spare" else gg + s
                units[(cc, 4 + ii)] = (net, "vss" if gg == "spare" else s, CU)
# trim rows, from the exit end: parallel bits (top plate on the strip), the series chain (head
# first), then fillers that join the ring at the far end
CHAIN = {"A": ["xa4", "xa4", "xa3"] + ["cq1", "cq2", "cq3", "cf"] + ["vss"] * 5,
         "B": ["xa4", "xa4", "xa3", "xa2"] + ["qa1", "qa2", "qa3", "xa0"] + ["vss"] * 4,
         "C": ["pa1", "xa1"] + ["vss"] * 10}
HEADS = {"A": 3, "B": 4, "C": 0}            # place of each row's series head
CLEN = {"A": 4, "B": 4, "C": 2}             # and its chain's length
for r, (s, t) in TRIM.items():
    seq = CHAIN[t]
    for k, n in enumerate(seq):
        def nm(n):
            if n == "vss":
                return n
            if n == "cf":
                return "cf" + s
            if n[:2] == "cq":
                return "cq" + s + n[2:]
            return n if s == "p" else n.replace("a", "b")
        topn = s if k <= HEADS[t] else ("vss" if n == "vss" else nm(seq[k - 1]))
        units[(xt(s, k), yc(r), "t")] = (nm(n), topn, CT)

# ---- draw ----
cells_xy = {}
for key, v in units.items():
    if len(key) == 2:
        cells_xy[(xc(key[0]), yc(key[1]))] = v
    else:
        cells_xy[(key[0], key[1])] = v
for c in range(NC):            # the ring
    for r in (0, NR - 1):
        cells_xy[(xc(c), yc(r))] = ("vss", "vss", CU)
for r in range(1, NR - 1):
    for c in (0, NC - 1):
        cells_xy[(xc(c), yc(r))] = ("vss", "vss", CU)
for (x, y), (bot, tp, w) in cells_xy.items():
    cap(w, x, y)

# ring: Metal5 and TopMetal1 loops, shorted by TopVia1 below the bottom row and above the top row
e5, e1 = CU / 2 + 0.6, STRIP / 2
x0, x1, y0, y1 = xc(0), xc(NC - 1), yc(0), yc(NR - 1)
for (a, b, c_, d) in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
    box("M5", a - e5, b - e5, c_ + e5, d + e5)
    box("TM1", a - e1, b - e1, c_ + e1, d + e1)
for y, sg in ((y0, -1), (y1, 1)):
    for x in (xc(6), xc(20)):
        box("M5", x - 1.0, y + sg * e5, x + 1.0, y + sg * (e5 + 0.7))
        box("TV1", x - 0.21, y + sg * (e5 + 0.08), x + 0.21, y + sg * (e5 + 0.5))
        box("TM1", x - 1.0, y + sg * e1, x + 1.0, y + sg * (e5 + 0.92))
label("M5", "vss", x0, y0)
# substrate ties: a ptap1 under two corner dummies, stacked up to the ring's Metal5, so that the
# wiring's capacitance to the substrate lands on vss and not on a floating substrate node
ptap = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
for (x, y) in ((x0, y0), (x1, y1)):
    top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(gr(x - 0.5), gr(y - 0.5)))))
    for lay in ("V1", "V2", "V3", "V4"):
        box(lay, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for lay in ("M2", "M3", "M4"):
        box(lay, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

# vss cells off the ring (spares, trim fillers): bridged to the ring on Metal5 and TopMetal1
for (x, y), (bot, tp, w) in cells_xy.items():
    if bot != "vss" or x in (x0, x1) or y in (y0, y1):
        continue
    if y in [yc(r) for r in TRIM]:                  # trim fillers: the far end
        xr = x1 if side_of[[r for r in TRIM if yc(r) == y][0]] == "p" else x0
    else:                                           # spares: the nearer end
        xr = x0 if x < (x0 + x1) / 2 else x1
    box("M5", xr, y - 0.4, x, y + 0.4)
    box("M5", x - w / 2 - 0.6, y - w / 2 - 0.6, x + w / 2 + 0.6, y + w / 2 + 0.6)
    box("TM1", xr, y - e1, x + (e1 if x > xr else -e1), y + e1)

# summing-node strips, TopVia2 at the exit end, TopMetal2 stubs to the bus over the ring column
stub = {}
for r in range(1, NR - 1):
    s = side_of[r]
    xs = sorted(x for (x, y), v in cells_xy.items() if y == yc(r) and v[1] == s)
    if not xs:
        continue
    box("TM1", xs[0] - e1, yc(r) - e1, xs[-1] + e1, yc(r) + e1)
    if r in TRIM:
        xv = xs[0] + 0.1 if s == "p" else xs[-1] - 0.1
    else:                      # unit rows: at column 2 (24), clear of a spare at the row's end
        xv = xc(2) + 0.1 if s == "p" else xc(24) - 0.1
    box("TM1", xv - 0.95, yc(r) - 0.95, xv + 0.95, yc(r) + 0.95)
    box("TV2", xv - 0.45, yc(r) - 0.45, xv + 0.45, yc(r) + 0.45)
    if stub.get(r - 1) == xv and side_of[r - 1] == s:    # two rows of one side: one TM1 pad
        box("TM1", xv - 0.95, yc(r - 1), xv + 0.95, yc(r))
    stub[r] = xv
BUS2 = {"p": (x0 - 1.25, x0 + 1.25), "n": (x1 - 1.25, x1 + 1.25)}
YPORT = -4.0                   # the ports' edge, below the ring
for s in ("p", "n"):
    rows = sorted(r for r in stub if side_of[r] == s)
    b1, b2 = BUS2[s]
    box("TM2", b1, YPORT, b2, yc(rows[-1]) + 1.0)
    label("TM2", "s" + s, (b1 + b2) / 2, YPORT + 0.5)
    groups, g = [], [rows[0]]
    for r in rows[1:]:
        if r == g[-1] + 1:
            g.append(r)
        else:
            groups.append(g)
            g = [r]
    groups.append(g)
    for g in groups:           # adjacent rows of one side share one stub (TM2.b notch)
        xv = [stub[r] for r in g]
        xa = (max(xv) + 1.0) if s == "p" else (min(xv) - 1.0)
        xb = b1 if s == "p" else b2
        box("TM2", xb, yc(g[0]) - 1.0, xa, yc(g[-1]) + 1.0)

# inner nets of the series caps: link TopVia1 between neighbours, labels on TopMetal1
for r, (s, t) in TRIM.items():
    seq = CHAIN[t]
    d = 1 if s == "p" else -1
    for k in range(HEADS[t], HEADS[t] + CLEN[t] - 1):
        xa = xt(s, k)
        xm = xa + d * SCT / 2
        y = yc(r)
        box("M5", xa + d * (CT / 2 + 0.5), y - 0.4, xm + d * 0.31, y + 0.4)
        box("TV1", xm - 0.21, y - 0.21, xm + 0.21, y + 0.21)
        xnext = xt(s, k + 1)
        box("TM1", xm - d * 0.63, y - e1, xnext + d * e1, y + e1)
        name = cells_xy[(xa, y)][0]
        label("TM1", name, xnext, y)

# bottom plates: Via4 + Via3 stack at each unit onto its net's Metal3 track, tracks out to the
# Metal4 buses; the buses run down to the ports' edge
nets_p = ["cfp", "bbp", "b0p", "b1p", "b2p"] + ["t%dp" % i for i in range(12)] + ["xa%d" % i for i in range(5)]
nets_n = [n[:-1] + "n" if n[0] != "x" else n.replace("a", "b") for n in nets_p]
busx = {}
for j, n in enumerate(nets_p):
    busx[n] = x0 - PC / 2 - 1.0 - j * BUSP
for j, n in enumerate(nets_n):
    busx[n] = x1 + PC / 2 + 1.0 + j * BUSP
bus_top = {}
for r in range(1, NR - 1):
    s = side_of[r]
    here = {}
    for (x, y), (bot, tp, w) in cells_xy.items():
        if y == yc(r) and bot in busx:
            here.setdefault(bot, []).append(x)
    # track order, bottom to top: base and Cf never side by side, nor across the row boundary
    # (in ps the base plates follow the input while Cf's sit at vcm: 122 fF when they were)
    rank = {"bb": 0, "t": 1, "b0": 2, "cf": 3, "b1": 4, "b2": 6}
    ts = sorted((n for n in here if n[0] == "t"), key=lambda n: int(n[1:-1]))
    def key(n):
        if n[0] == "t" and n[1:-1].isdigit():
            return 1 if n == ts[0] else 5
        return rank.get(n[:2], 10 + (nets_p + nets_n).index(n))
    order = sorted(here, key=key)
    assert len(order) <= 7, (r, order)
    unit_row = bool(order) and cells_xy[(here[order[0]][0], yc(r))][2] == CU
    lo, span = (TRK0, 6 * TRKP) if unit_row else (TRK0 + TRKP, 4 * TRKP)   # under the Metal5 plates
    step = min(2 * TRKP, span / max(1, len(order) - 1))  # tracks spread apart when few
    for k, n in enumerate(order):
        yt = ROWB[r] + gr(lo + k * step)
        tl = "M3" if k % 2 == 0 else "M2"    # alternate layers: neighbours on one layer 2 steps apart
        def via(x, m4):
            box("V3", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            box("M4", x - m4, yt - 0.2, x + m4, yt + 0.2)
            if tl == "M2":
                box("V2", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
                box("M3", x - 0.375, yt - 0.1, x + 0.375, yt + 0.1)   # 0.2 high: M3.b at 0.45 steps
        for x in here[n]:
            box("V4", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            via(x, 0.2)
        xb = busx[n]
        xe = max(here[n]) if s == "p" else min(here[n])
        box(tl, xb, yt - 0.1, xe + (0.15 if s == "p" else -0.15), yt + 0.1)
        box(tl, xb - 0.15, yt - 0.1, xb + 0.15, yt + 0.1)
        via(xb, 0.12)
        bus_top[n] = max(bus_top.get(n, YPORT), yt + 0.2)
for n, xb in busx.items():
    box("M4", xb - 0.12, YPORT, xb + 0.12, bus_top[n])
    label("M4", n, xb, YPORT + 0.3 + 0.6 * (list(busx).index(n) % 2))

# common centroid: each group's mean position against the unit block's centre, um
cx, cy = xc(13), (yc(4) + yc(27)) / 2
where = {}
for (x, y), (bot, tp, w) in cells_xy.items():
    if w == CU and bot in busx:
        where.setdefault(bot, []).append((x - cx, y - cy))
off = {n: math.hypot(sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for n, v in where.items()}
worst = max((n for n in off if n[:2] != "b0"), key=off.get)   # b0 is a single unit a side
print("unit groups' centroids: %d groups, worst %s %.2f um from the centre (single units b0p %.2f, b0n %.2f)"
      % (len(off), worst, off[worst], off["b0p"], off["b0n"]))
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
ly.write(GDS)
bb = top.dbbox()
print("hacstep_array3: %d units, %.1f x %.1f um = %.0f um2 -> %s"
      % (len(cells_xy), bb.width(), bb.height(), bb.width() * bb.height(), GDS))

# =============================================================================================
# The whole stage, hacstep_stage3 ($STAGE3_CORE_GDS, default build/layout/stage3_core.gds): the
# array above as one instance, and below it the switch cells on the kit's nmos/pmos PCells.
# stage3.gds above keeps the array alone (the leaf that signoff/hacstep.toml lists).
CORE = os.environ.get("STAGE3_CORE_GDS", os.path.join(os.path.dirname(GDS) or ".", "stage3_core.gds"))
for n, ld in {"M1": (8, 0), "GP": (5, 0), "CO": (6, 0), "NW": (31, 0), "PSD": (14, 0),
              "M1t": (8, 25), "M1p": (8, 2), "M2t": (10, 25), "M2p": (10, 2), "M3t": (30, 25), "M3p": (30, 2),
              "M5t": (67, 25), "M5p": (67, 2)}.items():
    L[n] = ly.layer(*ld)


def cbox(c, layer, x1, y1, x2, y2):
    c.shapes(L[layer]).insert(pya.DBox(gr(min(x1, x2)), gr(min(y1, y2)), gr(max(x1, x2)), gr(max(y1, y2))))


def clabel(c, layer, name, x, y):
    c.shapes(L[layer + "t"]).insert(pya.DText(name, pya.DTrans(pya.DVector(gr(x), gr(y)))))
    cbox(c, layer + "p", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


_dev = {}
def dev(kind, **p):            # one PCell variant, made once
    key = (kind,) + tuple(sorted(p.items()))
    if key not in _dev:
        _dev[key] = ly.create_cell(kind, "SG13_dev", p)
    return _dev[key]


# A switch cell: one row of NMOS (below) and one of PMOS (above), in one x order and never one over
# the other, with a channel of Metal2 tracks between them, one a net (0.42 pitch). Each source or
# drain strip rises (NMOS) or drops (PMOS) on 0.21 um Metal1 to its net's track; each gate finger
# has a poly pad outside its row and reaches its track on Metal3. A cell is 0..W wide; the tracks
# of `shared` run edge to edge, so that cells of one row abut into common lines. Taps mid-cell
# (LU.a/b: 20 um). devs: ("n"|"p", w, l, ng, [strip nets left to right], gate net), ("ptap1"|"ntap1", net)
TRK = 0.42
def switch_cell(name, devs, nets, ports, shared=(), wn=None, wp=None):
    c = ly.create_cell(name)
    wn = wn or max([d[1] / d[3] for d in devs if d[0] == "n"] + [1.0])
    wp = wp or max([d[1] / d[3] for d in devs if d[0] == "p"] + [1.0])
    yN = max(wn, 1.0) + 0.75                # NMOS actives' top edge (their gate pads below)
    ty = {n: yN + 0.6 + k * TRK for k, n in enumerate(nets)}
    yP = ty[nets[-1]] + 0.6                 # PMOS actives' bottom edge
    x = 0.4
    span = {n: [] for n in nets}
    pxs, ntx, m3, nx = [], [], [], []
    def strip(xs, y0, n):
        yt = ty[n]
        cbox(c, "M1", xs - 0.105, y0, xs + 0.105, yt + (0.145 if y0 < yt else -0.145))
        cbox(c, "V1", xs - 0.095, yt - 0.095, xs + 0.095, yt + 0.095)
        span[n].append(xs)
    for d in devs:
        if d[0] in ("ptap1", "ntap1"):      # 1 um taps (NBL.a), their Metal1 to the rail's track
            x += 0.3
            y0 = yN - 1.0 if d[0] == "ptap1" else yP
            c.insert(pya.DCellInstArray(dev(d[0], w="1u", l="1u").cell_index(), pya.DTrans(pya.DVector(gr(x), gr(y0)))))
            strip(x + 0.5, yN - 0.03 if d[0] == "ptap1" else yP + 0.03, d[1])
            if d[0] == "ntap1":
                ntx.append(x)
            else:
                c.tap0 = x
            x += 1.6
            continue
        kind, w, l, ng, sds, g = d
        wf = w / ng
        y0 = yN - wf if kind == "n" else yP
        c.insert(pya.DCellInstArray(dev("nmos" if kind == "n" else "pmos", w="%gu" % w, l="%gu" % l, ng="%d" % ng).cell_index(),
                                    pya.DTrans(pya.DVector(gr(x), gr(y0)))))
        pitch = l + 0.38
        for k, n in enumerate(sds):
            strip(x + 0.15 + k * pitch, yN if kind == "n" else yP, n)
        for k in range(ng):
            gx = x + 0.34 + l / 2 + k * pitch
            hw = max(0.15, l / 2)
            if kind == "n":
                cbox(c, "GP", gx - hw, y0 - 0.55, gx + hw, y0 - 0.18)
                yc_ = y0 - 0.4
            else:
                cbox(c, "GP", gx - hw, y0 + wf + 0.18, gx + hw, y0 + wf + 0.55)
                yc_ = y0 + wf + 0.4
            cbox(c, "CO", gx - 0.08, yc_ - 0.08, gx + 0.08, yc_ + 0.08)
            cbox(c, "M1", gx - 0.15, yc_ - 0.15, gx + 0.15, yc_ + 0.15)
            cbox(c, "V1", gx - 0.095, yc_ - 0.095, gx + 0.095, yc_ + 0.095)
            cbox(c, "M2", gx - 0.15, yc_ - 0.25, gx + 0.15, yc_ + 0.25)    # M2.d: 0.144 um2
            cbox(c, "V2", gx - 0.095, yc_ - 0.095, gx + 0.095, yc_ + 0.095)
            yt = ty[g]
            cbox(c, "M3", gx - 0.1, min(yc_, yt) - 0.145, gx + 0.1, max(yc_, yt) + 0.145)
            m3.append((gx, min(yc_, yt) - 0.145, max(yc_, yt) + 0.145))
            cbox(c, "V2", gx - 0.095, yt - 0.095, gx + 0.095, yt + 0.095)
            span[g].append(gx)
        xe = x + 0.68 + ng * l + (ng - 1) * 0.38
        if kind == "p":
            pxs.append((x, xe))
        else:
            nx.append((x, xe))
        x = xe + 0.45
    W = gr(x + 0.35)
    for n in nets:
        if n in shared:
            cbox(c, "M2", 0, ty[n] - 0.1, W, ty[n] + 0.1)
        elif span[n]:
            a, b = min(span[n]) - 0.15, max(span[n]) + 0.15
            if b - a < 0.8:                 # M2.d: 0.144 um2
                a, b = (a + b) / 2 - 0.4, (a + b) / 2 + 0.4
            cbox(c, "M2", a, ty[n] - 0.1, b, ty[n] + 0.1)
    for n in ports:
        xl = min(span[n])
        clabel(c, "M2", n, xl, ty[n])
    runs, cur = [], []                      # pSD: one run of PMOS on each side of an ntap (pSD.b)
    for a, b in sorted(pxs):
        if cur and any(cur[-1][1] <= t < a for t in ntx):
            runs.append(cur)
            cur = []
        cur.append((a, b))
    runs.append(cur) if cur else None
    for r in runs:
        cbox(c, "PSD", r[0][0] - 0.18, yP - 0.3, r[-1][1] + 0.18, yP + wp + 0.3)
    cbox(c, "NW", 0, yP - 0.31, W, yP + max(wp, 1.0) + 0.31)   # edge to edge: abutted wells merge
    c.W, c.H, c.ty, c.m3, c.nx = W, yP + max(wp, 1.0) + 0.6, ty, m3, nx
    c.span = {n: (min(v), max(v)) for n, v in span.items() if v}
    return c


# hacstep_grp (cells/hacstep_switch.sp), one cell per size used in stage 3: the driver (two NAND2
# and two inverters, minimum logic at L 0.13 um) then the taps, then the four TGs (NMOS L 0.5,
# PMOS L 0.25). Tracks from the bottom; bp, bn and en leave on Metal4 at the NMOS TGs' strips.
# (side p's lines and side n's never side by side: vcm between them, as a quiet shield)
GRP_NETS = ["vss", "ma", "mb", "en", "ph", "othb", "gi", "gv", "ip", "bp", "vcm", "bn", "in", "gib", "gvb", "vdd"]
GRP_SHARED = ("vss", "ph", "othb", "ip", "in", "vcm", "vdd")
def grp_cell(name, w):
    devs = [("n", 0.6, 0.13, 1, ["gib", "ma"], "ph"), ("n", 0.6, 0.13, 1, ["ma", "vss"], "en"),
            ("p", 0.6, 0.13, 1, ["gib", "vdd"], "ph"), ("p", 0.6, 0.13, 1, ["vdd", "gib"], "en"),
            ("n", 0.3, 0.13, 1, ["gi", "vss"], "gib"), ("p", 0.6, 0.13, 1, ["gi", "vdd"], "gib"),
            ("n", 0.6, 0.13, 1, ["gv", "mb"], "othb"), ("n", 0.6, 0.13, 1, ["mb", "vss"], "en"),
            ("p", 0.6, 0.13, 1, ["gv", "vdd"], "othb"), ("p", 0.6, 0.13, 1, ["vdd", "gv"], "en"),
            ("n", 0.3, 0.13, 1, ["gvb", "vss"], "gv"), ("p", 0.6, 0.13, 1, ["gvb", "vdd"], "gv"),
            ("ptap1", "vss"), ("ntap1", "vdd"),
            ("n", w, 0.5, 1, ["bp", "ip"], "gi"), ("p", w, 0.25, 1, ["bp", "ip"], "gib"),
            ("n", w, 0.5, 1, ["bp", "vcm"], "gv"), ("p", w, 0.25, 1, ["bp", "vcm"], "gvb"),
            ("n", w, 0.5, 1, ["bn", "in"], "gi"), ("p", w, 0.25, 1, ["bn", "in"], "gib"),
            ("n", w, 0.5, 1, ["bn", "vcm"], "gv"), ("p", w, 0.25, 1, ["bn", "vcm"], "gvb")]
    ports = ["bp", "bn", "ip", "in", "vcm", "en", "ph", "othb", "vdd", "vss"]
    c = switch_cell(name, devs, GRP_NETS, ports, GRP_SHARED, wn=1.5, wp=1.5)
    # bp and bn leave anywhere along their tracks (no Metal3 there but gates'), en over the taps
    c.exit_range = {"bp": c.span["bp"], "bn": c.span["bn"], "en": (c.tap0 + 0.2, c.tap0 + 3.4)}
    cbox(c, "M2", c.span["en"][0] - 0.15, c.ty["en"] - 0.1, c.tap0 + 3.6, c.ty["en"] + 0.1)
    return c

GRP_W = {"03": 0.3, "04": 0.4, "05": 0.5, "075": 0.75, "15": 1.5}
grp = {k: grp_cell("hacstep_grp_w" + k, w) for k, w in GRP_W.items()}


# The fixed part, one cell (build/layout/dev/hacstep_stage3.sp): side p's fixed switches, the three
# phase buffers (hacstep_phbuf: two inverters, fingers of at most 2 um) with the output short
# (2 um TG across outp-outn on psbuf/psb), then side n's. A side: the base's TGs to the input and to
# vcm (16 um, 4 fingers), Cf's TG to the output (16 um, 4) and to vcm (8 um, 2); each TG's plate
# side (a) on the inner strips. Taps after every part (LU.a/b).
# tracks of the fixed row, shared by hacstep_fix3 and the CMFB's switches beside it (one y a net)
# (vcm between the sides' lines; outp and outn beside their own Cf plates; cmfb between vbcm and vdd)
FIX_NETS = ["ps", "pa", "pse", "pseb", "psbuf", "pabuf", "inp", "bbp", "cfp", "outp", "vcm", "outn", "cfn", "bbn",
            "inn", "vss", "psebuf", "psb", "pab", "pac", "pbc", "ra2", "rb2", "ra1", "rb1", "vbcm", "cmfb", "vdd"]
FIX_SHARED = ("vss", "ps", "pa", "vcm", "outp", "outn", "vdd")
def fix_cell(name):
    def side(s):
        i, bb, cf, o = ("inp", "bbp", "cfp", "outp") if s == "p" else ("inn", "bbn", "cfn", "outn")
        return [("n", 16, 0.5, 4, [i, bb, i, bb, i], "psbuf"), ("p", 16, 0.25, 4, [i, bb, i, bb, i], "psb"),
                ("n", 16, 0.5, 4, ["vcm", bb, "vcm", bb, "vcm"], "pabuf"), ("p", 16, 0.25, 4, ["vcm", bb, "vcm", bb, "vcm"], "pab"),
                ("n", 16, 0.5, 4, [o, cf, o, cf, o], "pabuf"), ("p", 16, 0.25, 4, [o, cf, o, cf, o], "pab"),
                ("n", 8, 0.5, 2, ["vcm", cf, "vcm"], "psbuf"), ("p", 8, 0.25, 2, ["vcm", cf, "vcm"], "psb")]
    tap = [("ptap1", "vss"), ("ntap1", "vdd")]
    buf = [("n", 1, 0.13, 1, ["psb", "vss"], "ps"), ("p", 2, 0.13, 1, ["psb", "vdd"], "ps"),
           ("n", 2, 0.13, 1, ["psbuf", "vss"], "psb"), ("p", 4, 0.13, 2, ["psbuf", "vdd", "psbuf"], "psb"),
           ("n", 1.5, 0.13, 1, ["pab", "vss"], "pa"), ("p", 3, 0.13, 2, ["pab", "vdd", "pab"], "pa"),
           ("n", 3, 0.13, 2, ["pabuf", "vss", "pabuf"], "pab"), ("p", 6, 0.13, 3, ["pabuf", "vdd", "pabuf", "vdd"], "pab"),
           ("n", 0.5, 0.13, 1, ["pseb", "vss"], "pse"), ("p", 1, 0.13, 1, ["pseb", "vdd"], "pse"),
           ("n", 1, 0.13, 1, ["psebuf", "vss"], "pseb"), ("p", 2, 0.13, 1, ["psebuf", "vdd"], "pseb"),
           ("n", 2, 0.5, 1, ["outp", "outn"], "psbuf"), ("p", 2, 0.25, 1, ["outp", "outn"], "psb")]
    sp_, sn_ = side("p"), side("n")
    devs = sp_[:4] + tap + sp_[4:] + tap + buf + tap + sn_[:4] + tap + sn_[4:]
    nets = FIX_NETS
    ports = ["ps", "pa", "pse", "psb", "pab", "psbuf", "pabuf", "psebuf", "inp", "inn", "bbp", "bbn", "cfp", "cfn",
             "vcm", "outp", "outn", "vdd", "vss"]
    c = switch_cell(name, devs, nets, ports, FIX_SHARED, wn=4.0)
    nx = c.nx                                # NMOS x ranges: base 0, 1; Cf 2, 3; ...; side n from 18
    c.exit_range = {"bbp": (nx[0][0], nx[1][1]), "cfp": (nx[2][0], nx[3][1]),
                    "bbn": (nx[-4][0], nx[-3][1]), "cfn": (nx[-2][0], nx[-1][1])}
    return c


fix = fix_cell("hacstep_fix3")


# The CMFB's switches and phase inverters (cells/hacstep_cmfb.sp: minimum length, W 0.5 um at the
# output side, 0.3 um at the cmfb side), abutted to the fixed part on its tracks (pb = ps, the
# stage's sampling phase); its five caps stand beside it, drawn in the top cell.
def cmfb_cell(name):
    devs = [("n", 0.5, 0.13, 1, ["pac", "vss"], "pa"), ("p", 1, 0.13, 1, ["pac", "vdd"], "pa"),
            ("n", 0.5, 0.13, 1, ["pbc", "vss"], "ps"), ("p", 1, 0.13, 1, ["pbc", "vdd"], "ps"),
            ("n", 0.5, 0.13, 1, ["ra1", "vcm"], "pa"), ("p", 0.5, 0.13, 1, ["ra1", "vcm"], "pac"),
            ("n", 0.5, 0.13, 1, ["ra1", "outp"], "ps"), ("p", 0.5, 0.13, 1, ["ra1", "outp"], "pbc"),
            ("ptap1", "vss"), ("ntap1", "vdd"),
            ("n", 0.5, 0.13, 1, ["rb1", "vcm"], "pa"), ("p", 0.5, 0.13, 1, ["rb1", "vcm"], "pac"),
            ("n", 0.5, 0.13, 1, ["rb1", "outn"], "ps"), ("p", 0.5, 0.13, 1, ["rb1", "outn"], "pbc"),
            ("n", 0.3, 0.13, 1, ["ra2", "vbcm"], "pa"), ("n", 0.3, 0.13, 1, ["ra2", "cmfb"], "ps"),
            ("n", 0.3, 0.13, 1, ["rb2", "vbcm"], "pa"), ("n", 0.3, 0.13, 1, ["rb2", "cmfb"], "ps")]
    return switch_cell(name, devs, FIX_NETS, ["vbcm", "cmfb"], FIX_SHARED + ("ra1", "ra2", "rb1", "rb2", "cmfb"), wn=4.0)


cmf = cmfb_cell("hacstep_cmfb3s")


# The summing node's switch to vcmi (8 um at L 0.13 um, 4 fingers, sp on the inner strips)
def nsw_cell(name, s):
    devs = [("ptap1", "vss"), ("n", 8, 0.13, 4, ["vcmi", s, "vcmi", s, "vcmi"], "psebuf"), ("ntap1", "vdd")]
    return switch_cell(name, devs, ["vss", "psebuf", "vcmi", s, "vdd"], ["vss", "psebuf", "vcmi", s, "vdd"],
                       shared=("vss", "psebuf", "vcmi", "vdd"))


nsw = {s: nsw_cell("hacstep_nsw3" + s, "s" + s) for s in "pn"}
# ---- hacstep_stage3: the array, and below it a channel of Metal5 lines (one a bottom-plate net),
# then the switch rows: three rows of unit groups (b0 b1 b2 t0..t11), the trim bits' row, and the
# row of the fixed switches with the phase buffers, then the CMFB. Group cells abut in a row, so that their
# shared tracks (vss ph othb ip in vcm vdd) run through the row. Each bottom-plate net leaves its
# array bus at the bus's foot on Metal5 and drops on Metal4 to its switch cell; every enable
# leaves its cell downwards on Metal4 to a port at the stage's lower edge.
stg = ly.create_cell("hacstep_stage3")
stg.insert(pya.DCellInstArray(top.cell_index(), pya.DTrans()))
ROWS = [["b0", "b1", "b2", "t0", "t1"], ["t2", "t3", "t4", "t5", "t6"], ["t7", "t8", "t9", "t10", "t11"],
        ["r0", "r1", "r2", "r3", "r4"]]
GW = {"b0": "03", "b1": "04", "b2": "075", "r0": "03", "r1": "03", "r2": "03", "r3": "03", "r4": "05"}
nbot = len(busx)
CH0, CHP = YPORT - 0.6, 0.45                 # channel: first Metal5 line, pitch
gw = grp["15"].W
RX0 = (x0 + x1) / 2 - 2.5 * gw               # rows centred under the array
ytop = CH0 - nbot * CHP - 1.0
inst = []                                    # (cell, x, y, {cell net: stage net})
for k, row in enumerate(ROWS):
    c = grp["15"]
    y = ytop - c.H - k * (c.H + 1.2)
    for j, g in enumerate(row):
        cc = grp[GW.get(g, "15")]
        if g[0] == "r":
            m = {"bp": "xa" + g[1], "bn": "xb" + g[1], "en": "t_" + g[1], "ip": "outp", "in": "outn", "ph": "pabuf", "othb": "psb"}
        else:
            m = {"bp": g + "p", "bn": g + "n", "en": ("eb_" if g[0] == "b" else "et_") + g[1:], "ip": "inp", "in": "inn", "ph": "ps", "othb": "pab"}
        inst.append((cc, RX0 + j * gw, y, m))
yF = y - 1.2 - fix.H
inst.append((fix, RX0, yF, {}))
inst.append((cmf, RX0 + fix.W, yF, {}))
for cc, xx, yy, m in inst:
    stg.insert(pya.DCellInstArray(cc.cell_index(), pya.DTrans(pya.DVector(gr(xx), gr(yy)))))
YBOT = yF - 1.0

# Metal4 lines below the array: (x, y1, y2, net); a new one keeps 0.45 um from every other net's
m4 = []
def m4_free(x, y1, y2, net):
    return all(abs(x - a) >= 0.44 or y2 < b1 - 0.6 or y1 > b2 + 0.6 or nn == net for a, b1, b2, nn in m4)
def m3_free(cc, x, y):
    return all(abs(x - a) >= 0.45 or y + 0.26 + 0.21 <= b1 or y - 0.26 - 0.21 >= b2 for a, b1, b2 in cc.m3)
def stack(x, y):               # Metal2 track up to Metal4
    for v in ("V2", "V3"):
        cbox(stg, v, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    cbox(stg, "M3", x - 0.14, y - 0.26, x + 0.14, y + 0.26)     # M3.d: 0.144 um2

track = {n: CH0 - k * CHP for k, n in enumerate(sorted(busx, key=lambda n: busx[n]))}
m4 += [(busx[n], track[n], YPORT, n) for n in busx]          # the buses' feet, down to their lines
exits = []
for cc, xx, yy, m in inst:
    for n, (a, b) in getattr(cc, "exit_range", {}).items():
        net = m.get(n, n)
        ye = yy + cc.ty[n]
        y1, y2 = (YBOT, ye) if n == "en" else (ye, track[net])
        xs = [gr(xx + a + 0.05 * i) for i in range(int((b - a) / 0.05) + 1)]
        ok = [x for x in xs if m4_free(x, y1, y2, net) and m3_free(cc, x - xx, cc.ty[n])]
        assert ok, (cc.name, n, net)
        xe = ok[len(ok) // 2] if n != "en" else ok[0]
        m4.append((xe, y1, y2, net))
        exits.append((xe, ye, y1, y2, net, n == "en"))
for xe, ye, y1, y2, net, down in exits:
    stack(xe, ye)
    if down:                   # enables: a port on Metal4 at the stage's lower edge
        cbox(stg, "M4", xe - 0.1, YBOT, xe + 0.1, ye + 0.145)
        clabel(stg, "M4", net, xe, YBOT + 0.2)
    else:                      # bottom plates: up to the net's channel line, over to its bus
        yt = track[net]
        xb = busx[net]
        cbox(stg, "M4", xe - 0.1, ye - 0.145, xe + 0.1, yt + 0.145)
        cbox(stg, "M4", xb - 0.12, yt - 0.145, xb + 0.12, YPORT)
        for xv in (xe, xb):
            cbox(stg, "V4", xv - 0.095, yt - 0.095, xv + 0.095, yt + 0.095)
        cbox(stg, "M5", min(xe, xb) - 0.145, yt - 0.1, max(xe, xb) + 0.145, yt + 0.1)

# The summing-node switches to vcmi (hacstep_nsw3p/n), above the array at the top of each summing-node bus (TopMetal2,
# over the ring column), reached by one via stack down to the cell's sp/sn track: no clock line
# runs beside sp or sn but the switch's own gate line, two tracks away.
ysw = yc(NR - 1) + e5 + 2.2                  # the cells' lower edge, clear of the ring's TopMetal1
for s_, xbus in (("p", x0), ("n", x1)):
    cc = nsw[s_]
    a, b = cc.span["s" + s_]
    xx = gr(xbus - (a + b) / 2)
    inst.append((cc, xx, ysw, {}))
    stg.insert(pya.DCellInstArray(cc.cell_index(), pya.DTrans(pya.DVector(xx, gr(ysw)))))
    ys = ysw + cc.ty["s" + s_]
    assert ys - 0.95 > yc(NR - 1) + e1 + 1.64
    b1, b2 = BUS2[s_]
    cbox(stg, "TM2", b1, yc(NR - 4), b2, ys + 1.25)            # the bus, on up over the ring
    cbox(stg, "TV2", xbus - 0.45, ys - 0.45, xbus + 0.45, ys + 0.45)
    cbox(stg, "TM1", xbus - 0.95, ys - 0.95, xbus + 0.95, ys + 0.95)
    cbox(stg, "TV1", xbus - 0.21, ys - 0.21, xbus + 0.21, ys + 0.21)
    cbox(stg, "M5", xbus - 0.5, ys - 0.5, xbus + 0.5, ys + 0.5)
    cbox(stg, "V4", xbus - 0.095, ys - 0.095, xbus + 0.095, ys + 0.095)
    cbox(stg, "M4", xbus - 0.2, ys - 0.2, xbus + 0.2, ys + 0.2)
    stack(xbus, ys)
    clabel(stg, "TM2", "s" + s_, xbus, ys + 0.8)
xpn = [xx for cc, xx, yy, m in inst if cc in nsw.values()]
for n in ("vss", "psebuf", "vcmi", "vdd"):   # the two cells' rails, gate line and vcmi joined on Metal2
    y = ysw + nsw["p"].ty[n]
    cbox(stg, "M2", xpn[0] + nsw["p"].W - 0.1, y - 0.1, xpn[1] + 0.1, y + 0.1)
clabel(stg, "M2", "vcmi", xpn[0] + nsw["p"].W + 1.0, ysw + nsw["p"].ty["vcmi"])

# Lines along the rows' left end (Metal3, 0.5 um pitch), each joining one net's tracks of every
# row and of the fixed part (and, for the rails and psebuf, of the summing-node switches)
LEFT = ["vss", "vdd", "vcm", "inp", "inn", "ps", "pab", "outp", "outn", "pabuf", "psb", "psebuf"]
taps = {n: [] for n in LEFT}
for cc, xx, yy, m in inst:
    for ln, y in cc.ty.items():
        n = m.get(ln, ln)
        if n in taps and ln in cc.span and cc is not cmf and (cc in nsw.values() and xx == xpn[0] or cc not in nsw.values()):
            x_in = xx if ln in (GRP_SHARED if cc in grp.values() else ()) else xx + cc.span[ln][0]
            taps[n].append((yy + y, x_in))
for j, n in enumerate(LEFT):
    xl = RX0 - 0.8 - 0.5 * j
    ys_ = [y for y, _ in taps[n]]
    cbox(stg, "M3", xl - 0.1, min(ys_) - 0.145, xl + 0.1, max(ys_) + 0.145)
    for y, x_in in taps[n]:
        cbox(stg, "V2", xl - 0.095, y - 0.095, xl + 0.095, y + 0.095)
        cbox(stg, "M2", xl - 0.145, y - 0.1, x_in + 0.1, y + 0.1)
    if n in ("vss", "vdd", "vcm", "inp", "inn", "ps", "outp", "outn"):
        clabel(stg, "M3", n, xl, min(ys_))
for n in ("pa", "pse"):                      # the other phases: labels on the fixed part's tracks
    clabel(stg, "M2", n, RX0 + fix.span[n][0], yF + fix.ty[n])
# the array's summing nodes and its series caps' inner nets, labelled in the top cell
for lay in ("TM1", "TM2"):
    for sh in top.shapes(L[lay + "t"]).each():
        t = sh.dtext
        stg.shapes(L[lay + "t"]).insert(pya.DText(t.string, t.trans))
        cbox(stg, lay + "p", t.x - 0.1, t.y - 0.1, t.x + 0.1, t.y + 0.1)

# The CMFB's caps (cells/hacstep_cmfb.sp), one row beside its switches: Cs 100 fF a side (8.1 um),
# the 150 fF divider Cd (9.9 um), Cr 100 fF a side. Each bottom plate (Metal5) takes a stack from its
# net's track; each top plate (TopMetal1) reaches a Metal5 island below its cap through a TopVia1,
# and the island drops on Metal4 to its track.
CAPS = [(8.1, "cmfb", "outp"), (8.1, "cmfb", "outn"), (9.9, "cmfb", "vss"), (8.1, "ra2", "ra1"), (8.1, "rb2", "rb1")]
cmim = {w: ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % w}) for w in (8.1, 9.9)}
# The row ends with the switch rows (its first cap stands over the CMFB's own switches, Metal5 and
# up only); each drop keeps clear of the switches' Metal3 gate lines.
xcm = RX0 + fix.W
ox, oy = RX0 + 5 * gw - sum(w + 1.7 for w, _, _ in CAPS) + 1.1, yF + 3.2
reach = {}
def drop_x(lo, hi, yt, avoid):
    for i in range(int((hi - lo) / 0.05) + 1):
        x_ = gr(hi - 0.05 * i)
        if all(abs(x_ - a_) >= 0.6 for a_ in avoid) and (x_ > xcm + cmf.W + 0.3 or m3_free(cmf, x_ - xcm, yt - yF)):
            return x_
    raise AssertionError("no drop")
for w, tn, bn in CAPS:
    stg.insert(pya.DCellInstArray(cmim[w].cell_index(), pya.DTrans(pya.DVector(gr(ox), gr(oy)))))
    yt = yF + cmf.ty[bn]
    xb_ = drop_x(ox + 0.5, ox + w - 0.5, yt, [])
    yv = min(max(yt, oy + 0.5), oy + w - 0.5)
    stack(xb_, yt)
    cbox(stg, "M4", xb_ - 0.1, min(yt, yv) - 0.36, xb_ + 0.1, max(yt, yv) + 0.36)     # M4.d
    cbox(stg, "V4", xb_ - 0.095, yv - 0.095, xb_ + 0.095, yv + 0.095)
    yt = yF + cmf.ty[tn]
    xi, yi = drop_x(ox + 0.9, ox + w - 0.9, yt, [xb_]), oy - 1.51
    stack(xi, yt)
    cbox(stg, "M4", xi - 0.1, yi - 0.145, xi + 0.1, yt + 0.145)
    cbox(stg, "V4", xi - 0.095, yi - 0.095, xi + 0.095, yi + 0.095)
    cbox(stg, "M5", xi - 0.41, yi - 0.41, xi + 0.41, yi + 0.41)
    cbox(stg, "TV1", xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)
    cbox(stg, "TM1", xi - 0.82, yi - 0.82, xi + 0.82, oy + 1.5)
    for n, x_ in ((bn, xb_), (tn, xi)):
        reach[n] = max(reach.get(n, 0), x_)
    ox += w + 1.2 + 0.5
for n, x_ in reach.items():                  # the cap nets' tracks carried out under the caps
    cbox(stg, "M2", xcm + cmf.W - 0.1, yF + cmf.ty[n] - 0.1, max(x_ + 0.15, xcm + cmf.W + 0.5), yF + cmf.ty[n] + 0.1)
for n in ("vbcm", "cmfb"):
    clabel(stg, "M2", n, RX0 + fix.W + cmf.span[n][0], yF + cmf.ty[n])
opt = pya.SaveLayoutOptions()
opt.select_cell(stg.cell_index())
ly.write(CORE, opt)
bb = stg.dbbox()
print("hacstep_stage3: %.1f x %.1f um = %.0f um2 -> %s" % (bb.width(), bb.height(), bb.width() * bb.height(), CORE))

# a small picture of the whole stage for docs/ (make layout): $STAGE3_PNG, in the kit's layer colours
PNG = os.environ.get("STAGE3_PNG")
if PNG:
    lv = pya.LayoutView()
    lv.load_layout(CORE, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(PNG, 600, 840)
    print("picture -> " + PNG)


# =============================================================================================
# The OTA, hacstep_ota (cells/hacstep_ota.sp at s = 1), one cell on the kit's nmos/pmos/rppd/cmim/
# ptap1/ntap1, written alone to $STAGE3_OTA_GDS (default build/layout/ota.gds) for its own checks.
# Floorplan (um, x from the left edge, side b on the left, side a on the right, mirror-symmetric
# about x = W/2 but for the centre devices):
#   - Four device rows, one finger a PCell instance (ng = 1), neighbours overlapping on their shared
#     source/drain strip (one diffusion as in a multi-finger device), so that two devices can be
#     interdigitated: row 1 PMOS (input pair, tail halves), row 2 PMOS (upper sources and the vctl
#     diode interdigitated, PMOS cascodes, booster loads, reset PMOS, second-stage loads), row 3 NMOS
#     (NMOS cascodes, boosters, CM control, reset NMOS, second-stage NMOS), row 4 NMOS (fold sinks).
#   - Between rows, channels of Metal2 tracks (one a net, 0.42 pitch): source/drain strips rise or
#     drop on Metal1 to their net's track; each run of gates of one net is joined on Metal1 over
#     its poly pads (a bar) and drops to a track in the gate-side channel. A row's tracks lie on its
#     own side of a shared channel (lower row's tracks below the upper row's), so no two Metal1
#     strips meet. Nets go from channel to channel on Metal3 risers; pins rise on Metal4 to the top.
#   - The inputs come in at the top corners (inn left, inp right), run down the cell's side edges on
#     Metal3 behind a vss Metal4 guard, and along the bottom (Metal2, vss between them) to the input
#     pair, which is the bottom row's centre: the outputs' lines are all above, under their own caps.
#   - The two Miller caps (41 um) stand at the top corners over the sides' devices (Metal5 and up
#     only): outn's over side b, outp's over side a; each output is on its own cap's bottom plate.
#   - Under each cap: the fold sinks' resistors (Rsa, Rsb as two 8.5 um strips each, Rsa outermost
#     on both sides: A B | B A about the axis), Rz, the tail half, the second stage.
OTA_GDS = os.environ.get("STAGE3_OTA_GDS", os.path.join(os.path.dirname(GDS) or ".", "ota.gds"))
ota = ly.create_cell("hacstep_ota")
SWAP = {}
for a_, b_ in (("o1a", "o1b"), ("fa", "fb"), ("ga", "gb"), ("ta", "tb"), ("sa", "sb"), ("outp", "outn"), ("inp", "inn"), ("za", "zb")):
    SWAP[a_], SWAP[b_] = b_, a_
def sw(n):
    return "|".join(SWAP.get(p, p) for p in n.split("|")[::-1]) if "|" in n else SWAP.get(n, n)


def ob(layer, x1, y1, x2, y2):
    cbox(ota, layer, x1, y1, x2, y2)


# An island: kind "n"/"p", l, finger width, strip nets (fingers + 1), gate nets (one a finger);
# or a tap ("ntap"/"ptap", net). Strips alternate source/drain; a gate sits between two strips.
def isl(kind, l, wf, strips, gates):
    strips = strips.split() if isinstance(strips, str) else strips
    gates = gates.split() if isinstance(gates, str) else gates
    if len(gates) == 1:
        gates = gates * (len(strips) - 1)
    assert len(gates) == len(strips) - 1
    return (kind, l, wf, strips, gates)
def alt(n, a, b):              # n fingers, strips a b a b ...
    return [a if k % 2 == 0 else b for k in range(n + 1)]
def tap(kind, net):
    return (kind, 0, 1.0, [net], [])
def mirror(i):                 # the same island drawn on the other side: order reversed, a <-> b
    return (i[0], i[1], i[2], [sw(n) for n in i[3][::-1]], [sw(n) for n in i[4][::-1]])
def iw(i):
    return 1.0 if i[0] in ("ntap", "ptap") else len(i[4]) * (i[1] + 0.38) + 0.30


# ---- the devices, by hand (cells/hacstep_ota.sp; a = the inp side, b = the inn side) ----
# input pair: 34 fingers of 8 um (L 0.3) on one diffusion, drains d0..d17 between tail strips, fully
# interdigitated B A B A ... A (each device one end finger); centroids 0.03 um apart
PAIR_D = "BABABABABABABABABA"
pair_s = []
for k, d in enumerate(PAIR_D):
    pair_s += ["fa" if d == "A" else "fb"] + (["tail"] if k < len(PAIR_D) - 1 else [])
pair_g = []
for k in range(len(pair_s) - 1):
    dn = pair_s[k] if pair_s[k] != "tail" else pair_s[k + 1]
    pair_g.append("inp" if dn == "fa" else "inn")
PAIR = isl("p", 0.3, 8.0, pair_s, pair_g)
MT_A = isl("p", 0.5, 5.0, alt(17, "tail", "vdd"), "vbp")          # tail, half a (17 of 34 fingers)
# upper sources (6 fingers a side) and the vctl diode (2), one diffusion on vdd, units of two
# fingers A B B D A A B: both sides' centroids on the diode's
MPX_U = "ABBDAAB"
mpx_s = ["vdd"]
for u in MPX_U:
    mpx_s += [{"A": "ta", "B": "tb", "D": "vctl"}[u], "vdd"]
MPX = isl("p", 0.5, 4.0, mpx_s, "vctl")
MPC_A = isl("p", 0.3, 4.0, alt(17, "ta", "o1a"), "vbpc")         # PMOS cascode a
MBL_A = isl("p", 0.5, 5.0, "vdd ga vdd", "vbp")                  # booster load a
MRB = isl("p", 0.25, 5.0, "o1a o1b o1a", "rsb")                  # reset TG, PMOS
MP2_A = isl("p", 0.5, 5.0, alt(18, "vdd", "outp"), "vbp")         # second-stage load a
MCA = isl("n", 0.5, 8.0, alt(14, "fa", "o1a"), "ga")              # NMOS cascode a
MBA = isl("n", 1.0, 8.0, "bs ga", "fa")                          # booster a
MRA = isl("n", 0.5, 5.0, "o1a o1b o1a", "rs")                    # reset TG, NMOS
MCTC = isl("n", 0.3, 6.665, alt(3, "nctl", "vctl"), "vbnc")       # CM control cascode (20 um in 3)
MCTL = isl("n", 1.0, 4.0, alt(4, "vss", "nctl"), "cmfb")          # CM control
MFX = isl("n", 1.0, 6.4, "nctl sfx", "vbn")                      # fixed part of the CM control
M2_A = isl("n", 0.13, 2.0, alt(6, "vss", "outp"), "o1a")          # second stage a
# fold sinks: 17 + 17 fingers of 8 um (L 1), islands A2 B5 A8 B10 A7 B2 (no shared net between
# the two devices); centroids 0.03 um apart, each device one end island
SINKS = []
for d, n in zip("ABABAB", (2, 5, 8, 10, 7, 2)):
    f, s_ = ("fa", "sa") if d == "A" else ("fb", "sb")
    SINKS.append(isl("n", 1.0, 8.0, alt(n, s_, f), "vbn"))

# rows: (kind, T side up?, centre islands, middle islands of side a from the centre outward,
# islands of side a's column from its inner edge outward); side b is the mirror image
ROWS_OTA = [
    ("p", True, [PAIR], [tap("ntap", "vdd")], [MT_A, tap("ntap", "vdd")]),
    ("p", False, [MPX], [MPC_A, MBL_A, tap("ntap", "vdd")], [MP2_A, tap("ntap", "vdd")]),
    ("n", True, [MCTC, MCTL, MFX], [MBA, MCA, tap("ptap", "vss")], [M2_A, tap("ptap", "vss")]),
    ("n", False, SINKS, [tap("ptap", "vss")], []),
]
# the reset TG: its PMOS at the middle's left end, its NMOS at the right end, so that o1a's and
# o1b's lines are as long (each runs to the far end in one channel)
EXTRA_L = {1: [MRB]}
EXTRA_R = {2: [MRA]}
GAP_I = 0.6                           # between islands (pSD.b, Act.b)
# channels: tracks from the bottom, each owned by the row below ("lo") or above ("hi");
# "x|y": net x on side b's half, y on side a's; "m/s": net m in the middle, s in the side columns
CHANNELS = {
    "B0": [("inn", "hi"), ("vss", "hi"), ("inp", "hi")],
    "C1": [("tail", "lo"), ("fa", "lo"), ("fb", "lo"), ("vdd", "lo"),
           ("vdd", "hi"), ("ta", "hi"), ("o1a", "hi"), ("vctl", "hi"), ("o1b", "hi"), ("tb", "hi"), ("gb|ga/outn|outp", "hi")],
    "G23": [("vbp", "lo"), ("vbpc", "lo")],
    "C2": [("gb|ga", "lo"), ("o1a", "lo"), ("vctl", "lo"), ("o1b", "lo"), ("fb|fa", "lo"), ("bs", "lo"), ("nctl/outn|outp", "lo"), ("sfx", "lo"),
           ("vss", "lo"), ("vss", "hi"), ("fa", "hi"), ("fb", "hi"), ("sa", "hi"), ("sb", "hi")],
    "G4": [("vbn", "lo")],
}
ROW_CH = [("B0", "C1"), ("C1", "G23"), ("G23", "C2"), ("C2", "G4")]   # (below, above) of each row

# ---- x: the middle block centred on the axis, the side columns beyond it, then Rz, the sinks'
# resistors and the input rail; all x below are offsets from the axis on side a
def span(lst):
    return sum(iw(i) for i in lst) + GAP_I * max(0, len(lst) - 1)
HALF_M = max(max(span(c) / 2 + (GAP_I + span(m) if m else 0) for _, _, c, m, _ in ROWS_OTA),
             max(span(c) / 2 + GAP_I + span(m) + GAP_I + span(E[r]) for E in (EXTRA_L, EXTRA_R)
                 for r, (_, _, c, m, _) in enumerate(ROWS_OTA) if r in E))
XS0 = HALF_M + 1.0                        # side columns' inner edge
WS = max(span(s) for *_, s in ROWS_OTA)
X_RZ = XS0 + WS + 1.6                     # Rz's body (1 um), clear of the NWell
RS_W, RS_L = 8.5, 37.0                    # each sink resistor as two parallel strips of w/2 (17 um)
X_RS1 = X_RZ + 1.0 + 2.0                  # inner strip (side a: Rsb, side b: Rsb)
X_RS2 = X_RS1 + RS_W + 1.0                # outer strip (Rsa on both sides: A B | B A)
X_RX = X_RS2 + RS_W + 1.0                 # Rb (side a) / Rfx (side b)
XH0 = X_RX + 1.0 + 4.6                    # half width: the rail (input line, guard; the cap 2.6 from the guard)
# the cell may be drawn wider (OTA_WIDTH, e.g. the stage's width), so that its input pins lie under
# the summing nodes' lines down the stage's edges; the rails take the difference
OTA_WIDTH = float(os.environ.get("STAGE3_OTA_WIDTH", "165"))   # the stage's width
XH = max(XH0, OTA_WIDTH / 2)
W_OTA = 2 * XH
XM = XH                                   # the axis

# ---- y: rows and channels from the bottom
ROW_Y, CH_Y = [], {}
def ch_tracks(ch, y0):                    # track centres from y0, 0.1 more where lo meets hi
    ys, y, prev = [], y0, None
    for n, o in CHANNELS[ch]:
        if prev is not None:
            y += TRK + (0.1 if prev != o else 0.0)
        ys.append(gr(y))
        prev = o
    CH_Y[ch] = ys
    return ys[-1]
ytop = ch_tracks("B0", 0.35)
for r, (kind, up, c, m, s) in enumerate(ROWS_OTA):
    isls = c + m + s + EXTRA_L.get(r, []) + EXTRA_R.get(r, [])
    wmax = max(i[2] for i in isls)
    lo, hi = ROW_CH[r]
    if up:                                # gate side below: bars reach wmax + 0.55 below the T edge
        yT = ytop + 0.45 + 0.55 + wmax if lo[0] in "BG" else ytop + 0.5 + wmax
        ROW_Y.append(gr(yT))
        ytop = ch_tracks(hi, yT + 0.5) if hi[0] == "C" else yT
    else:                                 # T side below (a source/drain channel)
        yT = ytop + 0.5
        ROW_Y.append(gr(yT))
        ytop = ch_tracks(hi, yT + wmax + 0.55 + 0.45)
H_OTA = gr(ytop + 0.45)

def part(n, x):                           # the net a track carries at x, and that part's key
    io = ""
    if "/" in n:                          # "inner/outer": the middle, or the side columns beyond
        io = "i" if abs(x - XM) < XS0 - 0.5 else "o"
        n = n.split("/")[0 if io == "i" else 1]
    if "|" in n:
        return n.split("|")[0 if x < XM else 1], io + ("b" if x < XM else "a")
    return n, io
def trk_y(ch, net, owner, x):
    for k, (n, o) in enumerate(CHANNELS[ch]):
        if o == owner and part(n, x)[0] == net:
            return CH_Y[ch][k], k
    return None, None
TRK_X = {}                                # (channel, track index, part) -> x of every connection
def on_track(ch, k, x):
    TRK_X.setdefault((ch, k, part(CHANNELS[ch][k][0], x)[1]), []).append(x)

# ---- the rows
BARS = []                                  # (net, x1, x2, y of the bar's centre, row, outer edge)
PX, NT = [], []                            # PMOS islands' (x1, x2, y1, y2) and ntaps' x, per row
def strip_to(ch, owner, net, x, y_from):
    y, k = trk_y(ch, net, owner, x)
    assert y is not None, (ch, owner, net)
    ob("M1", x - 0.105, y_from, x + 0.105, y + (0.145 if y > y_from else -0.145))
    ob("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    on_track(ch, k, x)
def place(i, x, r):
    kind, l, wf, strips, gates = i
    _, up, *_ = ROWS_OTA[r]
    yT = ROW_Y[r]
    tch, town = (ROW_CH[r][1], "lo") if up else (ROW_CH[r][0], "hi")
    gch, gown = (ROW_CH[r][0], "hi") if up else (ROW_CH[r][1], "lo")
    if kind in ("ntap", "ptap"):
        y0 = yT - 1.0 if up else yT
        ota.insert(pya.DCellInstArray(dev(kind + "1", w="1u", l="1u").cell_index(), pya.DTrans(pya.DVector(gr(x), gr(y0)))))
        strip_to(tch, town, strips[0], x + 0.5, y0 + 0.5)
        if kind == "ntap":
            NT.append((r, x, x + 1.0))
        return
    pitch = l + 0.38
    y0 = yT - wf if up else yT
    cellp = dev("nmos" if kind == "n" else "pmos", w="%gu" % wf, l="%gu" % l, ng="1")
    for k in range(len(gates)):            # one finger a PCell, overlapping on the shared strip
        ota.insert(pya.DCellInstArray(cellp.cell_index(), pya.DTrans(pya.DVector(gr(x + k * pitch), gr(y0)))))
    for k, n in enumerate(strips):
        strip_to(tch, town, n, x + 0.15 + k * pitch, yT)
    hw = max(0.15, l / 2)
    yg = y0 - 0.4 if up else y0 + wf + 0.4
    for k, g in enumerate(gates):
        gx = x + 0.34 + l / 2 + k * pitch
        if up:
            ob("GP", gx - hw, y0 - 0.55, gx + hw, y0 - 0.18)
        else:
            ob("GP", gx - hw, y0 + wf + 0.18, gx + hw, y0 + wf + 0.55)
        ob("CO", gx - 0.08, yg - 0.08, gx + 0.08, yg + 0.08)
    k = 0
    while k < len(gates):                   # runs of one gate net: one Metal1 bar over their pads
        j = k
        while j + 1 < len(gates) and gates[j + 1] == gates[k]:
            j += 1
        x1, x2 = x + 0.34 + l / 2 + k * pitch - 0.15, x + 0.34 + l / 2 + j * pitch + 0.15
        ob("M1", x1, yg - 0.15, x2, yg + 0.15)
        edge = yg - 0.15 if up else yg + 0.15
        if trk_y(gch, gates[k], gown, (x1 + x2) / 2)[0] is not None:
            strip_to(gch, gown, gates[k], gr((x1 + x2) / 2), edge)
        else:
            BARS.append((gates[k], x1, x2, yg, r, edge))
        k = j + 1
    if kind == "p":
        PX.append((r, x, x + iw(i), min(y0, yT), max(y0 + wf, yT)))

for r, (kind, up, c, m, s) in enumerate(ROWS_OTA):
    x = XM - span(c) / 2                   # centre
    for i in c:
        place(i, x, r)
        x += iw(i) + GAP_I
    xa = XM + span(c) / 2 + GAP_I          # middle, side a then its mirror on side b
    for i in m:
        place(i, xa, r)
        place(mirror(i), 2 * XM - xa - iw(i), r)
        xa += iw(i) + GAP_I
    xb = XM - span(c) / 2 - GAP_I - span(m) - GAP_I
    for i in EXTRA_L.get(r, []):
        place(i, xb - iw(i), r)
        xb -= iw(i) + GAP_I
    xr_ = XM + span(c) / 2 + GAP_I + span(m) + GAP_I
    for i in EXTRA_R.get(r, []):
        place(i, xr_, r)
        xr_ += iw(i) + GAP_I
    xs = XM + XS0                          # side columns
    for i in s:
        place(i, xs, r)
        place(mirror(i), 2 * XM - xs - iw(i), r)
        xs += iw(i) + GAP_I

# ---- connections between channels: Metal3 risers; pins: Metal4 up to the top edge
M3U, M4U = [], []                          # (x, y1, y2, net) in use on Metal3 / Metal4
def free(lst, x, y1, y2, net):
    return all(abs(x - a) >= 0.5 or y2 < b1 - 0.35 or y1 > b2 + 0.35 or n == net for a, b1, b2, n in lst)
def pick(lst, lo, hi, y1, y2, net):
    c = (lo + hi) / 2
    for d in sorted((0.05 * i for i in range(-int((c - lo) / 0.05), int((hi - c) / 0.05) + 1)), key=abs):
        if free(lst, gr(c + d), y1, y2, net):
            return gr(c + d)
    raise AssertionError("no room for %s in %.2f..%.2f" % (net, lo, hi))
def pt_y(p, x):
    if p[0] == "t":
        return trk_y(p[1], p[2], p[3], x)[0]
    return p[1]                            # ("b", y) a bar or a resistor head (Metal1), ("m3", y) Metal3 only
def up_from_m1(x, y):                      # Metal1 -> Metal3 at (x, y)
    ob("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    ob("M2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    ob("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
def riser(net, lo, hi, pts, x=None):
    ys = [pt_y(p, (lo + hi) / 2) for p in pts]
    y1, y2 = min(ys), max(ys)
    if y2 - y1 < 0.5:
        y1, y2 = (y1 + y2) / 2 - 0.25, (y1 + y2) / 2 + 0.25
    x = x if x is not None else pick(M3U, lo, hi, y1 - 0.145, y2 + 0.145, net)
    M3U.append((x, y1 - 0.145, y2 + 0.145, net))
    ob("M3", x - 0.1, y1 - 0.145, x + 0.1, y2 + 0.145)
    for p in pts:
        y = pt_y(p, x)
        if p[0] == "t":
            ob("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            on_track(p[1], trk_y(p[1], p[2], p[3], x)[1], x)
        elif p[0] == "b":
            up_from_m1(x, y)
    return x
def pin(net, lo, hi, p, x=None, label=True):
    y = pt_y(p, (lo + hi) / 2)
    if x is None:
        c = (lo + hi) / 2
        for d in sorted((0.05 * i for i in range(-int((c - lo) / 0.05), int((hi - c) / 0.05) + 1)), key=abs):
            if free(M4U, gr(c + d), y - 0.3, H_OTA, net) and free(M3U, gr(c + d), y - 0.3, y + 0.3, net) \
                    and free(M3U, gr(c + d), H_OTA - 0.6, H_OTA, net):
                x = gr(c + d)
                break
    assert x is not None and free(M3U, x, y - 0.3, y + 0.3, net) and free(M3U, x, H_OTA - 0.6, H_OTA, net), net
    M3U.append((x, y - 0.3, y + 0.3, net))
    M3U.append((x, H_OTA - 0.6, H_OTA, net))
    if y < H_OTA - 0.8:                     # the pin on Metal3 too, at the edge
        ob("V3", x - 0.095, H_OTA - 0.355, x + 0.095, H_OTA - 0.165)
    ob("M3", x - 0.14, H_OTA - 0.52, x + 0.14, H_OTA)
    M4U.append((x, y - 0.3, H_OTA, net))
    if p[0] == "t":
        ob("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        on_track(p[1], trk_y(p[1], p[2], p[3], x)[1], x)
    elif p[0] == "b":
        up_from_m1(x, y)
    ob("M3", x - 0.14, y - 0.26, x + 0.14, y + 0.26)
    ob("V3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    ob("M4", x - 0.1, min(y - 0.2, H_OTA - 0.8), x + 0.1, H_OTA)
    if label:
        clabel(ota, "M4", net, x, H_OTA - 0.3)
    return x
def bar(net, side=None, row=None):           # the Metal1 bars of a net (side "a"/"b" by x)
    bs = [b for b in BARS if b[0] == net and (row is None or b[4] == row)
          and (side is None or (side == "a") == ((b[1] + b[2]) / 2 > XM))]
    assert bs, (net, side, row)
    return bs
def bpt(b):
    return ("b", b[3])

# the resistors: each sink resistor as two 8.5 um strips (A B | B A about the axis), Rz, Rfx, Rb
Y_RS = 1.8                                  # bottom heads over the input channel (vss between)
RES = []                                    # (x of the body's left edge, y of the body, w, l, bottom net, top net)
for side, sg in (("a", 1), ("b", -1)):
    for xo, n in ((X_RS1, "sb"), (X_RS2, "sa")):
        x = XM + xo if sg > 0 else XM - xo - RS_W
        RES.append((x, Y_RS, RS_W, RS_L, "vss", n))
RES.append((XM - X_RX - 0.8, Y_RS, 0.8, 37.0, "vss", "sfx"))
Y_RB = CH_Y["C2"][0] - 0.35 - 0.43 - 9.25     # Rb just under C2: its upper head rises to bs
RES.append((XM + X_RX, Y_RB, 1.0, 9.25, "vss", "bs"))
Y_RZ = 2.5
for sg in (1, -1):
    RES.append((XM + X_RZ if sg > 0 else XM - X_RZ - 1.0, Y_RZ, 1.0, 5.5, "za" if sg > 0 else "zb", "o1a" if sg > 0 else "o1b"))
for x, y, w, l, nb, nt in RES:
    ota.insert(pya.DCellInstArray(dev("rppd", w="%gu" % w, l="%gu" % l).cell_index(), pya.DTrans(pya.DVector(gr(x), gr(y)))))
    xc_ = gr(x + w / 2)
    if nt == "bs":                          # upper head up into C2
        strip_to("C2", "lo", nt, xc_, y + l + 0.2)
    elif nt in ("sa", "sb", "sfx"):         # upper head down to its C2 track on Metal3
        riser(nt, xc_, xc_, [("b", y + l + 0.28), ("t", "C2", nt, "hi" if nt in ("sa", "sb") else "lo")], x=xc_)
    if nb == "vss" and l > 30:              # the long ones: lower head down to B0's vss
        strip_to("B0", "hi", "vss", xc_, y - 0.2)
# vss from B0 to C2 through Rb's lower head (and along the guards at the edges, below)
riser("vss", XM + X_RX + 0.5, XM + X_RX + 0.5, [("t", "B0", "vss", "hi"), ("b", Y_RB - 0.28), ("t", "C2", "vss", "lo")])

# the Miller caps at the top corners, over each side (Metal5 bottom plate = the output)
CAP = 41.0
OY = H_OTA - 0.3 - 0.6 - CAP
cm41 = dev("cmim", w="%gu" % CAP, l="%gu" % CAP)
for sg, zn in ((1, "za"), (-1, "zb")):
    ox = XM + X_RX + 1.0 - 0.6 - CAP if sg > 0 else XM - X_RX - 1.0 + 0.6
    ota.insert(pya.DCellInstArray(cm41.cell_index(), pya.DTrans(pya.DVector(gr(ox), gr(OY)))))
    # top plate (Rz's far end): a TopMetal1 tongue out of the cap's lower edge to a TopVia1 on a
    # Metal5 island, down to Metal4 and over to Rz's lower head (as the CMFB's caps)
    xr = [r_[0] + 0.5 for r_ in RES if r_[4] == zn][0]
    assert ox + 1.2 < xr < ox + CAP - 1.2
    yi = OY - 1.51
    ob("M5", xr - 0.41, yi - 0.41, xr + 0.41, yi + 0.41)
    ob("TV1", xr - 0.21, yi - 0.21, xr + 0.21, yi + 0.21)
    ob("TM1", xr - 0.82, yi - 0.82, xr + 0.82, OY + 1.5)
    ob("V4", xr - 0.095, yi - 0.095, xr + 0.095, yi + 0.095)
    yh = Y_RZ - 0.28                       # Rz's lower head
    up_from_m1(xr, yh)
    ob("M3", xr - 0.14, yh - 0.26, xr + 0.14, yh + 0.26)
    ob("V3", xr - 0.095, yh - 0.095, xr + 0.095, yh + 0.095)
    ob("M4", xr - 0.15, yh - 0.2, xr + 0.15, yi + 0.2)
    M3U.append((xr, yh - 0.3, yh + 0.3, zn))
    M4U.append((xr, yh - 0.3, yi + 0.3, zn))
    # Rz's upper head (o1) up to its C1 track
    o1 = "o1a" if sg > 0 else "o1b"
    riser(o1, xr, xr, [("b", Y_RZ + 5.5 + 0.28), ("t", "C1", o1, "hi")], x=xr)

# inputs: Metal3 down the side edges from the top corners, onto B0's tracks; at the top a stack to
# a TopMetal2 pin 2 um wide (the stage's summing-node lanes are TopMetal2 down its edges); a vss
# guard on Metal3 and Metal4 between each input and the caps' plates, from B0's vss to the top
IN_X, G_X = 1.3, 3.0                        # from the edges: the input line, the guard
for net, x in (("inn", IN_X), ("inp", W_OTA - IN_X)):
    y, k = trk_y("B0", net, "hi", x)
    yst = H_OTA - 1.35
    ob("M3", x - 0.1, y - 0.145, x + 0.1, yst + 0.2)
    ob("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    on_track("B0", k, x)
    ob("V3", x - 0.095, yst - 0.095, x + 0.095, yst + 0.095)
    ob("M4", x - 0.21, yst - 0.21, x + 0.21, yst + 0.21)
    ob("V4", x - 0.095, yst - 0.095, x + 0.095, yst + 0.095)
    ob("M5", x - 0.42, yst - 0.42, x + 0.42, yst + 0.42)
    ob("TV1", x - 0.21, yst - 0.21, x + 0.21, yst + 0.21)
    ob("TM1", x - 0.95, yst - 0.95, x + 0.95, yst + 0.95)
    ob("TV2", x - 0.45, yst - 0.45, x + 0.45, yst + 0.45)
    ob("TM2", x - 1.0, yst - 1.0, x + 1.0, H_OTA)
    clabel(ota, "TM2", net, x, H_OTA - 0.3)
for xg in (G_X, W_OTA - G_X):
    ob("M4", xg - 0.45, 0.2, xg + 0.45, H_OTA)
    ob("M5", xg - 0.45, 0.2, xg + 0.45, H_OTA)
    for j in range(8):
        yv = 0.6 + j * (H_OTA - 1.2) / 7
        ob("V4", xg - 0.095, yv - 0.095, xg + 0.095, yv + 0.095)
    M4U.append((xg, 0.2, H_OTA, "vss"))
    y, k = trk_y("B0", "vss", "hi", xg)
    ob("V2", xg - 0.095, y - 0.095, xg + 0.095, y + 0.095)
    ob("M3", xg - 0.3, y - 0.145, xg + 0.3, H_OTA)
    for j in range(8):
        yv = y + j * (H_OTA - 1.0 - y) / 7
        ob("V3", xg - 0.095, yv - 0.095, xg + 0.095, yv + 0.095)
    on_track("B0", k, xg)
    y, k = trk_y("C2", "vss", "lo", xg)
    ob("V2", xg - 0.095, y - 0.095, xg + 0.095, y + 0.095)
    on_track("C2", k, xg)
    M3U.append((xg, 0.0, H_OTA, "vss"))

# a vss Metal3 cover over the input lines along the bottom, between the guards: no output, bias or
# clock line sees them from above
ob("M3", G_X - 0.3, CH_Y["B0"][0] - 0.3, W_OTA - G_X + 0.3, CH_Y["B0"][-1] + 0.25)
M3U.append((XM, 0.0, CH_Y["B0"][-1] + 0.3, "vss"))

# risers, each over the bar it joins (a bar's x range) or where given
for s_ in "ab":
    o1, f, g = ("o1" + s_, "f" + s_, "g" + s_)
    b = bar(g, s_, 2)[0]                    # NMOS cascode's gates: Mbl's drain (C1) to Mba's (C2)
    riser(g, b[1] + 0.2, b[2] - 0.2, [("t", "C1", g, "hi"), bpt(b), ("t", "C2", g, "lo")])
    b = bar(f, s_, 2)[0]                    # the booster's gate on the fold node: C1, Mca's source, the sinks
    riser(f, b[1] + 0.1, b[2] - 0.1, [("t", "C1", f, "lo"), bpt(b), ("t", "C2", f, "lo"), ("t", "C2", f, "hi")])
    b = bar(o1, s_, 2)[0]                   # o1: Mpc's drain (C1), M2's gates, Mca's drain (C2)
    riser(o1, b[1] + 0.1, b[2] - 0.1, [("t", "C1", o1, "hi"), bpt(b), ("t", "C2", o1, "lo")])
    for b in bar("vbp", s_, 0):             # tail halves' gates up to G23's vbp
        riser("vbp", b[1] + 0.3, b[2] - 0.3, [bpt(b), ("t", "G23", "vbp", "lo")])
    # output: Mp2 (C1) to M2 (C2) in the side column, then on Metal4 up to the top edge under the
    # output's own cap, with Via4 into its bottom plate
    out = "outp" if s_ == "a" else "outn"
    xo0 = XM + XS0 if s_ == "a" else XM - XS0 - 3.0
    xo = riser(out, xo0, xo0 + 3.0, [("t", "C1", out, "hi"), ("t", "C2", out, "lo")])
    yo = trk_y("C1", out, "hi", xo)[0]
    pin(out, xo, xo, ("m3", yo), x=xo)
    ob("M4", xo - 0.15, max(yo, OY + 0.5), xo + 0.15, H_OTA)
    for k in range(6):
        yv = OY + 1.0 + k * (H_OTA - 2.5 - OY) / 5
        if yv > yo + 0.5:
            ob("V4", xo - 0.095, yv - 0.095, xo + 0.095, yv + 0.095)
b = bar("vctl", None, 1)[0]                 # upper mirror: vctl from the diode (C1) over the gates to Mctc (C2)
riser("vctl", b[1] + 0.5, b[2] - 0.5, [("t", "C1", "vctl", "hi"), bpt(b), ("t", "C2", "vctl", "lo")])
b = bar("vbn", None, 2)[0]                  # Mfx's gate up to the sinks' vbn line (G4)
riser("vbn", b[1], b[2], [bpt(b), ("t", "G4", "vbn", "lo")])
for x in (XM - HALF_M + 0.5, XM + HALF_M - 0.5, XM - XS0 - WS + 1.0, XM + XS0 + WS - 1.0):
    riser("vdd", x - 1.0, x + 1.0, [("t", "C1", "vdd", "lo"), ("t", "C1", "vdd", "hi")])
for x in (XM - HALF_M + 0.5, XM + HALF_M - 0.5):
    riser("vss", x - 1.0, x + 1.0, [("t", "C2", "vss", "lo"), ("t", "C2", "vss", "hi")])

# pins on the top edge: Metal4 from their line or gate bar (inputs and outputs drawn above)
pin("rsb", bar("rsb")[0][1] + 0.15, bar("rsb")[0][2] - 0.15, bpt(bar("rsb")[0]))
pin("rs", bar("rs")[0][1] + 0.15, bar("rs")[0][2] - 0.15, bpt(bar("rs")[0]))
pin("vbnc", bar("vbnc")[0][1] + 0.15, bar("vbnc")[0][2] - 0.15, bpt(bar("vbnc")[0]))
pin("cmfb", bar("cmfb")[0][1] + 0.15, bar("cmfb")[0][2] - 0.15, bpt(bar("cmfb")[0]))
pin("vbp", XM - 12, XM - 6, ("t", "G23", "vbp", "lo"))
pin("vbpc", XM + 6, XM + 12, ("t", "G23", "vbpc", "lo"))
for lo, hi in ((XM - 20, XM - 14), (XM + 2, XM + 6)):       # the rails: two pins each
    pin("vdd", lo, hi, ("t", "C1", "vdd", "hi"))
for lo, hi in ((XM + 14, XM + 20), (XM - 6, XM - 2)):
    pin("vss", lo, hi, ("t", "C2", "vss", "hi"))
pin("vbn", XM + 20, XM + 26, ("t", "G4", "vbn", "lo"))

# Metal2 tracks over the span of their connections
for (ch, k, _), xs in TRK_X.items():
    y = CH_Y[ch][k]
    a, b = min(xs) - 0.15, max(xs) + 0.15
    if b - a < 0.8:
        a, b = (a + b) / 2 - 0.4, (a + b) / 2 + 0.4
    ob("M2", a, y - 0.1, b, y + 0.1)

# NWell over both PMOS rows (the side columns' too); pSD over each run of PMOS between ntaps
px1 = min(p[1] for p in PX + [(0, n[1], n[2], 0, 0) for n in NT]) - 0.31
px2 = max(p[2] for p in PX + [(0, n[1], n[2], 0, 0) for n in NT]) + 0.31
ob("NW", px1, min(p[3] for p in PX) - 0.31, px2, max(p[4] for p in PX) + 0.31)
for r in (0, 1):
    items = sorted([(p[1], p[2], p[3], p[4], "p") for p in PX if p[0] == r] + [(n[1], n[2], 0, 0, "t") for n in NT if n[0] == r])
    run = []
    for it in items + [(0, 0, 0, 0, "t")]:
        if it[4] == "p":
            run.append(it)
        elif run:
            ob("PSD", run[0][0] - 0.18, min(q[2] for q in run) - 0.3, run[-1][1] + 0.18, max(q[3] for q in run) + 0.3)
            run = []

ow = pya.SaveLayoutOptions()
ow.select_cell(ota.cell_index())
os.makedirs(os.path.dirname(OTA_GDS) or ".", exist_ok=True)
ly.write(OTA_GDS, ow)
bo = ota.dbbox()
print("hacstep_ota: %.1f x %.1f um = %.0f um2 -> %s" % (bo.width(), bo.height(), bo.width() * bo.height(), OTA_GDS))
print("OTA rows' T edges %s, channels %s, H %.2f, W %.2f" % (ROW_Y, {k: (v[0], v[-1]) for k, v in CH_Y.items()}, H_OTA, W_OTA))
