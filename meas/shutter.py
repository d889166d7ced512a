# ==============================================================================
# shutter.py: shutter response, peak and leak from bench points
# ==============================================================================
"""Reads shutter_points.txt from $SIGNOFF_DIR and prints the shutter figures.

Each line of the file is one record of a transient run: kind, pulse time after
the opening command (s), and the storage node of pixel 0 and pixel 1 (V), at
the read time unless the kind says otherwise. Kinds: 0 dark, 1 sweep point,
2 held-open reference with light, 3 its no-pulse run, 4 pulse before the
opening, 5 pulse after the closing, 6 over-range pulse before the opening,
7 and 8 the stores of runs 3 and 2 as shut starts to rise (M2 still on).

The held-open reference is a long window that closes through the same G2 edge
as the sweep and is read at the same delay after drn's fall, so M2's closing
kick is in both. The kick is each reference run's store at the read less its
store before the close; it depends on the stored level, and kick_diff_pct
gives that dependence (dark less lit) in % of the full scale.
"""

import os
import sys

import numpy as np

DARK, SWEEP, OPEN, OPEN_DARK, BEFORE, AFTER, OVER, OPEN_DARK_PRE, OPEN_PRE = range(9)
PIXELS = 2
FULL_SCALE = 0.9  # V, the storage swing

# A sweep whose largest response stays under this fraction of the held-open
# response is counted as no response (M2 never opened): peak 0, no width.
NO_RESPONSE = 0.01


class PointsError(Exception):
    pass


def read_points(path):
    if not os.path.isfile(path):
        raise PointsError("no points file at %s" % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 + PIXELS:
                raise PointsError("line %d: expected %d fields, got %d" % (number, 2 + PIXELS, len(fields)))
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise PointsError("line %d: not a number: %s" % (number, line.strip()))
            if not all(np.isfinite(values)) or values[0] != int(values[0]) or not 0 <= values[0] <= OPEN_PRE:
                raise PointsError("line %d: garbled: %s" % (number, line.strip()))
            rows.append(values)
    if not rows:
        raise PointsError("points file %s is empty" % path)
    return np.array(rows)


def single(points, kind, name):
    rows = points[points[:, 0] == kind]
    if len(rows) != 1:
        raise PointsError("expected exactly one %s run, found %d" % (name, len(rows)))
    return rows[0, 2:]


def sweep(points):
    rows = points[points[:, 0] == SWEEP]
    if len(rows) < 5:
        raise PointsError("expected at least 5 sweep points, found %d" % len(rows))
    rows = rows[np.argsort(rows[:, 1])]
    if np.any(np.diff(rows[:, 1]) <= 0):
        raise PointsError("sweep points repeat a pulse time")
    return rows[:, 1], rows[:, 2:]


def crossing(t0, t1, r0, r1, level):
    return t0 + (level - r0) * (t1 - t0) / (r1 - r0)


def fwhm(times, response):
    """Full width at half maximum of a sampled response, linear between points."""
    peak = float(np.max(response))
    if peak <= 0:
        raise PointsError("the swept response has no positive peak")
    half = peak / 2
    above = response >= half
    if above[0] or above[-1]:
        raise PointsError("the sweep does not enclose the response: an end point is above half")
    first = int(np.argmax(above))
    last = len(above) - 1 - int(np.argmax(above[::-1]))
    rise = crossing(times[first - 1], times[first], response[first - 1], response[first], half)
    fall = crossing(times[last], times[last + 1], response[last], response[last + 1], half)
    return fall - rise, peak


def shutter_figures(points):
    dark = single(points, DARK, "dark")
    held = single(points, OPEN_DARK, "held-open dark") - single(points, OPEN, "held-open")
    if np.any(held <= 0):
        raise PointsError("held-open pixel shows no response")
    times, sn = sweep(points)
    widths, peaks = [], []
    for pixel in range(PIXELS):
        response = dark[pixel] - sn[:, pixel]
        if np.max(np.abs(response)) < NO_RESPONSE * held[pixel]:
            widths.append(None)
            peaks.append(0.0)
            continue
        width, peak = fwhm(times, response)
        widths.append(width)
        peaks.append(100 * peak / held[pixel])
    figures = {"peak_pct": min(peaks)}
    if all(width is not None for width in widths):
        figures["fwhm_ns"] = max(widths) * 1e9
    figures["responding_pixels"] = sum(width is not None for width in widths)
    for pixel in range(PIXELS):
        if widths[pixel] is not None:
            figures["fwhm_pixel%d_ns" % pixel] = widths[pixel] * 1e9
        figures["peak_pixel%d_pct" % pixel] = peaks[pixel]
        figures["held_open_pixel%d_v" % pixel] = held[pixel]
    return figures


def kick_figures(points):
    """M2's closing kick in both reference runs and its dependence on the
    stored level; the pixel with the larger dependence gives the figures."""
    dark_pre = single(points, OPEN_DARK_PRE, "held-open dark before the close")
    lit_pre = single(points, OPEN_PRE, "held-open before the close")
    if np.any(dark_pre - lit_pre <= 0):
        raise PointsError("held-open pixel shows no response before the close")
    kick_dark = single(points, OPEN_DARK, "held-open dark") - dark_pre
    kick_lit = single(points, OPEN, "held-open") - lit_pre
    diff = 100 * (kick_dark - kick_lit) / FULL_SCALE
    worst = int(np.argmax(np.abs(diff)))
    figures = {"kick_dark_mv": 1000 * kick_dark[worst], "kick_lit_mv": 1000 * kick_lit[worst],
               "kick_diff_pct": diff[worst]}
    for pixel in range(PIXELS):
        figures["kick_diff_pixel%d_pct" % pixel] = diff[pixel]
    return figures


def leak_figures(points):
    dark = single(points, DARK, "dark")
    times, sn = sweep(points)
    peak = np.max(dark - sn, axis=0)
    if np.any(peak <= 0):
        raise PointsError("the in-window runs show no response")
    before = np.abs(dark - single(points, BEFORE, "before-opening")) / peak * 100
    after = np.abs(dark - single(points, AFTER, "after-closing")) / peak * 100
    figures = {"before_pct": float(np.max(before)), "after_pct": float(np.max(after))}
    if np.any(points[:, 0] == OVER):
        over = np.abs(dark - single(points, OVER, "over-range")) / peak * 100
        figures["overrange_pct"] = float(np.max(over))
    return figures


def main(argv):
    mode = argv[1] if len(argv) > 1 else "sweep"
    if mode not in ("sweep", "leak"):
        print("shutter: unknown mode %s (sweep or leak)" % mode, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("shutter: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        points = read_points(os.path.join(folder, "shutter_points.txt"))
        if mode == "sweep":
            figures = shutter_figures(points)
            figures.update(kick_figures(points))
        else:
            figures = leak_figures(points)
    except PointsError as error:
        print("shutter: %s" % error, file=sys.stderr)
        return 1
    if mode == "sweep" and "fwhm_ns" not in figures:
        print("shutter: a pixel shows no response in the sweep, so fwhm_ns is not defined", file=sys.stderr)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
