# ==============================================================================
# test_model.py: cases for the model bench's measurements, fit and model
# ==============================================================================
import math
import os
import subprocess

import numpy as np
import pytest

from meas.shutter import fwhm
from model import bench
from model import fit
from model import icarus as iv
from model.fit import FitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# ---- model error ------------------------------------------------------------------

X = np.linspace(0, 0.9, 10)
Y = 2.0 - 1.1 * X                 # output span over 0.9 V: 0.99 V


def test_fit_err_gives_its_share_of_full_scale():
    bumped = Y.copy()
    bumped[5] += 0.0099
    assert fit.fit_err_pct(X, Y, bumped) == pytest.approx(1.0, rel=1e-9)
    bumped[5] -= 2 * 0.0099
    assert fit.fit_err_pct(X, Y, bumped) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.00495, -0.0099), (-0.0099, 0.00495)])
def test_fit_err_is_the_worst_level_in_either_order(first, second):
    model = Y.copy()
    model[2] += first
    model[7] += second
    assert fit.fit_err_pct(X, Y, model) == pytest.approx(1.0, rel=1e-9)
    assert fit.fit_err_pct(X[::-1], Y[::-1], model[::-1]) == pytest.approx(1.0, rel=1e-9)


def test_fit_err_of_a_wrong_gain():
    # a model with gain 1.25 against a transfer of gain 1.0: 25 % of the span at full scale
    reference = 2.0 - 1.0 * X
    model = 2.0 - 1.25 * X
    assert fit.fit_err_pct(X, reference, model) == pytest.approx(25.0, rel=1e-9)


def test_fit_err_needs_matching_levels():
    with pytest.raises(FitError):
        fit.fit_err_pct(X, Y, Y[:-1])
    with pytest.raises(FitError):
        fit.fit_err_pct(np.zeros(10), Y, Y)


# ---- fit of the transfer records ----------------------------------------------------

TIMES = {"t_before": 0.19e-6, "t_close": 0.3e-6, "t_after": 0.32e-6, "t_quiet": 1.295e-6,
         "t_sig": 2.2401e-6, "t_rst": 2.56e-6}
TRUE = {"vrst": 3.05, "ped_mr": 0.016, "ped_win": 0.026, "droop0": -5.0, "droop1": -2.0,
        "kick0": -0.023, "kick1": 0.008, "vcol_rst": 1.83, "fol_gain": 0.85, "fol_bow": 0.01}


def synthetic_records(p, levels=10):
    vsn_rst = p["vrst"] + p["ped_mr"]

    def drift(v):
        return p["droop0"] + p["droop1"] * (v - vsn_rst)

    def follower(v):
        u = v - vsn_rst
        return p["vcol_rst"] + p["fol_gain"] * u + p["fol_bow"] * u * u

    records = []
    for drop in np.linspace(0, 0.9, levels):
        after = vsn_rst + p["ped_win"] - drop
        quiet = after + drift(after) * (TIMES["t_quiet"] - TIMES["t_after"])
        sn_sig = quiet + p["kick0"] + p["kick1"] * (quiet - vsn_rst) \
            + drift(quiet) * (TIMES["t_sig"] - TIMES["t_quiet"])
        records.append({"before": vsn_rst, "after": after, "quiet": quiet, "sn_sig": sn_sig,
                        "col_sig": follower(sn_sig), "sn_rst": vsn_rst,
                        "col_rst": follower(vsn_rst), "out": 2.0})
    return records


@pytest.mark.parametrize("changes", [{}, {"kick1": -0.008, "fol_bow": -0.01, "droop1": 2.0},
                                     {"fol_gain": 0.425, "ped_win": -0.026}])
def test_fit_recovers_the_parameters(changes):
    truth = dict(TRUE, **changes)
    fitted = fit.fit_transfer(synthetic_records(truth), TIMES, truth["vrst"])
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_fit_needs_enough_levels():
    with pytest.raises(FitError):
        fit.fit_transfer(synthetic_records(TRUE, levels=3), TIMES, 3.05)


def test_light_charges_store_the_same_drops():
    records = synthetic_records(TRUE)
    charges = fit.light_charges(records, 120e-15, 80e-15)
    assert charges[0] == 0
    assert charges[-1] == pytest.approx(0.9 * 200e-15, rel=1e-9)


