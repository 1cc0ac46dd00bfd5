"""tia_core and tia_hpbuf, drawn from the kit's PCells (library SG13_dev) by coordinates.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tia_layout.py -rd out=build/layout

Units are micrometres. Each MOS pair is a row of two-finger units in ABBA order with a dummy
unit at each end; A is the left half's device, B the right half's. Source and drain strips drop
onto Metal2 tracks over the active area, gates onto two Metal2 tracks above it; the left
half's nets leave each row to the left channel of Metal3 risers, the right half's to the right.
"""
import os
import pya

LAYER = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]

GAP = 0.6          # between units of a row
PITCH = 0.7        # Metal3 risers in a channel
RISER = 0.3        # riser width
TRACK = 0.2        # Metal2 track width
RF_SEGMENT = 10.0   # eight in series make the feedback resistor
RD_SEGMENT = 30.0   # ten in series make the damping resistor across the outputs
CF = 5.0            # the capacitors across the feedback resistors
MIM_GAP = 1.8       # MIMs in a column: their Metal5 plates 0.6 um apart (M5.f)


def snap(v):
    """The kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.y0, self.s = 0.0, 1          # row frame: global y = y0 + s * local y

    def box(self, layer, x1, y1, x2, y2, local=False):
        if local:
            y1, y2 = self.y0 + self.s * y1, self.y0 + self.s * y2
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        li = self.ly.layer(*LAYER[layer])
        self.cell.shapes(li).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, x, y, local=False, mirror=False, **params):
        sub = self.ly.create_cell(name, "SG13_dev", params)
        if local:
            mirror, y = self.s < 0, self.y0 + self.s * y
        rot = pya.DTrans.M0 if mirror else pya.DTrans.R0
        self.cell.insert(pya.DCellInstArray(sub.cell_index(), pya.DTrans(rot, snap(x), snap(y))))
        return sub

    def hwire(self, level, x1, x2, y, w=TRACK, local=False):
        self.box(METAL[level], x1, y - w / 2, x2, y + w / 2, local)

    def vwire(self, level, x, y1, y2, w=RISER, local=False):
        self.box(METAL[level], x - w / 2, y1, x + w / 2, y2, local)

    def via(self, x, y, lo, hi, local=False, cuts=1, along="x"):
        """Vias from Metal lo to Metal hi at (x, y), cuts of each in a row along x or y, with pads."""
        if local:
            y = self.y0 + self.s * y
        x, y = snap(x), snap(y)
        run = (cuts - 1) * 0.41
        for k in range(lo, hi):
            a = 0.42 if k == 5 else 0.19
            for c in range(cuts):
                cx, cy = (x - run / 2 + c * 0.41, y) if along == "x" else (x, y - run / 2 + c * 0.41)
                self.box(VIA[k], cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)
        for k in range(lo, hi + 1):
            if k == 6:
                a = 1.64
            elif k == 5 and hi == 6:
                a = 0.62
            else:
                a = 0.29 if k in (lo, hi) else 0.41      # a lone middle pad needs the area
            ax, ay = (a + run, a) if along == "x" else (a, a + run)
            self.box(METAL[k], x - ax / 2, y - ay / 2, x + ax / 2, y + ay / 2)

    def label(self, level, text, x, y):
        li = self.ly.layer(LAYER[METAL[level]][0], 25)
        self.cell.shapes(li).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def strips(cell, layout):
    """x centres of a MOS PCell's Metal1 strips and x spans of its gate fingers."""
    m1 = layout.layer(*LAYER["Metal1"])
    gp = layout.layer(*LAYER["GatPoly"])
    xs = sorted({round((s.dbbox().left + s.dbbox().right) / 2, 3) for s in cell.shapes(m1).each()})
    gates = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(gp).each()})
    act = cell.dbbox_per_layer(layout.layer(*LAYER["Activ"]))
    return xs, gates, act.width()


