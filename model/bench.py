# ==============================================================================
# bench.py: the model bench (command bench `model` of signoff/miyal.toml)
# ==============================================================================
"""Simulates the channel's transistors at the corner that signoff gives,
fits the real-number model to them, runs the model in Icarus on the same
light, and prints:

  fit_err_pct    the model against the transistor CDS transfer of the cds
                 bench's circuit, worst |difference| in % of the output span
                 over 0.9 V of storage
  dr_db          20 log10(0.9 V / total rms noise at the storage node)
  noise_*_mv     the contributions to that noise, referred to the storage node
  fwhm_*_ns, peak_*_pct   the shutter at the 0.7 ns command window, from the
                 model and from a short sweep of the transistors

The noise is an estimate from .noise (ngspice has no periodic noise
analysis): each CDS phase is a fixed circuit at its operating point,
integrated from 0.5 MHz up, plus kT/C of the storage node's two samples.

Runs, in $SIGNOFF_DIR, each deck with the corner's $SIGNOFF_HEADER and the
cells of $SIGNOFF_NETLIST (pixel2 and shdrv_out as extracted, load8,
shdrv_pre, decap, bias, colsrc, cds, ota):
  caps.sp      storage and photodiode capacitances, M1 and M2 resistances
  transfer.sp  the CDS transfer of pixel 1 over NLEV levels, on the circuit
               of benches/cds.sp
  noise.sp     .noise of the amplify and auto-zero phases; a poly check
  shutter.sp   window runs on the circuit of benches/shutter_sweep.inc: the
               edges, the swallow, the large-signal drain and share, and the
               transistors' own sweep
Exits non-zero when a simulation or a measurement fails.
"""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from model import fit, icarus
from model.fit import FitError

NLEV = 11                       # the cds bench's levels, evenly over its light (MODEL_LEVELS)
NLEV_WINDOW = 4                 # levels of the window part: its pedestal fit only
PARTS = ("all", "transfer", "window")
VSN_RST_GUESS = 0.016           # V above vrst: first guess of the reset level (tt)
POLY_LOAD = 1e3                 # ohm, noiseless load of the poly check (noise.sp)
POLY_RANGE = (0.8, 1.25)        # accepted thermal noise of the poly resistor against 4kTR

# ---- shutter runs (benches/shutter_sweep.inc's circuit) ----
WINDOW = 0.7e-9                 # s, the shutter row's command window
TSETTLE = 3.2e-9                # s, drn's fall to the read: M1 back on, pd settled
HELD_WINDOW = 3.0e-9            # s, held-open reference: a long window ...
HELD_LIGHT = 1.0e-9             # s, ... lit early, closed through the sweep's edge
DRAIN_LIGHT = -0.3e-9           # s, first sweep point: M1 fully on drains it
SWALLOW_WINDOWS = (0.15e-9, 0.3e-9, 0.45e-9)   # s, dark runs for G2's dip
SWALLOW_STOP = 0.9e-9           # s after shut's command: G2's lowest is past
FULL_LEVEL = 0.1                # of vdd: G2 this low opens M2 fully
QLIGHT = 182e-15                # C, the shutter bench's pulse
SPACING = 20e-12                # s, sweep points either side of a predicted half point
ROUNDS = 2                      # refinement rounds of the transistor sweep
EDGE_ROUNDS = 3                 # model runs that move M1's and M2's closing edges
PLATEAU = 1                     # sweep points across the predicted plateau
MODEL_TP = (-1.0e-9, 5e-12, 600)   # model sweep: first pulse time, step, points

# A line of an ngspice log that makes its results worthless (as signoff reads a deck's log)
NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Unknown model type|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit", re.I | re.M)


class BenchError(Exception):
    pass


def environment(part="all"):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        env["temp_k"] = float(env["SIGNOFF_TEMP"]) + 273.15
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
    env["root"] = os.getcwd()
    try:
        env["nlev"] = int(os.environ.get("MODEL_LEVELS", NLEV_WINDOW if part == "window" else NLEV))
    except ValueError:
        raise BenchError("MODEL_LEVELS is not a whole number")
    if env["nlev"] < 4:
        raise BenchError("MODEL_LEVELS must be 4 or more")
    return env


def spice(value):
    return str(value) if isinstance(value, int) else f"{float(value):.12g}"


