# ==============================================================================
# test_report.py: run folders, datasheet tables and plots
# ==============================================================================
import os
import shutil

import numpy as np
import pytest

from report import mim, plots, run, tables

CASES = os.path.join(os.path.dirname(__file__), "cases", "report")
MINI = os.path.join(CASES, "mini.run")
SIGNOFF = os.path.join(CASES, "signoff")


@pytest.fixture
def mini(tmp_path):
    folder = tmp_path / "mini.run"
    shutil.copytree(MINI, folder)
    return folder


def runs_of(*folders):
    return tables.Runs([str(folder) for folder in folders], signoff=SIGNOFF)


# ---- run folders --------------------------------------------------------------------
def test_stamp_names_commit_and_date():
    assert run.identity(MINI) == ("1234abc", "2026-12-20")
    assert run.identity_text([MINI]) == "commit 1234abc, 2026-12-20"


@pytest.mark.parametrize("text", ["commit 1234abc\n", "commit 1234abc\ndate yesterday\n",
                                  "commit zz\ndate 2026-12-20\n", "commit 1234abc extra\ndate 2026-12-20\n"])
def test_garbled_stamp_fails(mini, text):
    (mini / "RUN").write_text(text)
    with pytest.raises(run.RunError):
        run.identity(str(mini))


def test_folder_without_stamp_fails(mini):
    os.remove(mini / "RUN")
    with pytest.raises(run.RunError, match="no RUN file"):
        run.identity(str(mini))


def test_runs_of_two_commits_fail(mini, tmp_path):
    other = tmp_path / "other.run"
    shutil.copytree(MINI, other)
    (other / "RUN").write_text("commit 5678def\ndate 2026-12-20\n")
    with pytest.raises(run.RunError, match="different commits"):
        run.identity_text([str(mini), str(other)])


def test_values_known_answer():
    values = run.read_values(os.path.join(MINI, "spec", "values.csv"))
    assert len(values) == 5
    assert values[1] == {"row": "fwhm", "where": "slow", "value": 0.84712, "unit": "ns", "netlist": "schematic"}


