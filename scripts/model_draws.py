#!/usr/bin/env python3
"""Trim of the model over capacitor mismatch draws at one corner: the code and the residual ratio
mismatch of every draw, and their distribution."""
import argparse
import csv
import math
import os
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import caparray_sizes as sizes  # noqa: E402
import model_bench  # noqa: E402

ARRAY_NAMES = ("cs_p", "cf_p", "cs_n0", "cf_n0") + tuple(f"trim_n{bit}" for bit in range(sizes.BITS))
# the part ends here after its last measurement
END_NS = 21400.0


class DrawError(Exception):
    pass


def read_parameters(path):
    values, comments = {}, []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DrawError(str(error))
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            comments.append(line)
            continue
        fields = line.split("=")
        if len(fields) != 2:
            raise DrawError(f"{path}:{number}: expected 'name = value'")
        try:
            value = float(fields[1])
        except ValueError:
            raise DrawError(f"{path}:{number}: '{fields[1].strip()}' is not a number")
        if not math.isfinite(value):
            raise DrawError(f"{path}:{number}: not finite")
        values[fields[0].strip()] = value
    for name in ARRAY_NAMES:
        if name not in values:
            raise DrawError(f"{path} holds no {name}")
    return values, comments


def unit_list(corner):
    """(parameter, sign, capacitance, relative sigma) of every MIM unit that a parameter sums."""
    units = []

    def add(name, sign, width):
        units.append((name, sign, sizes.unit_cap(width, corner), sizes.unit_sigma(width, corner)))

    for width in [sizes.CS_UNIT_WIDTH] * sizes.MAIN_UNITS + sizes.trim_widths(sizes.SIDE_P_CODE):
        add("cs_p", 1, width)
    for name in ("cf_p", "cf_n0"):
        for width in sizes.CF_WIDTHS:
            add(name, 1, width)
    for width in [sizes.CS_UNIT_WIDTH] * sizes.MAIN_UNITS:
        add("cs_n0", 1, width)
    for bit in range(sizes.BITS):
        add(f"trim_n{bit}", 1, sizes.wide_width(bit))
        add(f"trim_n{bit}", -1, sizes.NARROW_WIDTH)
    return units


def draw(values, units, generator):
    """The parameters with every unit moved by its own Gaussian draw."""
    drawn = dict(values)
    narrow_moves = {}
    for name, sign, capacitance, sigma in units:
        move = capacitance * sigma * generator.gauss(0.0, 1.0)
        drawn[name] += sign * move
        # the narrow unit of a bit sits in cs_n0 and comes off trim_nK as one device
        if name.startswith("trim_n") and sign < 0:
            narrow_moves[name] = move
    for name, move in narrow_moves.items():
        drawn["cs_n0"] += move
    return drawn


def write_parameters(path, values, comments, note):
    with open(path, "w") as handle:
        for line in comments:
            handle.write(line + "\n")
        handle.write(f"# {note}\n")
        for name, value in values.items():
            handle.write(f"{name} = {value:.9e}\n")


def summary(rows):
    trimmed = [row for row in rows if row["status"] == 0]
    residuals = [row["residual_pct"] for row in trimmed]
    if not residuals:
        raise DrawError("no draw was trimmed")
    mean = sum(residuals) / len(residuals)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in residuals) / len(residuals))
    codes = sorted(row["code"] for row in trimmed)
    return {
        "draws": len(rows),
        "refused": len(rows) - len(trimmed),
        "residual_mean_pct": mean,
        "residual_sigma_pct": sigma,
        "residual_worst_pct": max(residuals, key=abs),
        "mid_code_sigma_pct": math.sqrt(sum(row["mid_code_pct"] ** 2 for row in rows) / len(rows)),
        "code_min": codes[0],
        "code_max": codes[-1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="the corner's model_params.txt")
    parser.add_argument("--cap", required=True, choices=sorted(sizes.KIT_CORNERS), help="capacitance corner")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", required=True, help="folder for the draws and the table")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    try:
        values, comments = read_parameters(args.params)
        units = unit_list(args.cap)
        generator = random.Random(args.seed)
        paths = []
        for index in range(args.draws):
            path = os.path.join(folder, f"draw_{index}.txt")
            write_parameters(path, draw(values, units, generator), comments, f"mismatch draw {index}, seed {args.seed}")
            paths.append(path)
        binary = os.path.join(folder, "trim.vvp")
        defines = {"Record": 0, "EndNs": END_NS, "ModelStepNs": 1.0, "Report": 0}
        command = ["iverilog", "-g2012", "-o", binary] + [f"-Ptrim_tb.{key}={value}" for key, value in defines.items()]
        command += [os.path.join(model_bench.ROOT, source) for source in model_bench.MODEL_SOURCES]
        model_bench.run(command, os.path.join(folder, "compile.log"), folder)

        def one(path):
            result = subprocess.run(["vvp", "-n", binary, f"+model_params={path}"], capture_output=True, text=True)
            if result.returncode != 0:
                raise DrawError(f"{path}: vvp failed: {result.stdout[-300:]}")
            figures = model_bench.trim_figures_of(result.stdout, path)
            status = int(figures["model_status"])
            return {
                "draw": os.path.basename(path),
                "status": status,
                "code": int(figures["model_code"]),
                "residual_pct": 100.0 * (figures["model_ratio_p"] - figures["model_ratio_n"]) if status == 0
                else float("nan"),
                "mid_code_pct": 100.0 * (figures["model_ratio_p"] - figures["model_ratio_n_at_16"]),
            }

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(one, paths))
        with open(os.path.join(folder, "draws.csv"), "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        result = summary(rows)
    except (DrawError, model_bench.BenchError) as error:
        print(f"model_draws: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
