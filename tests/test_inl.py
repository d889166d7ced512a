# ==============================================================================
# test_inl.py: cases for the CDS linearity measurement
# ==============================================================================
import numpy as np
import pytest

from meas import inl
from meas.wrdata import MeasurementError

TIMES = {"t_before": 0.2e-6, "t_after": 0.3e-6, "t_quiet": 1.3e-6, "t_close": 0.28e-6,
         "t_sample": 2.28e-6, "t_hold": 2.0e-6, "t_read": 2.5e-6}
HOLD_SCALE = (2.28e-6 - 0.28e-6) / (1.3e-6 - 0.3e-6)
SWING = 0.9
GAIN = -1.1


def write_run(directory, bump=0.0, droop=None, column_low=None, vsat=0.45):
    """Eleven ideal levels with a bump of `bump` volts at level 5 of the output
    and a storage ramp of `droop` volts over the quiet hold."""
    droop = droop or [0.0] * inl.LEVELS
    column_low = column_low or [1.2] * inl.LEVELS
    with open(directory / "cds_times.txt", "w") as handle:
        for name, value in TIMES.items():
            handle.write(f"{name} {value:.6e}\n")
    time = np.linspace(0, 2.6e-6, 261)
    for level in range(inl.LEVELS):
        drop = SWING * level / (inl.LEVELS - 1)
        storage = np.where(time < 0.25e-6, 3.3, 3.3 - drop)
        ramp = np.clip((time - 0.3e-6) / 1e-6, 0, 1) * droop[level]
        storage = storage + np.where(time > 0.3e-6, ramp, 0.0)
        output = 2.0 + GAIN * drop + (bump if level == 5 else 0.0) + 0 * time
        column = np.where((time > 2.1e-6) & (time < 2.2e-6), column_low[level], 2.0)
        table = np.column_stack([time, storage, time, output, time, column])
        np.savetxt(directory / f"cds_level_{level}", table)
    voltage = np.linspace(0, 1.5, 151)
    current = 30e-6 * np.clip(voltage / vsat, 0, 1)
    np.savetxt(directory / "cds_colsrc", np.column_stack([voltage, voltage, voltage, -current]))


def test_straight_transfer_has_no_inl(tmp_path):
    write_run(tmp_path)
    values = inl.figures(tmp_path)
    assert values["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert values["swing_v"] == pytest.approx(SWING)
    assert values["out_span_v"] == pytest.approx(abs(GAIN) * SWING)


def test_bump_gives_its_share_of_full_scale(tmp_path):
    write_run(tmp_path, bump=0.0099)
    assert inl.figures(tmp_path)["inl_pct"] == pytest.approx(1.0, rel=1e-6)


def test_bump_of_either_sign(tmp_path):
    write_run(tmp_path, bump=-0.00495)
    assert inl.figures(tmp_path)["inl_pct"] == pytest.approx(0.5, rel=1e-6)


def test_endpoint_line_ignores_gain_and_offset():
    x = np.linspace(0, 0.9, 11)
    assert inl.inl_pct(x, 5 - 3 * x) == pytest.approx(0, abs=1e-9)
    assert inl.inl_pct(x[::-1], (5 - 3 * x)[::-1]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("droop, expected", [
    ([0.0009] + [0.0] * 9 + [-0.0018], 0.0018 * HOLD_SCALE / SWING * 100),
    ([-0.0009] + [0.0] * 9 + [0.0018], 0.0018 * HOLD_SCALE / SWING * 100),
    ([0.0018] + [0.0] * 9 + [-0.0009], 0.0018 * HOLD_SCALE / SWING * 100),
])
def test_droop_is_the_worst_level(tmp_path, droop, expected):
    write_run(tmp_path, droop=droop)
    assert inl.figures(tmp_path)["droop_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("column_low", [
    [1.0] + [1.2] * 9 + [0.9],
    [0.9] + [1.2] * 9 + [1.0],
])
def test_column_low_and_margin(tmp_path, column_low):
    write_run(tmp_path, column_low=column_low, vsat=0.45)
    values = inl.figures(tmp_path)
    assert values["col_low_v"] == pytest.approx(0.9)
    assert values["colsrc_vsat_v"] == pytest.approx(0.99 * 0.45, abs=1e-6)
    assert values["colsrc_margin_v"] == pytest.approx(0.9 - 0.99 * 0.45, abs=1e-6)


def test_missing_level_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "cds_level_7").unlink()
    with pytest.raises(MeasurementError):
        inl.figures(tmp_path)


def test_missing_time_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "cds_times.txt").write_text("t_before 2e-7\nt_after 3e-7\n")
    with pytest.raises(MeasurementError):
        inl.figures(tmp_path)


def test_garbled_level_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "cds_level_3").write_text("0 3.3 0 2.0 0\nnot numbers at all\n")
    with pytest.raises(MeasurementError):
        inl.figures(tmp_path)


def test_read_time_outside_run_fails(tmp_path):
    write_run(tmp_path)
    text = "".join(f"{name} {value}\n" for name, value in TIMES.items() if name != "t_read")
    (tmp_path / "cds_times.txt").write_text(text + "t_read 9e-6\n")
    with pytest.raises(MeasurementError):
        inl.figures(tmp_path)


def test_main_exits_non_zero_on_empty_directory(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 1