def mos_row(d, kind, l, wf, pattern, nets, y0, s, rail, risers):
    """One row of two-finger units.

    pattern: 'D', 'A' and 'B' per unit; nets: {'A': (source, drain, gate), 'B': ...};
    rail: the net of a full-width Metal1 rail under the row (the sources' net), or None, in
    which case each dummy gets its own tap; risers: {net: x} of the channel risers. A row with a
    rail gets a full-width tap, which joins the rail under NMOS. Under PMOS the tap is kept apart
    from the rail, because the well is its own net (vnw).
    """
    d.y0, d.s = y0, s
    tap = "ptap1" if kind == "nmos" else "ntap1"
    unit = d.ly.create_cell(kind, "SG13_dev", {"w": f"{2 * wf:.3f}u", "l": f"{l}u", "ng": 2})
    xs, gates, aw = strips(unit, d.ly)
    n = len(pattern)
    x0 = -(n * (aw + GAP) - GAP) / 2
    tracks = []
    for key in "AB":
        for net in nets[key][:2]:
            if net != rail and net not in tracks:
                tracks.append(net)
    ty = {net: snap(wf * (k + 0.5) / len(tracks)) for k, net in enumerate(tracks)}
    gy = {"A": wf + 0.85, "B": wf + 1.85}     # 0.8 um apart: in and inb run here
    span = {}                                   # net -> [xmin, xmax] of its vias in this row
    for i, key in enumerate(pattern):
        x = x0 + i * (aw + GAP)
        d.pcell(kind, x, 0, local=True, w=f"{2 * wf:.3f}u", l=f"{l}u", ng=2)
        sx = [x + v for v in xs]
        if key == "D":
            # dummy: strips and gates on the rail or on a local tap
            for v in sx:
                d.box("Metal1", v - 0.08, -0.9, v + 0.08, 0, local=True)
            d.box("GatPoly", x + gates[0][0], -0.48, x + gates[-1][1], -0.18, local=True)
            d.box("Cont", sx[1] - 0.08, -0.41, sx[1] + 0.08, -0.25, local=True)
            d.box("Metal1", x, -0.9, x + aw, -0.6, local=True)
            if rail is None:
                d.pcell(tap, x + aw / 2 - 0.5, -1.85, local=True, w="1u", l="1u")
            continue
        src, drn, gate = nets[key]
        for v, net in zip(sx, (src, drn, src)):
            if net == rail:
                d.box("Metal1", v - 0.08, -0.9, v + 0.08, 0, local=True)
            else:
                d.via(v, ty[net], 1, 2, local=True)
                lo, hi = span.get(net, (v, v))
                span[net] = (min(lo, v), max(hi, v))
        # gate: poly bar over both fingers, one contact, Metal1 up to the gate track
        xm = sx[1]
        d.box("GatPoly", x + gates[0][0], wf + 0.18, x + gates[-1][1], wf + 0.48, local=True)
        d.box("Cont", xm - 0.08, wf + 0.25, xm + 0.08, wf + 0.41, local=True)
        d.box("Metal1", xm - 0.13, wf + 0.22, xm + 0.13, gy[key] + 0.145, local=True)
        d.via(xm, gy[key], 1, 2, local=True)
        lo, hi = span.get(gate, (xm, xm))
        span[gate] = (min(lo, xm), max(hi, xm))
        ty.setdefault(gate, gy[key])
    if rail is not None:
        d.box("Metal1", x0, -0.9, -x0, -0.6, local=True)
        d.pcell(tap, x0, -1.85 if kind == "nmos" else -2.25, local=True, w=f"{-2 * x0:.3f}u", l="1u")
    if kind == "pmos":
        d.box("pSD", x0 - 0.18, -0.3, -x0 + 0.18, wf + 0.3, local=True)
    # tracks out to their risers
    for net, (lo, hi) in span.items():
        xr = risers[net]
        d.hwire(2, min(lo, xr) - 0.145, max(hi, xr) + 0.145, ty[net], local=True)
        d.via(xr, ty[net], 2, 3, local=True)
    return ty


def heads(cell, layout):
    """Centres (x, y) of a resistor PCell's bottom and top contact heads."""
    m1 = layout.layer(*LAYER["Metal1"])
    boxes = sorted({(s.dbbox().center().x, s.dbbox().center().y) for s in cell.shapes(m1).each()},
                   key=lambda c: c[1])
    return boxes[0], boxes[-1]