def test_level_record_samples_and_checks_times():
    time = np.linspace(0, 3e-6, 3001)
    storage = np.where(time < 0.3e-6, 3.066, 2.5)
    column = 1.8 + 0 * time
    output = 1.5 + 0 * time
    record = fit.level_record(time, storage, column, output, TIMES)
    assert record["before"] == pytest.approx(3.066)
    assert record["after"] == pytest.approx(2.5)
    assert record["out"] == pytest.approx(1.5)
    late = dict(TIMES, t_rst=4e-6)
    with pytest.raises(FitError):
        fit.level_record(time, storage, column, output, late)
    swapped = dict(TIMES, t_sig=TIMES["t_rst"], t_rst=TIMES["t_sig"])
    with pytest.raises(FitError):
        fit.level_record(time, storage, column, output, swapped)


# ---- readers --------------------------------------------------------------------------

def test_pairs_read_and_check():
    values = fit.read_pairs(case("model_caps.txt"), ("c_sn_exp", "c_sn_read", "c_share"))
    assert values["c_share"] == pytest.approx(2.0e-13)


@pytest.mark.parametrize("name", ["model_caps_missing.txt", "model_caps_garbled.txt",
                                  "model_caps_nan.txt", "no_such_file.txt"])
def test_pairs_fail_on_bad_input(name):
    with pytest.raises(FitError):
        fit.read_pairs(case(name), ("c_sn_exp", "c_sn_read", "c_share"))


NETLIST = """.subckt ota vdd vss
.ends
.subckt cds vdd vss col vref out
XCS cs inn cap_cmim w=28.87u l=28.87u
XCF inn out cap_cmim w=25.82u l=25.82u
.ends cds
"""


def test_cds_gain_of_the_netlist():
    assert fit.cds_gain_of_netlist(NETLIST) == pytest.approx(28.87 ** 2 / 25.82 ** 2)
    swapped = NETLIST.replace("w=28.87u l=28.87u", "W").replace("w=25.82u l=25.82u", "w=28.87u l=28.87u") \
        .replace("W", "w=25.82u l=25.82u")
    assert fit.cds_gain_of_netlist(swapped) == pytest.approx(25.82 ** 2 / 28.87 ** 2)
    with pytest.raises(FitError):
        fit.cds_gain_of_netlist(NETLIST.replace("XCS", "XCX"))


# ---- noise --------------------------------------------------------------------------

# model_noise.raw: ota 20 nV/rtHz and bias 10 nV/rtHz, flat from 0.5 to 8 MHz
OTA_POWER = (2e-8) ** 2 * 7.5e6
BIAS_POWER = (1e-8) ** 2 * 7.5e6


@pytest.mark.parametrize("name", ["model_noise.raw", "model_noise_swapped.raw"])
def test_noise_groups_integrate_each_block(name):
    groups = fit.noise_groups(*fit.read_raw(case(name)))
    assert groups["ota"] == pytest.approx(OTA_POWER, rel=1e-9)
    assert groups["bias"] == pytest.approx(BIAS_POWER, rel=1e-9)
    assert groups["total"] == pytest.approx(OTA_POWER + BIAS_POWER, rel=1e-9)
    referred = fit.refer(groups, 2.0)
    assert referred["ota"] == pytest.approx(OTA_POWER / 4, rel=1e-9)


def test_noise_from_a_lower_limit():
    groups = fit.noise_groups(*fit.read_raw(case("model_noise.raw")), f_low=2e6)
    assert groups["ota"] == pytest.approx((2e-8) ** 2 * 6e6, rel=1e-9)


@pytest.mark.parametrize("name", ["model_noise_negative.raw", "model_noise_short.raw",
                                  "model_noise_unknown.raw"])
def test_noise_fails_on_bad_contributions(name):
    with pytest.raises(FitError):
        fit.noise_groups(*fit.read_raw(case(name)))


@pytest.mark.parametrize("name", ["model_noise_garbled.raw", "no_such_file.raw", "model_caps.txt"])
def test_raw_fails_on_bad_input(name):
    with pytest.raises(FitError):
        fit.read_raw(case(name))


