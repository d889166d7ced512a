# ==============================================================================
# core.py: drawn core of the Miyal column, pixel2 and shdrv_out, on SG13G2
# ==============================================================================
# Run: klayout -zz -r layout/core.py (KLAYOUT_PATH holds the kit's klayout
# folder, which loads the SG13_dev PCells). Writes build/layout/{cell}.gds.
# Lengths are in um; every PCell length carries its unit.

import math
import os
import pya

# ---- shdrv_out sizes (ip/shdrv_out.spice): W and L in um, fingers ------------
G1P_W, G1P_L, G1P_NG = 700.0, 0.5, 70     # G1 pull-up
G1N_W, G1N_L, G1N_NG = 100.0, 0.6, 10     # G1 pull-down
G2P_W, G2P_L, G2P_NG = 680.0, 0.5, 68     # G2 pull-up
G2N_W, G2N_L, G2N_NG = 300.0, 0.6, 30     # G2 pull-down

OUT = os.environ.get("LAYOUT_OUT", "build/layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0), "pSD": (14, 0),
    "ThickGateOx": (44, 0), "Recog": (99, 31),     # Recog: the diode datatype
}
LABEL_DT = 25                              # pin text datatype


def um(x):
    return "%gu" % x


def grid(x):
    """Snap to the 5 nm drawing grid."""
    return round(x / 0.005) * 0.005


class Drawer:
    """Shapes and PCells in one top cell, through a transform (mirror)."""

    def __init__(self, ly, top, t=pya.DCplxTrans(), marks=None):
        self.ly, self.top, self.t = ly, top, t
        self.marks = {} if marks is None else marks

    def at(self, t):
        return Drawer(self.ly, self.top, t, self.marks)

    def mark(self, what, x1, y1, x2, y2):
        """Remember a box, in the cell's frame, for the printed figures."""
        self.marks.setdefault(what, []).append(self.t * pya.DBox(x1, y1, x2, y2))

    def region(self, name, reg):
        """Insert a region given in the cell's frame (no transform)."""
        self.top.shapes(self.layer(name)).insert(reg)

    def layer(self, name, dt=None):
        n, d = LAYERS[name]
        return self.ly.layer(n, d if dt is None else dt)

    def box(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
        b = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name)).insert(self.t * b)

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, LABEL_DT)).insert(
            self.t * pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def pcell(self, name, params, x, y, rot=0):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        tr = self.t * pya.DCplxTrans(1, rot, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), tr))
        return cell

    def via(self, x, y, bottom, top, cols=1):
        self.pcell("via_stack", {"vn_columns": cols, "vn_rows": 1,
                                 "b_layer": bottom, "t_layer": top}, x, y)
        # Metal2..Metal4 pads of at least 0.144 um2 (M2.d to M4.d)
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        lo = order.index(bottom)
        hi = order.index(top) if top in order else len(order)
        h = 0.2 + 0.15 * (cols - 1)
        for name in order[max(lo, 1):min(hi + 1, 4)]:
            self.box(name, x - h, y - 0.2, x + h, y + 0.2)

    def polycon(self, x, y):
        """Poly contact: 0.16 um Cont, Metal1 pad 0.32 um square."""
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


# ==============================================================================
# pixel2: two pixels, mirrored about the centre of their shared switch strip
# ==============================================================================
# Pixel 0 is drawn below y = YC and pixel 1 is its mirror image, so both
# storage nodes and both photodiodes see the same wiring. The strip runs along
# y: sn0 G2 pd0 G1 vrst G1 pd1 G2 sn1, its gates horizontal, 4 um wide in x.
# Vertical lines (Metal2): vss g1 g2 vrst vdd col; row lines (Metal4): prst_n
# and rsel_n; capacitor plates on Metal5 (vss) and TopMetal1.

YC = 15.0                      # strip centre, the pixels' boundary
PIX_W = 24.0                   # cell width
XS = 8.0                       # strip: x from XS to XS + 4
LANE = {"vss": 0.5, "g1": 6.8, "g2": 13.0, "vrst": 13.8, "vdd": 14.6, "col": 21.7}
LANE_W = 0.4
XK = 17.75                     # MK's active: 0.65 um from the n-well (NW.d1)
MK_W = 5.0                     # MK's width (ip/pixel2.spice)
XV = 1.7                       # shield's via stack: TopMetal1 1.64 um from the next column's


