# ==============================================================================
# bench.py: the model bench (command bench `model` of signoff/miyal.toml)
# ==============================================================================
"""Simulates the read path's transistors at the corner that signoff gives,
fits the real-number model to them, runs the model in Icarus over the same
stored levels, and prints:

  fit_err_pct   the model against the transistor CDS transfer, worst
                |difference| in % of the output span over 0.9 V of storage
  dr_db         20 log10(0.9 V / total rms noise at the storage node)
  noise_*_mv    the contributions to that noise, referred to the storage node

The noise is an estimate from .noise (ngspice has no periodic noise
analysis): each CDS phase is a fixed circuit at its operating point,
integrated from 0.5 MHz up, plus kT/C of the storage node's two samples.

Runs, in $SIGNOFF_DIR, each deck with the corner's $SIGNOFF_HEADER and the
cells of $SIGNOFF_NETLIST (pixel2 as extracted, bias, colsrc, cds, ota):
  caps.sp      storage and photodiode capacitances, M1 and M2 resistances
  transfer.sp  the CDS transfer of pixel 1 over NLEV stored levels
  noise.sp     .noise of the amplify and auto-zero phases; a poly check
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

NLEV = 10                       # stored levels, evenly over 0 to 0.9 V of drop
VSN_RST_GUESS = 0.016           # V above vrst: first guess of the reset level (tt)
POLY_LOAD = 1e3                 # ohm, noiseless load of the poly check (noise.sp)
POLY_RANGE = (0.8, 1.25)        # accepted thermal noise of the poly resistor against 4kTR

# A line of an ngspice log that makes its results worthless (as signoff reads a deck's log)
NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Unknown model type|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit", re.I | re.M)


class BenchError(Exception):
    pass


def environment():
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
    return env


def write_deck(env, name, params, body):
    """The deck NAME.sp in $SIGNOFF_DIR: header, cells, parameters, body."""
    lines = [f"* model bench: {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {os.path.join(env['root'], 'benches', 'iref_gen.inc')}"]
    lines += [f".param {key} = {value!r}" for key, value in params.items()]
    lines += [f".csparam {key}_v = {{{key}}}" for key in params]
    lines += [".csparam vdd_v = {vdd}", ".csparam nlev = " + str(NLEV),
              f".include {os.path.join(env['root'], 'model', body)}", ".end", ""]
    path = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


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


def transfer(env, caps):
    # qvolt: the charge that moves the shared pd and storage node by 1 V
    deck = write_deck(env, "transfer", {"qvolt": caps["c1"] + caps["cd"]}, "transfer.sp")
    outputs = ["transfer_times.txt"] + [f"transfer_level_{k}" for k in range(NLEV)]
    run_ngspice(env, deck, outputs)
    folder = env["SIGNOFF_DIR"]
    times = fit.read_pairs(os.path.join(folder, "transfer_times.txt"), fit.TIMES)
    records = []
    for k in range(NLEV):
        path = os.path.join(folder, f"transfer_level_{k}")
        time, (storage, column, output) = fit.load_wrdata(path, 3)
        records.append(fit.level_record(time, storage, column, output, times, path))
    return times, records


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


def build_model(env):
    folder = env["SIGNOFF_DIR"]
    vvp = os.path.join(folder, "model_fit.vvp")
    sources = [os.path.join(env["root"], p) for p in ("rtl/seq.sv", "model/miyal.sv", "model/tb_fit.sv")]
    try:
        return icarus.compile_sv(sources, vvp)
    except icarus.IcarusError as error:
        raise BenchError(str(error))


def run_model(env, vvp, charges, params):
    """vout at pixel 1's valid for each charge on pd1, from the model."""
    folder = env["SIGNOFF_DIR"]
    levels = os.path.join(folder, "model_levels.txt")
    with open(levels, "w") as handle:
        handle.writelines(f"{q:.9e}\n" for q in charges)
    args = [f"+levels={levels}"] + [f"+{key}={value:.9e}" for key, value in params.items()]
    result = subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise BenchError("the model's run failed:\n" + result.stdout + result.stderr)
    vout, vsn = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "level":
            if len(words) != 4:
                raise BenchError(f"garbled model line '{line}'")
            try:
                k = int(words[1])
                vout[k], vsn[k] = float(words[2]), float(words[3])
            except ValueError:
                raise BenchError(f"garbled model line '{line}'")
    if sorted(vout) != list(range(len(charges))):
        raise BenchError(f"the model read {len(vout)} of {len(charges)} levels")
    return np.array([vout[k] for k in range(len(charges))]), np.array([vsn[k] for k in range(len(charges))])


