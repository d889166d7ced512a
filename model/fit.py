# ==============================================================================
# fit.py: measurements and fits of the model bench
# ==============================================================================
"""Pure functions of model/bench.py: readers of what ngspice writes, the
records of the CDS transfer, the fit of the model's parameters, the model
error, and the noise estimate from .noise spectra."""

import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.9                # V of storage swing
F_LOW = 0.5e6                   # Hz, lower end of the noise integration


class FitError(Exception):
    pass


# ---- readers --------------------------------------------------------------------

def read_pairs(path, required=()):
    """A file of 'name value' lines; every line must parse, and every name in
    `required` must be there."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error})")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise FitError(f"{path}: line {number} garbled: '{line.strip()}'")
        try:
            value = float(words[1])
        except ValueError:
            raise FitError(f"{path}: line {number}: not a number: '{words[1]}'")
        if not math.isfinite(value):
            raise FitError(f"{path}: line {number}: {words[0]} is {words[1]}")
        values[words[0]] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return values


def read_raw(path):
    """An ngspice ASCII raw file of real vectors: names and an array of
    points x vectors."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error})")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise FitError(f"{path}: no variable or point count")
    if header.get("Flags", "") != "real":
        raise FitError(f"{path}: expected real vectors, flags '{header.get('Flags')}'")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise FitError(f"{path}: garbled variable line '{line}'")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise FitError(f"{path}: no values")
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise FitError(f"{path}: garbled value line '{line.strip()}'")
    if len(numbers) != count * points or points < 2:
        raise FitError(f"{path}: expected {count} x {points} values, found {len(numbers)}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-numeric values")
    return names, data


