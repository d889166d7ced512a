# ==============================================================================
# tables.py: results tables of DATASHEET.md and README.md from runs
# ==============================================================================
"""python3 -m report.tables RUN [RUN ...] --files DATASHEET.md README.md

Rewrites the text between <!-- begin generated NAME --> and
<!-- end generated NAME --> in each file. Blocks: results (every row of each
configuration at every corner), power, oxide and area."""

import argparse
import os
import sys
import tomllib

from report import mim
from report.run import (RunError, data_sets, folder_of, git_same, identity, identity_text,
                        read_printed, read_report, read_values, read_verdicts, source_text)

SIGNOFF = "signoff"
PENDING = os.path.join(SIGNOFF, "pending")
CORE_SIZE = os.path.join("build", "layout", "core_size.txt")


# ---- configurations --------------------------------------------------------------
def read_config(path):
    """Name, corner names and spec rows of a signoff configuration, includes merged."""
    def load(name):
        try:
            with open(name, "rb") as handle:
                return tomllib.load(handle)
        except OSError as error:
            raise RunError(f"{name}: cannot read ({error})")
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{name}: garbled ({error})")

    # includes are relative to the project's root, above signoff/
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    top = load(path)
    includes = top.get("include", [])
    parts = [load(os.path.join(root, name))
             for name in ([includes] if isinstance(includes, str) else includes)]
    corners, rows, benches, commands = [], [], [], []
    for part in parts + [top]:
        corners += [corner["name"] for corner in part.get("corner", [])]
        rows += part.get("spec", [])
        benches += [bench["name"] for bench in part.get("bench", [])]
        commands += [bench["name"] for bench in part.get("bench", []) if "command" in bench]
    name = top.get("name", os.path.basename(path)[:-len(".toml")])
    return {"name": name, "corners": corners, "rows": rows, "benches": benches,
            "commands": commands}


def configs(folder=SIGNOFF):
    found = {}
    for name in sorted(os.listdir(folder)):
        if name.endswith(".toml") and not name.endswith(".limits.toml"):
            config = read_config(os.path.join(folder, name))
            found[config["name"]] = config
    return found


def config_of(folder, values, known):
    """The configuration a run folder belongs to."""
    report = read_report(folder)
    if report and report.get("name") in known:
        return report["name"]
    base = os.path.basename(os.path.normpath(folder)).split(".")[0]
    if base in known:
        return base
    rows = {record["row"] for record in values}
    matches = [name for name, config in known.items()
               if rows and rows <= {row["name"] for row in config["rows"]}]
    if len(matches) != 1:
        raise RunError(f"{folder}: cannot tell which configuration of {SIGNOFF}/ it ran")
    return matches[0]


def read_pending(path=PENDING):
    """{key: reason} of signoff/pending."""
    pending = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line and not line.startswith("#"):
                key, _, reason = line.partition(" ")
                pending[key] = reason.strip()
    return pending


# ---- formatting --------------------------------------------------------------------
def number(value):
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.2e}"
    return text


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"<= {number(row['max'])}{unit}"
    if "min" in row:
        return f">= {number(row['min'])}{unit}"
    raise RunError(f"row {row['name']} has no limit")


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def corner_of(where, corners):
    """'tt sample 2' -> ('tt', True)."""
    corner, _, rest = where.partition(" sample ")
    if corner not in corners:
        raise RunError(f"corner '{where}' is not a corner of the configuration")
    return corner, bool(rest)