def resistor(d, kind, w, l, xs, y):
    """Straight segments of one PCell resistor at x centres xs, body from y to y + l.

    Segments are joined in series in the order of xs, alternately at the top and the bottom
    ends; Metal1 joins neighbours, a Metal2 jump joins the rest. Returns the (x, y) of the
    chain's two free heads.
    """
    params = {"w": f"{w}u", "l": f"{l:.3f}u"}
    if kind != "rsil":
        params["b"] = 0
    seg = d.ly.create_cell(kind, "SG13_dev", params)
    (_, yb), (_, yt) = heads(seg, d.ly)
    for x in xs:
        d.pcell(kind, x - w / 2, y, **params)
    for k, (a, b) in enumerate(zip(xs, xs[1:])):
        join(d, a, b, y + (yt if k % 2 == 0 else yb), abs(a - b) < 2.0)
    return (xs[0], y + yb), (xs[-1], y + (yt if len(xs) % 2 else yb))


def join(d, a, b, y, neighbours):
    if neighbours:
        d.box("Metal1", min(a, b) - 0.23, y - 0.13, max(a, b) + 0.23, y + 0.13)
    else:
        d.via(a, y, 1, 2, cuts=3)
        d.via(b, y, 1, 2, cuts=3)
        d.hwire(2, min(a, b), max(a, b), y, w=0.4)


def dummy(d, x, out, y, l):
    """A shorted rsil segment at x, body from y to y + l, its heads joined by Metal1 at x + out."""
    d.pcell("rsil", x - 0.25, y, w="0.5u", l=f"{l:.3f}u")
    yb, yt = y - 0.2, y + l + 0.2
    d.box("Metal1", x - 0.23, yb - 0.13, x + out, yb + 0.13)
    d.box("Metal1", x - 0.23, yt - 0.13, x + out, yt + 0.13)
    d.vwire(1, x + out, yb - 0.13, yt + 0.13, w=0.26)
    return yt


def antenna_tie(d, x, y):
    """An off NMOS whose drain strip, at x with the active from y, gives a gate net a diode.

    Its source and gate go to a substrate tap below.
    """
    cell = d.ly.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "0.5u", "ng": 1})
    sx, gates, aw = strips(cell, d.ly)
    x0 = x - sx[1]
    d.pcell("nmos", x0, y, w="1u", l="0.5u", ng=1)
    g0, g1 = gates[0]
    gc = x0 + (g0 + g1) / 2
    d.box("GatPoly", x0 + g0, y - 0.62, x0 + g1, y - 0.17)
    d.box("Cont", gc - 0.08, y - 0.55, gc + 0.08, y - 0.39)
    d.box("Metal1", x0 + sx[0] - 0.08, y - 0.9, x0 + sx[0] + 0.08, y)
    d.box("Metal1", x0 + sx[0] - 0.08, y - 0.9, gc + 0.13, y - 0.33)
    d.pcell("ptap1", x0 + sx[0] - 0.5, y - 1.85, w="1u", l="1u")


def mim(d, x, y, size):
    """A cap_cmim with its MIM from (x, y); bottom plate Metal5, top plate TopMetal1."""
    d.pcell("cmim", x, y, w=f"{size}u", l=f"{size}u")


