#!/usr/bin/env python3
"""Command benches of the real-number model: block simulations set its parameters at the corner,
the tester trims it in Icarus, and at the typical corner the transistors run the same trim with the
same fixed imbalance."""
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import ripple_dft  # noqa: E402
import trim_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["tester/fgmt_calc.sv", "tester/mudth_tester.sv", "model/mudth_model.sv", "model/model_part.sv",
                 "model/model_rig.sv", "model/sample_clock.sv", "model/trim_tb.sv"]
CODES = 32

# the agreement's imbalance: Cs_p about three trim steps large, a MIM of about 8 fF from x_p to vss,
# and th_ota's input device on x_p 5 % wide
CS_P_SCALE = 1.0028
SKEW_MIM = "Xskew_cp x_p vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9"
OTA_SKEW = 1.05
# a rejection must stand this far above the same run's floor
FLOOR_MARGIN_DB = 10.0


class BenchError(Exception):
    pass


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed (exit {result.returncode}), see {log}")
    with open(log) as handle:
        return handle.read()


# every figure that model/trim_tb.sv prints
TRIM_FIGURES = ["model_done", "model_fault", "model_status", "model_code", "model_ratio_p", "model_ratio_n"] + [
    f"model_ratio_n_at_{code}" for code in range(CODES)]


def trim_figures_of(text, where):
    try:
        figures = model_params.parse_values(text, TRIM_FIGURES)
    except model_params.ModelError as error:
        raise BenchError(f"{where}: {error}")
    # an unfinished tester still drives status 0 and mid code, so its status means nothing
    if figures["model_done"] != 1:
        raise BenchError(f"{where}: the tester had not finished its sequence (model_done = {figures['model_done']:g})")
    return figures


# netlists

def add_skew_mim(text):
    """The cells with one more MIM from x_p to vss inside th_caparray."""
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "th_caparray"]:
            if "x_p" not in words[2:]:
                raise BenchError("th_caparray has no port x_p")
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines.insert(index, SKEW_MIM)
            return "\n".join(lines) + "\n"
    raise BenchError("the netlist holds no complete th_caparray")


def imbalanced_netlist(netlist, out):
    with open(netlist) as handle:
        text = handle.read()
    try:
        text = model_params.skew_ota(text, OTA_SKEW)
    except model_params.ModelError as error:
        raise BenchError(str(error))
    with open(out, "w") as handle:
        handle.write(add_skew_mim(text))
    return out


def inline_deck(path, base=ROOT, seen=()):
    """A deck's text with every relative .include, taken from base, typed in and $ROOT filled in."""
    full = path if os.path.isabs(path) else os.path.join(base, path)
    if full in seen:
        raise BenchError(f"{path} includes itself")
    try:
        with open(full) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(str(error))
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            out.append(f"* {line}")
            out.extend(inline_deck(words[1], base, seen + (full,)).splitlines())
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out) + "\n"


def transistor_deck(header, netlist, bench):
    body = inline_deck(bench).splitlines()
    title, rest = body[0], body[1:]
    if rest and rest[-1].strip().lower() == ".end":
        rest = rest[:-1]
    return "\n".join([title, f".include {header}", f".include {netlist}", ".options reltol=1e-4"] + rest
                     + [".end"]) + "\n"


# model