def write_deck(env, name, params, body, circuit=None, csparams=None):
    """The deck NAME.sp in $SIGNOFF_DIR: header, cells, parameters, the
    circuit of a project bench (or the generator model alone), body."""
    lines = [f"* model bench: {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".param {key} = {spice(value)}" for key, value in params.items()]
    lines += [f".csparam {key}_v = {{{key}}}" for key in params]
    lines += [f".csparam {key} = {spice(value)}" for key, value in (csparams or {}).items()]
    lines += [".csparam vdd_v = {vdd}", f".csparam nlev = {env['nlev']}"]
    if circuit is None:
        lines.append(f".include {os.path.join(env['root'], 'benches', 'iref_gen.inc')}")
    else:
        lines += circuit
    lines += [f".include {os.path.join(env['root'], 'model', body)}", ".end", ""]
    path = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def bench_circuit(env, bench):
    """The circuit of a project bench file: its lines above .control, its
    includes made absolute, and those of leaf cells that $SIGNOFF_NETLIST
    already brings (the signoff view of the cell) left out."""
    with open(env["SIGNOFF_NETLIST"]) as handle:
        cells = {name.lower() for name in SUBCKT.findall(handle.read())}
    path = os.path.join(env["root"], bench)
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{bench}: cannot read ({error})")
    lines = []
    for line in text:
        words = line.split()
        if words and words[0].lower() == ".control":
            break
        if words and words[0].lower() == ".end":
            continue
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise BenchError(f"{bench}: cannot read the include '{line.strip()}'")
            target = words[1] if os.path.isabs(words[1]) else os.path.join(env["root"], words[1])
            try:
                with open(target) as handle:
                    defined = {n.lower() for n in SUBCKT.findall(handle.read())}
            except OSError as error:
                raise BenchError(f"{bench}: include {words[1]}: {error}")
            if defined and defined <= cells:
                continue
            if defined & cells:
                raise BenchError(f"{bench}: {words[1]} mixes leaf cells with others")
            line = f".include {target}"
        lines.append(line)
    else:
        raise BenchError(f"{bench}: no .control section")
    return lines


def run_ngspice(env, deck, outputs):
    """One ngspice run in $SIGNOFF_DIR; fails on its exit status, an error
    line in its log, or a missing output file."""
    folder = env["SIGNOFF_DIR"]
    log = os.path.splitext(deck)[0] + ".log"
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    bad = NGSPICE_ERROR.search(text)
    if status != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit status {status}"
        raise BenchError(f"{os.path.basename(deck)} failed: {reason} (see {log})")
    missing = [o for o in outputs if not os.path.exists(os.path.join(folder, o))]
    if missing:
        raise BenchError(f"{os.path.basename(deck)} wrote no {', '.join(missing)} (see {log})")


def capacitances(env):
    vsn_rst = env["vdd"] - 0.25 + VSN_RST_GUESS
    deck = write_deck(env, "caps", {"vsn_rst": vsn_rst}, "caps.sp")
    run_ngspice(env, deck, ["caps.txt"])
    values = fit.read_pairs(os.path.join(env["SIGNOFF_DIR"], "caps.txt"),
                            ("c_sn_exp", "c_sn_read", "c_share", "z_share_re", "z_share_im",
                             "z_pd_re", "z_pd_im"))
    c1 = values["c_sn_exp"]
    cd = values["c_share"] - c1
    if not (c1 > 0 and cd > 0 and values["c_sn_read"] > 0):
        raise BenchError(f"capacitances out of reason: C1 {c1:.3e}, Cd {cd:.3e} F")
    # M1: pd's admittance at 10 MHz is 1/R1 + jwCd
    y_pd = 1 / complex(values["z_pd_re"], values["z_pd_im"])
    r1 = 1 / y_pd.real
    # M2: at 300 MHz the storage node sees C1 beside R2 in series with Cd
    omega = 2 * math.pi * 300e6
    y_branch = 1 / complex(values["z_share_re"], values["z_share_im"]) - 1j * omega * c1
    r2 = (1 / y_branch).real
    if not (r1 > 0 and r2 > 0):
        raise BenchError(f"switch resistances out of reason: R1 {r1:.3g}, R2 {r2:.3g} ohm")
    return {"c1": c1, "cd": cd, "c_sn_read": values["c_sn_read"], "r1": r1, "r2": r2}


def transfer(env):
    deck = write_deck(env, "transfer", {}, "transfer.sp", bench_circuit(env, "benches/cds.sp"))
    outputs = ["transfer_times.txt"] + [f"transfer_level_{k}" for k in range(env["nlev"])]
    run_ngspice(env, deck, outputs)
    folder = env["SIGNOFF_DIR"]
    times = fit.read_pairs(os.path.join(folder, "transfer_times.txt"), fit.TIMES + ("istep", "texp"))
    records = []
    for k in range(env["nlev"]):
        path = os.path.join(folder, f"transfer_level_{k}")
        time, (storage, column, output) = fit.load_wrdata(path, 3)
        records.append(fit.level_record(time, storage, column, output, times, path))
    # the light of each level, as the deck drew it: 10 k/(nlev - 1) istep for texp
    charges = fit.level_charges(env["nlev"], times["istep"], times["texp"])
    return times, records, charges


def noise(env, vsn_rst, kq):
    params = {"vsn_rst": vsn_rst, "vsn_fs": vsn_rst - fit.FULL_SCALE, "kq": kq}
    deck = write_deck(env, "noise", params, "noise.sp")
    raws = ["noise_amp.raw", "noise_az_dark.raw", "noise_az_fs.raw", "noise_poly.raw"]
    run_ngspice(env, deck, raws + ["noise_gain.txt"])
    folder = env["SIGNOFF_DIR"]
    gains = fit.read_pairs(os.path.join(folder, "noise_gain.txt"),
                           ("amp", "az_dark", "az_fs", "poly_r"))
    phases = {}
    for phase in ("amp", "az_dark", "az_fs"):
        names, data = fit.read_raw(os.path.join(folder, f"noise_{phase}.raw"))
        phases[phase] = fit.refer(fit.noise_groups(names, data), gains[phase])
    names, data = fit.read_raw(os.path.join(folder, "noise_poly.raw"))
    ratio = fit.poly_noise_ratio(names, data, gains["poly_r"], POLY_LOAD, env["temp_k"])
    return phases, gains, ratio


def build_model(env, name, sources):
    vvp = os.path.join(env["SIGNOFF_DIR"], name + ".vvp")
    try:
        return icarus.compile_sv([os.path.join(env["root"], p) for p in sources], vvp)
    except icarus.IcarusError as error:
        raise BenchError(str(error))


def plusargs(params):
    return [f"+{key}={value:.9e}" for key, value in params.items()]


def run_vvp(env, vvp, args):
    result = subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True,
                            cwd=env["SIGNOFF_DIR"])
    if result.returncode != 0:
        raise BenchError(f"the model's run {os.path.basename(vvp)} failed:\n" + result.stdout + result.stderr)
    return result.stdout.splitlines()


