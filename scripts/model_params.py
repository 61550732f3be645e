#!/usr/bin/env python3
"""Parameters of the real-number model of the macro at one corner, from block simulations."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import caparray_probe  # noqa: E402
import ratio_from_caps  # noqa: E402
from caparray_sizes import BITS, SIDE_P_CODE  # noqa: E402

MID_CODE = 2 ** (BITS - 1)
BIT_PAIRS = [(low, high) for high in range(BITS) for low in range(high)]
MIM = "sky130_fd_pr__cap_mim_m3_1"

# times of the hold benches (benches/model/hold_circuit.inc)
HOLD_STOP = 5400e-9
REST_TIME = 1995e-9
CM_READ_TIME = 2595e-9
RIPPLE_PEAK = 0.025
RIPPLE_FREQUENCY = 1e6
RIPPLE_START = 2000e-9
RIPPLE_WINDOW = (2200e-9, 4200e-9)
CHORD_TIMES = {"zero": 4395e-9, "plus_small": 4595e-9, "minus_small": 4795e-9,
               "plus_large": 4995e-9, "zero_again": 5195e-9, "minus_large": 5395e-9}
SLEW_EDGES = (4801e-9, 5201e-9)
SLEW_SEARCH = (1e-9, 60e-9)
OPERATING_POINT_LIMIT = 5e-3
HOLD_COLUMNS = ["time", "v(outp)", "v(outn)", "v(xp)", "v(xn)", "v(bpp)", "v(bpn)", "v(vctrl)", "v(vbref)", "v(vcmo)"]

# levels of x in the leakage sweep (benches/model/switches.sp)
LEAK_LEVELS_MV = list(range(450, 651, 10))

# up ramp of the follower bench and its window of x_p
FOLLOWER_RAMP_START = 1000e-9
FOLLOWER_WINDOW = (0.525, 0.575)

PARAMETERS = [
    "cs_p", "cf_p", "cs_n0", *[f"trim_n{bit}" for bit in range(BITS)],
    *[f"pair_n{low}{high}" for low, high in BIT_PAIRS], "cf_n0", *[f"cf_trim_n{bit}" for bit in range(BITS)],
    "cp_array_p", "cp_array_n", "ota_cin", "cp_switch_x",
    "ota_gain", "ota_gbw", "ota_slew", "ota_offset", "ota_psr", "ota_psr_q", "ota_gcd",
    "ota_follower_gain", "ota_gain_high", "ota_gain_low",
    "s2_ron", "s2_charge", "s3_ron", "sf_ron", "s1_ron", "s1_ron_low", "s1_ron_high", "leak_x",
    "cp_p", "cp_n",
]

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(?i)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such (vector|command)|undefined parameter|unable to open|"
                     r"could not find|meas\w*\s+\S+.*failed")
WIDTH = re.compile(r"(?i)(?<![\w.])(w\s*=\s*)([^\s']+)")


class ModelError(Exception):
    pass


# netlist

def skew_ota(text, factor):
    """The netlist with the W of XMIP in th_ota multiplied by factor."""
    if not (math.isfinite(factor) and factor > 0):
        raise ModelError(f"skew factor {factor} is not a positive number")
    lines = text.split("\n")
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "th_ota"
        elif head == ".ends":
            inside = False
        elif inside and head == "xmip":
            found.append(index)
    if len(found) != 1:
        raise ModelError(f"th_ota holds {len(found)} instances named XMIP, not one")
    first = last = found[0]
    while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
        last += 1
    widths = [(index, match) for index in range(first, last + 1) for match in WIDTH.finditer(lines[index])]
    if len(widths) != 1:
        raise ModelError(f"XMIP of th_ota gives W {len(widths)} times, not once")
    index, match = widths[0]
    try:
        width = float(match.group(2))
    except ValueError:
        raise ModelError(f"XMIP of th_ota has W = {match.group(2)}, not a number")
    line = lines[index]
    lines[index] = f"{line[:match.start()]}{match.group(1)}{width * factor:.12g}{line[match.end():]}"
    return "\n".join(lines)


def array_units(text):
    """th_caparray for caparray_probe, without the MIMs at x that are no Cs, Cf or trim unit.
    The simulated netlist keeps them, so they add to the fixed capacitance at x."""
    text = re.sub(r"\n\+", " ", text)
    cell, inside = [], False
    for line in text.split("\n"):
        words = line.lower().split()
        if words and words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "th_caparray"
        if inside:
            cell.append(line)
        if words and words[0] == ".ends" and inside:
            break
    if not cell:
        raise ModelError("the netlist defines no th_caparray")
    switched = set()
    for line in cell:
        words = line.lower().split()
        if words and words[0].startswith("x") and len(words) > 4 and any("fet" in word for word in words):
            switched.update({(words[1], words[3]), (words[3], words[1])})

    def array_unit(words):
        for side in "pn":
            x, bp, f = f"x_{side}", f"bp_{side}", f"f_{side}"
            if x in words[1:3]:
                other = words[2] if words[1] == x else words[1]
                return other in (bp, f) or (other, bp) in switched
        return True

    kept = []
    for line in cell:
        words = line.lower().split()
        if MIM in words and not array_unit(words):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def array_caps(values):
    """Cs and Cf of each side from ratio_from_caps. Side n's are those of code 0 plus a step for each
    set bit and, for Cs, a term for each pair of set bits, from the couplings between trim plates."""
    ratio_from_caps.check_complete(values)
    cs_p, cf_p = ratio_from_caps.side_caps(values, "p", SIDE_P_CODE)
    side_n = [ratio_from_caps.side_caps(values, "n", code) for code in range(2**BITS)]
    cs, cf = side_n[0]
    caps = {"cs_p": cs_p, "cf_p": cf_p, "cs_n0": cs, "cf_n0": cf}
    for bit in range(BITS):
        caps[f"trim_n{bit}"] = side_n[1 << bit][0] - cs
        caps[f"cf_trim_n{bit}"] = side_n[1 << bit][1] - cf
    for low, high in BIT_PAIRS:
        both = side_n[(1 << low) | (1 << high)][0]
        caps[f"pair_n{low}{high}"] = both - cs - caps[f"trim_n{low}"] - caps[f"trim_n{high}"]

    # every plate follows one bit, so no term of three bits can be left
    for code, (cs_code, cf_code) in enumerate(side_n):
        if abs(cs_n(caps, code) - cs_code) > 1e-9 * cs_code or abs(cf_n(caps, code) - cf_code) > 1e-9 * cf_code:
            raise ModelError(f"th_caparray: side n at code {code} departs from the sum of its bits and pairs")
    return caps


def cs_n(caps, code):
    bits = [bit for bit in range(BITS) if (code >> bit) & 1]
    return caps["cs_n0"] + sum(caps[f"trim_n{bit}"] for bit in bits) \
        + sum(caps[f"pair_n{low}{high}"] for low, high in BIT_PAIRS if low in bits and high in bits)


def cf_n(caps, code):
    return caps["cf_n0"] + sum(caps[f"cf_trim_n{bit}"] for bit in range(BITS) if (code >> bit) & 1)


# ngspice output

def parse_values(text, names):
    """{name: value} of the 'name = number' lines of a simulator's log; every name must be there, once."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), set()).add(match.group(2))
    values = {}
    for name in names:
        printed = found.get(name.lower())
        if not printed:
            raise ModelError(f"the log holds no value of {name}")
        if len(printed) != 1:
            raise ModelError(f"the log gives {name} as {sorted(printed)}")
        (text_value,) = printed
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"{name} = {text_value} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{name} = {text_value} is not finite")
        values[name] = value
    return values