PD = (0.8, 2.0, 5.8, 7.0)      # photodiode junction, 5 x 5 um (ip/pixel2.spice)
PD_RING = 0.4                  # Metal1 ring just outside the junction
PD_CONT = (0.5, 1.5, 2.5, 3.5, 4.5)   # contact centres along each side, from its corner
WELL_RING = 1.6                # n-well ring bars around MK and MS (P10)


def photodiode(d):
    """Open n+ junction under the diode marker (the kit's dantenna, as LVS
    finds it), with 20 contacts along its edge and a Metal1 ring outside it.

    Only the contacts' Metal1 tabs (0.16 x 0.28 um each) lie over the
    junction: 96 % of it is free of metal. No SalBlock: the kit's LVS drops
    a blocked diode from recognition.
    """
    x1, y1, x2, y2 = PD
    d.box("Activ", x1, y1, x2, y2)
    d.box("Recog", x1 - 0.02, y1 - 0.02, x2 + 0.02, y2 + 0.02)
    r = PD_RING
    d.box("Metal1", x1 - r, y1 - r, x2 + r, y1)
    d.box("Metal1", x1 - r, y2, x2 + r, y2 + r)
    d.box("Metal1", x1 - r, y1, x1, y2)
    d.box("Metal1", x2, y1, x2 + r, y2)
    e, c = 0.07, 0.16              # Cnt.c enclosure, contact size
    tab = e + c + 0.05             # M1.c1 endcap on the inner side
    for o in PD_CONT:
        x, y = x1 + o, y1 + o
        for cx1, cy1, cx2, cy2, mx1, my1, mx2, my2 in (
                (x - c / 2, y1 + e, x + c / 2, y1 + e + c, x - c / 2, y1, x + c / 2, y1 + tab),
                (x - c / 2, y2 - e - c, x + c / 2, y2 - e, x - c / 2, y2 - tab, x + c / 2, y2),
                (x1 + e, y - c / 2, x1 + e + c, y + c / 2, x1, y - c / 2, x1 + tab, y + c / 2),
                (x2 - e - c, y - c / 2, x2 - e, y + c / 2, x2 - tab, y - c / 2, x2, y + c / 2)):
            d.box("Cont", cx1, cy1, cx2, cy2)
            d.box("Metal1", mx1, my1, mx2, my2)
    d.mark("aperture", x1, y1, x2, y2)


