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
          "xbias": "bias", "xcds": "cds", "xload": "load", "xrp": "check"}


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
    """'onoise_n.xcds.xamp.xm1.nsg13_hv_nmos' -> 'ota'."""
    body = device[len("onoise_"):]
    path = body.split(".")
    if len(path) < 2:
        raise FitError(f"noise device '{device}' names no instance")
    first = path[1]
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