def read_table(path, names):
    """Columns of a wrdata file with vector names, checked for the names and finite numbers."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise ModelError(f"{path} holds no complete table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path} holds a value that is not a number")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ModelError(f"{path} has no column {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


# measurements

def equivalent_error(vd, gain, noise_gain):
    """Input-referred v_eq of (voutp - voutn) = -A ((x_p - x_n) - v_eq) in a hold network of noise gain NG."""
    if not (gain > 0 and noise_gain >= 1):
        raise ModelError(f"gain {gain} and noise gain {noise_gain} give no equivalent error")
    return np.asarray(vd) * (1 + noise_gain / gain) / noise_gain


def tone_components(times, values, frequency, start):
    """In-phase and quadrature peak amplitudes of values against sin(2 pi f (t - start)), with an
    offset and a linear drift fitted alongside; the quadrature part is positive when values lead."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 8:
        raise ModelError("too few samples for the tone fit")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ModelError("the tone fit was given a value that is not finite")
    if (times[-1] - times[0]) * frequency < 1:
        raise ModelError("the tone fit spans less than one period")
    phase = 2 * np.pi * frequency * (times - start)
    middle = (times[0] + times[-1]) / 2
    basis = np.column_stack([np.ones_like(times), times - middle, np.sin(phase), np.cos(phase)])
    solution = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(solution[2]), float(solution[3])


