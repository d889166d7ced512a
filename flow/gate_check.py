# ==============================================================================
# gate_check.py: clock-gate enable source in a routed netlist
# ==============================================================================
"""Prints gate_enable_async, the number of integrated clock gates whose enable
is not the output of a flop clocked from the gate's own clock. An enable
taken from an asynchronous signal (a start flag, an input) can change near a
clock edge, which a zero-delay bench never shows.

    python3 flow/gate_check.py NETLIST.v LIBERTY.lib

One-input cells (buffers, inverters, delay cells) and assigns are followed
on both the enable and the clock side: synthesis may keep a flop inverted,
and the clock tree adds buffers. Exits non-zero when the netlist has no
clock gate, or a net, cell or pin can't be resolved.
"""

import re
import sys


class CheckError(Exception):
    pass


# ---- Liberty: pin directions, flops, buffers and clock gates ---------------------
def read_liberty(text):
    """Cells as {name: {"out": {pin: function}, "in": set, "clock": pin or None,
    "gate": (enable pin, clock pin) or None}}."""
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        name = match.group(1)
        body = block(text, match.end() - 1)
        cell = {"out": {}, "in": set(), "clock": None, "gate": None}
        ff = re.search(r"\bff\s*\([^)]*\)\s*\{", body)
        if ff:
            clocked = re.search(r"clocked_on\s*:\s*\"?(\w+)", block(body, ff.end() - 1))
            if not clocked:
                raise CheckError(f"flop {name} has no clocked_on")
            cell["clock"] = clocked.group(1)
        enable = clock = None
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            pin_body = block(body, pin.end() - 1)
            direction = re.search(r"direction\s*:\s*\"?(\w+)", pin_body)
            if not direction:
                raise CheckError(f"pin {name}.{pin.group(1)} has no direction")
            if direction.group(1) == "output":
                function = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", pin_body)
                cell["out"][pin.group(1)] = function.group(1).strip() if function else ""
            else:
                cell["in"].add(pin.group(1))
            if re.search(r"clock_gate_enable_pin\s*:\s*true", pin_body):
                enable = pin.group(1)
            if re.search(r"clock_gate_clock_pin\s*:\s*true", pin_body):
                clock = pin.group(1)
        if re.search(r"clock_gating_integrated_cell", body):
            if not (enable and clock):
                raise CheckError(f"clock gate {name} names no enable or clock pin")
            cell["gate"] = (enable, clock)
        cells[name] = cell
    if not cells:
        raise CheckError("no cells in the Liberty file")
    return cells


def block(text, brace):
    """The text inside the braces that open at index brace."""
    depth = 0
    for i in range(brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:i]
    raise CheckError("unbalanced braces in the Liberty file")


# ---- Verilog netlist ------------------------------------------------------------------
NET = r"(\\\S+\s|[\w\[\]\.:]+)"


def net_name(raw):
    raw = raw.strip()
    return raw[1:] if raw.startswith("\\") else raw


