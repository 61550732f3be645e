#!/usr/bin/env python3
"""The datasheet's results table over the corners, from the folder of one `signoff run` of
signoff/mudth.toml: its values.csv, and the post logs of the runs of rows that it left without a value."""
import argparse
import csv
import glob
import math
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CORE = "extracted core"

# row, figure, limit as printed, sense of the limit, source
ROWS = [
    ("function_typical", "func.max_error_mv", "at most 8 mV", "max", CORE),
    ("function", "func.max_error_mv", "at most 8 mV", "max", CORE),
    ("power", "func.power_mw", "at most 2.2 mW", "max", CORE),
    ("settling", "settle.error_mv", "at most 1 mV", "max", CORE),
    ("sfdr", "sfdr.sfdr_dbc", "at least 66 dBc", "min", CORE),
    ("residual_mismatch", "trim.residual_pct", "at most 0.1 %", "max", CORE),
    ("mid_code_mismatch", "trim.mid_code_pct", "reported", "max", CORE),
    ("rejection", "trim.rejection_db", "at least 50 dB", "min", CORE),
    ("trim_floor", "trim.floor_uv", "at most 2.5 uV", "max", CORE),
    ("fgmt_error", "trim.fgmt_error_pct", "within 0.03 %", "both", CORE),
    ("noise", "noise.total_uv", "at most 250 uV", "max", CORE + " (estimate)"),
    ("dm_phase_margin", "stab.dm_pm_deg", "at least 60 deg", "min", CORE),
    ("cm_phase_margin", "stab.cm_pm_deg", "at least 60 deg", "min", CORE),
    ("startup", "startup.time_us", "at most 5 us", "max", CORE),
    ("startup_slow", "startup_slow.time_us", "at most 5 us", "max", CORE),
    ("device_voltage", "stress.max_device_v", "at most 1.98 V", "max", CORE),
    ("residual_side_p_high", "trim_high.residual_pct", "at most 0.1 %", "max", CORE),
    ("residual_side_p_low", "trim_low.residual_pct", "at most 0.1 %", "max", CORE),
    ("cm_step_forced_codes", "cm_step.fixed_diff_ff", "at most 2 fF", "max", CORE),
    ("cm_gain_prediction", "cm_step.prediction_error_pct", "at most 0.03 %", "max", CORE),
    ("model_agreement", "model.agreement_db", "at most 3 dB", "max", "model and " + CORE),
    ("trim_lsb", "model_trim.lsb_pct", "at most 0.1 %", "max", "model"),
    ("trim_dnl", "model_trim.dnl_lsb", "at most 0.5 LSB", "max", "model"),
    ("tester_self_check", "selfcheck.failures", "at most 3 of 63", "max", "model"),
    ("model_trim_t2_open", "selfcheck.t2_open_written", "0", "max", "model"),
    ("tester_reset_run", "tester_reset.unknown_bits", "0", "max", "logic"),
]


class TableError(Exception):
    pass


def worse(first, second, sense):
    """The worse of two values for a limit of this sense."""
    if sense == "min":
        return min(first, second)
    if sense == "both":
        return first if abs(first) >= abs(second) else second
    return max(first, second)


def read_values(path):
    """{row: {corner: [values]}} from signoff's values.csv."""
    table = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for line in reader:
                corner = line["where"].split()[0]
                try:
                    value = float(line["value"])
                except ValueError:
                    raise TableError(f"{path}: '{line['value']}' is not a number")
                if not math.isfinite(value):
                    raise TableError(f"{path}: {line['row']} at {line['where']} is not finite")
                table.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    except OSError as error:
        raise TableError(str(error))
    return table


def run_values(folder, figure):
    """{corner: [values]} and the runs without one, from the logs of a bench's runs."""
    bench, name = figure.split(".")
    found, missing = {}, []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    for run in sorted(glob.glob(os.path.join(folder, "spec", bench, "*"))):
        if not os.path.isdir(run):
            continue
        corner = next((corner for corner in CORNERS if os.path.basename(run).startswith(corner)), None)
        if corner is None:
            continue
        value = None
        for log in ("post.log", "run.log", "command.log"):
            try:
                with open(os.path.join(run, log)) as handle:
                    for line in handle:
                        match = pattern.match(line)
                        if match:
                            value = float(match.group(1))
            except (OSError, ValueError):
                continue
        if value is None or not math.isfinite(value):
            missing.append(os.path.basename(run))
        else:
            found.setdefault(corner, []).append(value)
    return found, missing


def cell(values, sense):
    if not values:
        return ""
    worst = values[0]
    for value in values[1:]:
        worst = worse(worst, value, sense)
    return f"{worst:.4g}"


def table(folder):
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    rows = []
    for row, figure, limit, sense, source in ROWS:
        per_corner = values.get(row)
        missing = []
        if not per_corner:
            per_corner, missing = run_values(folder, figure)
        cells = [cell(per_corner.get(corner, []), sense) for corner in CORNERS]
        note = f"no value on {', '.join(missing)}" if missing else ""
        rows.append([row, limit] + cells + [source, note])
    return rows


def rst(rows):
    header = ["Row", "Limit"] + list(CORNERS) + ["Source", "Note"]
    lines = [".. generated by scripts/results_table.py from the folder of one signoff run", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + rows:
        lines.append(f"   * - {line[0]}")
        lines.extend(f"     - {item}" if item else "     -" for item in line[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="build/signoff/mudth of a signoff run")
    parser.add_argument("--out", help="write the table here")
    args = parser.parse_args(argv)
    try:
        text = rst(table(args.folder))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