def test_device_totals_and_blocks():
    names = ["frequency", "onoise_n.xbias.xmb.nsg13_hv_nmos", "onoise_n.xbias.xmb.nsg13_hv_nmos_flicker",
             "onoise_n.xrp.nr1_body thermal noise", "onoise_n.xrp.nr1", "onoise_d.xpix.x6.d1",
             "onoise_d.xpix.x6.d1_id", "onoise_spectrum"]
    assert fit.device_totals(names) == ["onoise_n.xbias.xmb.nsg13_hv_nmos", "onoise_n.xrp.nr1",
                                        "onoise_d.xpix.x6.d1"]
    assert fit.group_of("onoise_n.xcds.xamp.xm1.nsg13_hv_nmos") == "ota"
    assert fit.group_of("onoise_n.xcds.xssn.nsg13_hv_nmos") == "cds"
    assert fit.group_of("onoise_d.xpix.x6.d1") == "follower"
    assert fit.group_of("onoise_rvref") == "vref"
    assert fit.group_of("onoise_n.xgen.xmpo.nsg13_hv_pmos") == "iref"
    for name in ("onoise_n.xfoo.xm1.nsg13_hv_nmos", "onoise_rfoo", "onoise_", "onoise_n..xm1"):
        with pytest.raises(FitError):
            fit.group_of(name)


def test_noise_counts_vref_and_the_reference_generator():
    # model_noise_refs.raw: vref's 10 kohm 30 nV/rtHz, the generator's mirror
    # 10 nV/rtHz, flat from 0.5 to 8 MHz
    groups = fit.noise_groups(*fit.read_raw(case("model_noise_refs.raw")))
    assert groups["vref"] == pytest.approx((3e-8) ** 2 * 7.5e6, rel=1e-9)
    assert groups["iref"] == pytest.approx((1e-8) ** 2 * 7.5e6, rel=1e-9)
    assert groups["total"] == pytest.approx(groups["vref"] + groups["iref"], rel=1e-9)


def test_ktc_and_dynamic_range():
    assert math.sqrt(fit.ktc(100e-15, 300.0)) == pytest.approx(203.5e-6, rel=1e-3)
    assert fit.dr_db(0.9e-3) == pytest.approx(60.0, abs=1e-9)
    assert fit.dr_db(0.45e-3) == pytest.approx(66.0206, abs=1e-4)
    with pytest.raises(FitError):
        fit.ktc(0.0, 300.0)
    with pytest.raises(FitError):
        fit.dr_db(0.0)


def test_poly_noise_ratio():
    resistance, load, temp = 5000.0, 1000.0, 300.0
    expected = math.sqrt(4 * fit.K_BOLTZMANN * temp * resistance) * load / (resistance + load)
    names = ["frequency", "onoise_n.xrp.nr1", "onoise_n.xrp.nr1_body thermal noise", "onoise_spectrum"]
    data = np.array([[1e6, expected, expected, expected], [2e6, expected, expected, expected]])
    assert fit.poly_noise_ratio(names, data, resistance, load, temp) == pytest.approx(1.0, rel=1e-9)
    data[:, 2] *= 2
    assert fit.poly_noise_ratio(names, data, resistance, load, temp) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(FitError):
        fit.poly_noise_ratio(names[:2] + ["onoise_n.xrp.nr1_body 1/f noise"] + names[3:], data,
                             resistance, load, temp)


# ---- the model in Icarus ----------------------------------------------------------------

