# ==============================================================================
# diffusion.py: share of the aperture's charge that n+ on sn collects
# ==============================================================================
# Run: python3 layout/diffusion.py build/layout/pixel2.gds. An estimate (P10)
# of the share of photodiode 0's charge that MK's n+ (on sn) collects:
# steady-state electron diffusion in the p-substrate under pixel2, lit
# through photodiode 0's junction, on a 0.5 um grid. Sinks (electron density
# 0) are the depleted volumes: n+ junctions to XJ_N + W_DEP deep, n-wells to
# XJ_W + W_DEP; the surface elsewhere, the cell's sides (a tiled array) and
# the bottom at DEPTH reflect; electrons recombine over L_N. n+ is active
# outside pSD, poly and the wells; MK's drain, the only n+ on sn, is the
# right-hand of its two pieces, and its source (on vrst) counts with the
# other n+. Depths and L_N are estimates, not kit data.

import sys

import numpy as np
from scipy import ndimage, sparse
from scipy.sparse import linalg

import figures

H = 0.5                       # grid, um
DEPTH = 40.0                  # substrate modelled, um
XJ_N, XJ_W = 0.2, 1.5         # n+ and n-well junction depths, um (estimates)
W_DEP = 1.5                   # depletion below a junction at about 3 V, p-sub 1e15 cm-3
L_N = 100.0                   # electron diffusion length in the substrate, um
ABSORB = {"550nm": 1.5, "850nm": 18.0}   # absorption depth in silicon, um
NWELL, ACTIV, PSD, DIODE, POLY = (31, 0), (1, 0), (14, 0), (99, 31), (5, 0)


def raster(polys, unit, nx, ny):
    """Manhattan polygons on the H grid (cell centres), boolean [ny, nx]."""
    xs = (np.arange(nx) + 0.5) * H
    ys = (np.arange(ny) + 0.5) * H
    m = np.zeros((ny, nx), dtype=np.int32)
    for poly in polys:
        pts = [(x * unit, y * unit) for x, y in poly]
        area2 = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(pts, pts[1:] + pts[:1]))
        sign = 1 if area2 > 0 else -1
        for (x1, y1), (x2, y2) in zip(pts, pts[1:] + pts[:1]):
            if x1 != x2:
                continue
            rows = (ys > min(y1, y2)) & (ys < max(y1, y2))
            cols = xs > x1
            m[np.ix_(rows, cols)] += sign * (1 if y2 < y1 else -1)
    return m > 0


def solve(gds, lam):
    """Shares of the generated charge reaching pd0 (1), MK (2) and all else (3)."""
    cells, unit = figures.read_gds(gds)
    shapes = figures.flatten(cells)
    allp = [p for k in (NWELL, ACTIV, PSD, DIODE) for p in shapes.get(k, [])]
    xmax = max(x for p in allp for x, _ in p) * unit
    ymax = max(y for p in allp for _, y in p) * unit
    nx, ny, nz = int(np.ceil(xmax / H)), int(np.ceil(ymax / H)), int(DEPTH / H)
    well = raster(shapes.get(NWELL, []), unit, nx, ny)
    nplus = (raster(shapes.get(ACTIV, []), unit, nx, ny) & ~raster(shapes.get(PSD, []), unit, nx, ny)
             & ~raster(shapes.get(POLY, []), unit, nx, ny) & ~well)
    markers = shapes[DIODE]
    pd = [raster([m], unit, nx, ny) & nplus for m in markers]
    lit = pd[0]                                        # light on photodiode 0
    other = nplus & ~np.any(pd, axis=0)                # MK and MS junctions
    # MK: the four n+ pieces nearest the left edge (MS lies right of them),
    # each MK's source (left, on vrst) and drain (right, on sn); the drains
    # are the two right-hand ones.
    lab, n = ndimage.label(other)
    cx = [np.mean(np.nonzero(lab == i + 1)[1]) for i in range(n)]
    order = sorted(range(n), key=lambda i: cx[i])
    if n < 4:
        raise RuntimeError("fewer than four n+ pieces outside the photodiodes")
    mk = np.zeros_like(other)
    for i in sorted(order[:4], key=lambda i: cx[i])[2:]:   # MK0's and MK1's drains
        mk |= lab == i + 1
    z = (np.arange(nz) + 0.5) * H
    sink = np.zeros((nz, ny, nx), dtype=np.int8)       # 0 free, 1 pd0, 2 MK, 3 other
    dj = z < XJ_N + W_DEP
    dw = z < XJ_W + W_DEP
    sink[dw[:, None, None] & well[None]] = 3
    sink[dj[:, None, None] & other[None]] = 3
    for k, p in enumerate(pd):
        sink[dj[:, None, None] & p[None]] = 1 if k == 0 else 3
    sink[dj[:, None, None] & mk[None]] = 2
    # generation: exp(-z/lam) under the lit junction, normalised to 1
    g = np.exp(-z / lam)[:, None, None] * lit[None]
    g /= g.sum()
    direct = {k: g[sink == k].sum() for k in (1, 2, 3)}   # absorbed in a depletion region
    free = sink == 0
    idx = -np.ones(sink.shape, dtype=np.int64)
    idx[free] = np.arange(free.sum())
    nfree = int(free.sum())
    rows, cols, vals = [], [], []
    diag = np.full(nfree, H * H / L_N ** 2)
    flux = {1: [], 2: [], 3: []}
    for axis in range(3):
        for step in (1, -1):
            a = np.moveaxis(idx, axis, 0)
            s = np.moveaxis(sink, axis, 0)
            src = a[1:] if step == -1 else a[:-1]
            dst = a[:-1] if step == -1 else a[1:]
            sdst = s[:-1] if step == -1 else s[1:]
            ok = src >= 0
            # neighbour free: coupling; neighbour a sink: loss to it
            both = ok & (dst >= 0)
            rows.append(src[both]); cols.append(dst[both]); vals.append(-np.ones(both.sum()))
            np.add.at(diag, src[both], 1.0)
            tosink = ok & (dst < 0)
            np.add.at(diag, src[tosink], 1.0)
            for k in (1, 2, 3):
                flux[k].append(src[ok & (sdst == k)])
    A = sparse.csr_matrix((np.concatenate(vals), (np.concatenate(rows), np.concatenate(cols))),
                          shape=(nfree, nfree)) + sparse.diags(diag)
    b = g[free] * H * H
    n, info = linalg.cg(A, b, rtol=1e-10, maxiter=20000, M=sparse.diags(1 / diag))
    if info != 0:
        raise RuntimeError("cg did not converge")
    got = {k: direct[k] + sum(n[c].sum() for c in flux[k]) / (H * H) for k in (1, 2, 3)}
    return got


def main(argv):
    for name, lam in ABSORB.items():
        got = solve(argv[1], lam)
        print("%s: of the charge generated, pd %.3g, wells and other n+ %.3g, recombined %.3g; "
              "MK (n+ on sn) %.3g %% of pd's" % (name, got[1], got[3], 1 - sum(got.values()),
                                                 100 * got[2] / got[1]))


if __name__ == "__main__":
    main(sys.argv)