def pixel_half(d, n):
    """One pixel below YC in d's frame; n is its index for the row labels."""
    # -- switch strip: M2 (sn to pd, gate G2) then M1 (pd to vrst, gate G1) --
    # pmosHV turned by 90 deg: active x XS..XS+4, y from the given origin.
    sw = {"w": "4u", "l": "0.5u", "ng": "1"}
    d.pcell("pmosHV", sw, XS + 4, YC - 1.91, 90)      # M2: y 13.09..14.27
    d.pcell("pmosHV", sw, XS + 4, YC - 1.03, 90)      # M1: y 13.97..15.15
    y_sn, y_g2, y_pd, y_g1 = YC - 1.76, YC - 1.32, YC - 0.88, YC - 0.44
    # G2 contact at the right end of its gate, to the g2 line
    d.box("GatPoly", XS + 4.0, y_g2 - 0.25, XS + 4.5, y_g2 + 0.25)
    d.polycon(XS + 4.28, y_g2)
    d.box("Metal1", XS + 4.12, y_g2 - 0.16, LANE["g2"] + 0.15, y_g2 + 0.16)
    d.via(LANE["g2"], y_g2, "Metal1", "Metal2")
    # G1 contact at the left end of its gate, to the g1 line
    d.box("GatPoly", XS - 0.5, y_g1 - 0.25, XS, y_g1 + 0.25)
    d.polycon(XS - 0.28, y_g1)
    d.box("Metal1", LANE["g1"] - 0.15, y_g1 - 0.16, XS - 0.12, y_g1 + 0.16)
    d.via(LANE["g1"], y_g1, "Metal1", "Metal2")
    # vrst: centre diffusion to the vrst line
    d.box("Metal1", XS + 4.0, YC - 0.15, LANE["vrst"] + 0.15, YC)   # via on YC
    # sn: storage end out to the left, up to Metal3
    d.box("Metal1", XS - 0.7, y_sn - 0.08, XS, y_sn + 0.08)
    d.via(XS - 0.45, y_sn, "Metal1", "Metal3")
    # pd: to the photodiode on the left
    d.box("Metal1", XS - 0.4, y_pd - 0.3, XS, y_pd + 0.08)
    d.box("Metal1", 5.0, y_pd - 0.3, XS - 0.3, y_pd)
    d.box("Metal1", 5.0, 7.0, 5.3, y_pd)

    # -- MR: storage reset, sn (left) to vrst (right), gate prst_n below --
    d.pcell("pmosHV", {"w": "0.5u", "l": "0.5u", "ng": "1"}, 10.0, 12.3)
    d.box("Metal1", 10.07, 12.8, 10.23, y_sn + 0.08)
    d.box("Metal1", 10.95, 12.4, LANE["vrst"] + 0.15, 12.7)
    d.via(LANE["vrst"], 12.55, "Metal1", "Metal2")
    d.box("GatPoly", 10.34, 11.6, 10.84, 12.3)
    d.polycon(10.59, 11.80)
    d.via(10.59, 11.80, "Metal1", "Metal4")
    d.box("Metal4", 0.0, 11.65, PIX_W, 11.95)
    d.label("Metal4", "prst%d_n" % n, 2.0, 11.80)

    # -- n-well tie on vdd --
    d.pcell("ntap1", {"w": "4u", "l": "1u"}, XS, 10.3)
    d.box("Metal1", XS + 3.7, 10.65, LANE["vdd"] + 0.15, 10.95)
    d.via(LANE["vdd"], 10.8, "Metal1", "Metal2")

    # -- MRS: row select, vdd (left) to fd (right), gate rsel_n above --
    d.pcell("pmosHV", {"w": "2u", "l": "0.5u", "ng": "1"}, 15.2, 11.6)
    d.box("Metal1", LANE["vdd"] - 0.15, 12.9, 15.43, 13.2)
    d.via(LANE["vdd"], 13.05, "Metal1", "Metal2")
    d.box("GatPoly", 15.54, 13.6, 16.04, 14.35)
    d.polycon(15.79, 14.11)
    d.via(15.79, 14.11, "Metal1", "Metal4")
    d.box("Metal4", 0.0, 13.96, PIX_W, 14.26)
    d.label("Metal4", "rsel%d_n" % n, 2.0, 14.11)

    # -- MS: follower, fd (left) to col (right), gate sn above --
    d.pcell("nmosHV", {"w": "4.2u", "l": "0.6u", "ng": "1"}, 19.5, 9.6)
    # fd on Metal2 over MK
    d.via(16.23, 11.85, "Metal1", "Metal2")
    d.via(19.65, 11.85, "Metal1", "Metal2")
    d.box("Metal2", 16.23, 11.7, 19.65, 12.0)
    d.box("Metal1", 20.55, 10.5, LANE["col"] + 0.15, 10.8)    # col
    d.via(LANE["col"], 10.65, "Metal1", "Metal2")
    d.box("GatPoly", 19.84, 13.8, 20.44, 14.45)
    d.polycon(20.14, 14.18)
    d.via(20.14, 14.18, "Metal1", "Metal3")
    # sn on Metal3: strip end to the follower's gate and C1's stack
    d.box("Metal3", XS - 0.6, y_sn - 0.15, 20.29, y_sn + 0.15)
    d.box("Metal3", 19.99, y_sn - 0.15, 20.29, 14.33)

    # -- MK: leak twin, drain (right) on sn, source (left) on vrst, gate on
    # C1's vss plate. Source and drain on two nets: Magic gives a device whose
    # two ends share a net the net's Metal1 as its source junction. vrst
    # reaches the source on Metal1 under the vdd lane. ThickGateOx bridges to
    # MRS's (TGO.e: 0.86 um or merged) and meets its mirror image on YC.
    mk = d.pcell("nmosHV", {"w": um(MK_W), "l": "0.6u", "ng": "1"}, XK, 9.6)
    a = pya.Region(mk.begin_shapes_rec(d.layer("Activ"))).bbox().to_dtype(d.ly.dbu)
    d.mark("n+ on sn", XK + 0.94, 9.6 + a.bottom, XK + a.right, 9.6 + a.top)
    d.via(XK + 1.13, y_sn, "Metal1", "Metal3")
    d.box("Metal1", LANE["vrst"] - 0.15, 9.85, XK + 0.23, 10.15)
    d.via(LANE["vrst"], 10.0, "Metal1", "Metal2")
    d.box("GatPoly", XK + 0.34, 8.75, XK + 0.94, 9.6)
    d.polycon(XK + 0.64, 9.0)
    d.via(XK + 0.64, 9.0, "Metal1", "Metal5")
    d.box("ThickGateOx", 16.9, 9.08, 19.3, YC)

    # -- photodiode D1: an open n+ junction, contacted only along its edge --
    photodiode(d)

    # -- n-well ring at vdd around MK's n+ (on sn) and MS (P10) --
    # Bottom bar under MK and MS, joined to the strip's well on the left;
    # the right bar meets its mirror image, and the strip's well closes the
    # ring on the left. Electrons from the aperture reach the surface inside
    # only by passing under the ring's well.
    w = WELL_RING
    d.box("NWell", 13.9, 7.1, 23.2, 7.1 + w)
    d.box("NWell", 13.9, 7.1 + w, 17.1, 9.7)
    d.box("NWell", 23.2 - w, 7.1 + w, 23.2, YC)
    d.pcell("ntap1", {"w": "2u", "l": "1u"}, 14.2, 7.4)
    d.via(LANE["vdd"], 7.9, "Metal1", "Metal2")

    # -- CD on pd: 6 x 6 um, plate on Metal5 x 6.6..13.8 --
    d.pcell("cmim", {"w": "6u", "l": "6u"}, 7.2, 1.0)
    d.via(4.0, 9.6, "Metal1", "TopMetal1")
    d.box("Metal1", 3.85, 9.45, 5.3, 9.75)
    d.box("TopMetal1", 3.18, 8.78, 9.32, 10.42)
    d.box("TopMetal1", 7.68, 6.0, 9.32, 10.42)

    # -- C1 on sn: 8.2 x 8.2 um, plate on Metal5 x 14.5..23.9 --
    d.pcell("cmim", {"w": "8.2u", "l": "8.2u"}, 15.1, 1.0)
    d.via(18.0, y_sn, "Metal3", "TopMetal1")
    d.box("TopMetal1", 17.18, 8.0, 18.82, y_sn + 0.82)

    # -- substrate tie on vss, with both Metal5 plates tied down to it --
    d.pcell("ptap1", {"w": "23.4u", "l": "1u"}, 0.3, 0.0)
    for x, x1, x2 in ((10.2, 9.6, 10.8), (19.2, 18.6, 19.8)):
        d.box("Metal5", x1, 0.0, x2, 0.6)
        d.via(x, 0.3, "Metal1", "Metal5", cols=2)
    d.via(LANE["vss"], 0.5, "Metal1", "Metal2")

    d.label("Metal1", "pd%d" % n, 5.15, 10.5)