def load_wrdata(path, count):
    """A wrdata file of `count` vectors: time and the vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: cannot read simulator output ({error})")
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise FitError(f"{path}: expected {2 * count} columns, found {data.shape[1]} x {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-numeric values")
    time = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], time):
            raise FitError(f"{path}: scale columns disagree")
    if np.any(np.diff(time) < 0):
        raise FitError(f"{path}: time is not monotonic")
    return time, [data[:, 2 * k + 1] for k in range(count)]


# ---- CDS transfer ---------------------------------------------------------------

TIMES = ("t_before", "t_after", "t_quiet", "t_close", "t_sig", "t_rst")


def sample(time, signal, at, name):
    if not time[0] <= at <= time[-1]:
        raise FitError(f"{name}: {at:.4e} s lies outside the run")
    return float(np.interp(at, time, signal))


def level_record(time, storage, column, output, times, name="run"):
    """The storage node before and after the window and before the read-out,
    at pixel 1's signal and reset samples, col at both samples, and the
    output at the reset sample."""
    order = [times[key] for key in ("t_before", "t_close", "t_after", "t_quiet", "t_sig", "t_rst")]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise FitError(f"{name}: times out of order")
    return {
        "before": sample(time, storage, times["t_before"], name),
        "after": sample(time, storage, times["t_after"], name),
        "quiet": sample(time, storage, times["t_quiet"], name),
        "sn_sig": sample(time, storage, times["t_sig"], name),
        "col_sig": sample(time, column, times["t_sig"], name),
        "sn_rst": sample(time, storage, times["t_rst"], name),
        "col_rst": sample(time, column, times["t_rst"], name),
        "out": sample(time, output, times["t_rst"], name),
    }


def polyfit(x, y, degree, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < degree + 2 or np.ptp(x) <= 0:
        raise FitError(f"{name}: too few distinct points for a degree-{degree} fit")
    return np.polyfit(x, y, degree)[::-1]          # lowest power first


def fit_transfer(records, times, vrst):
    """The model's parameters from the transistor records, level 0 dark.

    vsn_rst: storage level after a reset (mean of the reset samples);
    ped_win: storage change over the dark window; droop: the held store's
    drift rate, linear in its level; kick: the storage move from the close's
    quiet hold to pixel 1's signal sample, less the drift, linear in its
    level; follower: col against the storage node at both samples, quadratic
    about vsn_rst."""
    if len(records) < 4:
        raise FitError("fewer than 4 stored levels")
    dark = records[0]
    vsn_rst = float(np.mean([r["sn_rst"] for r in records]))
    hold_time = times["t_quiet"] - times["t_after"]
    rates = [(r["quiet"] - r["after"]) / hold_time for r in records]
    droop0, droop1 = polyfit([r["after"] - vsn_rst for r in records], rates, 1, "droop")

    def drift(level):
        return droop0 + droop1 * (level - vsn_rst)

    read_time = times["t_sig"] - times["t_quiet"]
    kicks = [r["sn_sig"] - r["quiet"] - drift(r["quiet"]) * read_time for r in records]
    kick0, kick1 = polyfit([r["quiet"] - vsn_rst for r in records], kicks, 1, "kick")
    storage = [r["sn_sig"] for r in records] + [r["sn_rst"] for r in records]
    column = [r["col_sig"] for r in records] + [r["col_rst"] for r in records]
    vcol_rst, fol_gain, fol_bow = polyfit(np.array(storage) - vsn_rst, column, 2, "follower")
    return {
        "vrst": vrst,
        "ped_mr": vsn_rst - vrst,
        "ped_win": dark["after"] - dark["before"],
        "droop0": droop0, "droop1": droop1,
        "kick0": kick0, "kick1": kick1,
        "vcol_rst": vcol_rst, "fol_gain": fol_gain, "fol_bow": fol_bow,
    }


def level_charges(nlev, istep, texp):
    """Light of each of nlev levels as benches/cds.sp draws it: 10 k/(nlev - 1)
    istep for texp (the dark level first)."""
    if nlev < 2 or not istep > 0 or not texp > 0:
        raise FitError(f"light: {nlev} levels of {istep:.3g} A for {texp:.3g} s")
    return np.array([10 * k / (nlev - 1) * istep * texp for k in range(nlev)])


def signal_pedestal(records, charges, c_share):
    """ped_sig: the stored drop per volt of shared light, less 1, by a least-
    squares line over the levels. M2's closing kick falls as the signal
    grows (design review Q5), so the store drops by more than the light's
    charge over C1 + Cd."""
    x = np.asarray(charges, dtype=float) / c_share
    y = drops(records) - drops(records)[0]
    if len(x) != len(y):
        raise FitError("the light and the levels differ in number")
    slope = polyfit(x, y, 1, "signal pedestal")[1]
    return float(slope - 1)


def drops(records):
    """Stored drop of each level over the window (before less after)."""
    return np.array([r["before"] - r["after"] for r in records])


def light_charges(records, c1, cd):
    """Light on pd1 that makes the model store each level's drop: its drop
    beyond the dark level on the shared C1 + Cd."""
    x = drops(records)
    return (x - x[0]) * (c1 + cd)


def fit_err_pct(x, y_ref, y_model, full_scale=FULL_SCALE):
    """Worst |model - reference| of the output, in % of the reference's
    output span over `full_scale` of storage (from its endpoint line)."""
    x = np.asarray(x, dtype=float)
    y_ref = np.asarray(y_ref, dtype=float)
    y_model = np.asarray(y_model, dtype=float)
    if not len(x) == len(y_ref) == len(y_model) or len(x) < 2:
        raise FitError("the model and the reference cover different levels")
    order = np.argsort(x)
    x, y_ref, y_model = x[order], y_ref[order], y_model[order]
    if x[-1] - x[0] <= 0:
        raise FitError("the stored levels do not spread")
    slope = (y_ref[-1] - y_ref[0]) / (x[-1] - x[0])
    span = abs(slope) * full_scale
    if span <= 0:
        raise FitError("the reference output does not move")
    return float(np.max(np.abs(y_model - y_ref)) / span * 100)


def cds_gain_of_netlist(text):
    """Cs/Cf from the cds subcircuit of a netlist: XCS and XCF cap_cmim areas."""
    inside = False
    areas = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "cds"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        name = words[0].lower()
        if inside and name in ("xcs", "xcf") and "cap_cmim" in [w.lower() for w in words]:
            size = {}
            for word in words:
                key, _, value = word.partition("=")
                if key.lower() in ("w", "l") and value:
                    size[key.lower()] = spice_number(value)
            if set(size) != {"w", "l"}:
                raise FitError(f"{name}: no w and l")
            areas[name] = size["w"] * size["l"]
    if set(areas) != {"xcs", "xcf"}:
        raise FitError("the netlist's cds has no XCS and XCF capacitors")
    return areas["xcs"] / areas["xcf"]


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    text = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise FitError(f"not a SPICE number: '{text}'")


# ---- noise ------------------------------------------------------------------------

# Blocks by the first instance name of a device's path in the noise deck
GROUPS = {"xpix": "follower", "xims": "follower", "ximrs": "follower", "xsrc": "follower",
          "xbias": "bias", "xcds": "cds", "xload": "load", "xrp": "check",
          "xgen": "iref", "rvref": "vref"}


def device_totals(names):
    """Each device's total output noise vector: an onoise_ name that is not a
    component (another onoise_ name followed by '_')."""
    noise = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    known = set(noise)
    totals = []
    for name in noise:
        parts = name.split("_")
        if not any("_".join(parts[:k]) in known for k in range(1, len(parts))):
            totals.append(name)
    return totals


def group_of(device):
    """'onoise_n.xcds.xamp.xm1.nsg13_hv_nmos' -> 'ota', 'onoise_rvref' -> 'vref'."""
    body = device[len("onoise_"):]
    path = body.split(".")
    if not body or not all(path):
        raise FitError(f"noise device '{device}' names no instance")
    # a device of the deck's own top level has no path: 'onoise_rvref'
    first = path[1] if len(path) > 1 else path[0]
    if first == "xcds" and len(path) > 2 and path[2] == "xamp":
        return "ota"
    if first not in GROUPS:
        raise FitError(f"noise device '{device}' belongs to no known block")
    return GROUPS[first]


def integrate(frequency, density, f_low=F_LOW):
    """Power of a noise density (V/sqrt(Hz)) from f_low to the last point."""
    keep = frequency >= f_low * (1 - 1e-9)
    if np.count_nonzero(keep) < 2:
        raise FitError("the noise sweep does not reach above the lower limit")
    return float(np.trapezoid(density[keep] ** 2, frequency[keep]))


def noise_groups(names, data, f_low=F_LOW):
    """Integrated output noise power of each block. Every device vector must
    be non-negative, and the devices must add up to ngspice's total within
    0.1 %, or a contribution went negative or missing."""
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise FitError("not a noise spectrum")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise FitError("noise frequencies are not increasing")
    if np.any(data[:, 1:] < 0):
        raise FitError("a noise density is negative")
    column = {name: k for k, name in enumerate(names)}
    total = data[:, column["onoise_spectrum"]] ** 2
    devices = device_totals(names)
    summed = sum(data[:, column[d]] ** 2 for d in devices)
    if np.any(np.abs(summed - total) > 1e-3 * total + 1e-40):
        raise FitError("the devices' noise does not add up to the total")
    groups = {}
    for device in devices:
        block = group_of(device)
        groups[block] = groups.get(block, 0.0) + integrate(frequency, data[:, column[device]], f_low)
    groups["total"] = integrate(frequency, data[:, column["onoise_spectrum"]], f_low)
    return groups


def refer(groups, gain):
    """Output powers referred to the storage node by the phase's gain."""
    if not gain > 0:
        raise FitError(f"phase gain {gain} is not positive")
    return {block: power / gain ** 2 for block, power in groups.items()}