def figures(env):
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

    # ---- CDS transfer and the fit ----
    times, records = transfer(env, caps)
    vrst = env["vdd"] - 0.25
    params = fit.fit_transfer(records, times, vrst)
    params.update({"c1": caps["c1"], "cd": caps["cd"], "r1": caps["r1"], "r2": caps["r2"],
                   "temp_k": env["temp_k"]})
    vsn_rst = vrst + params["ped_mr"]

    # ---- noise at the storage node ----
    phases, gains, poly_ratio = noise(env, vsn_rst, 1 / cds_gain)
    if not POLY_RANGE[0] <= poly_ratio <= POLY_RANGE[1]:
        raise BenchError(f"the kit's poly resistor makes {poly_ratio:.3g} of 4kTR's noise")
    values["poly_noise_ratio"] = poly_ratio
    az = max(("az_dark", "az_fs"), key=lambda phase: phases[phase]["total"])
    read = {block: phases["amp"].get(block, 0.0) + phases[az].get(block, 0.0)
            for block in ("follower", "bias", "ota", "cds", "load", "check", "total")}
    if read["check"] > 1e-6 * read["total"]:
        raise BenchError("the poly check's resistor reaches the read path's output")
    power = {
        "ktc": fit.ktc(caps["c1"], env["temp_k"]) + fit.ktc(caps["c_sn_read"], env["temp_k"]),
        "ota": read["ota"], "cds_switch": read["cds"], "follower": read["follower"],
        "bias": read["bias"], "load": read["load"],
    }
    for block, p in power.items():
        if not p > 0:
            raise BenchError(f"noise contribution {block} is not positive")
    total = math.sqrt(sum(power.values()))
    read_parts = read["ota"] + read["cds"] + read["follower"] + read["bias"] + read["load"]
    if abs(read_parts - read["total"]) > 1e-3 * read["total"]:
        raise BenchError("the read noise's blocks do not add up to its total")
    values.update({f"noise_{block}_mv": math.sqrt(p) * 1e3 for block, p in power.items()})
    values["noise_amp_mv"] = math.sqrt(phases["amp"]["total"]) * 1e3
    values["noise_az_mv"] = math.sqrt(phases[az]["total"]) * 1e3
    values["noise_total_mv"] = total * 1e3
    values["gain_sn_to_out"] = gains["amp"]
    params["noise_read"] = math.sqrt(read["total"])

    # ---- the model over the same levels ----
    vvp = build_model(env)
    charges = fit.light_charges(records, caps["c1"], caps["cd"])
    params["vos"] = 0.0
    vout0, _ = run_model(env, vvp, charges, params)
    params["vos"] = records[0]["out"] - vout0[0]   # the offset from the dark level
    vout, vsn = run_model(env, vvp, charges, params)
    x = fit.drops(records)
    y = np.array([r["out"] for r in records])
    values["fit_err_pct"] = fit.fit_err_pct(x, y, vout)
    values["sn_err_mv"] = float(np.max(np.abs(vsn - np.array([r["sn_sig"] for r in records])))) * 1e3
    values["swing_v"] = float(x[-1] - x[0])
    values["dr_db"] = fit.dr_db(total)
    values.update({f"fit_{key}": value for key, value in params.items()
                   if key not in ("c1", "cd", "r1", "r2", "temp_k", "noise_read")})
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    return values, params


def main():
    try:
        env = environment()
        values, params = figures(env)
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
