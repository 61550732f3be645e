#!/usr/bin/env python3
"""Rejection of the model against the forced code at 1 MHz and against the ripple frequency at one code,
and its held output against a slow full-scale input, as tables for the datasheet's plots."""
import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import ripple_dft  # noqa: E402

RIPPLE_PEAK = 25e-3
# 100 held samples span 20 us, so every frequency here fits whole periods
FREQUENCIES = (0.1e6, 0.2e6, 0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.45e6)
CODES = range(32)
PART = ["model/mudth_model.sv", "model/model_part.sv", "model/sample_clock.sv"]


def compile_bench(folder, top, sources, defines, name):
    binary = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary] + [f"-P{top}.{key}={value}" for key, value in defines.items()]
    command += [os.path.join(model_bench.ROOT, source) for source in sources]
    model_bench.run(command, os.path.join(folder, f"{name}.compile.log"), folder)
    return binary


def ripple_point(folder, params, scale, code, frequency):
    name = f"ripple_c{code}_f{int(frequency)}"
    binary = compile_bench(folder, "ripple_tb", PART + ["model/ripple_tb.sv"],
                           {"CsScaleP": scale, "Code": code, "RippleHz": frequency}, name)
    samples = os.path.join(folder, f"{name}.txt")
    model_bench.run(["vvp", "-n", binary, f"+model_params={params}", f"+samples={samples}"],
                    os.path.join(folder, f"{name}.log"), folder)
    with open(samples) as handle:
        record = [tuple(float(field) for field in line.split()) for line in handle if line.strip()]
    try:
        amplitude = ripple_dft.tone_amplitude(record, frequency)
    except ripple_dft.RecordError as error:
        raise model_bench.BenchError(f"{samples}: {error}")
    rejection = 20 * math.log10(RIPPLE_PEAK / amplitude) if amplitude > 0 else float("inf")
    return {"code": code, "frequency_hz": frequency, "ripple_uv": amplitude * 1e6, "rejection_db": rejection}


def transfer(folder, params):
    binary = compile_bench(folder, "sfdr_tb", PART + ["model/sfdr_tb.sv"],
                           {"Count": 256, "Bin": 1, "Skip": 16}, "transfer")
    model_bench.run(["vvp", "-n", binary, f"+model_params={params}", f"+samples={folder}/transfer_held.txt",
                     f"+transfer={folder}/transfer.txt"], os.path.join(folder, "transfer.log"), folder)


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--scale", type=float, default=model_bench.CS_P_SCALE, help="side p's Cs scale")
    parser.add_argument("--code", type=int, default=19, help="code of the frequency sweep")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.out)
    params = os.path.abspath(args.params)
    os.makedirs(folder, exist_ok=True)
    points = [(code, 1e6) for code in CODES] + [(args.code, frequency) for frequency in FREQUENCIES]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(lambda point: ripple_point(folder, params, args.scale, *point), points))
        transfer(folder, params)
    except model_bench.BenchError as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    write(os.path.join(folder, "rejection_code.csv"), rows[:len(CODES)])
    write(os.path.join(folder, "rejection_frequency.csv"), rows[len(CODES):])
    best = max(rows[:len(CODES)], key=lambda row: row["rejection_db"])
    print(f"best_code = {best['code']}")
    print(f"best_rejection_db = {best['rejection_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
