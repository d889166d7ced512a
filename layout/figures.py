# ==============================================================================
# figures.py: pixel2's aperture and shield figures from its GDS
# ==============================================================================
# Run: python3 layout/figures.py build/layout/pixel2.gds [--netlist FILE].
# Prints, as "name = number" lines for signoff/core.toml (Q1):
#   pd_free_pct  junction area free of metal, the worse photodiode. Junction:
#                Activ under the diode marker (Recog 99/31), less pSD. Metal:
#                any of Metal1..Metal5, TopMetal1, TopMetal2 (drawing).
#   shield_pct   storage and switch area under the top shield. Counted: the
#                active of every transistor (an Activ piece that GatPoly
#                crosses: M1, M2, MR, MS, MK, MRS) and the MIM plates (C1,
#                CD). "Under metal": under Metal5, TopMetal1 or TopMetal2,
#                the plates and shield above all routing; Metal1..Metal4 are
#                routing with gaps and are not counted.
# With --netlist (the extracted pixel2), the junctions counted must be the
# extracted dantenna devices, by number and area within 1 %; pd_wiring_ff is
# the extracted wiring capacitance of the larger photodiode net.
# Plain python3 with numpy and scipy (no KLayout): Manhattan polygons only,
# unioned on a grid of their own edges, so areas are exact.

import math
import re
import struct
import sys

import numpy as np
from scipy import ndimage

ACTIV, GATPOLY, PSD, MIM = (1, 0), (5, 0), (14, 0), (36, 0)
DIODE = (99, 31)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
SHIELD = ("Metal5", "TopMetal1", "TopMetal2")


class GdsError(Exception):
    pass


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def _si(v):
    """A SPICE number: 5u, 1.9545e-16, 55f."""
    m = re.match(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", v.lower())
    if not m or m.group(2)[:1] not in SI:
        raise GdsError("not a number: %s" % v)
    return float(m.group(1)) * SI[m.group(2)[:1]]


def netlist_diodes(path):
    """dantenna instances of a SPICE netlist: [(cathode net, area um2)], and
    each net's wiring capacitance (C elements), fF."""
    try:
        text = open(path).read()
    except OSError as e:
        raise GdsError(str(e))
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    diodes, cap = [], {}
    for line in lines:
        tok = line.split()
        if tok[0][0] in "Xx" and "dantenna" in tok:
            i = tok.index("dantenna")
            par = dict(t.split("=", 1) for t in tok[i + 1:] if "=" in t)
            diodes.append((tok[2], _si(par["w"]) * _si(par["l"]) * 1e12))
        elif tok[0][0] in "Cc" and len(tok) >= 4:
            for net in tok[1:3]:
                cap[net] = cap.get(net, 0.0) + _si(tok[3]) * 1e15
    return diodes, cap


# ---- GDS stream: boundaries, boxes, paths and references ----------------------
def _records(data):
    i = 0
    while i < len(data):
        if i + 4 > len(data):
            raise GdsError("truncated record header at byte %d" % i)
        n, rtype, dtype = struct.unpack(">HBB", data[i:i + 4])
        if n < 4 or i + n > len(data):
            raise GdsError("bad record length %d at byte %d" % (n, i))
        yield rtype, dtype, data[i + 4:i + n]
        i += n
        if rtype == 0x04:                                  # ENDLIB
            return
    raise GdsError("no ENDLIB")


def _real8(b):
    """GDS 8-byte excess-64 base-16 real."""
    if b[0] & 0x7f == 0 and not any(b[1:]):
        return 0.0
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7f) - 64
    mant = int.from_bytes(b[1:8], "big") / float(1 << 56)
    return sign * mant * 16.0 ** exp