# ---- runs ----------------------------------------------------------------------------
class Runs:
    """Figures of several run folders, by configuration."""

    def __init__(self, folders, signoff=SIGNOFF):
        if not folders:
            raise RunError("no run folder given")
        self.folders = folders
        self.known = configs(signoff)
        self.pending = read_pending(os.path.join(signoff, "pending"))
        self.identity = identity_text(folders)
        self.values = {}        # config -> row -> corner -> [values]
        self.sources = {}       # config -> row -> set of sources
        self.verdicts = {}      # config -> row -> [status]
        self.benches = {}       # bench -> set of corners, as run
        self.order = []         # configurations, in the order of the folders
        for folder in folders:
            identity(folder)
            values = read_values(os.path.join(folder, "spec", "values.csv"))
            verdicts = read_verdicts(os.path.join(folder, "spec", "table.md"))
            name = config_of(folder, values, self.known)
            config = self.known[name]
            if name not in self.order:
                self.order.append(name)
            rows = {row["name"]: row for row in config["rows"]}
            for record in values:
                if record["row"] not in rows:
                    raise RunError(f"{folder}: row {record['row']} is not in {name}'s configuration")
                row = rows[record["row"]]
                corner, _ = corner_of(record["where"], config["corners"])
                self.values.setdefault(name, {}).setdefault(row["name"], {}) \
                    .setdefault(corner, []).append(record["value"])
                command = row["figure"].split(".")[0] in config["commands"]
                self.sources.setdefault(name, {}).setdefault(row["name"], set()) \
                    .add(source_text(folder, record["netlist"], command))
                about = row.get("about", row["name"])
                if about not in verdicts:
                    raise RunError(f"{folder}: spec/table.md gives no verdict on '{about}'")
                self.verdicts.setdefault(name, {})[row["name"]] = verdicts[about]
            # rows whose bench ran here but gave no figure: signoff's verdict still stands
            for row in config["rows"]:
                about = row.get("about", row["name"])
                ran = os.path.isdir(os.path.join(folder, "spec", row["figure"].split(".")[0]))
                if ran and about in verdicts:
                    self.verdicts.setdefault(name, {}).setdefault(row["name"], verdicts[about])
            spec = os.path.join(folder, "spec")
            for bench in sorted(os.listdir(spec)):
                if os.path.isdir(os.path.join(spec, bench)):
                    for corner in os.listdir(os.path.join(spec, bench)):
                        self.benches.setdefault(bench, set()).add(corner.replace("_sample_", " sample "))

    def what_ran(self):
        order = [corner for name in self.order for corner in self.known[name]["corners"]]
        rank = {corner: order.index(corner) if corner in order else len(order) for corner in order}
        parts = []
        for bench in sorted(self.benches):
            corners = self.benches[bench]
            nominal = sorted((corner for corner in corners if " sample " not in corner),
                             key=lambda corner: (rank.get(corner, len(order)), corner))
            samples = len(corners) - len(nominal)
            text = f"{bench} at {', '.join(nominal)}"
            if samples:
                text += f" with {samples} mismatch samples"
            parts.append(text)
        return "; ".join(parts)

    def note(self, full=True):
        ran = f": {self.what_ran()}" if full else ""
        return (f"*Generated by `make datasheet` (report/tables.py) from the runs of {self.identity}{ran}. "
                "Hand edits here are overwritten.*")

    def printed(self, bench, log="run.log"):
        """{corner: {name: value}} printed by a bench at its nominal corners."""
        return {corner: read_printed(path)
                for corner, path in data_sets(self.folders, bench, log).items()}


# ---- blocks ----------------------------------------------------------------------------
def status_text(runs, config, row):
    """signoff's verdict on a row with figures, else its pending reason, else
    signoff's verdict, else why it has none."""
    name = config["name"]
    verdict = runs.verdicts.get(name, {}).get(row["name"])
    if verdict and row["name"] in runs.values.get(name, {}):
        return verdict
    reason = runs.pending.get(f"{name}:spec:{row['name']}")
    if reason:
        return reason.split(":")[0]
    if verdict:
        return verdict
    if row["figure"].split(".")[0] not in config["benches"]:
        return "not built yet: no bench"
    return "not in these runs"


