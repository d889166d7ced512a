#!/usr/bin/env python3
# ==============================================================================
# leak_cells.py: the sequencer's idle vddd current, cell by cell
# ==============================================================================
# python3 flow/leak_cells.py SIM_DIR [OUT_DIR]
#
# SIM_DIR is a run folder of the seq_leak bench left by
#   signoff sim signoff/miyal.toml seq_leak --corner fast_hot --out build/sim_leak
# (build/sim_leak/spec/seq_leak/fast_hot). Its deck is run again, with the same
# models, corner and stimulus, on a copy of seq.sp in which every cell takes
# vddd through its own 0 V source; each source's current is averaged over the
# bench's own window. Prints the sum (to compare with seq_leak_ua), then the
# current by cell type and by the flow step that added the cells.
# A diagnostic, not a bench: no row reads it.
import collections
import os
import re
import subprocess
import sys

sim = os.path.abspath(sys.argv[1])
out = os.path.abspath(sys.argv[2] if len(sys.argv) > 2 else os.path.join(sim, "cells"))
deck = open(os.path.join(sim, "run.sp")).read()
spice_dir = os.path.normpath(os.path.join(sim, "../../../spice"))
if not os.path.isfile(os.path.join(spice_dir, ".spiceinit")):
    sys.exit(f"leak_cells: no .spiceinit in {spice_dir}")
inc = re.findall(r'^\.include "([^"]*seq\.sp)"', open(os.path.join(sim, "cells.spice")).read(), re.M)
if len(inc) != 1:
    sys.exit("leak_cells: cells.spice does not include one seq.sp")
tran = re.search(r"^tran .*$", deck, re.M)
window = re.search(r"^meas tran i_leak\s+avg i\(vvddd\)\s+(from=\S+\s+to=\S+)", deck, re.M)
if not (tran and window):
    sys.exit("leak_cells: no tran line or i_leak window in the deck")

# ---- seq.sp with a 0 V source in every cell's vddd ------------------------------
net, cells = [], {}
inside = False
for line in open(inc[0]).read().splitlines():
    if line.startswith(".subckt seq "):
        inside = True
    elif line.startswith(".ends seq"):
        inside = False
    elif inside and line.startswith("X"):
        words = line.split()
        inst, cell = words[0], words[-1]
        if words[-3] != "vddd":
            sys.exit(f"leak_cells: {inst} has no vddd pin where expected")
        cells[inst] = cell
        words[-3] = f"vddd_{inst}"
        net.append(f"vs_{inst} vddd vddd_{inst} 0")
        line = " ".join(words)
    net.append(line)
os.makedirs(out, exist_ok=True)
open(os.path.join(out, "seq_split.sp"), "w").write("\n".join(net) + "\n")

# ---- the bench's deck, measuring each source --------------------------------------
control = [".control", "set num_threads=1", "save i(vvddd)"]
control += [f"save i(v.xseq.vs_{inst})" for inst in cells]
control += [tran.group(0),
           f"meas tran i_total avg i(vvddd) {window.group(1)}",
           'echo "total_ua = $&i_total"']
for inst in cells:
    control += [f"meas tran i_{inst} avg i(v.xseq.vs_{inst}) {window.group(1)}",
                f'echo "cell {inst} $&i_{inst}"']
control += [".endc"]
deck = deck.replace("cells.spice", os.path.join(out, "seq_split.sp"))
deck = re.sub(r"^\.control$.*?^\.endc$", "\n".join(control), deck, flags=re.M | re.S)
open(os.path.join(out, "run.sp"), "w").write(deck)
done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True,
                      env=dict(os.environ, SPICE_USERINIT_DIR=spice_dir))
open(os.path.join(out, "run.log"), "w").write(done.stdout + done.stderr)
found = dict(re.findall(r"^cell (\S+) (\S+)$", done.stdout, re.M))
total = re.findall(r"^total_ua = (\S+)$", done.stdout, re.M)
if done.returncode != 0 or len(found) != len(cells) or len(total) != 1:
    sys.exit(f"leak_cells: ngspice failed or left cells out; see {out}/run.log")
# a source carries current from vddd into its cell: positive here
amps = {inst: float(found[inst.lower()] if inst.lower() in found else found[inst])
        for inst in cells}


def step(inst, cell):
    """Which part of the flow put this cell there, from its name and type."""
    name = inst[1:].lower()
    if "tie" in cell:
        return "tie cells (synthesis, repair_tie_fanout)"
    if re.match(r"sg13g2_s?df", cell):
        return "flops (RTL)"
    if name.startswith(("clkbuf", "clkload")):
        return "clock tree (CTS buffers and dummy loads)"
    if name.startswith(("input", "output")):
        return "port buffers (buffer_ports)"
    if name.startswith("hold"):
        return "hold repair"
    if name.startswith(("place", "rebuffer", "split", "wire", "max_")):
        return "fanout and slew repair (repair_design)"
    return "logic (synthesis)"


by_cell, by_step = collections.defaultdict(list), collections.defaultdict(list)
for inst, cell in cells.items():
    by_cell[cell].append(amps[inst])
    by_step[step(inst, cell)].append(amps[inst])
ssum = 1e6 * sum(amps.values())
print(f"# vddd current by cell, {window.group(1)}; sum of cells {ssum:.4f} uA, "
      f"supply {-1e6 * float(total[0]):.4f} uA")
print(f"# {'cell':24s} {'count':>5s} {'nA each':>9s} {'uA total':>9s} {'share':>6s}")
for cell, vals in sorted(by_cell.items(), key=lambda kv: -sum(kv[1])):
    t = 1e6 * sum(vals)
    print(f"  {cell:24s} {len(vals):5d} {1e3 * t / len(vals):9.3f} {t:9.4f} {100 * t / ssum:5.1f}%")
print(f"# {'added by':42s} {'count':>5s} {'uA total':>9s} {'share':>6s}")
for name, vals in sorted(by_step.items(), key=lambda kv: -sum(kv[1])):
    t = 1e6 * sum(vals)
    print(f"  {name:42s} {len(vals):5d} {t:9.4f} {100 * t / ssum:5.1f}%")