def read_netlist(text, cells):
    """Instances as [(name, cell, {pin: net})] and assigns as {lhs: rhs}."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if not re.search(r"\bmodule\b", body):
        raise CheckError("no module in the netlist")
    instances, assigns = [], {}
    for statement in body.split(";"):
        statement = statement.strip()
        words = statement.split()
        if not words or words[0] in ("module", "endmodule", "input", "output", "inout",
                                     "wire", "reg", "supply0", "supply1"):
            continue
        if words[0] == "assign":
            match = re.fullmatch(r"assign\s+" + NET + r"\s*=\s*" + NET + r"\s*", statement + " ")
            if not match:
                raise CheckError(f"assign not understood: {statement[:80]}")
            assigns[net_name(match.group(1))] = net_name(match.group(2))
            continue
        match = re.match(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*$", statement, re.S)
        if not match:
            raise CheckError(f"statement not understood: {statement[:80]}")
        cell, name, ports = match.groups()
        if cell not in cells:
            raise CheckError(f"cell {cell} of {name} is not in the Liberty file")
        pin_re = r"\.(\w+)\s*\(\s*([^()]*?)\s*\)"
        if re.sub(pin_re, "", ports).replace(",", "").strip():
            raise CheckError(f"port list of {name} not understood")
        pins = {}
        for pin in re.finditer(pin_re, ports):
            if pin.group(1) in pins:
                raise CheckError(f"pin {pin.group(1)} of {name} connected twice")
            if pin.group(2):
                pins[pin.group(1)] = net_name(pin.group(2) + " ")
        instances.append((net_name(name + " "), cell, pins))
    return instances, assigns


# ---- tracing ------------------------------------------------------------------------
def drivers(instances, assigns, cells):
    found = {}
    for name, cell, pins in instances:
        for pin, net in pins.items():
            if pin in cells[cell]["out"]:
                if net in found:
                    raise CheckError(f"net {net} has two drivers")
                found[net] = ("cell", name, cell, pin)
    for lhs, rhs in assigns.items():
        if lhs in found:
            raise CheckError(f"net {lhs} has two drivers")
        found[lhs] = ("assign", rhs)
    return found


def through_buffers(net, found, cells, instances_by_name):
    """The net's source after one-input cells (buffers, inverters, delay
    cells) and assigns, and the driver there."""
    seen = set()
    while True:
        if net in seen:
            raise CheckError(f"loop of buffers at {net}")
        seen.add(net)
        driver = found.get(net)
        if driver is None:
            return net, None                      # a port of the module
        if driver[0] == "assign":
            net = driver[1]
            continue
        _, name, cell, pin = driver
        inputs = cells[cell]["in"]
        if len(inputs) == 1 and len(cells[cell]["out"]) == 1 and not cells[cell]["clock"]:
            (source,) = inputs
            if source not in instances_by_name[name]:
                raise CheckError(f"{name} has its input unconnected")
            net = instances_by_name[name][source]
            continue
        return net, driver


def async_enables(instances, assigns, cells):
    """Names of the clock gates whose enable is not a flop of their clock."""
    found = drivers(instances, assigns, cells)
    by_name = {name: pins for name, _, pins in instances}
    gates = [(name, cell, pins) for name, cell, pins in instances if cells[cell]["gate"]]
    if not gates:
        raise CheckError("no clock gate in the netlist")
    bad = []
    for name, cell, pins in gates:
        enable_pin, clock_pin = cells[cell]["gate"]
        if enable_pin not in pins or clock_pin not in pins:
            raise CheckError(f"clock gate {name} has its enable or clock unconnected")
        gate_root, _ = through_buffers(pins[clock_pin], found, cells, by_name)
        _, driver = through_buffers(pins[enable_pin], found, cells, by_name)
        ok = False
        if driver is not None:
            _, flop, flop_cell, _ = driver
            flop_clock = cells[flop_cell]["clock"]
            if flop_clock:
                if flop_clock not in by_name[flop]:
                    raise CheckError(f"flop {flop} has its clock unconnected")
                root, _ = through_buffers(by_name[flop][flop_clock], found, cells, by_name)
                ok = root == gate_root
        if not ok:
            bad.append(name)
    return bad, len(gates)


def main(argv):
    if len(argv) != 3:
        print("usage: gate_check.py NETLIST.v LIBERTY.lib", file=sys.stderr)
        return 2
    try:
        cells = read_liberty(open(argv[2]).read())
        instances, assigns = read_netlist(open(argv[1]).read(), cells)
        bad, total = async_enables(instances, assigns, cells)
    except (OSError, CheckError) as error:
        print(f"gate_check: {error}", file=sys.stderr)
        return 1
    print(f"# clock gates: {total}; enable not from a flop of their clock: "
          f"{' '.join(bad) if bad else 'none'}")
    print(f"gate_enable_async = {len(bad)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
