# ==============================================================================
# run.py: run folders of signoff, their data and identity
# ==============================================================================
"""A run folder is what `signoff run` or `signoff sim --out` leaves: each
bench's data under spec/BENCH/CORNER/, the rows' figures in spec/values.csv,
signoff's verdicts in spec/table.md and, from a whole run, report.json. The
commit and date are read from the folder's RUN file, which the Makefile writes
after each run."""

import csv
import datetime
import json
import os
import re
import subprocess


class RunError(Exception):
    pass


# ---- identity ------------------------------------------------------------------
# Inputs of a run: a change to any of these since the commit makes it dirty.
SOURCES = ["ip", "benches", "meas", "rtl", "signoff", "layout", "tb", "model"]


def read_stamp(path):
    fields = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in ("commit", "date"):
                raise RunError(f"{path}: line {number} is garbled: {line.strip()}")
            fields[words[0]] = words[1]
    missing = [key for key in ("commit", "date") if key not in fields]
    if missing:
        raise RunError(f"{path}: no {' or '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?|unknown", fields["commit"]):
        raise RunError(f"{path}: commit '{fields['commit']}' is not a commit")
    try:
        datetime.date.fromisoformat(fields["date"])
    except ValueError:
        raise RunError(f"{path}: date '{fields['date']}' is not YYYY-MM-DD")
    return fields["commit"], fields["date"]


def git_same(commit, paths):
    """True when paths in the work tree are exactly as in commit."""
    if commit == "unknown" or commit.endswith("-dirty"):
        return False
    result = subprocess.run(["git", "diff", "--quiet", commit, "--", *paths], capture_output=True)
    return result.returncode == 0


def identity(folder):
    """(commit, date) of the run in folder, from its RUN file. File times are
    no guide (a copied folder is new), so a folder without one is refused."""
    if not os.path.isdir(folder):
        raise RunError(f"{folder}: no such run folder")
    stamp = os.path.join(folder, "RUN")
    if not os.path.isfile(stamp):
        raise RunError(f"{folder}: no RUN file, so the run's commit is unknown; runs made through "
                       "make carry one (python3 -m report.stamp write FOLDER COMMIT)")
    return read_stamp(stamp)


def identity_text(folders):
    """One phrase naming the runs: 'commit c6825bd, 2026-12-22'."""
    found = sorted({identity(folder) for folder in folders})
    commits = sorted({commit for commit, _ in found})
    dates = sorted({date for _, date in found})
    if len(commits) > 1:
        raise RunError("the run folders come from different commits: " + ", ".join(commits))
    return f"commit {commits[0]}, " + (dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}")


# ---- what the figures come from ----------------------------------------------
def extracted_cells(folder):
    """Cells whose netlist in the run is extracted from layout."""
    netlists = os.path.join(folder, "netlists")
    if not os.path.isdir(netlists):
        raise RunError(f"{folder}: no netlists folder, so the netlists of the run are unknown")
    cells = []
    for name in sorted(os.listdir(netlists)):
        if not name.endswith(".spice") or name.endswith(".schematic.spice"):
            continue
        with open(os.path.join(netlists, name)) as handle:
            if "extracted" in handle.readline():
                cells.append(name[:-len(".spice")])
    return cells


def source_text(folder, netlist="schematic", command=False):
    """Model, schematic or extracted layout, for figures of the run in folder.
    signoff marks both a command bench's figures and a deck's run on a [[cell]]
    netlist as "configured"; command tells them apart."""
    if netlist == "layout":
        return "extracted layout"
    if netlist == "model":
        return "model"
    if netlist == "configured":
        if command:
            return "the bench's own command"
        return "the configured netlist: the routed sequencer as kit cells (make seqnet)"
    cells = extracted_cells(folder)
    if not cells:
        return "schematic"
    return "schematic, with " + " and ".join(cells) + " extracted from layout"


# ---- data sets ---------------------------------------------------------------
def data_sets(folders, bench, name):
    """{corner: path} of one bench's data file at the nominal corners (mismatch
    samples left out) across the run folders."""
    found = {}
    for folder in folders:
        root = os.path.join(folder, "spec", bench)
        if not os.path.isdir(root):
            continue
        for corner in sorted(os.listdir(root)):
            if "_sample_" in corner:
                continue
            path = os.path.join(root, corner, name)
            if not os.path.isfile(path):
                continue
            if corner in found:
                raise RunError(f"{bench} at {corner} is in two run folders: {found[corner]} and {path}")
            found[corner] = path
    return found


def folder_of(path):
    """Run folder of a data file at RUN/spec/BENCH/CORNER/NAME."""
    return os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(path))))


# ---- figures ---------------------------------------------------------------------
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """Rows of spec/values.csv as dicts: row, where, value (float), unit, netlist."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no values file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_FIELDS:
            raise RunError(f"{path}: header is {header}, expected {VALUE_FIELDS}")
        values = []
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(VALUE_FIELDS):
                raise RunError(f"{path}: line {number} has {len(fields)} fields")
            record = dict(zip(VALUE_FIELDS, fields))
            try:
                record["value"] = float(record["value"])
            except ValueError:
                raise RunError(f"{path}: line {number}: '{record['value']}' is not a number")
            if not record["row"] or not record["where"]:
                raise RunError(f"{path}: line {number} names no row or corner")
            values.append(record)
    return values


def read_verdicts(path):
    """{row text: status} from spec/table.md."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no table of verdicts")
    verdicts = {}
    header = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            if not (line.startswith("|") and line.endswith("|")):
                raise RunError(f"{path}: line {number} is not a table row")
            cells = [cell.strip() for cell in line[1:-1].split("|")]
            if header is None:
                header = cells
                if "Row" not in header or "Status" not in header:
                    raise RunError(f"{path}: no Row or Status column")
                continue
            if set(line) <= set("|-: "):
                continue
            if len(cells) != len(header):
                raise RunError(f"{path}: line {number} has {len(cells)} cells, the header {len(header)}")
            verdicts[cells[header.index("Row")]] = cells[header.index("Status")]
    if header is None:
        raise RunError(f"{path}: empty table")
    return verdicts


PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_printed(path):
    """{name: value} of the 'name = number' lines a bench printed (the last of each)."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no log")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = PRINTED.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        return None
    try:
        with open(path) as handle:
            return json.load(handle)
    except ValueError as error:
        raise RunError(f"{path}: garbled ({error})")
