# ==============================================================================
# mim.py: MIM area of one column from the netlists
# ==============================================================================
import os
import re

from report.run import RunError

ROWS = 128                  # pixel rows of a column; pixel2 holds two
TOP = "channel"
PIXEL = "pixel2"
SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}    # to um


def length_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", text.lower())
    if not match:
        raise RunError(f"length '{text}' is not a number")
    value = float(match.group(1))
    if not match.group(2):
        return value * 1e6          # plain SPICE lengths are in metres
    return value * SCALE[match.group(2)]


def read_netlists(folder):
    """{subcircuit: {"mim": [(w, l, m)], "instances": [name]}} of every *.spice file."""
    cells = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice"):
            continue
        path = os.path.join(folder, name)
        lines = []
        with open(path) as handle:
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise RunError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                cells[current] = {"mim": [], "instances": []}
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                model = positional[-1]
                if model == "cap_cmim":
                    try:
                        plate = (length_um(params["w"]), length_um(params["l"]), int(params.get("m", 1)))
                    except (KeyError, ValueError) as error:
                        raise RunError(f"{path}: {words[0]}: cap_cmim without a readable w, l or m ({error})")
                    cells[current]["mim"].append(plate)
                else:
                    cells[current]["instances"].append(model)
        if current is not None:
            raise RunError(f"{path}: .subckt {current} has no .ends")
    return cells


def own(cells, name):
    """(plates, um2) drawn in the subcircuit itself."""
    plates = sum(m for _, _, m in cells[name]["mim"])
    area = sum(w * l * m for w, l, m in cells[name]["mim"])
    return plates, area


def tally(cells, name, counts=None):
    """{subcircuit: instances} below and including name."""
    counts = {} if counts is None else counts
    counts[name] = counts.get(name, 0) + 1
    for child in cells[name]["instances"]:
        if child in cells:
            tally(cells, child, counts)
    return counts


def column_mim(folder, top=TOP, pixel=PIXEL, rows=ROWS):
    """[(label, plates, um2)] of every block with MIM in one column of `rows`
    pixels: the channel netlist with its pixel pair repeated rows / 2 times."""
    cells = read_netlists(folder)
    for name in (top, pixel):
        if name not in cells:
            raise RunError(f"{folder}: no subcircuit {name}")
    counts = tally(cells, top)
    if counts.get(pixel) != 1:
        raise RunError(f"{top} holds {counts.get(pixel, 0)} {pixel}, expected 1")
    counts[pixel] = rows // 2
    blocks = []
    for name, count in counts.items():
        plates, area = own(cells, name)
        if plates:
            label = name if count == 1 else f"{name} x {count}"
            blocks.append((label, plates * count, area * count))
    return blocks


def read_sizes(path):
    """{cell: (width, height)} in um from 'cell width height' lines."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no drawn sizes; run make layout-size")
    sizes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                if len(words) != 3:
                    raise ValueError
                width, height = float(words[1]), float(words[2])
            except ValueError:
                raise RunError(f"{path}: line {number} is garbled: {line.strip()}")
            if width <= 0 or height <= 0:
                raise RunError(f"{path}: line {number}: {words[0]} has no area")
            sizes[words[0]] = (width, height)
    if not sizes:
        raise RunError(f"{path}: empty")
    return sizes