def results_table(runs, config):
    name = config["name"]
    corners = config["corners"]
    lines = []
    for row in config["rows"]:
        values = runs.values.get(name, {}).get(row["name"], {})
        applies = row.get("corners", corners)
        cells = []
        for corner in corners:
            found = values.get(corner)
            if found and row.get("samples"):
                low, high = min(found), max(found)
                cells.append(f"{number(low)} to {number(high)} ({len(found)} samples)")
            elif found:
                cells.append(number(found[0]))
            elif values and corner in applies and not row.get("samples"):
                cells.append("not run")
            else:
                cells.append("")
        sources = sorted(runs.sources.get(name, {}).get(row["name"], set()))
        about = row.get("about", row["name"])
        label = ("stretch: " if row.get("stretch") and not about.startswith("stretch") else "") + about
        lines.append([label, limit_text(row), *cells, "; ".join(sources),
                      status_text(runs, config, row)])
    return table(["row", "limit", *corners, "source", "status"], lines)


def block_results(runs):
    parts = [runs.note()]
    for name, config in runs.known.items():
        if name not in runs.values:
            continue
        parts.append(f"Configuration signoff/{name}.toml:")
        parts.append(results_table(runs, config))
    missing = [name for name in runs.known if name not in runs.values]
    if missing:
        parts.append("No figure of " + ", ".join(f"signoff/{name}.toml" for name in missing)
                     + " is in these runs, so its rows are left out.")
    return "\n\n".join(parts)


def printed_table(runs, items, corners):
    """items: (bench, figure, label, unit, log)."""
    lines, sources, missing = [], set(), []
    for bench, figure, label, unit, log in items:
        found = runs.printed(bench, log)
        cells = [number(found[corner][figure]) if figure in found.get(corner, {}) else ""
                 for corner in corners]
        if not any(cells):
            missing.append(f"{bench}.{figure}")
            continue
        for corner, path in data_sets(runs.folders, bench, log).items():
            sources.add(source_text(folder_of(path)))
        lines.append([label, unit, *cells])
    text = table(["figure", "unit", *corners], lines) if lines else ""
    return text, sorted(sources), missing


def printed_block(runs, items, what):
    corners = runs.known[runs.order[0]]["corners"]
    text, sources, missing = printed_table(runs, items, corners)
    parts = [runs.note(full=False)]
    if text:
        parts.append(text)
        parts.append(f"Source: {'; '.join(sources)}.")
    if missing:
        parts.append(f"Not in these runs, so left out: {', '.join(missing)} ({what}).")
    return "\n\n".join(parts)


POWER = [
    ("power", "p_mw", "active power over one frame", "mW", "run.log"),
    ("power", "frame_us", "frame, exposure to the end of the read-out", "us", "run.log"),
    ("pd", "ipd_ua", "power-down current, every pin", "uA", "run.log"),
    ("pd", "ipd_vdd_ua", "of it on vdd", "uA", "run.log"),
    ("pd", "ipd_vdrv_ua", "of it on vdrv", "uA", "run.log"),
    ("pd", "ipd_vddd_ua", "of it on vddd", "uA", "run.log"),
    ("pd", "ipd_vrst_ua", "of it on vrst", "uA", "run.log"),
    ("pd", "iref_asleep_ua", "current in the iref pin, powered down", "uA", "run.log"),
    ("seq_leak", "seq_leak_ua", "of vddd, the sequencer alone with its clock stopped (seq_leak: its routed netlist)", "uA", "run.log"),
    ("pd_analog", "ipd_analog_ua", "every pin but the sequencer's own, after a frame", "uA", "run.log"),
    ("wake", "wake_us", "wake-up to within 1 mV", "us", "post.log"),
]

OXIDE = [
    ("shutter", "vgs_max_v", "worst abs VGS, pixel switches and driver final stages", "V", "run.log"),
    ("shutter", "vgd_max_v", "worst abs VGD, the same devices", "V", "run.log"),
    ("shutter", "vdrv_droop_pct", "vdrv droop over the window", "%", "run.log"),
]


