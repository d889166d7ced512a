# ==============================================================================
# inl.py: CDS transfer linearity and pixel hold figures
# ==============================================================================
import os
import sys

import numpy as np

from meas.wrdata import MeasurementError, load

LEVELS = 11                     # stored levels written by benches/cds.sp
TIMES = ("t_before", "t_after", "t_quiet", "t_close", "t_sample", "t_hold", "t_read")
COMPLIANCE = 0.99               # colsrc is saturated above 99% of its current


def read_times(path):
    times = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) != 2:
                    raise MeasurementError(f"{path}: garbled line '{line.strip()}'")
                times[words[0]] = float(words[1])
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the bench times ({error})")
    except ValueError:
        raise MeasurementError(f"{path}: garbled time value")
    missing = [name for name in TIMES if name not in times]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return times


def sample(time, signal, at, name):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{name}: {at:.3e} s lies outside the run")
    return float(np.interp(at, time, signal))


def level_record(time, storage, output, column, times, name):
    """x: stored drop after the close; y: output at the end of RSTSMP;
    droop: storage change over the quiet hold before the read-out starts,
    carried at the same rate over the whole hold from the close to pixel 1's
    signal sample; column_low: the lowest col during pixel 1's read."""
    before = sample(time, storage, times["t_before"], name)
    after = sample(time, storage, times["t_after"], name)
    quiet = sample(time, storage, times["t_quiet"], name)
    if times["t_quiet"] <= times["t_after"] or times["t_sample"] <= times["t_close"]:
        raise MeasurementError(f"{name}: hold times out of order")
    rate = (quiet - after) / (times["t_quiet"] - times["t_after"])
    window = (time >= times["t_hold"]) & (time <= times["t_read"])
    if not np.any(window):
        raise MeasurementError(f"{name}: no samples during pixel 1's read")
    return {"x": before - after,
            "y": sample(time, output, times["t_read"], name),
            "droop": rate * (times["t_sample"] - times["t_close"]),
            "column_low": float(np.min(column[window]))}


def inl_pct(x, y):
    """Largest deviation from the endpoint line, in % of the output span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    span = y[-1] - y[0]
    if x[-1] - x[0] <= 0 or span == 0:
        raise MeasurementError("the levels span no input or no output")
    line = y[0] + span * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)) / abs(span) * 100)


def saturation_voltage(voltage, current, fraction=COMPLIANCE):
    """Lowest col voltage above which the sink keeps `fraction` of its current
    at the top of the sweep."""
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    target = fraction * current[-1]
    if current[-1] <= 0 or current[0] >= target:
        raise MeasurementError("colsrc sweep: the sink is off or never leaves triode")
    above = current >= target
    last_below = np.nonzero(~above)[0][-1]
    if last_below + 1 >= len(voltage):
        raise MeasurementError("colsrc sweep: the sink drops out at the top of the sweep")
    pair = slice(last_below, last_below + 2)
    return float(np.interp(target, current[pair], voltage[pair]))


def figures(directory):
    times = read_times(os.path.join(directory, "cds_times.txt"))
    records = []
    for level in range(LEVELS):
        path = os.path.join(directory, f"cds_level_{level}")
        time, (storage, output, column) = load(path, 3)
        records.append(level_record(time, storage, output, column, times, path))
    x = [record["x"] for record in records]
    y = [record["y"] for record in records]
    swing = max(x) - min(x)
    if swing <= 0:
        raise MeasurementError("the stored levels do not spread")
    droop = max((record["droop"] for record in records), key=abs)
    column_low = min(record["column_low"] for record in records)
    _, (voltage, branch) = load(os.path.join(directory, "cds_colsrc"), 2)
    current = -branch
    vsat = saturation_voltage(voltage, current)
    return {"inl_pct": inl_pct(x, y),
            "swing_v": swing,
            "out_span_v": abs(y[int(np.argmax(x))] - y[int(np.argmin(x))]),
            "droop_pct": abs(droop) / swing * 100,
            "col_low_v": column_low,
            "colsrc_vsat_v": vsat,
            "colsrc_margin_v": column_low - vsat}


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(directory)
    except MeasurementError as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