def numbers(line, count):
    words = line.split()
    if len(words) != count + 1:
        raise BenchError(f"garbled model line '{line}'")
    try:
        return [float(word) for word in words[1:]]
    except ValueError:
        raise BenchError(f"garbled model line '{line}'")


def run_model(env, vvp, charges, params):
    """vout at pixel 1's valid for each charge on pd1, from the model."""
    levels = os.path.join(env["SIGNOFF_DIR"], "model_levels.txt")
    with open(levels, "w") as handle:
        handle.writelines(f"{q:.9e}\n" for q in charges)
    vout, vsn = {}, {}
    for line in run_vvp(env, vvp, [f"+levels={levels}"] + plusargs(params)):
        if line.split()[:1] == ["level"]:
            k, out, sn = numbers(line, 3)
            vout[int(k)], vsn[int(k)] = out, sn
    if sorted(vout) != list(range(len(charges))):
        raise BenchError(f"the model read {len(vout)} of {len(charges)} levels")
    return np.array([vout[k] for k in range(len(charges))]), np.array([vsn[k] for k in range(len(charges))])


# ---- shutter ----------------------------------------------------------------------

def shutter_runs(env, name, plan):
    """One ngspice run of model/shutter.sp over plan, a list of runs
    (tw, tp, qon, tstop); the waveforms and the times of each run."""
    csparams = {"nrun": len(plan)}
    for k, (tw, tp, qon, tstop) in enumerate(plan):
        csparams.update({f"tw_{k}": tw, f"tp_{k}": tp, f"qon_{k}": qon, f"tstop_{k}": tstop})
    params = {"tw": WINDOW, "tsettle": TSETTLE, "dark_only": 0}
    deck = write_deck(env, name, params, "shutter.sp",
                      bench_circuit(env, "benches/shutter_sweep.inc"), csparams)
    folder = env["SIGNOFF_DIR"]
    run_ngspice(env, deck, ["shutter_times.txt"] + [f"shutter_run_{k}" for k in range(len(plan))])
    rows = {}
    try:
        with open(os.path.join(folder, "shutter_times.txt")) as handle:
            for line in handle:
                k, topen, tw, tread = (float(w) for w in line.split())
                rows[int(k)] = (topen, tw, tread)
    except ValueError:
        raise BenchError(f"{name}: garbled shutter_times.txt")
    if sorted(rows) != list(range(len(plan))):
        raise BenchError(f"{name}: shutter_times.txt lists {len(rows)} of {len(plan)} runs")
    runs = []
    for k, (tw, tp, qon, tstop) in enumerate(plan):
        topen, tw_deck, tread = rows[k]
        if abs(tw_deck - tw) > 1e-15:
            raise BenchError(f"{name}: run {k} ran a {tw_deck:.4g} s window, not {tw:.4g} s")
        path = os.path.join(folder, f"shutter_run_{k}")
        time, waves = fit.load_wrdata(path, 7)
        runs.append({"time": time, "tw": tw, "tp": tp, "topen": topen, "tread": tread,
                     "tdrain": tread - TSETTLE, "tstop": tstop, "name": path,
                     **dict(zip(("g1", "g2", "vt", "pd0", "pd1", "sn0", "sn1"), waves))})
    return runs