def steepest_slope(times, values, start, stop, sign):
    """Largest sign * dv/dt between start and stop."""
    slope = sign * np.gradient(values, times)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"too few samples between {start} and {stop} s for a slope")
    return float(np.max(slope[inside]))


def slowest_slew(times, outp, outn):
    """Lowest of the steepest slopes of each output on the two large steps, where outp rises first."""
    slopes = []
    for edge, sign in zip(SLEW_EDGES, (1, -1)):
        start, stop = edge + SLEW_SEARCH[0], edge + SLEW_SEARCH[1]
        slopes.append(steepest_slope(times, outp, start, stop, sign))
        slopes.append(steepest_slope(times, outn, start, stop, -sign))
    if min(slopes) <= 0:
        raise ModelError("an output does not move the way its step drives it")
    return min(slopes)


def crossing_fit(x, y, low, high):
    """Slope of y against x from a straight line through the samples with x from low to high."""
    inside = (x >= low) & (x <= high)
    if np.count_nonzero(inside) < 10 or np.min(x[inside]) > low + 0.1 * (high - low) \
            or np.max(x[inside]) < high - 0.1 * (high - low):
        raise ModelError(f"x does not cover {low} to {high} V")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def first_fall_through_one(frequency, magnitude):
    """Frequency where magnitude first falls through 1, interpolated on logarithms, and its index."""
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ModelError("the loop gain never falls through unity")
    k = int(falls[0])
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k])), k, share


# decks

def corner_label(header_text):
    temperature = re.search(r"(?im)^\s*\.temp\s+(\S+)", header_text)
    vdd = re.search(r"(?im)^\s*\.param\s+.*\bvdd\s*=\s*([^\s{}']+)", header_text)
    if not temperature or not vdd:
        raise ModelError("the header sets no .temp or no .param vdd")
    process = re.search(r"parameters_fet_(\w+)\.spice", header_text) or re.search(r"corners/(\w+)\.spice", header_text)
    rescap = re.search(r"rescap/res_(\w+?)__cap_(\w+?)\.spice", header_text)
    words = [f"process {process.group(1)}"] if process else []
    words += [f"vdd {vdd.group(1)} V", f"{temperature.group(1)} C"]
    if rescap:
        words += [f"res {rescap.group(1)}", f"cap {rescap.group(2)}"]
    name = os.environ.get("SIGNOFF_CORNER")
    return (f"{name}: " if name else "") + ", ".join(words)