def _pt_box(x, y, b):
    dx = max(b.left - x, 0, x - b.right)
    dy = max(b.bottom - y, 0, y - b.top)
    return math.hypot(dx, dy)


def _pt_seg(x, y, p, q):
    vx, vy = q.x - p.x, q.y - p.y
    t = ((x - p.x) * vx + (y - p.y) * vy) / (vx * vx + vy * vy or 1)
    t = min(1, max(0, t))
    return math.hypot(x - p.x - t * vx, y - p.y - t * vy)


def gap(reg, box, dbu):
    """Smallest distance from a region's edges to a box, um (0 if they touch)."""
    best = float("inf")
    for e in reg.edges().each():
        e = e.to_dtype(dbu)
        if pya.DBox(e.p1, e.p2).overlaps(box) or pya.DBox(e.p1, e.p2).touches(box):
            return 0.0
        best = min(best, _pt_box(e.p1.x, e.p1.y, box), _pt_box(e.p2.x, e.p2.y, box))
        for c in (box.p1, box.p2, pya.DPoint(box.left, box.top), pya.DPoint(box.right, box.bottom)):
            best = min(best, _pt_seg(c.x, c.y, e.p1, e.p2))
    return best


def report_pixel2(ly, top, marks):
    """P10: the aperture, the n+ on sn and the vdd well between them."""
    well = pya.Region(top.begin_shapes_rec(ly.layer(*LAYERS["NWell"]))).merged()
    frame = pya.Region(top.bbox().enlarged(1000, 1000))
    field = (frame - well).merged()           # p-substrate surface, in pieces
    d_ap, d_well_ap, d_well_n = [], [], []
    enclosed = True
    for a in marks["aperture"]:
        d_ap.append(min(math.hypot(max(n.left - a.right, 0, a.left - n.right),
                                   max(n.bottom - a.top, 0, a.bottom - n.top))
                        for n in marks["n+ on sn"]))
        d_well_ap.append(gap(well, a, ly.dbu))
        d_well_n.append(min(gap(well, n, ly.dbu) for n in marks["n+ on sn"]))
        lit = field.interacting(pya.Region(a.to_itype(ly.dbu)))
        for n in marks["n+ on sn"]:
            if not lit.interacting(pya.Region(n.to_itype(ly.dbu))).is_empty():
                enclosed = False
    print("pixel2: aperture edge to the nearest n+ on sn (MK) %.2f um; the vdd n-well "
          "starts %.2f um from the aperture and ends %.2f um from that n+; "
          "every n+ on sn inside the well ring: %s"
          % (min(d_ap), min(d_well_ap), min(d_well_n), "yes" if enclosed else "NO"))


