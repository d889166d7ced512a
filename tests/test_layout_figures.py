# ==============================================================================
# test_layout_figures.py: aperture and shield figures on drawn test cells
# ==============================================================================
# Each case writes a small GDS in code (no GDS is committed) with a 5 x 5 um
# photodiode (Activ under the diode marker) and known metal over it.
import os
import struct
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import figures  # noqa: E402

ACTIV, GATPOLY, PSD, MIM, DIODE = (1, 0), (5, 0), (14, 0), (36, 0), (99, 31)
M1, M3, M5, TM1, TM2 = (8, 0), (30, 0), (67, 0), (126, 0), (134, 0)
U = 1000                                   # database units per um (1 nm)


# ---- a minimal GDS writer -------------------------------------------------------
def rec(rtype, dtype, body=b""):
    return struct.pack(">HBB", 4 + len(body), rtype, dtype) + body


def real8(x):
    """GDS excess-64 real (positive values only)."""
    if x == 0:
        return bytes(8)
    e = 64
    while x >= 1:
        x, e = x / 16, e + 1
    while x < 1 / 16:
        x, e = x * 16, e - 1
    return bytes([e]) + int(x * (1 << 56)).to_bytes(7, "big")


def name(s):
    b = s.encode()
    return b + b"\0" * (len(b) % 2)


def boundary(layer, box, ccw=True):
    x1, y1, x2, y2 = (int(round(v * U)) for v in box)
    pts = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
    if not ccw:
        pts = pts[::-1]
    pts.append(pts[0])
    xy = b"".join(struct.pack(">ii", x, y) for x, y in pts)
    return (rec(0x08, 0) + rec(0x0d, 2, struct.pack(">h", layer[0])) +
            rec(0x0e, 2, struct.pack(">h", layer[1])) + rec(0x10, 3, xy) + rec(0x11, 0))


def sref(cell, x, y, angle=0, mirror=False):
    body = rec(0x0a, 0) + rec(0x12, 6, name(cell))
    if angle or mirror:
        body += rec(0x1a, 1, struct.pack(">H", 0x8000 if mirror else 0))
        if angle:
            body += rec(0x1c, 5, real8(angle))
    return body + rec(0x10, 3, struct.pack(">ii", int(x * U), int(y * U))) + rec(0x11, 0)


def gds(cells):
    """cells: {name: [element bytes]}, the last one the top."""
    out = rec(0x00, 2, struct.pack(">h", 600)) + rec(0x01, 2, bytes(24))
    out += rec(0x02, 6, name("TEST")) + rec(0x03, 5, real8(1e-3) + real8(1e-9))
    for n, els in cells.items():
        out += rec(0x05, 2, bytes(24)) + rec(0x06, 6, name(n)) + b"".join(els) + rec(0x07, 0)
    return out + rec(0x04, 0)


def diode(x=0.0, y=0.0):
    return [boundary(ACTIV, (x, y, x + 5, y + 5)),
            boundary(DIODE, (x - 0.02, y - 0.02, x + 5.02, y + 5.02))]


def fet(x=10.0, y=0.0):
    """A 4 x 2 um active crossed by a gate, and a tap that no gate crosses."""
    return [boundary(ACTIV, (x, y, x + 4, y + 2)), boundary(GATPOLY, (x + 1.8, y - 0.3, x + 2.2, y + 2.3)),
            boundary(ACTIV, (x, y + 4, x + 4, y + 5))]


def run(tmp_path, cells):
    path = tmp_path / "cell.gds"
    path.write_bytes(gds(cells))
    return figures.figures(str(path))


# ---- aperture ---------------------------------------------------------------------
def test_open_diode(tmp_path):
    f = run(tmp_path, {"top": diode() + fet()})
    assert f["pd_free_pct"] == pytest.approx(100.0)
    assert f["pd0_area_um2"] == pytest.approx(25.0)


def test_plate_over_half(tmp_path):
    f = run(tmp_path, {"top": diode() + fet() + [boundary(M1, (-1, -1, 2.5, 6))]})
    assert f["pd_free_pct"] == pytest.approx(50.0)