def poly_noise_ratio(names, data, resistance, load, temp_k):
    """Thermal noise of the kit's poly resistor against 4kTR through the
    divider with its noiseless load, at the first frequency."""
    column = {name: k for k, name in enumerate(names)}
    thermal = [n for n in names if n.startswith("onoise_") and "xrp" in n and "thermal" in n]
    if not thermal:
        raise FitError("the poly resistor shows no thermal noise vector")
    measured = math.sqrt(sum(data[0, column[n]] ** 2 for n in thermal))
    expected = math.sqrt(4 * K_BOLTZMANN * temp_k * resistance) * load / (resistance + load)
    return measured / expected


def ktc(capacitance, temp_k):
    """kT/C power of one sample on a node, V^2."""
    if not capacitance > 0:
        raise FitError(f"capacitance {capacitance} is not positive")
    return K_BOLTZMANN * temp_k / capacitance


def dr_db(noise_rms, full_scale=FULL_SCALE):
    if not noise_rms > 0:
        raise FitError("the total noise is not positive")
    return 20 * math.log10(full_scale / noise_rms)


# ---- window timing ----------------------------------------------------------------

# s, centroid of benches/light.inc's pulse after its start (2 ps ramps, 20 ps)
LIGHT_CENTROID = 11e-12


def crossing(time, signal, level, rising, after=-math.inf, name="signal"):
    """First time after `after` at which signal crosses level upwards
    (rising) or downwards, linear between points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    keep = time >= after
    t, s = time[keep], signal[keep]
    if len(t) < 2:
        raise FitError(f"{name}: no points after {after:.4e} s")
    if rising:
        hits = np.nonzero((s[:-1] < level) & (s[1:] >= level))[0]
    else:
        hits = np.nonzero((s[:-1] > level) & (s[1:] <= level))[0]
    if len(hits) == 0:
        way = "rises" if rising else "falls"
        raise FitError(f"{name} never {way} through {level:.4g} after {after:.4e} s")
    i = hits[0]
    return float(t[i] + (level - s[i]) * (t[i + 1] - t[i]) / (s[i + 1] - s[i]))


def edge_times(time, g1, g2, vlevel, topen, tw, tdrain, name="dark run"):
    """The model's switch edges from the far-row G lines of a dark run: each
    line through M1's threshold level (the reference copy's gate), from the
    start of its command's edge. M1 turns off as G1 rises, M2 on as G2 falls,
    M2 off as G2 rises after shut's command, M1 on as G1 falls after drn's."""
    if not topen < topen + tw < tdrain:
        raise FitError(f"{name}: command times out of order")
    t_m1_off = crossing(time, g1, vlevel, True, topen, name + ": G1") - topen
    t_m2_on = crossing(time, g2, vlevel, False, topen, name + ": G2") - topen
    t_m2_off = crossing(time, g2, vlevel, True, topen + tw, name + ": G2") - (topen + tw)
    t_m1_on = crossing(time, g1, vlevel, False, tdrain, name + ": G1") - tdrain
    return {"t_m1_off": t_m1_off, "t_m2_on": t_m2_on, "t_m2_off": t_m2_off, "t_m1_on": t_m1_on}


def half_time(time, signal, t_light, start, final, name="signal"):
    """Time from the light's centroid until signal has gone half way from
    start to final: ln 2 times the time constant of a first-order settling."""
    if start == final:
        raise FitError(f"{name}: no step to settle")
    level = start + 0.5 * (final - start)
    at = crossing(time, signal, level, final > start, t_light, name)
    return at - (t_light + LIGHT_CENTROID)


def drain_tau(time, pd, t_light, name="drain run"):
    """Large-signal tau1: a full-scale pulse on pd with M1 on drains back to
    the level pd held before it; half of its lowest excess is gone after
    ln 2 tau1."""
    rest = sample(time, pd, t_light - 5e-12, name)
    during = (np.asarray(time) >= t_light) & (np.asarray(time) <= t_light + 60e-12)
    if not np.any(during):
        raise FitError(f"{name}: no points during the light")
    low = float(np.min(np.asarray(pd)[during]))
    if rest - low < 0.1:
        raise FitError(f"{name}: the light moved pd by {rest - low:.3g} V only")
    return half_time(time, pd, t_light, low, rest, name) / math.log(2)


def share_tau(time, sn, t_light, t_end, name="held run"):
    """Large-signal tau2: a full-scale pulse on pd with M2 on shares onto the
    storage node, from its level before the light to its level at t_end;
    half of that move takes ln 2 tau2."""
    start = sample(time, sn, t_light - 5e-12, name)
    final = sample(time, sn, t_end, name)
    if start - final < 0.1:
        raise FitError(f"{name}: the storage node moved by {start - final:.3g} V only")
    return half_time(time, sn, t_light, start, final, name) / math.log(2)


def swallow_limits(windows, lows, v_off, v_full):
    """win_min: the command window at which G2's lowest far-row level just
    reaches M2's threshold (v_off), win_full: at which it reaches v_full;
    linear between the runs, whose lowest levels must fall as the window
    grows and bracket both levels."""
    windows = np.asarray(windows, dtype=float)
    lows = np.asarray(lows, dtype=float)
    if len(windows) != len(lows) or len(windows) < 2:
        raise FitError("swallow: too few short-window runs")
    order = np.argsort(windows)
    windows, lows = windows[order], lows[order]
    if np.any(np.diff(windows) <= 0) or np.any(np.diff(lows) >= 0):
        raise FitError("swallow: G2's lowest level does not fall as the window grows")
    if not v_full < v_off:
        raise FitError("swallow: the full level lies above the threshold")
    limits = []
    for level in (v_off, v_full):
        if not lows[-1] <= level <= lows[0]:
            raise FitError(f"swallow: the runs do not bracket G2 at {level:.3g} V "
                           f"({lows[0]:.3g} to {lows[-1]:.3g} V)")
        # lows fall with the window: interpolate on the reversed arrays
        limits.append(float(np.interp(level, lows[::-1], windows[::-1])))
    return limits[0], limits[1]


# ---- shutter response ---------------------------------------------------------------

def half_points(times, response):
    """Rising and falling half-level times, the peak's time and value of a
    sampled response, linear between points; both ends must lie below half."""
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    if len(times) != len(response) or len(times) < 3:
        raise FitError("shutter: too few sweep points")
    order = np.argsort(times)
    times, response = times[order], response[order]
    if np.any(np.diff(times) <= 0):
        raise FitError("shutter: sweep points repeat a pulse time")
    top = int(np.argmax(response))
    peak = float(response[top])
    if not peak > 0:
        raise FitError("shutter: the response has no positive peak")
    half = peak / 2
    above = response >= half
    if above[0] or above[-1]:
        raise FitError("shutter: an end of the sweep lies above half")
    first = int(np.argmax(above))
    last = len(above) - 1 - int(np.argmax(above[::-1]))

    def between(i, j):
        return float(times[i] + (half - response[i]) * (times[j] - times[i]) / (response[j] - response[i]))

    return between(first - 1, first), between(last, last + 1), float(times[top]), peak


def refine_points(times, response, spacing, flat=0.01):
    """Pulse times to add to a sampled response: beyond an end that lies at
    or above half, either side of the half crossing inside an interval wider
    than 2 spacing, and between the peak and its higher neighbour where that
    lies over 2 spacing away and more than `flat` of the peak below it."""
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    order = np.argsort(times)
    times, response = times[order], response[order]
    top = int(np.argmax(response))
    peak = response[top]
    above = response >= peak / 2
    new = []
    if above[0]:
        new.append(times[0] - 4 * spacing)
    if above[-1]:
        new.append(times[-1] + 4 * spacing)
    if not above[0] and not above[-1]:
        first = int(np.argmax(above))
        last = len(above) - 1 - int(np.argmax(above[::-1]))
        # a wide interval: two points either side of where the crossing lies
        # on an exponential through its ends (the leading flank is M1's
        # drain), or on a line where an end is not positive, kept inside it
        for i, j in ((first - 1, first), (last, last + 1)):
            if times[j] - times[i] > 2 * spacing * 1.01:
                if response[i] > 0 and response[j] > 0:
                    at = (math.log(peak / 2) - math.log(response[i])) / (math.log(response[j]) - math.log(response[i]))
                else:
                    at = (peak / 2 - response[i]) / (response[j] - response[i])
                guess = times[i] + at * (times[j] - times[i])
                for t in (guess - spacing / 2, guess + spacing / 2):
                    new.append(min(max(t, times[i] + spacing / 4), times[j] - spacing / 4))
    sides = [i for i in (top - 1, top + 1) if 0 <= i < len(times)]
    if sides:
        side = max(sides, key=lambda i: response[i])
        if abs(times[side] - times[top]) > 2 * spacing * 1.01 and peak - response[side] > flat * peak:
            new.append((times[side] + times[top]) / 2)
    return sorted(set(round(t, 15) for t in new))


def shutter_figures(times, response, held):
    """FWHM (s) and peak (% of the held-open response) of one pixel."""
    if not held > 0:
        raise FitError("shutter: the held-open pixel shows no response")
    rise, fall, _, peak = half_points(times, response)
    return fall - rise, 100 * peak / held