def draw_pixel2(ly):
    top = ly.create_cell("pixel2")
    d = Drawer(ly, top)
    pixel_half(d, 0)
    pixel_half(d.at(pya.DCplxTrans(1, 0, True, 0, 2 * YC)), 1)   # mirror in y
    d.via(LANE["vrst"], YC, "Metal1", "Metal2")
    # one n-well for both pixels' PMOS and the ties
    d.box("NWell", 7.3, 9.7, 17.1, 2 * YC - 9.7)
    # vertical lines, full height
    for net, x in LANE.items():
        d.box("Metal2", x - LANE_W / 2, 0.0, x + LANE_W / 2, 2 * YC)
        d.label("Metal2", net, x, YC + 3.0)
    # light shield: TopMetal2 on vss over all but the two apertures, each
    # open to the cell's left edge (TM2.a: 2 um); the next column's shield
    # closes it there. Tied down to the vss line at mid-height.
    shield = pya.Region(pya.DBox(0, 0, PIX_W, 2 * YC).to_itype(ly.dbu))
    for a in d.marks["aperture"]:
        shield -= pya.Region(pya.DBox(0, a.bottom, a.right, a.top).to_itype(ly.dbu))
    d.region("TopMetal2", shield)
    d.via(XV, YC, "Metal2", "TopMetal2")
    d.box("Metal2", LANE["vss"] - LANE_W / 2, YC - 0.2, XV, YC + 0.2)
    report_pixel2(ly, top, d.marks)
    return top


# ==============================================================================
# shdrv_out: the final inverters of both G-line tapers
# ==============================================================================