def stored(run):
    """Both storage nodes at the read."""
    if run["tstop"] < run["tread"]:
        raise BenchError(f"{run['name']}: stopped before the read")
    return np.array([fit.sample(run["time"], run[node], run["tread"], run["name"])
                     for node in ("sn0", "sn1")])


def window_fit(env, runs):
    """Edges, swallow, large-signal drain and share, the dark and held-open
    stores, from the first batch of shutter runs."""
    dark, held_dark, held, early = runs[:4]
    short = runs[4:]
    vlevel = fit.sample(dark["time"], dark["vt"], dark["topen"] - 100e-12, "M1's threshold level")
    timing = fit.edge_times(dark["time"], dark["g1"], dark["g2"], vlevel, dark["topen"],
                            dark["tw"], dark["tdrain"])
    lows = [float(np.min(run["g2"][run["time"] >= run["topen"]])) for run in short]
    win_min, win_full = fit.swallow_limits([run["tw"] for run in short], lows, vlevel,
                                           FULL_LEVEL * env["vdd"])
    t_drain = early["topen"] + early["tp"]
    t_share = held["topen"] + held["tp"]
    tau1 = np.mean([fit.drain_tau(early["time"], early[pd], t_drain, early["name"] + " " + pd)
                    for pd in ("pd0", "pd1")])
    tau2 = np.mean([fit.share_tau(held["time"], held[sn], t_share, held["topen"] + held["tw"],
                                  held["name"] + " " + sn) for sn in ("sn0", "sn1")])
    armed = fit.sample(dark["time"], dark["sn1"], dark["topen"] - 100e-12, dark["name"])
    return {
        "timing": dict(timing, win_min=win_min, win_full=win_full),
        "tau1": float(tau1), "tau2": float(tau2), "vlevel": vlevel,
        "g2_lows": lows,
        "dark": stored(dark), "held": stored(held_dark) - stored(held),
        "ped_win_drv": float(stored(dark)[1] - armed),
    }


