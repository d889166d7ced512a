# ==============================================================================
# wrdata.py: reader for ngspice wrdata tables
# ==============================================================================
import numpy as np


class MeasurementError(Exception):
    pass


def load(path, count):
    """Read a wrdata file of `count` vectors; return time and a list of vectors.

    wrdata writes a scale column before every vector, so a file of n vectors has
    2n columns. The scales must agree.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read simulator output ({error})")
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled simulator output ({error})")
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasurementError(
            f"{path}: expected {2 * count} columns and some rows, found {data.shape[1]} x {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-numeric values in simulator output")
    time = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasurementError(f"{path}: scale columns disagree")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return time, [data[:, 2 * k + 1] for k in range(count)]
