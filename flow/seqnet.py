#!/usr/bin/env python3
# ==============================================================================
# seqnet.py: transistor-level netlist of the routed sequencer, for ngspice
# ==============================================================================
# python3 flow/seqnet.py RUN_DIR OUT.sp
#
# RUN_DIR is a finished flow/run.sh folder. OpenROAD's write_cdl, with the kit's
# sg13g2_stdcell SPICE as masters, netlists 6_final.odb (fill cells have no
# devices and are left out); this script then
#   - orders the ports as the RTL declares them, buses MSB first, then vddd vss,
#   - escapes bus bits for ngspice: bias_clks[7] -> bias_clks_7,
#   - appends the kit's .subckt of every standard cell used, unchanged,
# so that ngspice needs the kit's device models and nothing else.
import os
import re
import subprocess
import sys
import tempfile

run, out = sys.argv[1], sys.argv[2]
res = os.path.join(run, "results/ihp-sg13g2/seq/base")
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
odb, rtl_v = os.path.join(res, "6_final.odb"), os.path.join(res, "1_2_yosys.v")
for path in (odb, rtl_v, kit):
    if not os.path.isfile(path):
        sys.exit(f"seqnet: {path} is missing; run flow/run.sh {run} first")


def fail(msg):
    sys.exit(f"seqnet: {msg}")


# ---- RTL port order, from the synthesized netlist's module header -------------
text = open(rtl_v).read()
head = re.search(r"^module seq\s*\(([^)]*)\);", text, re.M)
if not head:
    fail(f"no module seq in {rtl_v}")
ports = []
for name in [p.strip() for p in head.group(1).split(",")]:
    decl = re.search(rf"^\s*(?:input|output)\s*(?:\[(\d+):(\d+)\])?\s*{re.escape(name)}\s*;",
                     text, re.M)
    if not decl:
        fail(f"no direction for port {name}")
    if decl.group(1) is None:
        ports.append(name)
    else:
        msb, lsb = int(decl.group(1)), int(decl.group(2))
        step = -1 if msb >= lsb else 1
        ports += [f"{name}[{i}]" for i in range(msb, lsb + step, step)]

# ---- write_cdl --------------------------------------------------------------------
with tempfile.TemporaryDirectory() as tmp:
    tcl, cdl = os.path.join(tmp, "cdl.tcl"), os.path.join(tmp, "seq.cdl")
    open(tcl, "w").write(f"read_db {{{odb}}}\nwrite_cdl -masters {{{kit}}} {{{cdl}}}\n")
    done = subprocess.run(["openroad", "-exit", "-no_init", tcl],
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(cdl):
        fail("write_cdl failed:\n" + done.stdout + done.stderr)
    lines = open(cdl).read().splitlines()

# join continuation lines
cards = []
for line in lines:
    if line.startswith("+") and cards:
        cards[-1] += " " + line[1:].strip()
    elif line.strip() and not line.startswith("*"):
        cards.append(line.strip())


def net(name):
    """ngspice node name: no backslashes, bus bits as _N, supplies renamed."""
    name = name.replace("\\", "")
    name = {"VDD": "vddd", "VSS": "vss"}.get(name, name)
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    if re.search(r"[^A-Za-z0-9_.]", name):
        fail(f"net name {name} left unescaped")
    return name


sub = [c for c in cards if c.upper().startswith(".SUBCKT")]
if len(sub) != 1 or sub[0].split()[1] != "seq":
    fail("expected one .SUBCKT seq from write_cdl")
cdl_ports = sub[0].split()[2:]
if sorted(cdl_ports) != sorted(ports + ["VDD", "VSS"]):
    fail(f"layout ports {cdl_ports} differ from RTL ports {ports}")

insts, names, cells = [], {}, {}
for card in cards:
    if not card.startswith("X"):
        continue
    words = card.split()
    inst, nodes, cell = words[0], [net(w) for w in words[1:-1]], words[-1]
    inst = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst[1:].replace("\\", ""))
    for n in nodes:  # ngspice folds case: two names must not fold together
        if names.setdefault(n.lower(), n) != n:
            fail(f"nets {n} and {names[n.lower()]} differ only in case")
    insts.append(f"{inst} {' '.join(nodes)} {cell}")
    cells[cell] = cells.get(cell, 0) + 1
if len({i.split()[0].lower() for i in insts}) != len(insts):
    fail("instance names collide after escaping")

# ---- the kit's subcircuits of the cells used ----------------------------------------
kit_text = open(kit).read()
defs = {}
for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", kit_text, re.M | re.S | re.I):
    defs[m.group(1)] = m.group(0)
missing = sorted(set(cells) - set(defs))
if missing:
    fail(f"no kit SPICE for {missing}")

pins = [net(p) for p in ports] + ["vddd", "vss"]
flops = sum(n for c, n in cells.items() if re.match(r"sg13g2_s?df", c))


def wrap(items, width=80):
    """Comment lines of comma-separated items, never splitting an item."""
    rows, row = [], "*  "
    for item in items:
        if len(row) + len(item) + 2 > width:
            rows.append(row.rstrip())
            row = "*  "
        row += f" {item},"
    return rows + [row.rstrip(",")]


out_lines = [
    "* ==============================================================================",
    "* seq.sp: the routed sequencer at transistor level (generated by flow/seqnet.py)",
    "* ==============================================================================",
    "* From the flow's 6_final.odb: write_cdl with the kit's sg13g2_stdcell SPICE;",
    "* fill cells hold no devices and are left out. Wires are not extracted.",
    f"* {len(insts)} cells, {flops} flops:",
] + wrap([f"{cells[c]} {c}" for c in sorted(cells)]) + [
    "* Ports: the RTL's, in its order, buses MSB first, then the supplies:",
] + wrap(pins) + [
    "",
    ".subckt seq " + " ".join(pins),
]
out_lines += insts
out_lines += [".ends seq", "", "* ---- kit standard cells used (libs.ref/sg13g2_stdcell/spice) ----", ""]
out_lines += [defs[c] + "\n" for c in sorted(cells)]
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
open(out, "w").write("\n".join(out_lines) + "\n")
print(f"seqnet: {out}: {len(insts)} cells, {flops} flops; ports {' '.join(pins)}")
