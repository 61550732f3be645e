#!/usr/bin/env python3
"""Command bench of the trim through test-mode noise: .noise of the meter's input in test mode on the
transistors at the corner, a noise record a part drawn from that spectrum, and the tester sequence on model
parts whose meter carries them. ngspice's devices are silent in transient, so the figures are an estimate
from .noise."""
import argparse
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import noise_record  # noqa: E402

ROOT = model_bench.ROOT
SIDES = ("p", "n")

# the parts: side p's Cs as drawn, then spread evenly over +-0.5 %, each with its own noise records
EQUAL_PARTS = 20
SPREAD_PARTS = 20
SPREAD = 0.005
SEED = 1

# records of 0.25 ns, the model's time step, long enough for the whole sequence; the lowest frequency is
# the record's first bin
RECORD_STEP = 0.25e-9
RECORD_COUNT = 2 ** 17
RECORD_LOW = 1.0 / (RECORD_COUNT * RECORD_STEP)
# the tester's sequence ends before this, and nothing after it is read
SEQUENCE_NS = 21000.0

PART_FIGURES = ["model_done", "model_fault", "model_status", "model_code", "model_ratio_p", "model_ratio_n"]


def scales():
    """Side p's Cs scale of each part."""
    spread = [1.0 + SPREAD * (2.0 * (index + 0.5) / SPREAD_PARTS - 1.0) for index in range(SPREAD_PARTS)]
    return [1.0] * EQUAL_PARTS + spread


def part_result(text, where):
    """Status, code and the two ratios that a model part's log prints, with e_p and e_n where the tester
    reached them."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(model_\w+|fgmt_e_[pn]_pct)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1).startswith("model_ratio_n_at_"):
            continue
        name = match.group(1)
        if name in values:
            raise model_bench.BenchError(f"{where} prints {name} twice")
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise model_bench.BenchError(f"{where}: {name} = {match.group(2)} is not a number")
    missing = [name for name in PART_FIGURES if name not in values]
    if missing:
        raise model_bench.BenchError(f"{where} prints no {', '.join(missing)}")
    if values["model_done"] != 1:
        raise model_bench.BenchError(f"{where}: the tester had not finished its sequence")
    return values


def figures(parts):
    """Worst and median ratio mismatch after trim over the trimmed parts, in %, the share of parts refused,
    over all and over the equal parts, and the spread of e_p - e_n over the equal parts that read both sides.
    Each part is (equal, values) with values as part_result gives them."""
    if not parts:
        raise model_bench.BenchError("no parts")
    residuals = []
    refused = refused_equal = equal = 0
    differences = []
    for is_equal, values in parts:
        for name in ("model_ratio_p", "model_ratio_n", "model_status"):
            if not math.isfinite(values[name]):
                raise model_bench.BenchError(f"{name} is {values[name]}")
        equal += is_equal
        if values["model_status"] == 0:
            residuals.append(100.0 * abs(values["model_ratio_p"] - values["model_ratio_n"]))
        else:
            refused += 1
            refused_equal += is_equal
        if is_equal and "fgmt_e_p_pct" in values and "fgmt_e_n_pct" in values:
            differences.append(values["fgmt_e_p_pct"] - values["fgmt_e_n_pct"])
    if not residuals:
        raise model_bench.BenchError(f"the tester refused every one of {len(parts)} parts")
    result = {
        "residual_pct": max(residuals),
        "residual_median_pct": statistics.median(residuals),
        "trimmed": len(residuals),
        "refused_pct": 100.0 * refused / len(parts),
    }
    if equal:
        result["refused_equal_pct"] = 100.0 * refused_equal / equal
    if len(differences) > 1:
        result["e_difference_spread_pct"] = statistics.stdev(differences)
    return result


def spectra(header, netlist, folder):
    deck = os.path.join(folder, "test_noise.sp")
    with open(deck, "w") as handle:
        handle.write(model_bench.transistor_deck(header, netlist, "benches/test_noise.sp"))
    model_bench.run(["ngspice", "-b", deck], os.path.join(folder, "test_noise.log"), folder)
    found = {}
    for side in SIDES:
        try:
            found[side] = noise_record.read_spectrum(os.path.join(folder, f"test_noise_{side}.txt"))
        except noise_record.RecordError as error:
            raise model_bench.BenchError(str(error))
    return found


def compile_part(folder, scale, name):
    binary = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary, f"-Ptrim_tb.CsScaleP={scale!r}", "-Ptrim_tb.Record=0",
               f"-Ptrim_tb.EndNs={SEQUENCE_NS}"]
    command += [os.path.join(ROOT, source) for source in model_bench.MODEL_SOURCES]
    model_bench.run(command, os.path.join(folder, f"{name}.compile.log"), folder)
    return binary


def bench(header, netlist, folder):
    found = spectra(header, netlist, folder)
    result = {}
    for side in SIDES:
        frequencies, densities = found[side]
        try:
            result[f"noise_{side}_uv"] = 1e6 * noise_record.band_rms(frequencies, densities, RECORD_LOW,
                                                                        0.5 / RECORD_STEP)
        except noise_record.RecordError as error:
            raise model_bench.BenchError(f"side {side}: {error}")
    params = model_bench.parameters(header, netlist, os.path.join(folder, "model_params.txt"))

    work = os.path.join(folder, "parts")
    os.makedirs(work, exist_ok=True)
    binaries = {}
    parts = []
    for index, scale in enumerate(scales()):
        if scale not in binaries:
            binaries[scale] = compile_part(work, scale, f"scale_{len(binaries)}")
        records = os.path.join(work, f"noise_{index}.txt")
        try:
            columns = [noise_record.record(*found[side], RECORD_COUNT, RECORD_STEP, RECORD_LOW,
                                           SEED * 100000 + 2 * index + number)
                       for number, side in enumerate(SIDES)]
            noise_record.write_records(records, RECORD_STEP, columns)
        except noise_record.RecordError as error:
            raise model_bench.BenchError(f"part {index}: {error}")
        log = os.path.join(work, f"part_{index}.log")
        text = model_bench.run(["vvp", "-n", binaries[scale], f"+model_params={params}", f"+meter_noise={records}"],
                               log, work)
        os.remove(records)
        parts.append((scale == 1.0, part_result(text, log)))
    result.update(figures(parts))
    result["parts"] = len(parts)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name, variable in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("folder", "SIGNOFF_DIR")):
        if not getattr(args, name):
            print(f"trim_noise: no --{name} and no {variable}", file=sys.stderr)
            return 2
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)
    try:
        result = bench(os.path.abspath(args.header), os.path.abspath(args.netlist), folder)
    except model_bench.BenchError as error:
        print(f"trim_noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