def model_shutter(env, params):
    """The model's own sweep: pulse times in the bench's terms (the model's
    light lands at once, the bench's pulse at its centroid), each pixel's
    response, the held-open response."""
    if "shutter_vvp" not in env:
        env["shutter_vvp"] = build_model(env, "model_shutter", ["model/miyal.sv", "model/tb_shutter.sv"])
    first, step, points = MODEL_TP
    args = [f"+window={WINDOW:.6e}", f"+held_window={HELD_WINDOW:.6e}",
            f"+held_light={HELD_LIGHT:.6e}", f"+charge={QLIGHT:.6e}", f"+tp_first={first:.6e}",
            f"+tp_step={step:.6e}", f"+points={points}"] + plusargs(params)
    single, rows = {}, []
    for line in run_vvp(env, env["shutter_vvp"], args):
        kind = line.split()[:1]
        if kind and kind[0] in ("dark", "held", "held_dark"):
            single[kind[0]] = np.array(numbers(line, 2))
        elif kind == ["point"]:
            rows.append(numbers(line, 3))
    if set(single) != {"dark", "held", "held_dark"} or len(rows) != points:
        raise BenchError("the model's shutter bench printed too little")
    rows = np.array(rows)
    return rows[:, 0] - fit.LIGHT_CENTROID, single["dark"] - rows[:, 1:], single["held_dark"] - single["held"]


def transistor_sweep(env, window, known, first_points):
    """The transistors' sweep at WINDOW: the points already run (known, pulse
    time to both pixels' response), first_points, then refinement rounds, by
    count. Returns the pulse times and each pixel's response (the dark run's
    store less the point's)."""
    points = dict(known)
    plan = sorted(set(round(t, 15) for t in first_points))
    for round_ in range(ROUNDS + 1):
        plan = [t for t in plan if t not in points]
        if plan:
            runs = shutter_runs(env, f"shutter_sweep_{round_}",
                                [(WINDOW, t, 1, window["stop"]) for t in plan])
            for t, run in zip(plan, runs):
                points[t] = window["dark"] - stored(run)
        times = np.array(sorted(points))
        response = np.array([points[t] for t in times])
        if round_ == ROUNDS:
            break
        plan = sorted(set(fit.refine_points(times, response[:, 0], SPACING))
                      | set(fit.refine_points(times, response[:, 1], SPACING)))
        if not plan:
            break
    return times, response


def shutter(env, params):
    """Fits the window to the driver and column at this corner, then the
    model's and the transistors' FWHM and peak at the 0.7 ns window."""
    topen = 2.5e-9                          # benches/shutter_sweep.inc, checked below
    dark_stop = topen + WINDOW + 1.2e-9 + TSETTLE + 50e-12
    held_stop = topen + HELD_WINDOW + 1.2e-9 + TSETTLE + 50e-12
    plan = [(WINDOW, 0.0, 0, dark_stop), (HELD_WINDOW, 0.0, 0, held_stop),
            (HELD_WINDOW, HELD_LIGHT, 1, held_stop), (WINDOW, DRAIN_LIGHT, 1, dark_stop)]
    plan += [(tw, 0.0, 0, topen + tw + SWALLOW_STOP) for tw in SWALLOW_WINDOWS]
    runs = shutter_runs(env, "shutter_fit", plan)
    for run in runs[:4]:
        if abs(run["topen"] - topen) > 1e-15 or abs(run["tstop"] - run["tread"] - 50e-12) > 1e-15:
            raise BenchError("benches/shutter_sweep.inc times its frame otherwise than the model bench expects")
    window = window_fit(env, runs)
    window["stop"] = dark_stop
    cd, c1 = params["cd"], params["c1"]
    params.update(window["timing"])
    params["r1"] = window["tau1"] / cd
    params["r2"] = window["tau2"] * (c1 + cd) / (c1 * cd)

    # ---- the model's sweep, and the transistors' points it predicts ----
    times, response, held = model_shutter(env, params)
    rise, fall, _, _ = fit.half_points(times, response[:, 1])
    plateau = np.linspace(rise + SPACING, fall - SPACING, PLATEAU + 2)[1:-1]
    first = [rise - SPACING, rise + SPACING, fall - SPACING, fall + SPACING] + list(plateau)
    known = {DRAIN_LIGHT: window["dark"] - stored(runs[3])}
    ttimes, tresp = transistor_sweep(env, window, known, first)
    transistors = [fit.shutter_figures(ttimes, tresp[:, i], window["held"][i]) for i in range(2)]

    # ---- effective edges ----
    # A full-scale pulse leaves pd far from the reset line, and M1 and M2 stop
    # conducting it before their gates reach the threshold level: M1's
    # turn-off and M2's are moved until the model's half points are the
    # transistors'. The peak stays the model's own.
    trise, tfall, _, _ = fit.half_points(ttimes, tresp.mean(axis=1))
    for _ in range(EDGE_ROUNDS):
        times, response, held = model_shutter(env, params)
        rise, fall, _, _ = fit.half_points(times, response.mean(axis=1))
        params["t_m1_off"] += trise - rise
        params["t_m2_off"] += tfall - fall
    if params["t_m1_off"] > params["t_m2_on"]:
        raise BenchError("the fitted M1 turn-off falls after M2's turn-on")
    times, response, held = model_shutter(env, params)
    model = [fit.shutter_figures(times, response[:, i], held[i]) for i in range(2)]
    with open(os.path.join(env["SIGNOFF_DIR"], "shutter_points.csv"), "w") as handle:
        handle.write("source,tp_ps,response0_pct,response1_pct\n")
        for t, r in zip(times, response):
            handle.write(f"model,{t * 1e12:.1f},{100 * r[0] / held[0]:.3f},{100 * r[1] / held[1]:.3f}\n")
        for t, r in zip(ttimes, tresp):
            handle.write(f"transistors,{t * 1e12:.1f},{100 * r[0] / window['held'][0]:.3f},"
                         f"{100 * r[1] / window['held'][1]:.3f}\n")
    return window, model, transistors, len(ttimes)


