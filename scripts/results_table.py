#!/usr/bin/env python3
"""The datasheet's results table over the corners, from the folder of one `signoff run` of
signoff/mudth.toml: its values.csv, and the post logs of the runs of rows that it left without a value."""
import argparse
import csv
import fnmatch
import glob
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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
    ("trim_noise_residual", "trim_noise.residual_pct", "at most 0.1 %", "max", "model, " + CORE + " noise (estimate)"),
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


def row_corners(config):
    """{row: corners it is run at} from a signoff configuration and the files it includes."""
    specs, corners, paths = [], [], [config]
    try:
        while paths:
            with open(paths.pop(), "rb") as handle:
                data = tomllib.load(handle)
            included = data.get("include", [])
            paths += [os.path.join(ROOT, path) for path in ([included] if isinstance(included, str) else included)]
            specs += data.get("spec", [])
            corners += [corner["name"] for corner in data.get("corner", [])]
        return {spec["name"]: tuple(spec.get("corners", corners)) for spec in specs}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TableError(f"{config}: {error}")


def pending_rows(path, name):
    """Patterns of the rows of configuration name that stand in signoff's pending list."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(str(error))
    patterns = []
    for line in lines:
        key = line.split()[0].split(":") if line.strip() else []
        if len(key) >= 2 and key[1] == "spec" and fnmatch.fnmatchcase(name, key[0]):
            patterns.append(key[2] if len(key) > 2 else "*")
    return patterns


def run_values(folder, figure, sense):
    """{corner: [worst value of each run]} and the runs without one, from the logs of a bench's runs."""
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
            path = os.path.join(run, log)
            if not os.path.exists(path):
                continue
            try:
                with open(path) as handle:
                    lines = handle.readlines()
            except OSError as error:
                raise TableError(str(error))
            for number, line in enumerate(lines, 1):
                match = pattern.match(line)
                if not match:
                    continue
                try:
                    printed = float(match.group(1))
                except ValueError:
                    printed = math.nan
                if not math.isfinite(printed):
                    raise TableError(f"{path}:{number}: {name} = {match.group(1)} is not a number")
                value = printed if value is None else worse(value, printed, sense)
        if value is None:
            missing.append(os.path.basename(run))
        else:
            found.setdefault(corner, []).append(value)
    return found, missing


def cell(values, sense):
    if not values:
        raise TableError("a cell without a value")
    worst = values[0]
    for value in values[1:]:
        worst = worse(worst, value, sense)
    return f"{worst:.4g}"


def table(folder, run_at, pending=()):
    """Rows of the table. A corner that a row is not run at reads "not run", and one without a value fails
    unless the row is pending, where it reads "pending"."""
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    rows = []
    for row, figure, limit, sense, source in ROWS:
        if row not in run_at or not set(run_at[row]) <= set(CORNERS):
            raise TableError(f"{row} is no row of the configuration, or is run outside {', '.join(CORNERS)}")
        per_corner = values.get(row)
        missing = []
        if not per_corner:
            per_corner, missing = run_values(folder, figure, sense)
            missing = [run for run in missing if run.startswith(run_at[row])]
        is_pending = any(fnmatch.fnmatchcase(row, pattern) for pattern in pending)
        cells = []
        for corner in CORNERS:
            if corner not in run_at[row]:
                cells.append("not run")
            elif per_corner.get(corner):
                cells.append(cell(per_corner[corner], sense))
            else:
                cells.append("pending")
                missing.append(corner)
        if missing and not is_pending:
            raise TableError(f"{row} has no value on {', '.join(missing)}")
        note = ""
        if is_pending:
            note = f"pending, no value on {', '.join(missing)}" if missing else "pending"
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
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "mudth.toml"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    args = parser.parse_args(argv)
    name = os.path.splitext(os.path.basename(args.config))[0]
    try:
        text = rst(table(args.folder, row_corners(args.config), pending_rows(args.pending, name)))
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
