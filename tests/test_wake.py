# ==============================================================================
# test_wake.py: wake-up time measurement
# ==============================================================================
import numpy as np
import pytest

from meas import wake
from meas.wrdata import MeasurementError, load

STEP = 1e-9


def trace(frame1, frame2, start_at=100e-9):
    """Two frames; frame1 and frame2 give the output in each of their valid windows."""
    time = np.arange(0, 4e-6, STEP)
    start = np.where((time >= start_at) & (time < start_at + 40e-9), 1.2, 0.0)
    valid = np.zeros_like(time)
    out = np.full_like(time, 2.0)
    windows = [(800e-9, 820e-9), (1340e-9, 1360e-9), (3000e-9, 3020e-9), (3540e-9, 3560e-9)]
    levels = list(frame1) + list(frame2)
    for (a, b), level in zip(windows, levels):
        inside = (time >= a) & (time < b)
        valid[inside] = 1.2
        out[inside] = level(time[inside] - a) if callable(level) else level
    return time, start, valid, out


def test_settled_frame_gives_first_valid():
    time, start, valid, out = trace([1.5, 1.4], [1.5, 1.4])
    assert wake.wake_time(time, start, valid, out) == pytest.approx(700e-9, abs=2e-9)


def test_first_pixel_off_moves_to_second():
    time, start, valid, out = trace([1.503, 1.4], [1.5, 1.4])
    assert wake.wake_time(time, start, valid, out) == pytest.approx(1240e-9, abs=2e-9)


def test_settling_inside_window():
    # 4 mV error decaying with 5 ns: inside 1 mV after 5*ln4 = 6.9 ns
    ramp = lambda t: 1.5 + 4e-3 * np.exp(-t / 5e-9)
    time, start, valid, out = trace([ramp, 1.4], [1.5, 1.4])
    assert wake.wake_time(time, start, valid, out) == pytest.approx(707e-9, abs=2e-9)


def test_sign_of_error_does_not_matter():
    for error in (+2e-3, -2e-3):
        time, start, valid, out = trace([1.5 + error, 1.4], [1.5, 1.4])
        assert wake.wake_time(time, start, valid, out) == pytest.approx(1240e-9, abs=2e-9)


def test_error_on_either_pixel_counts():
    # the later of the two windows decides, whichever pixel is off
    early = trace([1.5, 1.4 + 2e-3], [1.5, 1.4])
    late = trace([1.5 + 2e-3, 1.4], [1.5, 1.4])
    assert np.isinf(wake.wake_time(*early))
    assert wake.wake_time(*late) == pytest.approx(1240e-9, abs=2e-9)


def test_half_millivolt_is_settled_but_two_is_not():
    time, start, valid, out = trace([1.5005, 1.4], [1.5, 1.4])
    assert wake.wake_time(time, start, valid, out) == pytest.approx(700e-9, abs=2e-9)
    time, start, valid, out = trace([1.502, 1.402], [1.5, 1.4])
    assert np.isinf(wake.wake_time(time, start, valid, out))


def test_transient_shared_by_both_frames_cancels():
    # a 3 mV hold transient inside every window, the same in both frames
    step = lambda t: 1.5 + 3e-3 * (1 - np.exp(-t / 3e-9))
    time, start, valid, out = trace([step, 1.4], [step, 1.4])
    assert wake.wake_time(time, start, valid, out) == pytest.approx(700e-9, abs=2e-9)


def test_first_frame_after_power_up_is_not_counted():
    # an extra frame ahead, with a wrong output, leaves the result as it was
    time, start, valid, out = trace([1.5, 1.4], [1.5, 1.4], start_at=600e-9)
    early = (time >= 100e-9) & (time < 140e-9)
    start[early] = 1.2
    for a in (300e-9, 400e-9):
        inside = (time >= a) & (time < a + 20e-9)
        valid[inside] = 1.2
        out[inside] = 1.7
    assert wake.wake_time(time, start, valid, out) == pytest.approx(200e-9, abs=2e-9)


def test_missing_window_fails():
    time, start, valid, out = trace([1.5, 1.4], [1.5, 1.4])
    valid[time > 2.9e-6] = 0
    with pytest.raises(MeasurementError):
        wake.wake_time(time, start, valid, out)


def test_missing_start_fails():
    time, start, valid, out = trace([1.5, 1.4], [1.5, 1.4])
    with pytest.raises(MeasurementError):
        wake.wake_time(time, np.zeros_like(start), valid, out)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load(tmp_path / "wake.dat", 3)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("0 0 0 1 0\n1e-9 0 1e-9 x 1e-9 2\n")
    with pytest.raises(MeasurementError):
        load(path, 3)


def test_main_reads_file_and_prints(tmp_path, monkeypatch, capsys):
    time, start, valid, out = trace([1.5, 1.4], [1.5, 1.4])
    table = np.column_stack([time, start, time, valid, time, out])
    np.savetxt(tmp_path / "wake.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 0
    assert "wake_us = 0.70" in capsys.readouterr().out


# ---- frame 1 against frame 2 at the first valid ----
def test_frame_difference_known_answer_and_sign():
    time, start, valid, out = trace([1.5005, 1.4], [1.5, 1.4])
    assert wake.frame_difference(time, valid, out) == pytest.approx(0.5e-3, abs=1e-5)
    time, start, valid, out = trace([1.5, 1.4], [1.5005, 1.4])
    assert wake.frame_difference(time, valid, out) == pytest.approx(-0.5e-3, abs=1e-5)


def test_frame_difference_reads_pixel_0_not_pixel_1():
    time, start, valid, out = trace([1.5, 1.402], [1.5, 1.4])
    assert wake.frame_difference(time, valid, out) == pytest.approx(0.0, abs=1e-6)


def test_frame_difference_needs_two_frames():
    time, start, valid, out = trace([1.5, 1.4], [1.5, 1.4])
    valid[time > 2.5e-6] = 0.0
    with pytest.raises(MeasurementError):
        wake.frame_difference(time, valid, out)