def test_layers_union_not_sum(tmp_path):
    # Metal3 and TopMetal2 over the same left half, TopMetal1 (clockwise) over
    # half of the other half: 75 % covered.
    plates = [boundary(M3, (0, 0, 2.5, 5)), boundary(TM2, (-3, -3, 2.5, 8)),
              boundary(TM1, (2.5, 0, 5, 2.5), ccw=False)]
    f = run(tmp_path, {"top": diode() + fet() + plates})
    assert f["pd_free_pct"] == pytest.approx(25.0)


def test_worse_photodiode_counts(tmp_path):
    f = run(tmp_path, {"top": diode() + diode(0, 10) + fet() + [boundary(M5, (0, 10, 5, 11.25))]})
    assert f["pd0_free_pct"] == pytest.approx(100.0)
    assert f["pd1_free_pct"] == pytest.approx(75.0)
    assert f["pd_free_pct"] == pytest.approx(75.0)


@pytest.mark.parametrize("angle,mirror", [(0, False), (90, False), (180, True), (270, True)])
def test_placed_subcell(tmp_path, angle, mirror):
    # the plate covers the diode's x < 1 strip in the subcell's own frame
    sub = diode() + [boundary(M1, (0, 0, 1, 5))]
    f = run(tmp_path, {"pd": sub, "top": fet(20, 20) + [sref("pd", 7, 3, angle, mirror)]})
    assert f["pd_free_pct"] == pytest.approx(80.0)


# ---- shield ---------------------------------------------------------------------
def test_shield_half_of_active(tmp_path):
    # TopMetal2 over half the transistor's 8 um2; the tap is not counted
    f = run(tmp_path, {"top": diode() + fet() + [boundary(TM2, (10, 0, 12, 5))]})
    assert f["nodes_area_um2"] == pytest.approx(8.0)
    assert f["shield_pct"] == pytest.approx(50.0)


def test_shield_counts_mim_and_not_lower_metal(tmp_path):
    # MIM 4 um2 under Metal5; the transistor under Metal3 only (not a shield)
    els = diode() + fet() + [boundary(MIM, (20, 0, 22, 2)), boundary(M5, (19.5, -0.5, 22.5, 2.5)),
                             boundary(M3, (9, -1, 15, 3))]
    f = run(tmp_path, {"top": els})
    assert f["nodes_area_um2"] == pytest.approx(12.0)
    assert f["shield_pct"] == pytest.approx(100.0 * 4 / 12)


# ---- inputs that must fail -------------------------------------------------------------
def script(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "figures.py"), str(path)],
                          capture_output=True, text=True)


def test_missing_gds_fails(tmp_path):
    r = script(tmp_path / "none.gds")
    assert r.returncode != 0 and "=" not in r.stdout


@pytest.mark.parametrize("cut", [7, 200, -6])
def test_garbled_gds_fails(tmp_path, cut):
    data = gds({"top": diode() + fet()})
    path = tmp_path / "cut.gds"
    path.write_bytes(data[:cut])
    r = script(path)
    assert r.returncode != 0 and "=" not in r.stdout


def test_noise_fails(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(bytes(range(256)) * 4)
    assert script(path).returncode != 0


def test_no_diode_fails(tmp_path):
    path = tmp_path / "nodiode.gds"
    path.write_bytes(gds({"top": fet()}))
    r = script(path)
    assert r.returncode != 0 and "diode" in r.stderr


def test_script_prints_figures(tmp_path):
    path = tmp_path / "ok.gds"
    path.write_bytes(gds({"top": diode() + fet() + [boundary(M1, (-1, -1, 2.5, 6))]}))
    r = script(path)
    assert r.returncode == 0
    assert "pd_free_pct = 50" in r.stdout


# ---- the extracted netlist -------------------------------------------------------------
def two_diodes(tmp_path):
    path = tmp_path / "two.gds"
    path.write_bytes(gds({"top": diode() + diode(0, 10) + fet()}))
    return path


def test_netlist_matches(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "figures.py"), str(two_diodes(tmp_path)),
                        "--netlist", os.path.join(CASES, "pixel2_netlist.spice")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "pd_wiring_ff = 5" in r.stdout


@pytest.mark.parametrize("netlist", ["pixel2_netlist_small.spice", "no_such_netlist.spice"])
def test_netlist_mismatch_fails(tmp_path, netlist):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "figures.py"), str(two_diodes(tmp_path)),
                        "--netlist", os.path.join(CASES, netlist)], capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout
