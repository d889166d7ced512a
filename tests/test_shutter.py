# ==============================================================================
# test_shutter.py: shutter measurement against known responses
# ==============================================================================
import os
import subprocess
import sys

import numpy as np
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
    with pytest.raises(shutter.PointsError, match="line 10"):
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


# ---- closing kick ------------------------------------------------------------
# Held-open reference, read less before its close: pixel 0 kicks 81 mV dark and
# 36 mV lit, 5.0 % of 0.9 V; pixel 1 60 and 42 mV, 2.0 %.
@pytest.mark.parametrize("name, worst", [("shutter_box.txt", 0), ("shutter_box_swapped.txt", 1)])
def test_kick_known_answer_either_order(name, worst):
    figures = shutter.kick_figures(points(name))
    assert figures["kick_dark_mv"] == pytest.approx(81.0, abs=1e-6)
    assert figures["kick_lit_mv"] == pytest.approx(36.0, abs=1e-6)
    assert figures["kick_diff_pct"] == pytest.approx(5.0, abs=1e-6)
    assert figures["kick_diff_pixel%d_pct" % worst] == pytest.approx(5.0, abs=1e-6)
    assert figures["kick_diff_pixel%d_pct" % (1 - worst)] == pytest.approx(2.0, abs=1e-6)


def test_kick_pedestal_cancels():
    plain = shutter.kick_figures(points("shutter_box.txt"))
    raised = shutter.kick_figures(points("shutter_box_pedestal.txt"))
    for name in plain:
        assert raised[name] == pytest.approx(plain[name], rel=1e-6)


# A kick that grows with the stored signal keeps its sign, and the worst pixel
# is the larger one by magnitude: pixel 0 +5.0 %, pixel 1 -6.0 %.
def test_kick_sign_and_worst_by_magnitude():
    data = points("shutter_box.txt")
    lit_pre = data[:, 0] == shutter.OPEN_PRE
    data[lit_pre, 3] = 2.47 - 0.114
    figures = shutter.kick_figures(data)
    assert figures["kick_diff_pixel1_pct"] == pytest.approx(-6.0, abs=1e-6)
    assert figures["kick_diff_pct"] == pytest.approx(-6.0, abs=1e-6)
    assert figures["kick_dark_mv"] == pytest.approx(60.0, abs=1e-6)
    assert figures["kick_lit_mv"] == pytest.approx(114.0, abs=1e-6)


# Read and before-close records exchanged: the kick reverses sign.
def test_kick_swapped_records_reverse():
    data = points("shutter_box.txt")
    kinds = data[:, 0].copy()
    data[kinds == shutter.OPEN_DARK, 0] = shutter.OPEN_DARK_PRE
    data[kinds == shutter.OPEN_DARK_PRE, 0] = shutter.OPEN_DARK
    data[kinds == shutter.OPEN, 0] = shutter.OPEN_PRE
    data[kinds == shutter.OPEN_PRE, 0] = shutter.OPEN
    figures = shutter.kick_figures(data)
    assert figures["kick_dark_mv"] == pytest.approx(-81.0, abs=1e-6)
    assert figures["kick_diff_pct"] == pytest.approx(-5.0, abs=1e-6)


def test_kick_missing_record_fails():
    with pytest.raises(shutter.PointsError, match="before the close"):
        shutter.kick_figures(points("shutter_box_no_preclose.txt"))


def test_kick_repeated_record_fails():
    data = points("shutter_box.txt")
    extra = data[data[:, 0] == shutter.OPEN_PRE]
    with pytest.raises(shutter.PointsError, match="exactly one"):
        shutter.kick_figures(np.vstack([data, extra]))


def test_kick_without_signal_before_close_fails():
    data = points("shutter_box.txt")
    lit_pre = data[:, 0] == shutter.OPEN_PRE
    data[lit_pre, 2:] = data[data[:, 0] == shutter.OPEN_DARK_PRE, 2:]
    with pytest.raises(shutter.PointsError, match="no response before the close"):
        shutter.kick_figures(data)


def test_kind_out_of_range_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("0 1e-09 3.34 3.34\n9 1e-09 3.3 3.3\n")
    with pytest.raises(shutter.PointsError, match="line 2: garbled"):
        shutter.read_points(str(path))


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
    assert "kick_dark_mv = 81\n" in result.stdout
    assert "kick_diff_pct = 5\n" in result.stdout


# A reference that never closes writes no before-close records: no figures.
def test_command_without_closing_reference_fails(tmp_path):
    result = run_case(tmp_path, "shutter_box_no_preclose.txt")
    assert result.returncode != 0
    assert "before the close" in result.stderr
    assert "peak_pct" not in result.stdout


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
