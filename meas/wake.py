# ==============================================================================
# wake.py: wake-up time from power-down release to a settled output
# ==============================================================================
import os
import sys

import numpy as np

from meas.wrdata import MeasurementError, load

THRESHOLD = 0.5     # logic threshold on the 1.2 V side, V
TOLERANCE = 1e-3    # settled band around the reference, V
NEVER = 1000.0      # printed in us when the output never settles


def rising_edges(time, signal, threshold=THRESHOLD):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return [np.interp(threshold, signal[i:i + 2], time[i:i + 2]) for i in index]


def high_windows(time, signal, threshold=THRESHOLD):
    """Index ranges [first, last] of samples where the signal is high."""
    above = signal > threshold
    edges = np.diff(above.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0])
    if above[0]:
        starts.insert(0, 0)
    if above[-1]:
        ends.append(len(signal) - 1)
    return list(zip(starts, ends))


def wake_time(time, start, valid, out, tolerance=TOLERANCE):
    """Seconds from frame 1's start to the time from which frame 1's output,
    counted only while valid is high, stays within tolerance of frame 2's.

    Frames 1 and 2 are the last two frames of the trace, two pixels each: the
    last four valid windows. Earlier frames (a first frame after power-up) are
    not counted. Frame 2's output in the same window, at the same time after
    valid rises, is the reference for frame 1's: the hold transient that both
    frames share cancels. Returns inf when frame 1 never settles inside its
    windows.
    """
    windows = high_windows(time, valid)
    if len(windows) < 4 or len(windows) % 2:
        raise MeasurementError(f"expected frames of 2 valid windows, at least 2 frames; found {len(windows)} windows")
    frame1, frame2 = windows[-4:-2], windows[-2:]
    starts = [edge for edge in rising_edges(time, start) if edge < time[frame1[0][0]]]
    if len(windows) > 4:
        starts = [edge for edge in starts if edge > time[windows[-5][1]]]
    if not starts:
        raise MeasurementError("no start edge ahead of frame 1")
    settled = time[frame1[0][0]]
    for k, (first, last) in enumerate(frame1):
        first2, last2 = frame2[k]
        offset = time[first:last + 1] - time[first]
        reference = np.interp(offset, time[first2:last2 + 1] - time[first2], out[first2:last2 + 1])
        bad = np.nonzero(np.abs(out[first:last + 1] - reference) > tolerance)[0]
        if len(bad) == 0:
            continue
        if first + bad[-1] < last:
            settled = time[first + bad[-1] + 1]
        elif k == 0:
            settled = time[frame1[1][0]]
        else:
            return np.inf
    return settled - starts[-1]


def frame_difference(time, valid, out):
    """Frame 1's output less frame 2's, in V, at the middle of each frame's
    first valid window (pixel 0's read-out), frames as in wake_time."""
    windows = high_windows(time, valid)
    if len(windows) < 4 or len(windows) % 2:
        raise MeasurementError(f"expected frames of 2 valid windows, at least 2 frames; found {len(windows)} windows")
    (first1, last1), (first2, last2) = windows[-4], windows[-2]
    half = min(time[last1] - time[first1], time[last2] - time[first2]) / 2
    return (np.interp(time[first1] + half, time, out) -
            np.interp(time[first2] + half, time, out))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, (start, valid, out) = load(os.path.join(folder, "wake.dat"), 3)
        seconds = wake_time(time, start, valid, out)
        difference = frame_difference(time, valid, out)
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"frame_diff_mv = {difference * 1e3:.4f}")
    if np.isinf(seconds):
        print("wake: frame 1 never settles within 1 mV of frame 2", file=sys.stderr)
        print(f"wake_us = {NEVER:.1f}")
    else:
        print(f"wake_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
