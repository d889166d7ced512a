# ==============================================================================
# long.py: the model's long records, too long for CI (make model-long)
# ==============================================================================
"""Runs the real-number model alone, with its typical defaults or with the
parameters of a model bench run (--params FILE, the model_params.txt that
the bench leaves in its folder), and writes a small text summary:

  linearity   LEVELS stored levels, 0 to 0.9 V of drop, each read by the real
              sequencer (model/tb_fit.sv): INL against the endpoint line, in %
              of the output span, and the output span
  shutter     a 20 ps pulse swept in 5 ps steps over the 0.25 ns and the 0.7 ns
              command windows (model/tb_shutter.sv): FWHM and peak against a
              held-open pixel, as meas.shutter takes them

Every figure here comes from the model, not from transistors.
"""

import argparse
import os
import subprocess
import sys

import numpy as np

from meas.inl import inl_pct
from meas.shutter import NO_RESPONSE, PointsError, fwhm
from model import icarus
from model.fit import FULL_SCALE

LEVELS = 91                     # 10 mV steps of stored drop
WINDOWS = (0.25e-9, 0.7e-9)     # s, command windows
TP_FIRST = -1.0e-9              # s, first pulse time after drn's rise
TP_STEP = 5e-12                 # s
TP_POINTS = 500


class LongError(Exception):
    pass


def compile_bench(build, name, sources):
    vvp = os.path.join(build, name + ".vvp")
    try:
        return icarus.compile_sv(sources, vvp)
    except icarus.IcarusError as error:
        raise LongError(str(error))


def run(vvp, args):
    result = subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True)
    if result.returncode != 0:
        raise LongError(f"{os.path.basename(vvp)} failed:\n" + result.stdout + result.stderr)
    return result.stdout.splitlines()


def numbers(line, count):
    words = line.split()
    if len(words) != count + 1:
        raise LongError(f"garbled model line '{line}'")
    try:
        return [float(word) for word in words[1:]]
    except ValueError:
        raise LongError(f"garbled model line '{line}'")


def linearity(build, plusargs):
    vvp = compile_bench(build, "model_long_fit", ["rtl/seq.sv", "model/miyal.sv", "model/tb_fit.sv"])
    # the model's own C1 and Cd first, from a run of one level
    levels = os.path.join(build, "model_long_levels.txt")
    with open(levels, "w") as handle:
        handle.write("0\n")
    params = {}
    for line in run(vvp, [f"+levels={levels}"] + plusargs):
        if line.startswith("param "):
            name, value = line.split()[1], numbers(line.split(None, 1)[1], 1)[0]
            params[name] = value
    if set(params) != {"c1", "cd"}:
        raise LongError("the fit bench printed no C1 and Cd")
    drop = np.linspace(0, FULL_SCALE, LEVELS)
    with open(levels, "w") as handle:
        handle.writelines(f"{d * (params['c1'] + params['cd']):.9e}\n" for d in drop)
    vout = {}
    for line in run(vvp, [f"+levels={levels}"] + plusargs):
        if line.startswith("level "):
            k, value, _ = numbers(line, 3)
            vout[int(k)] = value
    if sorted(vout) != list(range(LEVELS)):
        raise LongError(f"the model read {len(vout)} of {LEVELS} levels")
    y = np.array([vout[k] for k in range(LEVELS)])
    return {"inl_pct": inl_pct(drop, y), "out_span_v": abs(y[-1] - y[0]), "levels": LEVELS}


def shutter(build, plusargs, window):
    vvp = compile_bench(build, "model_long_shutter", ["model/miyal.sv", "model/tb_shutter.sv"])
    lines = run(vvp, [f"+window={window:.6e}", f"+tp_first={TP_FIRST:.6e}",
                      f"+tp_step={TP_STEP:.6e}", f"+points={TP_POINTS}"] + plusargs)
    single, points = {}, []
    for line in lines:
        kind = line.split()[0] if line.split() else ""
        if kind in ("dark", "held", "held_dark"):
            single[kind] = np.array(numbers(line, 2))
        elif kind == "point":
            points.append(numbers(line, 3))
    if set(single) != {"dark", "held", "held_dark"} or len(points) != TP_POINTS:
        raise LongError(f"the shutter bench at {window * 1e9:.2f} ns printed too little")
    points = np.array(points)
    held = single["held_dark"] - single["held"]
    if np.any(held <= 0):
        raise LongError("the held-open pixel shows no response")
    figures = {}
    for pixel in range(2):
        response = single["dark"][pixel] - points[:, 1 + pixel]
        if np.max(np.abs(response)) < NO_RESPONSE * held[pixel]:
            peak, width = 0.0, None
        else:
            try:
                width, top = fwhm(points[:, 0], response)
            except PointsError as error:
                raise LongError(f"{window * 1e9:.2f} ns window: {error}")
            peak = 100 * top / held[pixel]
        figures[f"peak_pixel{pixel}_pct"] = peak
        if width is not None:
            figures[f"fwhm_pixel{pixel}_ns"] = width * 1e9
    return figures


def read_params(path):
    plusargs = []
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) != 2:
                    raise LongError(f"{path}: garbled line '{line.strip()}'")
                float(words[1])
                plusargs.append(f"+{words[0]}={words[1]}")
    except (OSError, ValueError) as error:
        raise LongError(f"{path}: {error}")
    return plusargs


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", help="model_params.txt of a model bench run")
    parser.add_argument("--out", default="build/model_long.txt")
    options = parser.parse_args(argv[1:])
    build = os.path.dirname(os.path.abspath(options.out))
    os.makedirs(build, exist_ok=True)
    try:
        plusargs = read_params(options.params) if options.params else []
        results = {"linearity": linearity(build, plusargs)}
        for window in WINDOWS:
            results[f"shutter_{window * 1e9:.2f}ns"] = shutter(build, plusargs, window)
    except LongError as error:
        print(f"model-long: {error}", file=sys.stderr)
        return 1
    source = options.params or "the model's typical defaults"
    lines = ["# model-long: figures from the real-number model (model/miyal.sv), not from transistors",
             f"# parameters: {source}"]
    for group, figures in results.items():
        for name, value in figures.items():
            lines.append(f"{group}.{name} {value:.6g}")
        if group.startswith("shutter") and "fwhm_pixel0_ns" not in figures:
            lines.append(f"# {group}: no pixel responds (peak under {NO_RESPONSE * 100:.0f} % of held-open), no FWHM")
    with open(options.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