# Each inverter is one row: NMOS on the left, PMOS on the right, fingers
# vertical. Sources join a supply bus below the active (taps under it), drains
# rise on columns to the output bus above, and the gates join a poly bar with
# a Metal1 strap between the active and the output bus.
# Straps (Q8), each on several metals joined by via arrays along its length:
#   drain columns  Metal2 + Metal3, 1.0 um (PMOS) and 1.6 um (NMOS)
#   output bus     Metal2 + Metal3 + Metal4, 4 um tall over the whole row;
#                  the pin (where the G line joins) over the PMOS's middle
#   supply bus     Metal1 to Metal4 1.4 um tall, Metal5 + TopMetal1 2.4 um
#   row ties       Metal5 + TopMetal1, 3 um wide every 10 um between the rows'
#                  supply buses where both rows have that supply; the pins.
#                  Narrow, as each one over row 1's columns and bus adds to g1
#                  (8.5 um ties gave g1 109 fF to vdrv against 48 fF before)
# Peak current: about 50 mA for an edge in the channel (Q8), taken for each
# final device. The core_driver bench (lumped line, stiff vdrv) draws up to
# 136 mA at fast_hot; its densities are 2.7 times those printed.
# Sheet resistance (the kit's parasitics/itf/sg13g2_typ.itf): Metal1
# 110 mohm/sq, Metal2 to Metal5 88, TopMetal1 18, TopMetal2 11. Output bus
# (three metals, 29 mohm/sq): from a row's end to the pin about 31 um / 4 um
# = 8 sq, 0.23 ohm, half of it for the mean drain column (the 1.2 um Metal2
# bus before: 4.5 ohm end to end). PMOS drain column: 29 mohm/sq over
# 11 um / 1 um, 0.3 ohm for its 2 fingers. Supply bus: 4.5 mohm/sq in all
# (TopMetal1 three quarters of it); a row end 20 um from its tie, 0.04 ohm.

ROW_GAP = 3.0                  # NMOS active to PMOS active, across the n-well edge
N_X0 = 0.0                     # NMOS active starts here in both rows
VIA_PITCH = 0.5                # Via1 along a drain column
DCOL = {"pmosHV": 1.0, "nmosHV": 1.6}   # drain column width (pitch 1.77 and 2.02 um)
OUT_H = 4.0                    # output bus height
SUP_H = 2.4                    # Metal5 + TopMetal1 supply bus height
TIE_W = 3.0                    # row tie width
I_PK = 50.0                    # mA, an edge's peak through one final device
RSQ = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
       "TopMetal1": 0.018}