class Runner:
    def __init__(self, work, header, netlist):
        self.work = work
        self.fields = {"HEADER": header, "NETLIST": netlist, "CIRCUIT": os.path.join(DECKS, "hold_circuit.inc")}
        self.env = dict(os.environ)

        # signoff points ngspice at its start-up file, and outside it the kit's models still need hsa
        if "SPICE_USERINIT_DIR" not in self.env:
            with open(os.path.join(work, ".spiceinit"), "w") as handle:
                handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
            self.env["SPICE_USERINIT_DIR"] = work

    def run(self, name, fields=None, tables=()):
        # a table left by an earlier run must never be read as this run's
        for table in tables:
            if os.path.exists(os.path.join(self.work, table)):
                os.remove(os.path.join(self.work, table))
        with open(os.path.join(DECKS, name + ".sp")) as handle:
            deck = handle.read()
        for key, value in {**self.fields, **(fields or {})}.items():
            deck = deck.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", deck)
        if left:
            raise ModelError(f"{name}.sp keeps the fields {sorted(set(left))}")
        path = os.path.join(self.work, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        done = subprocess.run(["ngspice", "-b", path], cwd=self.work, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, env=self.env)
        with open(os.path.join(self.work, name + ".log"), "w") as handle:
            handle.write(done.stdout)
        failures = [line.strip() for line in done.stdout.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or failures:
            reason = failures[0] if failures else f"exit code {done.returncode}"
            log = os.path.join(self.work, name + ".log")
            raise ModelError(f"ngspice failed on {name}.sp: {reason[:160]} (see {log})")
        return done.stdout


def array_parameters(runner, netlist_text):
    units_path = os.path.join(runner.work, "caparray_units.spice")
    with open(units_path, "w") as handle:
        handle.write(array_units(netlist_text))
    try:
        names, wiring = caparray_probe.extracted_names(units_path)
    except caparray_probe.ProbeError as error:
        raise ModelError(f"th_caparray: {error}")
    probes = os.path.join(runner.work, "caparray_probes.inc")
    with open(probes, "w") as handle:
        handle.write(".control\nset numdgt=15\n")
        for name, device in names.items():
            handle.write(f"let {name} = @c.xdut.{device.lower()}.c1[capacitance]\nprint {name}\n")
        handle.write(".endc\n")
    log = runner.run("caparray", {"PROBES": probes})
    totals = parse_values(log, ["c_total_p", "c_bp_p", "c_f_p", "c_total_n", "c_bp_n", "c_f_n"])
    mims = parse_values(log, list(names))
    lines = [f"{name} {value!r}" for name, value in {**mims, **wiring}.items()]
    try:
        caps = array_caps(ratio_from_caps.read_values(lines))
    except ratio_from_caps.CapError as error:
        raise ModelError(f"th_caparray: {error}")

    # the simulated plates must carry what the instance values say, or the map is wrong
    simulated = {"cs_p": totals["c_bp_p"], "cf_p": totals["c_f_p"], "cs_n": totals["c_bp_n"], "cf_n": totals["c_f_n"]}
    counted = {"cs_p": caps["cs_p"], "cf_p": caps["cf_p"], "cs_n": cs_n(caps, MID_CODE), "cf_n": cf_n(caps, MID_CODE)}
    for key, value in counted.items():
        if abs(simulated[key] - value) > 0.01 * value:
            raise ModelError(f"th_caparray: {key} is {value:.4e} F by its instances, {simulated[key]:.4e} F simulated")
    caps["cp_array_p"] = totals["c_total_p"] - caps["cs_p"] - caps["cf_p"]
    caps["cp_array_n"] = totals["c_total_n"] - cs_n(caps, MID_CODE) - cf_n(caps, MID_CODE)
    return caps


def mean_over(levels, values):
    """Mean of values over the span of levels, by the trapezoid rule."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size < 2 or levels.shape != values.shape or np.any(np.diff(levels) <= 0):
        raise ModelError("the levels of a mean must rise and match the values")
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(levels)) / (levels[-1] - levels[0]))


def switch_parameters(runner):
    log = runner.run("switches")
    found = parse_values(log, ["ron_s2", "ron_s3", "ron_sf", "cp_switch_x", "q_dv", "q_cap"])
    leaks = parse_values(log, [f"leak_{level}" for level in LEAK_LEVELS_MV])
    return {"s2_ron": found["ron_s2"], "s3_ron": found["ron_s3"], "sf_ron": found["ron_sf"],
            "cp_switch_x": found["cp_switch_x"],
            "leak_x": mean_over(LEAK_LEVELS_MV, [leaks[f"leak_{level}"] for level in LEAK_LEVELS_MV]),
            "s2_charge": found["q_dv"] * (found["q_cap"] + found["cp_switch_x"])}


def bootsw_parameters(runner):
    return parse_values(runner.run("bootsw"), ["s1_ron_low", "s1_ron", "s1_ron_high"])


def hold_parameters(runner):
    runner.run("hold_tran", {"STOP": f"{HOLD_STOP * 1e9:g}n", "RIPPLE": RIPPLE_PEAK},
               [f"hold_{name}.txt" for name in ("rest", "cm", "ripple")])
    runs = {name: read_table(os.path.join(runner.work, f"hold_{name}.txt"), HOLD_COLUMNS)
            for name in ("rest", "cm", "ripple")}
    for name, table in runs.items():
        if table["time"][-1] < HOLD_STOP * (1 - 1e-6):
            raise ModelError(f"the {name} run of hold_tran stops at {table['time'][-1]} s")

    def at(table, name, time):
        return float(np.interp(time, table["time"], table[name]))

    def vd(table, time):
        return at(table, "v(outp)", time) - at(table, "v(outn)", time)

    def xcm(table, time):
        return (at(table, "v(xp)", time) + at(table, "v(xn)", time)) / 2

    # operating point tied to the rest run
    rest = runs["rest"]
    sensed = (at(rest, "v(outp)", REST_TIME) + at(rest, "v(outn)", REST_TIME)) / 2 \
        - at(rest, "v(vcmo)", REST_TIME) + at(rest, "v(vbref)", REST_TIME)
    ties = {"X_P": f"{at(rest, 'v(xp)', REST_TIME):.15e}", "X_N": f"{at(rest, 'v(xn)', REST_TIME):.15e}",
            "CTL": f"{at(rest, 'v(vctrl)', REST_TIME) - sensed:.15e}"}
    log = runner.run("hold_loop", ties, ["hold_loop.txt"])
    found = parse_values(log, ["op_outp", "op_outn", "cs_bench", "cf_bench", "cp_bench", "ota_gain", "ota_cin"])
    for node in ("outp", "outn"):
        error = abs(found[f"op_{node}"] - at(rest, f"v({node})", REST_TIME))
        if error > OPERATING_POINT_LIMIT:
            raise ModelError(f"the held operating point is {error * 1e3:.2f} mV off the rest run at {node}")
    loop = read_table(os.path.join(runner.work, "hold_loop.txt"), ["frequency", "loop_mag", "loop_beta"])
    ugf, k, share = first_fall_through_one(loop["frequency"], loop["loop_mag"])
    beta = loop["loop_beta"][k] + share * (loop["loop_beta"][k + 1] - loop["loop_beta"][k])

    gain = found["ota_gain"]
    noise_gain = (found["cs_bench"] + found["cf_bench"] + found["cp_bench"] + found["ota_cin"]) / found["cf_bench"]

    def error(vd_value):
        return float(equivalent_error(vd_value, gain, noise_gain))

    # common-mode step, less the drift of the rest run
    cm = runs["cm"]
    dvd = (vd(cm, CM_READ_TIME) - vd(cm, REST_TIME)) - (vd(rest, CM_READ_TIME) - vd(rest, REST_TIME))
    dx = (xcm(cm, CM_READ_TIME) - xcm(cm, REST_TIME)) - (xcm(rest, CM_READ_TIME) - xcm(rest, REST_TIME))
    if abs(dx) < 1e-3:
        raise ModelError(f"the common-mode step moved x by only {dx * 1e3:.3f} mV")

    # supply ripple against the rest run on an even grid of whole periods
    ripple = runs["ripple"]
    grid = np.linspace(*RIPPLE_WINDOW, int(round((RIPPLE_WINDOW[1] - RIPPLE_WINDOW[0]) / 0.25e-9)) + 1)
    difference = [np.interp(grid, table["time"], table["v(outp)"] - table["v(outn)"]) for table in (ripple, rest)]
    in_phase, quadrature = tone_components(grid, equivalent_error(difference[0] - difference[1], gain, noise_gain),
                                           RIPPLE_FREQUENCY, RIPPLE_START)

    # chord gains of the rest run
    ud = {key: at(rest, "v(bpp)", time) - at(rest, "v(bpn)", time) for key, time in CHORD_TIMES.items()}
    out = {key: vd(rest, time) for key, time in CHORD_TIMES.items()}
    small = (out["plus_small"] - out["minus_small"]) / (ud["plus_small"] - ud["minus_small"])
    high = (out["plus_large"] - out["zero"]) / (ud["plus_large"] - ud["zero"])
    low = (out["minus_large"] - out["zero_again"]) / (ud["minus_large"] - ud["zero_again"])

    values = {
        "ota_cin": found["ota_cin"], "ota_gain": gain, "ota_gbw": ugf / beta,
        "ota_slew": slowest_slew(rest["time"], rest["v(outp)"], rest["v(outn)"]),
        "ota_offset": error(vd(rest, REST_TIME)), "ota_psr": in_phase / RIPPLE_PEAK,
        "ota_psr_q": quadrature / RIPPLE_PEAK, "ota_gcd": error(dvd) / dx,
        "ota_gain_high": high / small, "ota_gain_low": low / small,
    }
    note = (f"the hold bench's differential loop crosses unity at {ugf:.4g} Hz, where its feedback factor is "
            f"{beta:.4g}, and its noise gain is {noise_gain:.4g}")
    return values, note


def follower_parameters(runner):
    runner.run("follower", tables=["follower.txt"])
    table = read_table(os.path.join(runner.work, "follower.txt"), ["time", "v(x_p)", "v(voutn)"])
    ramp = table["time"] >= FOLLOWER_RAMP_START
    return {"ota_follower_gain": crossing_fit(table["v(x_p)"][ramp], table["v(voutn)"][ramp], *FOLLOWER_WINDOW)}


def write_parameters(path, label, values, note):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not math.isfinite(values[name])]
    if bad:
        raise ModelError(f"{', '.join(bad)} not finite")
    lines = [f"# model parameters at {label}", f"# {note}"]
    lines += [f"{name} = {values[name]:.10e}" for name in PARAMETERS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True, help="models, .temp and .param vdd, as $SIGNOFF_HEADER")
    parser.add_argument("--netlist", required=True, help="subcircuits of the cells, as $SIGNOFF_NETLIST")
    parser.add_argument("--out", required=True, help="file of 'name = value' lines")
    parser.add_argument("--ota-skew", type=float, help="factor on the W of th_ota's XMIP")
    parser.add_argument("--work", help="folder of the decks and logs (default: that of --out)")
    args = parser.parse_args()
    try:
        out = os.path.abspath(args.out)
        if os.path.exists(out):
            os.remove(out)
        work = os.path.abspath(args.work or os.path.dirname(out))
        os.makedirs(work, exist_ok=True)
        os.makedirs(os.path.dirname(out), exist_ok=True)
        header = os.path.abspath(args.header)
        netlist = os.path.abspath(args.netlist)
        with open(header) as handle:
            label = corner_label(handle.read())
        with open(netlist) as handle:
            netlist_text = handle.read()
        if args.ota_skew is not None:
            netlist = os.path.join(work, "netlist_skewed.spice")
            netlist_text = skew_ota(netlist_text, args.ota_skew)
            with open(netlist, "w") as handle:
                handle.write(netlist_text)
            label += f", W of XMIP times {args.ota_skew:g}"

        runner = Runner(work, header, netlist)
        values = array_parameters(runner, netlist_text)
        values.update(switch_parameters(runner))
        values.update(bootsw_parameters(runner))
        hold, note = hold_parameters(runner)
        values.update(hold)
        values.update(follower_parameters(runner))
        for side in "pn":
            values[f"cp_{side}"] = values[f"cp_array_{side}"] + values["ota_cin"] + values["cp_switch_x"]
        write_parameters(out, label, values, note)
    except (ModelError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(f"model_params: {len(PARAMETERS)} parameters at {label} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