def figures(env, part="all"):
    """part "transfer": the transfer, noise and the model on the cds bench's
    light (fit_err_pct, dr_db); "window": the window fitted on the driver and
    column, with the model's and the transistors' FWHM and peak, on a
    shorter transfer for the pedestals; "all": both."""
    values = {}
    with open(env["SIGNOFF_NETLIST"]) as handle:
        cds_gain = fit.cds_gain_of_netlist(handle.read())
    values["cds_gain_netlist"] = cds_gain

    caps = capacitances(env)
    values.update({"c1_ff": caps["c1"] * 1e15, "cd_ff": caps["cd"] * 1e15,
                   "c_sn_read_ff": caps["c_sn_read"] * 1e15,
                   "r1_ohm": caps["r1"], "r2_ohm": caps["r2"],
                   "tau1_ps": caps["r1"] * caps["cd"] * 1e12,
                   "tau2_ps": caps["r2"] * caps["c1"] * caps["cd"] / (caps["c1"] + caps["cd"]) * 1e12})

    # ---- CDS transfer on the cds bench's circuit, and the fit ----
    times, records, charges = transfer(env)
    vrst = env["vdd"] - 0.25
    params = fit.fit_transfer(records, times, vrst)
    params["ped_sig"] = fit.signal_pedestal(records, charges, caps["c1"] + caps["cd"])
    params.update({"c1": caps["c1"], "cd": caps["cd"], "r1": caps["r1"], "r2": caps["r2"],
                   "temp_k": env["temp_k"]})
    vsn_rst = vrst + params["ped_mr"]

    if part != "window":
        noise_figures(env, values, params, caps, vsn_rst, cds_gain)
    if part != "transfer":
        window_figures(env, values, params)
    if part != "window":
        model_figures(env, values, params, records, charges)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    return values, params


def noise_figures(env, values, params, caps, vsn_rst, cds_gain):
    """Noise at the storage node and dr_db, into values."""
    phases, gains, poly_ratio = noise(env, vsn_rst, 1 / cds_gain)
    if not POLY_RANGE[0] <= poly_ratio <= POLY_RANGE[1]:
        raise BenchError(f"the kit's poly resistor makes {poly_ratio:.3g} of 4kTR's noise")
    values["poly_noise_ratio"] = poly_ratio
    az = max(("az_dark", "az_fs"), key=lambda phase: phases[phase]["total"])
    blocks = ("follower", "bias", "iref", "vref", "ota", "cds", "load")
    read = {block: phases["amp"].get(block, 0.0) + phases[az].get(block, 0.0)
            for block in blocks + ("check", "total")}
    if read["check"] > 1e-6 * read["total"]:
        raise BenchError("the poly check's resistor reaches the read path's output")
    power = {"ktc": fit.ktc(caps["c1"], env["temp_k"]) + fit.ktc(caps["c_sn_read"], env["temp_k"]),
             "ota": read["ota"], "cds_switch": read["cds"], "follower": read["follower"],
             "bias": read["bias"], "iref": read["iref"], "vref": read["vref"], "load": read["load"]}
    for block, p in power.items():
        if not p > 0:
            raise BenchError(f"noise contribution {block} is not positive")
    total = math.sqrt(sum(power.values()))
    if abs(sum(read[block] for block in blocks) - read["total"]) > 1e-3 * read["total"]:
        raise BenchError("the read noise's blocks do not add up to its total")
    values.update({f"noise_{block}_mv": math.sqrt(p) * 1e3 for block, p in power.items()})
    values["noise_amp_mv"] = math.sqrt(phases["amp"]["total"]) * 1e3
    values["noise_az_mv"] = math.sqrt(phases[az]["total"]) * 1e3
    values["noise_total_mv"] = total * 1e3
    values["gain_sn_to_out"] = gains["amp"]
    params["noise_read"] = math.sqrt(read["total"])
    values["dr_db"] = fit.dr_db(total)


