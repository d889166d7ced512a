# ==============================================================================
# test_shutter.py: shutter measurement against known responses
# ==============================================================================
import os
import subprocess
import sys

import pytest

from meas import shutter

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def points(name):
    return shutter.read_points(os.path.join(CASES, name))


# ---- sweep -------------------------------------------------------------------
# Pixel 0: half levels at 0.30 and 1.00 ns, 0.80 V against 0.90 V held open.
# Pixel 1: half levels at 0.40 and 1.00 ns, 0.70 V against 0.80 V held open.
def test_box_response():
    figures = shutter.shutter_figures(points("shutter_box.txt"))
    assert figures["fwhm_pixel0_ns"] == pytest.approx(0.70, abs=1e-6)
    assert figures["fwhm_pixel1_ns"] == pytest.approx(0.60, abs=1e-6)
    assert figures["peak_pixel0_pct"] == pytest.approx(100 * 0.8 / 0.9, abs=1e-3)
    assert figures["peak_pixel1_pct"] == pytest.approx(87.5, abs=1e-3)


@pytest.mark.parametrize("name", ["shutter_box.txt", "shutter_box_swapped.txt"])
def test_worse_pixel_either_order(name):
    figures = shutter.shutter_figures(points(name))
    assert figures["fwhm_ns"] == pytest.approx(0.70, abs=1e-6)
    assert figures["peak_pct"] == pytest.approx(87.5, abs=1e-3)


def test_pedestal_cancels():
    plain = shutter.shutter_figures(points("shutter_box.txt"))
    raised = shutter.shutter_figures(points("shutter_box_pedestal.txt"))
    for name in ("fwhm_ns", "peak_pct"):
        assert raised[name] == pytest.approx(plain[name], rel=1e-6)


def test_missing_dark_run_fails():
    with pytest.raises(shutter.PointsError, match="dark"):
        shutter.shutter_figures(points("shutter_box_no_dark.txt"))


def test_garbled_line_fails():
    with pytest.raises(shutter.PointsError, match="line 8"):
        points("shutter_box_garbled.txt")


def test_sweep_must_enclose_response():
    data = points("shutter_box.txt")
    cut = data[(data[:, 0] != shutter.SWEEP) | (data[:, 1] < 0.9e-9)]
    with pytest.raises(shutter.PointsError, match="enclose"):
        shutter.shutter_figures(cut)


def test_inverted_response_fails():
    data = points("shutter_box.txt")
    dark = data[data[:, 0] == shutter.DARK][0, 2:]
    sweep = data[:, 0] == shutter.SWEEP
    data[sweep, 2:] = 2 * dark - data[sweep, 2:]
    with pytest.raises(shutter.PointsError, match="positive peak"):
        shutter.shutter_figures(data)


# Sweep points all at the dark level but one of 0.1 mV: M2 never opened.
def test_closed_shutter_reads_zero():
    figures = shutter.shutter_figures(points("shutter_closed.txt"))
    assert figures["peak_pct"] == 0
    assert figures["responding_pixels"] == 0
    assert "fwhm_ns" not in figures


def test_one_closed_pixel_gives_no_width():
    data = points("shutter_box.txt")
    dark = data[data[:, 0] == shutter.DARK][0, 2:]
    sweep = data[:, 0] == shutter.SWEEP
    data[sweep, 3] = dark[1]
    figures = shutter.shutter_figures(data)
    assert figures["peak_pct"] == 0
    assert figures["responding_pixels"] == 1
    assert figures["fwhm_pixel0_ns"] == pytest.approx(0.70, abs=1e-6)
    assert "fwhm_ns" not in figures


# ---- leak --------------------------------------------------------------------
# In-window peaks 0.8 and 0.7 V; before 0.5 % on both; after 1.0 % and 2.0 %;
# over-range -2.0 % and 1.0 %.
@pytest.mark.parametrize("name", ["shutter_leak.txt", "shutter_leak_swapped.txt"])
def test_leak_worse_pixel(name):
    figures = shutter.leak_figures(points(name))
    assert figures["before_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["after_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["overrange_pct"] == pytest.approx(2.0, abs=1e-3)


def test_leak_pedestal_cancels():
    figures = shutter.leak_figures(points("shutter_leak_pedestal.txt"))
    assert figures["before_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["after_pct"] == pytest.approx(2.0, abs=1e-3)


def test_leak_missing_dark_run_fails():
    with pytest.raises(shutter.PointsError, match="dark"):
        shutter.leak_figures(points("shutter_leak_no_dark.txt"))


# ---- command line ------------------------------------------------------------
def run_case(folder, case):
    with open(os.path.join(CASES, case)) as source:
        (folder / "shutter_points.txt").write_text(source.read())
    return run(folder)


def run(folder, *mode):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.shutter", *mode], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    result = run_case(tmp_path, "shutter_box.txt")
    assert result.returncode == 0
    assert "fwhm_ns = 0.7\n" in result.stdout
    assert "peak_pct = 87.5\n" in result.stdout


def test_command_closed_shutter(tmp_path):
    result = run_case(tmp_path, "shutter_closed.txt")
    assert result.returncode == 0
    assert "peak_pct = 0\n" in result.stdout
    assert "fwhm_ns" not in result.stdout
    assert "no response" in result.stderr


def test_command_missing_file_fails(tmp_path):
    result = run(tmp_path, "leak")
    assert result.returncode != 0
    assert "no points file" in result.stderr