@pytest.mark.parametrize("text", ["row,where,value\nfwhm,tt,1\n",
                                  "row,where,value,unit,netlist\nfwhm,tt,fast,ns,schematic\n",
                                  "row,where,value,unit,netlist\nfwhm,tt,1,ns\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(run.RunError):
        run.read_values(str(tmp_path / "values.csv"))


def test_verdicts_known_answer():
    verdicts = run.read_verdicts(os.path.join(MINI, "spec", "table.md"))
    assert verdicts == {"FWHM of the shutter response": "met on the schematic",
                        "delay match with mismatch": "met on the schematic"}


def test_garbled_verdicts_fail(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Status |\n|---|---|\n| only one cell |\n")
    with pytest.raises(run.RunError):
        run.read_verdicts(str(path))


def test_printed_takes_the_last_of_each_name():
    printed = run.read_printed(os.path.join(MINI, "spec", "shutter", "tt", "run.log"))
    assert printed["vgs_max_v"] == 3.41
    assert printed["vgd_max_v"] == 3.40
    assert printed["sn0"] == pytest.approx(2.509265)


def test_source_names_the_extracted_cells():
    assert run.source_text(MINI) == "schematic, with pixel2 extracted from layout"
    assert run.source_text(MINI, "layout") == "extracted layout"


def test_source_tells_a_command_from_a_configured_netlist():
    assert run.source_text(MINI, "configured", command=True) == "the bench's own command"
    assert "routed sequencer" in run.source_text(MINI, "configured", command=False)
    assert "command" not in run.source_text(MINI, "configured")


def test_config_lists_its_command_benches():
    config = tables.read_config(os.path.join(tables.SIGNOFF, "miyal.toml"))
    assert "flow" in config["commands"] and "logic" in config["commands"]
    assert "seq_leak" not in config["commands"] and "seq_leak" in config["benches"]


def test_data_sets_leave_samples_out(mini):
    shutil.copytree(mini / "spec" / "shutter" / "tt", mini / "spec" / "shutter" / "tt_sample_1")
    found = run.data_sets([str(mini)], "shutter", "shutter_points.txt")
    assert sorted(found) == ["slow", "tt"]


def test_corner_in_two_folders_fails(mini, tmp_path):
    other = tmp_path / "other.run"
    shutil.copytree(MINI, other)
    with pytest.raises(run.RunError, match="two run folders"):
        run.data_sets([str(mini), str(other)], "shutter", "shutter_points.txt")


# ---- tables -------------------------------------------------------------------------
def test_results_table_known_answer():
    text = tables.results_table(runs_of(MINI), tables.read_config(os.path.join(SIGNOFF, "mini.toml")))
    lines = text.splitlines()
    assert lines[0] == "| row | limit | tt | slow | source | status |"
    assert lines[2] == ("| FWHM of the shutter response | <= 1 ns | 0.756 | 0.8471 "
                        "| schematic, with pixel2 extracted from layout | met on the schematic |")
    assert "| -10 to 10 ps | -3.5 to 7.25 (3 samples) |  |" in lines[3]
    assert lines[4] == "| wake-up | <= 1 us |  |  |  | not in these runs |"
    assert lines[5] == "| dynamic range | >= 60 dB |  |  |  | not built yet |"


def test_row_without_bench_says_not_built():
    config = tables.read_config(os.path.join(SIGNOFF, "mini.toml"))
    row = {"name": "noise", "figure": "model.noise_uv", "max": 1}
    assert tables.status_text(runs_of(MINI), config, row) == "not built yet: no bench"


def test_bench_without_figure_keeps_its_verdict(mini):
    os.makedirs(mini / "spec" / "wake" / "slow")
    with open(mini / "spec" / "table.md", "a") as handle:
        handle.write("| wake-up | at most 1 |  | us |  |  |  | not measured |\n")
    table = tables.results_table(runs_of(mini), tables.read_config(os.path.join(SIGNOFF, "mini.toml")))
    assert "| wake-up | <= 1 us |  |  |  | not measured |" in table


def test_missing_corner_says_not_run(mini):
    text = (mini / "spec" / "values.csv").read_text().replace("fwhm,slow,0.84712,ns,schematic\n", "")
    (mini / "spec" / "values.csv").write_text(text)
    table = tables.results_table(runs_of(mini), tables.read_config(os.path.join(SIGNOFF, "mini.toml")))
    assert "| 0.756 | not run |" in table


def test_row_without_verdict_fails(mini):
    (mini / "spec" / "table.md").write_text("| Row | Status |\n|---|---|\n| something else | met |\n")
    with pytest.raises(run.RunError, match="no verdict"):
        runs_of(mini)


def test_row_of_no_configuration_fails(mini):
    with open(mini / "spec" / "values.csv", "a") as handle:
        handle.write("gain,tt,40,dB,schematic\n")
    with pytest.raises(run.RunError, match="gain"):
        runs_of(mini)


def test_printed_block_known_answer():
    text = tables.printed_block(runs_of(MINI), tables.OXIDE, "the shutter bench")
    assert "| worst abs VGS, pixel switches and driver final stages | V | 3.41 | 3.05 |" in text
    assert "left out: shutter.vdrv_droop_pct" in text


@pytest.mark.parametrize("row, expected", [
    ({"name": "a", "max": 1.0, "unit": "ns"}, "<= 1 ns"),
    ({"name": "a", "min": 80, "unit": "%"}, ">= 80 %"),
    ({"name": "a", "min": -10, "max": 10, "unit": "ps"}, "-10 to 10 ps"),
    ({"name": "a", "max": 0}, "<= 0"),
])
def test_limit_text(row, expected):
    assert tables.limit_text(row) == expected


def test_replace_block_keeps_the_rest():
    text = open(os.path.join(CASES, "document.md")).read()
    new = tables.replace_block(text, "results", "| a |")
    assert new == text.replace("old table", "| a |")
    assert tables.block_names(new) == ["results"]


@pytest.mark.parametrize("text", [
    "<!-- begin generated results -->\nno end\n",
    "<!-- end generated results -->\n<!-- begin generated results -->\n",
    "<!-- begin generated results -->\n<!-- end generated results -->\n<!-- begin generated results -->\n",
])
def test_broken_markers_fail(text):
    with pytest.raises(run.RunError):
        tables.replace_block(text, "results", "x")


def test_unknown_block_fails(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text("<!-- begin generated colour -->\n<!-- end generated colour -->\n")
    with pytest.raises(run.RunError, match="unknown block"):
        tables.rewritten(str(path), runs_of(MINI))


# ---- MIM and drawn sizes ---------------------------------------------------------------
def test_column_mim_known_answer():
    blocks = {label: (plates, area) for label, plates, area in
              mim.column_mim(os.path.join(CASES, "ip"), rows=8)}
    assert blocks["channel"] == (1, pytest.approx(100.0))
    assert blocks["bank"] == (5, pytest.approx(5 * 75 * 75))
    assert blocks["pixel2 x 4"] == (16, pytest.approx(4 * (2 * 64 + 2 * 36)))
    assert "post" not in blocks


def test_netlist_without_ends_fails():
    with pytest.raises(run.RunError, match="no .ends"):
        mim.read_netlists(os.path.join(CASES, "ip_open"))


def test_sizes_known_answer_and_garbled():
    sizes = mim.read_sizes(os.path.join(CASES, "sizes.txt"))
    assert sizes["pixel2"] == (24.0, 30.06)
    with pytest.raises(run.RunError, match="line 2"):
        mim.read_sizes(os.path.join(CASES, "sizes_garbled.txt"))


# ---- plots ----------------------------------------------------------------------------
def test_shutter_curves_known_answer():
    # shutter_box.txt: pixel 0 collects 0.80 V against 0.90 V held open,
    # pixel 1 0.70 V against 0.80 V.
    times, collected, figures = plots.shutter_curves(os.path.join(MINI, "spec", "shutter", "tt",
                                                                  "shutter_points.txt"))
    assert np.max(collected[:, 0]) == pytest.approx(100 * 0.8 / 0.9)
    assert np.max(collected[:, 1]) == pytest.approx(87.5)
    assert times[np.argmax(collected[:, 0])] == pytest.approx(3.5e-10)
    assert figures["fwhm_ns"] == pytest.approx(0.70)


def test_shutter_plot_is_small_and_named(mini, tmp_path):
    path = plots.plot_shutter([str(mini)], str(tmp_path))
    assert os.path.getsize(path) < 100_000


def test_garbled_shutter_points_fail_without_a_plot(mini, tmp_path):
    (mini / "spec" / "shutter" / "slow" / "shutter_points.txt").write_text("0 1e-9 3.3\n")
    with pytest.raises(plots.PlotError, match="expected 4 fields"):
        plots.plot_shutter([str(mini)], str(tmp_path))
    assert not os.path.exists(tmp_path / "shutter_response.png")


def test_missing_bench_fails(mini, tmp_path):
    with pytest.raises(plots.PlotError, match="no wake data"):
        plots.plot_wake([str(mini)], str(tmp_path))


def test_endpoint_error_known_answer():
    x = np.linspace(0, 0.9, 10)
    y = 2 - 1.1 * x
    y[4] += 0.0099
    error = plots.endpoint_error_pct(x, y)
    assert error[4] == pytest.approx(1.0)
    assert np.abs(np.delete(error, 4)).max() == pytest.approx(0, abs=1e-9)


def test_wake_frames_known_answer(tmp_path):
    from tests.test_wake import trace
    time, start, valid, out = trace([1.503, 1.4], [1.5, 1.4])
    path = tmp_path / "wake.dat"
    np.savetxt(path, np.column_stack([time, start, time, valid, time, out]))
    _, _, frames, seconds = plots.wake_frames(str(path))
    assert seconds == pytest.approx(1240e-9, abs=2e-9)
    assert frames[0][0] == pytest.approx(100e-9, abs=2e-9)
    assert len(frames[1][1]) == 2


def test_garbled_wake_file_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("0 0 0 1 0\n1e-9 0 1e-9 x 1e-9 2\n")
    with pytest.raises(plots.MeasurementError):
        plots.wake_frames(str(path))