def draw_core(ly):
    d = Drawing(ly, "tia_core")
    left = ["v1", "von", "v2", "in", "g3", "g4"]
    right = ["v5", "vop", "v6", "inb", "g7", "g8"]
    half = 14.5
    xr = {}
    for k, (a, b) in enumerate(zip(left, right)):
        xr[a] = -(half + 1.0 + PITCH * k)
        xr[b] = +(half + 1.0 + PITCH * k)
    rows = [
        # kind, l, finger, pattern, left device, right device, y0, s, rail
        ("nmos", 0.18, 1.5, "DABBAABBAABBAD", ("vss", "v1", "in"), ("vss", "v5", "inb"), 0.0, 1, "vss"),
        ("nmos", 0.13, 2.5, "DABBAD", ("v1", "von", "g3"), ("v5", "vop", "g7"), 5.8, 1, None),
        ("pmos", 0.13, 3.125, "DABBAABBAD", ("v2", "von", "g4"), ("v6", "vop", "g8"), 13.2, 1, None),
        ("pmos", 0.18, 3.75, "DABBAABBAABBAD", ("vdd", "v2", "in"), ("vdd", "v6", "inb"), 24.7, -1, "vdd"),
    ]
    ys = {net: [] for net in xr}            # where each riser is reached
    for kind, l, wf, pattern, a, b, y0, s, rail in rows:
        ty = mos_row(d, kind, l, wf, pattern, {"A": a, "B": b}, y0, s, rail, xr)
        for net, y in ty.items():
            ys[net].append(y0 + s * y)
    d.y0, d.s = 0.0, 1
    d.box("NWell", -half - 1.2, 11.0, half + 1.2, 27.3)

    # feedback resistors: rsil segments in ABBA order with a dummy at each end, rf1 (A) from in
    # to von, rf2 (B) from inb to vop
    pos = {p: (p - 7.5) * 1.5 for p in range(-1, 17)}
    A = [0, 3, 4, 7, 8, 11, 12, 15]
    B = [14, 13, 10, 9, 6, 5, 2, 1]
    xa, xb = [pos[p] for p in A], [pos[p] for p in B]
    # rf1 starts at the left end and rf2 next to the right end, so von and vop cross the array
    # to their risers
    (xin, yb), (xvon, _) = resistor(d, "rsil", 0.5, RF_SEGMENT, xa, -15.5)
    (xinb, _), (xvop, _) = resistor(d, "rsil", 0.5, RF_SEGMENT, xb, -15.5)
    for p in (-1, 16):                       # dummies: both heads on the vss rail
        yt = dummy(d, pos[p], -0.7 if p < 0 else 0.7, -15.5, RF_SEGMENT)
        d.vwire(1, pos[p], yt, -1.5, w=0.26)
    # leads of the chains to the risers: three cuts a via at the heads, two on the risers
    for x, net, y in ((xin, "in", -16.4), (xinb, "inb", -16.4)):
        d.vwire(1, x, yb, y, w=0.26)
        d.via(x, y, 1, 2, cuts=3)
        d.hwire(2, x, xr[net], y, w=0.4)
        d.via(xr[net], y, 2, 3, cuts=2, along="y")
        ys[net].append(y)
    for x, net, y in ((xvon, "von", -17.3), (xvop, "vop", -18.2)):
        d.via(x, yb, 1, 3, cuts=3)
        d.vwire(3, x, yb, y)
        d.via(x, y, 2, 3, cuts=2, along="y")
        d.hwire(2, x, xr[net], y, w=0.4)
        d.via(xr[net], y, 2, 3, cuts=2, along="y")
        ys[net].append(y)

    # capacitors across the feedback resistors: top plate on the input
    for sign, inp, out in ((-1, "in", "von"), (1, "inb", "vop")):
        x = -11.5 if sign < 0 else 5.0
        mim(d, x, -26.0, CF)
        yc = -26.0 + CF / 2
        d.hwire(6, x + (0.5 if sign < 0 else CF - 0.5), xr[inp], yc, w=1.64)
        d.via(xr[inp], yc, 3, 6)
        d.hwire(5, x + (0.3 if sign < 0 else CF - 0.3), xr[out], -26.2, w=0.4)
        d.via(xr[out], -26.2, 3, 5)
        ys[inp].append(yc)
        ys[out].append(-26.2)

    # damping resistor from von to vop, with a dummy at each end
    # it is placed below the capacitors and clear of the in and inb leads to keep the outputs off
    # the inputs. five segments each side of the centre line load both halves alike
    xs = [1.5 * (k - 4.5) for k in range(10)]
    (xvon, yd), (xvop, _) = resistor(d, "rsil", 0.5, RD_SEGMENT, xs, -59.0)
    for x, net in ((xvon, "von"), (xvop, "vop")):
        d.via(x, yd, 1, 2, cuts=3)
        d.hwire(2, x, xr[net], yd, w=0.4)
        d.via(xr[net], yd, 2, 3, cuts=2, along="y")
        ys[net].append(yd)
    # dummies to vss down the centre line
    ybar = -59.0 + RD_SEGMENT + 0.9
    for x in (-8.25, 8.25):
        yt = dummy(d, x, 0.7 if x > 0 else -0.7, -59.0, RD_SEGMENT)
        d.vwire(1, x, yt, ybar + 0.13, w=0.26)
    d.hwire(1, -8.25, 8.25, ybar, w=0.26)
    d.via(0.0, ybar, 1, 5)
    d.vwire(5, 0.0, ybar, -0.75, w=0.4)
    d.via(0.0, -0.75, 1, 5)

    # cross-coupling: CB from each half's source node to the other half's cascode gate,
    # RB (rhigh, four 21 um segments) from that gate to its bias
    cross = [  # cap x, cap y, top plate net, its riser's crossing y, gate net, gate y, bias
        (-47.5, -16.0, "v5", 1.5, "g3", 9.4, "vbn"),
        (21.5, -16.0, "v1", 5.0, "g7", 9.4, "vbn"),
        (-47.5, 10.0 + MIM_GAP, "v6", 15.0, "g4", 17.0, "vbp"),
        (21.5, 10.0 + MIM_GAP, "v2", 18.5, "g8", 17.0, "vbp"),
    ]
    for x, y, top, yc, gate, yg, bias in cross:
        sign = -1 if x < 0 else 1
        mim(d, x, y, 26.0)
        inner = x + 26.0 if sign < 0 else x
        d.hwire(6, inner + sign * 1.0, xr[top], yc, w=1.64)
        d.via(xr[top], yc, 3, 6)
        ys[top].append(yc)
        d.hwire(5, inner - sign * 0.3, xr[gate], yg, w=0.4)
        d.via(xr[gate], yg, 3, 5)
        ys[gate].append(yg)
        xs = [sign * (49.5 + 1.5 * k) for k in range(4)]
        (xg, yh), (xb_, _) = resistor(d, "rhigh", 0.5, 21.0, xs, y + 2.5)
        d.via(xg, yh, 1, 5)
        d.hwire(5, xg, x + (26.0 if sign > 0 else 0.0) - sign * 26.3, yh, w=0.4)
        antenna_tie(d, xg, yh - 2.2)
        d.vwire(1, xg, yh - 1.3, yh, w=0.26)
        ybias = -17.9 if bias == "vbn" else 39.0
        d.via(xb_, yh, 1, 3)
        d.vwire(3, xb_, yh, ybias)
        d.via(xb_, ybias, 3, 4)
    d.hwire(4, -54.0, 54.0, -17.9, w=0.3)
    d.hwire(4, -54.0, 54.0, 39.0, w=0.3)

    # dummy load on v5 and v6: the high-pass capacitor into its bias resistor (rppd, six
    # 31.665 um segments), to vss and to vdd
    xs = [98.5 + 1.5 * k for k in range(6)]
    for y, top, ytop, rail, yrail in ((-17.0, "v5", -19.0, "vss", -0.75),
                                      (19.0 + MIM_GAP, "v6", 40.0, "vdd", 25.45)):
        mim(d, 60.0, y, 36.0)
        (xd, yh), (xe, _) = resistor(d, "rppd", 0.5, 31.665, xs, y + 0.5)
        d.via(xd, yh, 1, 5)
        d.hwire(5, 96.3, xd, yh, w=0.4)
        d.via(xr[top], ytop, 3, 4)
        ys[top].append(ytop)
        # the feeds pass around the cross-coupling capacitors, not under their plates
        d.hwire(4, xr[top], 57.0, ytop, w=0.3)
        yv = max(ytop, y + 2.0)
        if yv != ytop:
            d.vwire(4, 57.0, ytop, yv)
        d.via(57.0, yv, 4, 6)
        d.hwire(6, 57.0, 60.8, yv, w=1.64)
        d.via(13.0, yrail, 1, 4)
        d.hwire(4, 13.0, xe, yrail, w=0.3)
        d.vwire(4, xe, yrail, yh)
        d.via(xe, yh, 1, 4)

    for net, points in ys.items():
        d.vwire(3, xr[net], min(points) - 0.145, max(max(points) + 0.145, min(points) + 0.6))
    for net in xr:
        if not net.startswith("g"):
            d.label(3, net, xr[net], min(ys[net]))
    d.label(4, "vbn", 0.0, -17.9)
    d.label(4, "vbp", 0.0, 39.0)
    d.label(1, "vss", 0.0, -0.75)
    d.label(1, "vdd", 0.0, 25.45)
    d.label(1, "vnw", -8.0, 26.45)
    return d