def model_run(work, parameters, defines, name):
    os.makedirs(work, exist_ok=True)
    binary = os.path.join(work, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    command += [f"-Ptrim_tb.{key}={value}" for key, value in defines.items()]
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    run(command, os.path.join(work, f"{name}.compile.log"), work)
    samples = os.path.join(work, f"{name}_samples.txt")
    text = run(["vvp", "-n", binary, f"+model_params={parameters}", f"+samples={samples}"],
               os.path.join(work, f"{name}.log"), work)
    return trim_figures_of(text, os.path.join(work, f"{name}.log")), samples, text


def code_steps(figures, where):
    """Largest and least change of Cs_n/Cf_n between adjacent codes in percent of the ratio at code 0, the
    largest departure of a step from the mean step in mean steps, and the mean step."""
    names = [f"model_ratio_n_at_{code}" for code in range(CODES)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    ratios = [figures[name] for name in names]
    steps = [100.0 * (later - earlier) / ratios[0] for earlier, later in zip(ratios, ratios[1:])]
    mean = 100.0 * (ratios[-1] - ratios[0]) / ratios[0] / (CODES - 1)
    if not mean > 0.0:
        raise BenchError(f"{where}: code {CODES - 1} does not raise Cs_n/Cf_n above code 0")
    return max(abs(step) for step in steps), min(steps), max(abs(step / mean - 1.0) for step in steps), mean


def ripple(samples):
    try:
        return ripple_dft.figures(ripple_dft.read_windows(samples), 1e6, 25e-3)
    except ripple_dft.RecordError as error:
        raise BenchError(f"{samples}: {error}")


def check_floor(result, who):
    for path in ripple_dft.PATHS:
        held = result[f"ripple_{path}_uv"]
        if held < result["floor_uv"] * 10 ** (FLOOR_MARGIN_DB / 20):
            raise BenchError(f"{who}: {path} ripple {held:.4g} uV is within {FLOOR_MARGIN_DB} dB of "
                             f"the floor {result['floor_uv']:.4g} uV")


def agreement(model, transistors):
    """Model less transistor rejection of each ripple path, in dB."""
    return {path: model[f"rejection_{path}_db"] - transistors[f"rejection_{path}_db"] for path in ripple_dft.PATHS}


def parameters(header, netlist, out):
    command = [sys.executable, os.path.join(ROOT, "scripts/model_params.py"), "--header", header,
               "--netlist", netlist, "--out", out]
    run(command, out + ".log", os.path.dirname(out))
    return out


def corner_bench(header, netlist, folder):
    params = parameters(header, netlist, os.path.join(folder, "model_params.txt"))
    figures, _, _ = model_run(os.path.join(folder, "model"), params, {"CsScaleP": CS_P_SCALE}, "trim")
    where = "the model's trim"
    largest, least, nonlinearity, mean = code_steps(figures, where)
    result = {
        "status": figures["model_status"],
        "step_max_pct": largest,
        "step_min_pct": least,
        "dnl_lsb": nonlinearity,
        "lsb_pct": mean,
    }
    # a refused part keeps mid code and has no residual to report
    if result["status"] == 0:
        result["code"] = figures["model_code"]
        result["residual_pct"] = abs(100.0 * (figures["model_ratio_p"]
                                              - figures["model_ratio_n"]))
    return result


def agreement_bench(header, netlist, folder):
    cells = imbalanced_netlist(netlist, os.path.join(folder, "cells_imbalanced.spice"))
    params = parameters(header, cells, os.path.join(folder, "model_params.txt"))

    model, samples, _ = model_run(os.path.join(folder, "model"), params, {"CsScaleP": CS_P_SCALE}, "trim")
    if model["model_fault"] != 0:
        raise BenchError(f"the tester refused the model, status {model.get('model_status')}")
    model_ripple = ripple(samples)
    check_floor(model_ripple, "model")

    deck = os.path.join(folder, "agreement.sp")
    with open(deck, "w") as handle:
        handle.write(transistor_deck(header, cells,
                                     "benches/model_agreement.sp"))
    run(["ngspice", "-b", deck], os.path.join(folder, "run.log"), folder)
    try:
        transistors = trim_figures.figures(folder)
    except trim_figures.TrimError as error:
        raise BenchError(f"transistor trim: {error}")
    check_floor(transistors, "transistors")
    result = {}
    for path, difference in agreement(model_ripple, transistors).items():
        result[f"model_rejection_{path}_db"] = model_ripple[f"rejection_{path}_db"]
        result[f"transistor_rejection_{path}_db"] = transistors[f"rejection_{path}_db"]
        result[f"agreement_{path}_db"] = abs(difference)
    result["model_floor_uv"] = model_ripple["floor_uv"]
    result["transistor_floor_uv"] = transistors["floor_uv"]
    result["model_code"] = model["model_code"]
    result["transistor_residual_pct"] = transistors["residual_pct"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["corner", "agreement"])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "folder"):
        if not getattr(args, name):
            print(f"model_bench: no --{name} and no SIGNOFF_{name.upper() if name != 'folder' else 'DIR'}",
                  file=sys.stderr)
            return 2
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)
    try:
        if args.bench == "corner":
            result = corner_bench(os.path.abspath(args.header), os.path.abspath(args.netlist), folder)
        else:
            result = agreement_bench(os.path.abspath(args.header), os.path.abspath(args.netlist), folder)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    # the specification's ripple is on the supply and the input common mode together
    if "agreement_both_db" in result:
        print(f"agreement_db = {result['agreement_both_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