THIN = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def via_array(d, via, x1, y1, x2, y2, pitch=0.5, size=0.19, margin=0.1):
    """Square vias over a box, at least margin inside it."""
    room = size + 2 * margin
    nx = max(1, int((x2 - x1 - room) / pitch) + 1)
    ny = max(1, int((y2 - y1 - room) / pitch) + 1)
    xo = x1 + (x2 - x1 - (nx - 1) * pitch) / 2
    yo = y1 + (y2 - y1 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            xc, yc = grid(xo + i * pitch), grid(yo + j * pitch)
            d.box(via, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def topvia1(d, x1, y1, x2, y2):
    """TopVia1 array joining Metal5 and TopMetal1 over a box (TV1.d: 0.42)."""
    via_array(d, "TopVia1", x1, y1, x2, y2, pitch=0.84, size=0.42, margin=0.42)


def fingers(cell, ly):
    """Diffusion column and gate x ranges of a PCell transistor, from its shapes."""
    cols = sorted((b.left, b.right) for b in
                  (s.dbbox() for s in cell.shapes(ly.layer(*LAYERS["Metal1"])).each()))
    gates = sorted((b.left, b.right) for b in
                   (s.dbbox() for s in cell.shapes(ly.layer(*LAYERS["GatPoly"])).each()))
    act = pya.Region(cell.begin_shapes_rec(ly.layer(*LAYERS["Activ"]))).bbox().to_dtype(ly.dbu)
    return cols, gates, act


def comb(d, kind, w, l, ng, x0, y0, ytop):
    """One multi-finger transistor with its source, drain and gate wiring.

    ytop is the top of the row's taller active; gate bar and strap sit above it.
    """
    wf = w / ng
    dc = DCOL[kind]
    cell = d.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x0, y0)
    cols, gates, act = fingers(cell, d.ly)
    assert len(cols) == ng + 1 and len(gates) == ng, (kind, len(cols), len(gates))
    for k, (c1, c2) in enumerate(cols):
        xc = x0 + (c1 + c2) / 2
        if k % 2 == 0:                                  # source: down to the bus
            d.box("Metal1", x0 + c1, y0 - 0.6, x0 + c2, y0)
        else:                                           # drain: column up to the bus
            d.box("Metal1", xc - 0.145, y0, xc + 0.145, y0 + wf)
            for m in ("Metal2", "Metal3"):
                d.box(m, xc - dc / 2, y0 + 0.1, xc + dc / 2, ytop + 1.3)
            via_array(d, "Via2", xc - dc / 2, y0 + 0.1, xc + dc / 2, ytop)
            nv = int((wf - 0.3) / VIA_PITCH) + 1
            yv = grid(y0 + (wf - (nv - 1) * VIA_PITCH) / 2)
            for i in range(nv):
                d.box("Via1", xc - 0.095, yv + i * VIA_PITCH - 0.095,
                      xc + 0.095, yv + i * VIA_PITCH + 0.095)
    # gate bar with a contact over each finger's extension
    d.box("GatPoly", x0 + gates[0][0], y0 + wf + 0.12, x0 + gates[-1][1], ytop + 0.78)
    for g1, g2 in gates:
        xc = x0 + (g1 + g2) / 2
        d.box("Cont", xc - 0.08, ytop + 0.40, xc + 0.08, ytop + 0.56)
    return x0 + act.left, x0 + act.right


def inverter(d, wn, ln, ngn, wp, lp, ngp, y0, y_in, g_out):
    """One final stage; returns the x ranges of the NMOS and PMOS active."""
    wf = math.ceil(max(wn / ngn, wp / ngp) / 0.005) * 0.005
    n1, n2 = comb(d, "nmosHV", wn, ln, ngn, N_X0, y0, y0 + wf)
    p1, p2 = comb(d, "pmosHV", wp, lp, ngp, n2 + ROW_GAP, y0, y0 + wf)
    # supply buses with the taps under them: Metal1 to Metal4, then a
    # taller Metal5 + TopMetal1 pair over them
    for x1, x2 in ((n1, n2), (p1, p2)):
        for m in ("Metal1", "Metal2", "Metal3", "Metal4"):
            d.box(m, x1, y0 - 2.0, x2, y0 - 0.6)
        for v in ("Via1", "Via2", "Via3", "Via4"):
            via_array(d, v, x1, y0 - 2.0, x2, y0 - 0.6)
        for m in ("Metal5", "TopMetal1"):
            d.box(m, x1, y0 - 2.2, x2, y0 - 2.2 + SUP_H)
        topvia1(d, x1, y0 - 2.2, x2, y0 - 2.2 + SUP_H)
    d.pcell("ptap1", {"w": um(n2 - n1), "l": "1u"}, n1, y0 - 2.0)
    d.pcell("ntap1", {"w": um(p2 - p1), "l": "1u"}, p1, y0 - 2.0)
    d.box("NWell", p1 - 0.62, y0 - 2.3, p2 + 0.62, y0 + wp / ngp + 0.62)
    # input strap (Metal1) over both gate bars, output bus (Metal2 to Metal4)
    d.box("Metal1", n1, y0 + wf + 0.32, p2, y0 + wf + 0.64)
    d.label("Metal1", y_in, (n2 + p1) / 2, y0 + wf + 0.48)
    yb = y0 + wf + 1.2
    for m in ("Metal2", "Metal3", "Metal4"):
        d.box(m, n1, yb, p2, yb + OUT_H)
    for v in ("Via2", "Via3"):
        via_array(d, v, n1, yb, p2, yb + OUT_H)
    d.label("Metal4", g_out, (p1 + p2) / 2, yb + OUT_H / 2)
    return (n1, n2), (p1, p2)


def draw_shdrv_out(ly):
    top = ly.create_cell("shdrv_out")
    d = Drawer(ly, top)
    wf1 = math.ceil(max(G1N_W / G1N_NG, G1P_W / G1P_NG) / 0.005) * 0.005
    y1 = 2.2
    y2 = y1 + wf1 + 1.2 + OUT_H + 2.0 + 2.2
    n_1, p_1 = inverter(d, G1N_W, G1N_L, G1N_NG, G1P_W, G1P_L, G1P_NG, y1, "y1", "g1")
    n_2, p_2 = inverter(d, G2N_W, G2N_L, G2N_NG, G2P_W, G2P_L, G2P_NG, y2, "y2", "g2")
    # Metal5 + TopMetal1 ties between the rows' supply buses, 2 um apart
    ties = {}
    for net, (a, b) in (("vss", (max(n_1[0], n_2[0]), min(n_1[1], n_2[1]))),
                        ("vdrv", (max(p_1[0], p_2[0]), min(p_1[1], p_2[1])))):
        n = max(1, int((b - a) / 10.0))
        pitch = (b - a) / n
        h = TIE_W / 2
        ties[net] = []
        for i in range(n):
            xc = round((a + (i + 0.5) * pitch) / 0.05) * 0.05
            ties[net].append((xc - h, xc + h))
            for m in ("Metal5", "TopMetal1"):
                d.box(m, xc - h, y1 - 2.2, xc + h, y2 - 2.2 + SUP_H)
            if i == 0:
                d.label("TopMetal1", net, xc, (y1 + y2) / 2)
    report_straps(ties, {"vss": (n_1, n_2), "vdrv": (p_1, p_2)})
    return top


def stack_density(i, strips):
    """Peak mA/um on each metal of a strap: strips are (metal, width um);
    current divides by sheet conductance."""
    g = sum(w / RSQ[m] for m, w in strips)
    return {m: i / RSQ[m] / g for m, w in strips}


def report_straps(ties, rows):
    """Q8: each strap's peak current density on its most loaded metal.

    A drain column carries its two fingers' share; the output bus half the
    edge each way from its pin; a supply bus, from each tie, the sources
    nearer to that tie than to the next (the ties feed the rows); a tie the
    whole share of its row's sources.
    """
    col_p = 2 * I_PK / min(G1P_NG, G2P_NG)
    col_n = 2 * I_PK / min(G1N_NG, G2N_NG)
    d = {
        "PMOS drain column": stack_density(col_p, [(m, DCOL["pmosHV"]) for m in ("Metal2", "Metal3")]),
        "NMOS drain column": stack_density(col_n, [(m, DCOL["nmosHV"]) for m in ("Metal2", "Metal3")]),
        "output bus": stack_density(I_PK / 2, [(m, OUT_H) for m in ("Metal2", "Metal3", "Metal4")]),
    }
    bus = [(m, 1.4) for m in ("Metal1", "Metal2", "Metal3", "Metal4")] + \
          [("Metal5", SUP_H), ("TopMetal1", SUP_H)]
    for net, segs in rows.items():
        i_bus, share = 0.0, 0.0
        edges = sorted(ties[net])
        for x1, x2 in segs:                          # one row's sources, I_PK in all
            cuts = [x1] + [(edges[k][1] + edges[k + 1][0]) / 2 for k in range(len(edges) - 1)] + [x2]
            for k, (t1, t2) in enumerate(edges):
                lo, hi = max(cuts[k], x1), min(cuts[k + 1], x2)
                i_bus = max(i_bus, I_PK * max(t1 - lo, hi - t2, 0.0) / (x2 - x1))
                share = max(share, (hi - lo) / (x2 - x1))
        d["%s supply bus" % net] = stack_density(i_bus, bus)
        w = min(t2 - t1 for t1, t2 in ties[net])
        d["%s tie" % net] = stack_density(share * I_PK, [("Metal5", w), ("TopMetal1", w)])
    thin = {k: max(v for m, v in dd.items() if m in THIN) for k, dd in d.items()}
    tm1 = {k: dd["TopMetal1"] for k, dd in d.items() if "TopMetal1" in dd}
    worst = max(thin, key=thin.get)
    print("shdrv_out straps at %.0f mA an edge, peak mA/um on Metal1..Metal5: %s; on TopMetal1: %s"
          % (I_PK, ", ".join("%s %.2f" % kv for kv in thin.items()),
             ", ".join("%s %.2f" % kv for kv in tm1.items())))
    print("shdrv_out: narrowest strap %s, %.2f mA/um peak (TopMetal1 at most %.2f mA/um)"
          % (worst, thin[worst], max(tm1.values())))


def main():
    ly = pya.Layout()
    ly.dbu = 0.001
    os.makedirs(OUT, exist_ok=True)
    for draw in (draw_pixel2, draw_shdrv_out):
        top = draw(ly)
        opt = pya.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.select_all_cells = False
        opt.add_cell(top.cell_index())
        ly.write(os.path.join(OUT, top.name + ".gds"), opt)
        print("%s: %.2f x %.2f um" % (top.name, top.dbbox().width(), top.dbbox().height()))


main()