def draw_hpbuf(ly):
    """The high-pass and follower, drawn as the mirror image of the core's dummy-load column."""
    d = Drawing(ly, "tia_hpbuf")
    xs = [-2.0 - 1.5 * k for k in range(6)]
    for y, top, gate, bias in ((0.0, "v1", "g9", "vbsn"), (36.0 + MIM_GAP, "v2", "g10", "vbsp")):
        mim(d, 0.0, y, 36.0)
        (xg, yh), (xb, _) = resistor(d, "rppd", 0.5, 31.665, xs, y + 0.5)
        d.via(xg, yh, 1, 5)
        d.hwire(5, xg, -0.3, yh, w=0.4)
        d.via(xb, yh, 1, 3)
        d.vwire(3, xb, yh - 0.6, yh + 0.145)
        d.label(3, bias, xb, yh)
        d.via(37.5, y + 18.0, 3, 6)
        d.vwire(3, 37.5, y + 18.0 - 0.145, y + 18.6)
        d.hwire(6, 35.2, 37.5, y + 18.0, w=1.64)
        d.label(3, top, 37.5, y + 18.0)
    # followers: source strips (even) on inb, drain strips (odd) on their rail
    xd = 42.0
    fol = [("nmos", "0.3", 45.0, 5, 5.0, 0.0, 52.5), ("pmos", "0.18", 75.0, 8, 45.0, 36.0 + MIM_GAP, 51.5)]
    for kind, l, w, ng, y, yc, xrail in fol:
        cell = d.pcell(kind, xd, y, w=f"{w}u", l=f"{l}u", ng=ng)
        sx, gates, aw = strips(cell, ly)
        wf = w / ng
        for i, x in enumerate(sx):
            d.via(xd + x, y + (3.0 if i % 2 == 0 else 6.0), 1, 2)
        d.hwire(2, xd + sx[0], 50.5, y + 3.0)
        d.via(50.5, y + 3.0, 2, 3)
        d.hwire(2, xd + sx[1], xrail, y + 6.0)
        d.via(xrail, y + 6.0, 2, 3)
        d.box("GatPoly", xd + gates[0][0] - 0.07, y + wf + 0.18, xd + gates[-1][1] + 0.07, y + wf + 0.48)
        for g0, g1 in gates:
            xm = xd + (g0 + g1) / 2
            d.box("Cont", xm - 0.08, y + wf + 0.25, xm + 0.08, y + wf + 0.41)
        d.box("Metal1", xd + gates[0][0] - 0.05, y + wf + 0.22, xd + gates[-1][1] + 0.05, y + wf + 0.6)
        xg = xd + (gates[0][0] + gates[0][1]) / 2
        d.via(xg, y + wf + 0.45, 1, 5)
        d.vwire(5, xg, y + wf + 0.45, yc + 20.0, w=0.4)
        d.hwire(5, 36.3, xg, yc + 20.0, w=0.4)
    # M9's substrate tap to vss; M10's own well, tapped to inb
    d.pcell("ptap1", 47.0, 5.5, w="1u", l="1u")
    d.hwire(1, 47.5, 51.5, 6.0, w=0.3)
    d.via(51.5, 6.0, 1, 3)
    d.box("NWell", 41.5, 44.5, 49.5, 55.2)
    d.pcell("ntap1", 48.0, 47.5, w="1u", l="1u")
    d.via(48.5, 48.0, 1, 2)
    d.vwire(3, 50.5, 8.0, 48.0)
    d.vwire(3, 51.5, 6.0, 51.0)
    d.vwire(3, 52.5, 10.7, 11.3)
    d.label(3, "inb", 50.5, 28.0)
    d.label(3, "vss", 51.5, 30.0)
    d.label(3, "vdd", 52.5, 11.0)
    return d


def main():
    out = globals().get("out", "build/layout")
    os.makedirs(out, exist_ok=True)
    ly = pya.Layout()
    ly.dbu = 0.001
    for draw in (draw_core, draw_hpbuf):
        d = draw(ly)
        d.cell.write(os.path.join(out, d.cell.name + ".gds"))


main()