def read_gds(path):
    """Cells of a GDS file: {name: {"shapes": [(layer, dt, [(x,y)...])], "refs": [...]}}, and um per unit."""
    try:
        data = open(path, "rb").read()
    except OSError as e:
        raise GdsError(str(e))
    cells, cur, el, unit = {}, None, None, None
    for rtype, dtype, body in _records(data):
        if rtype == 0x03:                                  # UNITS
            unit = _real8(body[8:16]) * 1e6                # metres per unit -> um
        elif rtype == 0x06:                                # STRNAME
            cur = {"shapes": [], "refs": []}
            cells[body.rstrip(b"\0").decode("ascii", "replace")] = cur
        elif rtype in (0x08, 0x2d, 0x09):                  # BOUNDARY, BOX, PATH
            el = {"kind": rtype, "layer": None, "dt": 0, "xy": None, "width": 0}
        elif rtype in (0x0a, 0x0b):                        # SREF, AREF
            el = {"kind": rtype, "sname": None, "xy": None, "mirror": False,
                  "angle": 0.0, "mag": 1.0, "colrow": (1, 1)}
        elif rtype in (0x0c, 0x15):                        # TEXT, NODE: skipped
            el = {"kind": rtype}
        elif el is not None and rtype == 0x0d:
            el["layer"] = struct.unpack(">h", body)[0]
        elif el is not None and rtype in (0x0e, 0x2e):     # DATATYPE, BOXTYPE
            el["dt"] = struct.unpack(">h", body)[0]
        elif el is not None and rtype == 0x0f:             # WIDTH
            el["width"] = struct.unpack(">i", body)[0]
        elif el is not None and rtype == 0x10:             # XY
            v = struct.unpack(">%di" % (len(body) // 4), body)
            el["xy"] = list(zip(v[0::2], v[1::2]))
        elif el is not None and rtype == 0x12:             # SNAME
            el["sname"] = body.rstrip(b"\0").decode("ascii", "replace")
        elif el is not None and rtype == 0x1a:             # STRANS
            el["mirror"] = bool(body[0] & 0x80)
        elif el is not None and rtype == 0x1b:             # MAG
            el["mag"] = _real8(body)
        elif el is not None and rtype == 0x1c:             # ANGLE
            el["angle"] = _real8(body)
        elif el is not None and rtype == 0x13:             # COLROW
            el["colrow"] = struct.unpack(">hh", body)
        elif rtype == 0x11:                                # ENDEL
            if cur is None or el is None:
                raise GdsError("element outside a cell")
            if el["kind"] in (0x08, 0x2d) and el["xy"]:
                cur["shapes"].append((el["layer"], el["dt"], el["xy"][:-1]))
            elif el["kind"] == 0x09 and el["xy"]:
                cur["shapes"].extend((el["layer"], el["dt"], p) for p in _path_boxes(el))
            elif el["kind"] in (0x0a, 0x0b):
                cur["refs"].append(el)
            el = None
    if unit is None or not cells:
        raise GdsError("no UNITS or no cell")
    return cells, unit


def _path_boxes(el):
    """A Manhattan path as boxes (flush ends)."""
    h, out = el["width"] / 2, []
    for (x1, y1), (x2, y2) in zip(el["xy"], el["xy"][1:]):
        if x1 != x2 and y1 != y2:
            raise GdsError("non-Manhattan path")
        xa, xb, ya, yb = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        if y1 == y2:
            ya, yb = ya - h, yb + h
        else:
            xa, xb = xa - h, xb + h
        out.append([(xa, ya), (xb, ya), (xb, yb), (xa, yb)])
    return out


def _trans(el):
    """Placement of a reference as a function of a point."""
    if el["angle"] % 90 or el["mag"] != 1.0:
        raise GdsError("reference at %g deg or magnification %g" % (el["angle"], el["mag"]))
    k = int(round(el["angle"] / 90)) % 4
    c, s = [(1, 0), (0, 1), (-1, 0), (0, -1)][k]
    m = -1 if el["mirror"] else 1

    def f(p, dx, dy):
        x, y = p[0], m * p[1]
        return (c * x - s * y + dx, s * x + c * y + dy)
    return f


def flatten(cells, top=None):
    """Polygons of the top cell with every reference placed: {(layer, dt): [poly]}."""
    if top is None:
        used = {r["sname"] for c in cells.values() for r in c["refs"]}
        tops = [n for n in cells if n not in used and n != "$$$CONTEXT_INFO$$$"]
        if len(tops) != 1:
            raise GdsError("top cells: %s" % tops)
        top = tops[0]
    out = {}

    def walk(name, place, depth):
        if depth > 50 or name not in cells:
            raise GdsError("missing or recursive cell %s" % name)
        cell = cells[name]
        for layer, dt, poly in cell["shapes"]:
            out.setdefault((layer, dt), []).append([place(p) for p in poly])
        for r in cell["refs"]:
            f = _trans(r)
            x0, y0 = r["xy"][0]
            offsets = [(0, 0)]
            if r["kind"] == 0x0b:
                cols, rows = r["colrow"]
                (xc, yc), (xr, yr) = r["xy"][1], r["xy"][2]
                offsets = [(i * (xc - x0) // cols + j * (xr - x0) // rows,
                            i * (yc - y0) // cols + j * (yr - y0) // rows)
                           for i in range(cols) for j in range(rows)]
            for ox, oy in offsets:
                walk(r["sname"], lambda p, f=f, ox=ox, oy=oy: place(f(p, x0 + ox, y0 + oy)),
                     depth + 1)
    walk(top, lambda p: p, 0)
    return out


# ---- union masks on the grid of all edges --------------------------------------
class Grid:
    def __init__(self, polys):
        xs = {p[0] for poly in polys for p in poly}
        ys = {p[1] for poly in polys for p in poly}
        self.xs, self.ys = np.array(sorted(xs)), np.array(sorted(ys))
        self.cell = np.outer(np.diff(self.ys), np.diff(self.xs)).astype(float)

    def mask(self, polys):
        """Union of Manhattan polygons, as a boolean array of grid cells."""
        d = np.zeros((len(self.ys) - 1, len(self.xs)), dtype=np.int32)
        for poly in polys:
            area2 = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(poly, poly[1:] + poly[:1]))
            if area2 == 0:
                continue
            sign = 1 if area2 > 0 else -1                   # counter-clockwise: +1
            for (x1, y1), (x2, y2) in zip(poly, poly[1:] + poly[:1]):
                if x1 != x2 and y1 != y2:
                    raise GdsError("non-Manhattan edge (%d,%d)-(%d,%d)" % (x1, y1, x2, y2))
                if x1 != x2:
                    continue
                j1, j2 = np.searchsorted(self.ys, [min(y1, y2), max(y1, y2)])
                i = np.searchsorted(self.xs, x1)
                # left edge of a ccw polygon runs downward
                d[j1:j2, i] += sign * (1 if y2 < y1 else -1)
        return np.cumsum(d, axis=1)[:, :-1] > 0

    def area(self, m):
        return float(self.cell[m].sum())


def figures(path):
    cells, unit = read_gds(path)
    shapes = flatten(cells)
    get = lambda key: shapes.get(key, [])
    names = [ACTIV, GATPOLY, PSD, MIM, DIODE] + list(METALS.values())
    grid = Grid([p for k in names for p in get(k)])
    if len(grid.xs) < 2 or len(grid.ys) < 2:
        raise GdsError("no geometry")
    um2 = unit * unit
    activ, gate, psd = grid.mask(get(ACTIV)), grid.mask(get(GATPOLY)), grid.mask(get(PSD))
    metal = np.zeros_like(activ)
    for key in METALS.values():
        metal |= grid.mask(get(key))
    shield = np.zeros_like(activ)
    for name in SHIELD:
        shield |= grid.mask(get(METALS[name]))

    out = {}
    # photodiodes: one a diode marker
    diodes = get(DIODE)
    if not diodes:
        raise GdsError("no diode marker (Recog 99/31)")
    free = []
    for k, marker in enumerate(diodes):
        junction = grid.mask([marker]) & activ & ~psd
        a = grid.area(junction)
        if a <= 0:
            raise GdsError("diode marker %d holds no n+ active" % k)
        free.append(100.0 * grid.area(junction & ~metal) / a)
        out["pd%d_area_um2" % k] = a * um2
        out["pd%d_free_pct" % k] = free[-1]
    out["pd_free_pct"] = min(free)

    # transistor actives (Activ pieces that a gate crosses) and MIM plates
    pieces, n = ndimage.label(activ & ~grid.mask(diodes))
    crossed = np.unique(pieces[activ & gate])
    nodes = np.isin(pieces, crossed[crossed > 0]) | grid.mask(get(MIM))
    a = grid.area(nodes)
    if a <= 0:
        raise GdsError("no transistor active or MIM plate")
    out["nodes_area_um2"] = a * um2
    out["shield_pct"] = 100.0 * grid.area(nodes & shield) / a
    fets = nodes & activ
    out["fets_shield_pct"] = 100.0 * grid.area(fets & shield) / grid.area(fets)
    return out


def check_netlist(out, path):
    """The junctions counted are the extracted photodiodes."""
    diodes, cap = netlist_diodes(path)
    drawn = sorted(v for k, v in out.items() if k.startswith("pd") and k.endswith("_area_um2"))
    found = sorted(a for _, a in diodes)
    if len(drawn) != len(found) or any(abs(a - b) > 0.01 * b for a, b in zip(drawn, found)):
        raise GdsError("junctions %s um2 against extracted dantenna %s um2" % (drawn, found))
    out["pd_wiring_ff"] = max(cap.get(net, 0.0) for net, _ in diodes)


def main(argv):
    args = argv[1:]
    netlist = None
    if len(args) == 3 and args[1] == "--netlist":
        netlist = args[2]
        args = args[:1]
    if len(args) != 1:
        print("usage: figures.py PIXEL.gds [--netlist FILE]", file=sys.stderr)
        return 2
    try:
        out = figures(args[0])
        if netlist is not None:
            check_netlist(out, netlist)
    except (GdsError, struct.error, UnicodeDecodeError, ValueError, KeyError) as e:
        print("figures.py: %s: %s" % (args[0], e), file=sys.stderr)
        return 1
    for k, v in out.items():
        if not math.isfinite(v):
            print("figures.py: %s is not finite" % k, file=sys.stderr)
            return 1
        print("%s = %.4g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