MIM_LABELS = {
    "decap": "supply decoupling of vdrv, vdd and vrst (decap)",
    "pixel2": "C1 and CD of 128 pixels (pixel2 x 64)",
    "cds": "Cs, Cf and vref decoupling (cds)",
    "channel": "prst_n filters (channel)",
}
AREA_SOURCES = ["ip", "layout/core.py"]


def block_area(runs, netlists="ip", sizes=CORE_SIZE):
    commit = runs.identity.split(",")[0].split()[-1]
    if not git_same(commit, AREA_SOURCES):
        raise RunError(f"{' and '.join(AREA_SOURCES)} in the work tree differ from the run's commit {commit}")
    parts = [f"*Generated by `make datasheet` (report/tables.py) from the netlists in ip/ and the "
             f"drawn cells in build/layout/ of commit {commit}, as in the runs; design values, "
             "not simulated.*"]
    blocks = sorted(mim.column_mim(netlists), key=lambda block: -block[2])
    lines = [[MIM_LABELS.get(label.split(" x ")[0], label), str(plates), number(area), f"{area / 1e6:.4f}"]
             for label, plates, area in blocks]
    total = sum(area for _, _, area in blocks)
    lines.append(["one column", str(sum(plates for _, plates, _ in blocks)), number(total),
                  f"{total / 1e6:.4f}"])
    parts.append(table(["MIM", "plates", "um2", "mm2"], lines))
    cells = mim.read_sizes(sizes)
    lines = [[cell, f"{width:.2f}", f"{height:.2f}", number(width * height)]
             for cell, (width, height) in cells.items()]
    if mim.PIXEL in cells:
        width, height = cells[mim.PIXEL]
        pairs = mim.ROWS // 2
        lines.append([f"{mim.PIXEL} x {pairs}, a column of {mim.ROWS} rows", f"{width:.2f}",
                      f"{height * pairs:.2f}", number(width * height * pairs)])
    parts.append(table(["drawn cell", "width, um", "height, um", "bounding box, um2"], lines))
    return "\n\n".join(parts)


BLOCKS = {
    "results": block_results,
    "power": lambda runs: printed_block(runs, POWER, "the power, pd, seq_leak, pd_analog and wake benches"),
    "oxide": lambda runs: printed_block(runs, OXIDE, "the shutter bench"),
    "area": block_area,
}


# ---- markers ----------------------------------------------------------------------------
def begin(name):
    return f"<!-- begin generated {name} -->"


def end(name):
    return f"<!-- end generated {name} -->"


def block_names(text):
    names = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("<!-- begin generated ") and line.endswith(" -->"):
            names.append(line[len("<!-- begin generated "):-len(" -->")])
    return names


def replace_block(text, name, content):
    first, last = begin(name), end(name)
    if text.count(first) != 1 or text.count(last) != 1:
        raise RunError(f"block {name}: expected one '{first}' and one '{last}'")
    if text.index(last) < text.index(first):
        raise RunError(f"block {name}: end marker before the begin marker")
    head, rest = text.split(first)
    _, tail = rest.split(last)
    return head + first + "\n" + content.strip() + "\n" + last + tail


def rewritten(path, runs):
    """New text of the file at path, with each of its blocks generated."""
    with open(path) as handle:
        text = handle.read()
    names = block_names(text)
    if not names:
        raise RunError(f"{path}: no generated block")
    for name in names:
        if name not in BLOCKS:
            raise RunError(f"{path}: unknown block '{name}'")
        text = replace_block(text, name, BLOCKS[name](runs))
    return text, names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="report.tables")
    parser.add_argument("runs", nargs="+", help="run folders")
    parser.add_argument("--files", nargs="+", default=["DATASHEET.md", "README.md"])
    args = parser.parse_args(argv)
    try:
        runs = Runs(args.runs)
        texts = {path: rewritten(path, runs) for path in args.files}
        for path, (text, names) in texts.items():
            with open(path, "w") as handle:
                handle.write(text)
            print(f"tables: {path}: {', '.join(names)} from {runs.identity}")
    except (RunError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
