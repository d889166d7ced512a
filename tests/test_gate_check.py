# ==============================================================================
# test_gate_check.py: clock-gate enable source check
# ==============================================================================
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import gate_check  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
LIB = CASES / "gate_cells.lib"
SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "flow" / "gate_check.py"


def check(name):
    cells = gate_check.read_liberty(LIB.read_text())
    instances, assigns = gate_check.read_netlist((CASES / name).read_text(), cells)
    return gate_check.async_enables(instances, assigns, cells)


def run(netlist, lib=LIB):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(lib)],
                          capture_output=True, text=True)


# ---- known answers ----
def test_flop_through_inverter_and_clock_tree():
    assert check("gate_flop.v") == ([], 1)


def test_enable_from_an_input_gate():
    assert check("gate_async.v") == (["clock_gate"], 1)


def test_flop_of_another_clock():
    assert check("gate_other_clock.v") == (["clock_gate"], 1)


def test_two_gates_in_both_orders():
    assert check("gate_two.v") == (["gate_b"], 2)
    text = (CASES / "gate_two.v").read_text()
    swapped = text.replace(".GATE(run)", ".GATE(tmp)").replace(".GATE(start)", ".GATE(run)") \
                  .replace(".GATE(tmp)", ".GATE(start)")
    cells = gate_check.read_liberty(LIB.read_text())
    instances, assigns = gate_check.read_netlist(swapped, cells)
    assert gate_check.async_enables(instances, assigns, cells) == (["gate_a"], 2)


def test_figure_printed():
    good, bad = run(CASES / "gate_flop.v"), run(CASES / "gate_async.v")
    assert good.returncode == 0 and "gate_enable_async = 0" in good.stdout
    assert bad.returncode == 0 and "gate_enable_async = 1" in bad.stdout


# ---- inputs that must fail ----
def test_garbled_netlist_fails():
    with pytest.raises(gate_check.CheckError):
        check("gate_garbled.v")
    assert run(CASES / "gate_garbled.v").returncode != 0


def test_no_clock_gate_fails():
    with pytest.raises(gate_check.CheckError):
        check("gate_none.v")


def test_missing_files_fail(tmp_path):
    assert run(tmp_path / "absent.v").returncode != 0
    assert run(CASES / "gate_flop.v", tmp_path / "absent.lib").returncode != 0
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) { }\n")
    result = run(CASES / "gate_flop.v", empty)
    assert result.returncode != 0 and "gate_enable_async" not in result.stdout


def test_unknown_cell_fails():
    text = (CASES / "gate_flop.v").read_text().replace("t_inv _1_", "t_mystery _1_")
    cells = gate_check.read_liberty(LIB.read_text())
    with pytest.raises(gate_check.CheckError):
        gate_check.read_netlist(text, cells)