def window_figures(env, values, params):
    """Window timing on the driver and column, model and transistor shutter."""
    window, model, transistors, count = shutter(env, params)
    values.update({f"edge_{key}_ps": value * 1e12 for key, value in window["timing"].items()})
    values.update({f"fit_{key}_ps": params[key] * 1e12 for key in window["timing"]})
    values.update({"tau1_ls_ps": window["tau1"] * 1e12, "tau2_ls_ps": window["tau2"] * 1e12,
                   "m1_threshold_v": window["vlevel"],
                   "ped_win_drv_mv": window["ped_win_drv"] * 1e3,
                   "held_open_mv": float(min(window["held"])) * 1e3,
                   "sweep_points": count})
    values["fwhm_model_ns"] = max(width for width, _ in model) * 1e9
    values["fwhm_transistors_ns"] = max(width for width, _ in transistors) * 1e9
    values["peak_model_pct"] = min(peak for _, peak in model)
    values["peak_transistors_pct"] = min(peak for _, peak in transistors)
    values["fwhm_diff_ps"] = (values["fwhm_model_ns"] - values["fwhm_transistors_ns"]) * 1e3
    values["peak_diff_pct"] = values["peak_model_pct"] - values["peak_transistors_pct"]


def model_figures(env, values, params, records, charges):
    """The model on the cds bench's light: fit_err_pct, into values."""
    vvp = build_model(env, "model_fit", ["rtl/seq.sv", "model/miyal.sv", "model/tb_fit.sv"])
    params["vos"] = 0.0
    vout0, _ = run_model(env, vvp, charges, params)
    params["vos"] = records[0]["out"] - vout0[0]   # the offset from the dark level
    vout, vsn = run_model(env, vvp, charges, params)
    x = fit.drops(records)
    y = np.array([r["out"] for r in records])
    values["fit_err_pct"] = fit.fit_err_pct(x, y, vout)
    values["sn_err_mv"] = float(np.max(np.abs(vsn - np.array([r["sn_sig"] for r in records])))) * 1e3
    values["swing_v"] = float(x[-1] - x[0])
    values["levels"] = len(records)
    values.update({f"fit_{key}": value for key, value in params.items()
                   if key not in ("c1", "cd", "r1", "r2", "temp_k", "noise_read")
                   and not key.startswith("t_m") and not key.startswith("win_")})
    with open(os.path.join(env["SIGNOFF_DIR"], "model_levels.csv"), "w") as handle:
        handle.write("level,light_fc,drop_v,out_transistors_v,out_model_v,diff_pct_fs\n")
        span = abs((y[-1] - y[0]) / (x[-1] - x[0])) * fit.FULL_SCALE
        for k in range(len(records)):
            handle.write(f"{k},{charges[k] * 1e15:.4f},{x[k]:.6f},{y[k]:.6f},{vout[k]:.6f},"
                         f"{(vout[k] - y[k]) / span * 100:.4f}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    part = argv[0] if argv else "all"
    if len(argv) > 1 or part not in PARTS:
        print(f"model bench: usage: python3 -m model.bench [{'|'.join(PARTS)}]", file=sys.stderr)
        return 2
    try:
        env = environment(part)
        values, params = figures(env, part)
    except (BenchError, FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(env["SIGNOFF_DIR"], "model_params.txt"), "w") as handle:
        handle.writelines(f"{key} {value:.9e}\n" for key, value in params.items())
    # The noise figures are estimates from .noise (no periodic noise analysis).
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