def icarus(tmp_path, sources, args=()):
    vvp = str(tmp_path / "bench.vvp")
    iv.compile_sv([os.path.join(ROOT, s) for s in sources], vvp)
    run = subprocess.run(["vvp", "-n", vvp] + list(args), capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout.splitlines()


PLAIN = ["+c1=1.2e-13", "+cd=0.8e-13", "+fol_gain=0.85", "+fol_bow=0", "+kick0=0", "+kick1=0",
         "+droop0=0", "+droop1=0", "+vos=0", "+vref=2.0", "+cs=1.25e-12", "+cf=1e-12",
         "+ped_win=0", "+ped_sig=0"]


def test_model_reads_a_stored_charge(tmp_path):
    levels = tmp_path / "levels.txt"
    levels.write_text("0\n1.0e-13\n")
    lines = icarus(tmp_path, ["rtl/seq.sv", "model/miyal.sv", "model/tb_fit.sv"],
                   [f"+levels={levels}"] + PLAIN)
    rows = [line.split() for line in lines if line.startswith("level ")]
    assert len(rows) == 2
    vout = [float(row[2]) for row in rows]
    vsn = [float(row[3]) for row in rows]
    # 100 fC on C1 + Cd = 200 fF stores 0.5 V; the output falls by (Cs/Cf) x gain x 0.5 V
    assert vsn[0] - vsn[1] == pytest.approx(0.5, rel=1e-6)
    assert vout[0] - vout[1] == pytest.approx(1.25 * 0.85 * 0.5, rel=1e-6)
    # the dark read returns the reference and the offset
    assert vout[0] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("ped_sig", [0.05, -0.05])
def test_model_signal_pedestal(tmp_path, ped_sig):
    # a dark window lifts the store by ped_win whatever ped_sig; 100 fC then
    # stores (1 + ped_sig) x 0.5 V below it
    levels = tmp_path / "levels.txt"
    levels.write_text("0\n1.0e-13\n")
    sources = ["rtl/seq.sv", "model/miyal.sv", "model/tb_fit.sv"]
    plain = [a for a in PLAIN if not a.startswith(("+ped_win", "+ped_sig"))] + ["+ped_win=0.03"]
    base = icarus(tmp_path, sources, [f"+levels={levels}"] + plain)
    lines = icarus(tmp_path, sources, [f"+levels={levels}"] + plain + [f"+ped_sig={ped_sig}"])
    vsn0 = [float(l.split()[3]) for l in base if l.startswith("level ")]
    vsn = [float(l.split()[3]) for l in lines if l.startswith("level ")]
    assert vsn[0] == pytest.approx(vsn0[0], abs=1e-9)
    assert vsn[0] - vsn[1] == pytest.approx((1 + ped_sig) * 0.5, rel=1e-6)


def test_model_noise_is_seeded_and_sized(tmp_path):
    # dark frames: kT/C1 at each of the storage node's two samples and the read
    # noise, all referred through the follower and the CDS gain to the output
    levels = tmp_path / "levels.txt"
    levels.write_text("0\n" * 200)
    sources = ["rtl/seq.sv", "model/miyal.sv", "model/tb_fit.sv"]
    args = [f"+levels={levels}"] + PLAIN + ["+temp_k=300", "+noise_read=0.3e-3"]

    def spread(extra):
        lines = icarus(tmp_path, sources, args + extra)
        vout = np.array([float(line.split()[2]) for line in lines if line.startswith("level ")])
        assert len(vout) == 200
        return vout.std(), vout

    expected = 1.25 * 0.85 * math.sqrt(2 * fit.ktc(1.2e-13, 300) + 0.3e-3 ** 2)
    assert spread([])[0] == pytest.approx(0, abs=1e-12)
    rms, first = spread(["+noise=1", "+seed=3"])
    assert rms == pytest.approx(expected, rel=0.15)
    _, again = spread(["+noise=1", "+seed=3"])
    assert np.array_equal(first, again)


def test_model_bench_fails_without_levels(tmp_path):
    vvp = str(tmp_path / "bench.vvp")
    iv.compile_sv([os.path.join(ROOT, s) for s in
                       ("rtl/seq.sv", "model/miyal.sv", "model/tb_fit.sv")], vvp)
    run = subprocess.run(["vvp", "-n", vvp, f"+levels={tmp_path / 'none.txt'}"], capture_output=True, text=True)
    assert run.returncode != 0 or "cannot open" in run.stdout
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-13\nabc\n")
    run = subprocess.run(["vvp", "-n", vvp, f"+levels={garbled}"], capture_output=True, text=True)
    assert run.returncode != 0 or "garbled" in run.stdout
    assert not any(line.startswith("level ") for line in run.stdout.splitlines())


def test_no_ghost_after_an_exposure_during_read_out(tmp_path):
    lines = icarus(tmp_path, ["rtl/seq.sv", "model/miyal.sv", "tests/cases/model_ghost_tb.sv"])
    values = {}
    for line in lines:
        words = line.split()
        if words and words[0] in ("stored", "armed"):
            values[words[0]] = float(words[1])
        elif words and words[0] == "frame":
            values[f"frame{words[1]}"] = (float(words[2]), float(words[3]))
    assert set(values) == {"stored", "armed", "frame1", "frame2", "frame3"}
    # the stray window did store light in pixel 0 (about 0.5 V) ...
    assert values["armed"] - values["stored"] > 0.3
    # ... and the arming at the end of frame 1 left no trace of it
    assert values["frame2"][0] == pytest.approx(values["frame3"][0], abs=1e-9)
    assert values["frame2"][0] == pytest.approx(values["frame1"][0], abs=1e-9)
    assert values["frame2"][1] == pytest.approx(values["frame3"][1], abs=1e-9)


def test_model_shutter_window(tmp_path):
    # M1 off and M2 on 0.5 ns after drn rises, M2 off 0.5 ns after shut: a pulse
    # 1.5 tau1 before M1 turns off keeps exp(-1.5) of itself, one well inside the
    # window is shared whole, one 1.25 tau2 before M2 closes shares 1 - exp(-1.25)
    args = PLAIN + ["+r1=1000", "+r2=500", "+charge=100e-15", "+points=3",
                    "+tp_first=0.38e-9", "+tp_step=0.395e-9", "+window=0.7e-9", "+t_m1_off=0.5e-9",
                    "+t_m2_on=0.5e-9", "+t_m2_off=0.5e-9"]
    lines = icarus(tmp_path, ["model/miyal.sv", "model/tb_shutter.sv"], args)
    rows = {}
    points = []
    for line in lines:
        words = line.split()
        if words[0] == "point":
            points.append([float(w) for w in words[1:]])
        elif words[0] in ("dark", "held", "held_dark"):
            rows[words[0]] = [float(w) for w in words[1:]]
    full = rows["held_dark"][1] - rows["held"][1]
    assert full == pytest.approx(0.5, rel=1e-6)           # 100 fC on 120 + 80 fF
    response = [rows["dark"][1] - p[2] for p in points]
    # tau1 = 1000 ohm x 80 fF = 80 ps; tau2 = 500 ohm x 48 fF = 24 ps
    assert response[0] / full == pytest.approx(math.exp(-0.12e-9 / 80e-12), rel=1e-4)
    assert response[1] / full == pytest.approx(1.0, rel=1e-6)
    assert response[2] / full == pytest.approx(1 - math.exp(-0.03e-9 / 24e-12), rel=1e-4)


# ---- the cds bench's light and the signal-dependent pedestal ---------------------------

def test_level_charges_follow_the_cds_bench():
    charges = fit.level_charges(11, 0.9e-6, 20e-9)
    assert charges[0] == 0
    assert charges[1] == pytest.approx(18e-15, rel=1e-12)
    assert charges[-1] == pytest.approx(180e-15, rel=1e-12)
    assert fit.level_charges(21, 0.9e-6, 20e-9)[-1] == pytest.approx(180e-15, rel=1e-12)
    for bad in ((1, 0.9e-6, 20e-9), (11, 0.0, 20e-9), (11, 0.9e-6, -1.0)):
        with pytest.raises(FitError):
            fit.level_charges(*bad)


@pytest.mark.parametrize("gain", [1.044, 0.956])
def test_signal_pedestal_is_the_extra_drop(gain):
    c_share = 200e-15
    charges = fit.level_charges(11, 0.9e-6, 20e-9)
    records = [{"before": 3.066, "after": 3.066 + 0.05 - gain * q / c_share} for q in charges]
    assert fit.signal_pedestal(records, charges, c_share) == pytest.approx(gain - 1, abs=1e-9)
    with pytest.raises(FitError):
        fit.signal_pedestal(records[:-1], charges, c_share)


# ---- window timing ----------------------------------------------------------------------

T = np.linspace(0, 10e-9, 10001)          # 1 ps points


def ramp(t0, width, v0, v1):
    return v0 + (v1 - v0) * np.clip((T - t0) / width, 0, 1)


def test_crossing_direction_and_absence():
    up = ramp(1e-9, 1e-9, 0, 3)
    assert fit.crossing(T, up, 1.5, True) == pytest.approx(1.5e-9, abs=1e-15)
    with pytest.raises(FitError):
        fit.crossing(T, up, 1.5, False)
    with pytest.raises(FitError):
        fit.crossing(T, up, 1.5, True, after=3e-9)
    with pytest.raises(FitError):
        fit.crossing(T, up, 4.0, True)


def test_edge_times_of_known_ramps():
    # G1 rises 0.5 ns after drn's command and falls 0.9 ns after its fall; G2
    # falls 0.52 ns after drn's and rises 0.48 ns after shut's; 100 ps ramps,
    # so each passes 2 V (of 3 V) 67 ps or 33 ps into its ramp
    topen, tw, tdrain = 2.5e-9, 0.7e-9, 4.4e-9
    g1 = ramp(topen + 0.5e-9, 0.1e-9, 0, 3) - ramp(tdrain + 0.9e-9, 0.1e-9, 0, 3)
    g2 = 3 - ramp(topen + 0.52e-9, 0.1e-9, 0, 3) + ramp(topen + tw + 0.48e-9, 0.1e-9, 0, 3)
    edges = fit.edge_times(T, g1, g2, 2.0, topen, tw, tdrain)
    assert edges["t_m1_off"] == pytest.approx(0.5e-9 + 66.67e-12, abs=0.1e-12)
    assert edges["t_m2_on"] == pytest.approx(0.52e-9 + 33.33e-12, abs=0.1e-12)
    assert edges["t_m2_off"] == pytest.approx(0.48e-9 + 66.67e-12, abs=0.1e-12)
    assert edges["t_m1_on"] == pytest.approx(0.9e-9 + 33.33e-12, abs=0.1e-12)
    # G1 and G2 swapped: G2 never falls through the level after drn's command
    with pytest.raises(FitError):
        fit.edge_times(T, g2, g1, 2.0, topen, tw, tdrain)
    with pytest.raises(FitError):
        fit.edge_times(T, g1, g2, 2.0, topen, -tw, tdrain)


@pytest.mark.parametrize("tau", [150e-12, 300e-12])
def test_drain_and_share_taus(tau):
    t_light = 2e-9
    start = t_light + fit.LIGHT_CENTROID
    decay = np.where(T < start, 0.0, np.exp(-np.clip(T - start, 0, None) / tau))
    # pd: 2.4 V under its rest level at the light, back to it in tau
    pd = np.where(T < t_light, 2.75, 2.75 - 2.4 * decay)
    assert fit.drain_tau(T, pd, t_light) == pytest.approx(tau, rel=0.01)
    # storage node: 0.8 V of share from 2.73 V in tau
    sn = np.where(T < start, 2.73, 1.93 + 0.8 * decay)
    assert fit.share_tau(T, sn, t_light, 6e-9) == pytest.approx(tau, rel=0.01)
    with pytest.raises(FitError):               # no light on pd
        fit.drain_tau(T, np.full_like(T, 2.75), t_light)
    with pytest.raises(FitError):               # the share read before it began
        fit.share_tau(T, sn, t_light, t_light - 1e-9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_swallow_limits_interpolate_g2s_dip(order):
    windows = np.array([0.15e-9, 0.3e-9, 0.45e-9])
    lows = np.array([3.0, 1.8, 0.2])
    win_min, win_full = fit.swallow_limits(windows[order], lows[order], 2.4, 0.33)
    assert win_min == pytest.approx(0.225e-9, rel=1e-9)
    assert win_full == pytest.approx(0.3e-9 + 0.15e-9 * (1.8 - 0.33) / 1.6, rel=1e-9)
    with pytest.raises(FitError):               # the dip must deepen with the window
        fit.swallow_limits(windows, lows[::-1], 2.4, 0.33)
    with pytest.raises(FitError):               # not bracketed
        fit.swallow_limits(windows, lows, 3.1, 0.33)
    with pytest.raises(FitError):
        fit.swallow_limits(windows, lows, 0.33, 2.4)
    with pytest.raises(FitError):
        fit.swallow_limits(windows[:1], lows[:1], 2.4, 0.33)


# ---- shutter response -------------------------------------------------------------------

TIMES_SW = np.array([-0.3, -0.1, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1]) * 1e-9
RESP_SW = np.array([0.0, 0.1, 0.6, 0.8, 0.7, 0.3, 0.1, 0.0])


def test_half_points_and_figures():
    rise, fall, top, peak = fit.half_points(TIMES_SW, RESP_SW)
    assert rise == pytest.approx(-0.1e-9 + 0.2e-9 * 0.3 / 0.5, rel=1e-9)
    assert fall == pytest.approx(0.5e-9 + 0.2e-9 * 0.3 / 0.4, rel=1e-9)
    assert (top, peak) == (pytest.approx(0.3e-9), 0.8)
    width, pct = fit.shutter_figures(TIMES_SW[::-1], RESP_SW[::-1], 1.0)
    assert width == pytest.approx(fwhm(TIMES_SW, RESP_SW)[0], rel=1e-12)
    assert pct == pytest.approx(80.0)
    with pytest.raises(FitError):
        fit.shutter_figures(TIMES_SW, RESP_SW, 0.0)
    with pytest.raises(FitError):               # an end above half
        fit.half_points(TIMES_SW[:-3], RESP_SW[:-3])
    with pytest.raises(FitError):
        fit.half_points(np.append(TIMES_SW, TIMES_SW[2]), np.append(RESP_SW, 0.5))


def test_refine_points():
    # a crossing inside a 200 ps interval gets a point either side of where
    # an exponential through its ends crosses (rise at -100 + 200 ln4/ln6 ps,
    # fall at 500 + 200 ln(7/4)/ln(7/3) ps); the peak's side toward its
    # higher neighbour, 10 points below it, its middle
    rise = -100e-12 + 200e-12 * math.log(4) / math.log(6)
    fall = 500e-12 + 200e-12 * math.log(7 / 4) / math.log(7 / 3)
    expected = [rise - 25e-12, rise + 25e-12, 0.4e-9, fall - 25e-12, fall + 25e-12]
    assert fit.refine_points(TIMES_SW, RESP_SW, 50e-12) == pytest.approx(expected)
    mirrored = fit.refine_points(-TIMES_SW[::-1], RESP_SW[::-1], 50e-12)
    assert mirrored == pytest.approx(sorted(-t for t in expected))
    # an end that is not positive: on a line (rise at 33.3 ps)
    zero = RESP_SW.copy()
    zero[1] = 0.0
    assert fit.refine_points(TIMES_SW, zero, 50e-12)[:2] == pytest.approx([8.333e-12, 58.333e-12], abs=1e-15)
    assert fit.refine_points(TIMES_SW, RESP_SW, 100e-12) == []
    # a flat top (the neighbour within 1 % of the peak) needs no point
    flat = RESP_SW.copy()
    flat[4] = 0.795
    assert len(fit.refine_points(TIMES_SW, flat, 50e-12)) == 4
    # an end above half: a point further out
    assert fit.refine_points(TIMES_SW[:-3], RESP_SW[:-3], 200e-12)[-1] == pytest.approx(1.3e-9)


# ---- the benches' circuits --------------------------------------------------------------

def test_bench_circuit_takes_the_decks_circuit():
    env = {"root": ROOT, "SIGNOFF_NETLIST": case("model_cells.spice")}
    lines = bench.bench_circuit(env, "tests/cases/model_bench_deck.sp")
    assert f".include {os.path.join(ROOT, 'ip', 'column.spice')}" in lines
    assert not any("decap" in line for line in lines)            # a leaf: the netlist's
    assert not any(line.lower().startswith((".control", "tran", ".end")) for line in lines)
    assert "Vvdd   vdd 0 {vdd}" in lines
    for name in ("model_bench_deck_noctl.sp", "model_bench_deck_missing.sp", "no_such_deck.sp"):
        with pytest.raises(bench.BenchError):
            bench.bench_circuit(env, os.path.join("tests", "cases", name))


def test_bench_part_must_be_known(capsys):
    from model import bench
    assert bench.main(["transfers"]) == 2
    assert bench.main(["transfer", "window"]) == 2
    assert "usage" in capsys.readouterr().err
