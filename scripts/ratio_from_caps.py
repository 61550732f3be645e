#!/usr/bin/env python3
"""Ratio mismatch Cs_p/Cf_p - Cs_n/Cf_n of th_caparray from its MIM instance values.

Each input line holds an instance and its capacitance in farad, as `name value` or
as ngspice prints it (`@c.xdut.xcs_n1.c1[capacitance] = 1.2495e-13`). The instance
names are those of xschem/th_caparray.sch: Cf_s1..20 (x to f), Cs_s1..15 (x to bp)
and the trim pairs Cwide_sK and Cnarrow_sK, with s the side and K the bit. An extracted
array adds its wiring from x as coupling_bp_s (part of Cs), coupling_f_s (part of Cf) and
coupling_rest_s (part of Cp), the wiring of each trim plate to x, bp and f as
coupling_x_wideK_s and so on, and the wiring between two trim plates of a side as
coupling_wideK_narrowJ_s, which joins x to bp while one plate is selected and the other parked.
"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from caparray_sizes import BITS, CF_UNITS, MAIN_UNITS, SIDE_P_CODE  # noqa: E402

INSTANCE = re.compile(r"^x?(cs|cf|cwide|cnarrow)_([pn])(\d+)$")
COUPLING = re.compile(r"^coupling_(bp|f|rest)_([pn])$")
UNIT_COUPLING = re.compile(r"^coupling_(x|bp|f)_(wide|narrow)([0-4])_([pn])$")
PLATE_COUPLING = re.compile(r"^coupling_((?:wide|narrow)[0-4])_((?:wide|narrow)[0-4])_([pn])$")
PLATE_PAIRS = BITS * (2 * BITS - 1)
COUNTS = {"cf": CF_UNITS, "cs": MAIN_UNITS, "cwide": BITS, "cnarrow": BITS}
FIRST_INDEX = {"cf": 1, "cs": 1, "cwide": 0, "cnarrow": 0}


class CapError(Exception):
    pass


def instance_key(name):
    """(kind, side, index) from a bare name or an ngspice device path."""
    path = name.lower().lstrip("@")
    coupling = COUPLING.match(path)
    if coupling:
        return "coupling_" + coupling.group(1), coupling.group(2), 0
    unit = UNIT_COUPLING.match(path)
    if unit:
        return f"coupling_{unit.group(1)}_{unit.group(2)}", unit.group(4), int(unit.group(3))
    plates = PLATE_COUPLING.match(path)
    if plates:
        if plates.group(1) == plates.group(2):
            raise CapError(f"'{name}' couples a plate to itself")
        return "coupling_plates", plates.group(3), tuple(sorted(plates.group(1, 2)))
    path = re.sub(r"\[(capacitance|c)\]$", "", path)
    for part in reversed(path.split(".")):
        match = INSTANCE.match(part)
        if match:
            return match.group(1), match.group(2), int(match.group(3))
    raise CapError(f"'{name}' is no capacitor of th_caparray")


def read_values(lines):
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text[0] in "*#":
            continue
        fields = text.replace("=", " ").split()
        if len(fields) != 2:
            raise CapError(f"line {number}: expected 'name value', got '{text}'")
        key = instance_key(fields[0])
        try:
            value = float(fields[1])
        except ValueError:
            raise CapError(f"line {number}: '{fields[1]}' is not a number")
        wiring = key[0].startswith("coupling_")
        if not math.isfinite(value) or value < 0 or (value == 0 and not wiring):
            raise CapError(f"line {number}: capacitance {value} is not a positive number")
        if key in values:
            raise CapError(f"line {number}: {fields[0]} is given twice")
        values[key] = value
    return values


def check_complete(values):
    for side in "pn":
        for kind, count in COUNTS.items():
            first = FIRST_INDEX[kind]
            expected = set(range(first, first + count))
            present = {index for (k, s, index) in values if k == kind and s == side}
            if present != expected:
                missing = sorted(expected - present)
                extra = sorted(present - expected)
                raise CapError(f"{kind}_{side}: missing {missing}, unexpected {extra}")
    wiring = {(kind, side) for (kind, side, _) in values if kind in ("coupling_bp", "coupling_f", "coupling_rest")}
    if wiring and len(wiring) != 6:
        raise CapError(f"wiring is given for {sorted(wiring)} only, not for both sides' bp, f and rest")
    units = {key for key in values if key[0].startswith(("coupling_x_", "coupling_bp_", "coupling_f_"))}
    if units and len(units) != 2 * 3 * 2 * BITS:
        raise CapError(f"trim unit wiring is given for {len(units)} of {2 * 3 * 2 * BITS} entries")
    plates = {key for key in values if key[0] == "coupling_plates"}
    if (units or plates) and len(plates) != 2 * PLATE_PAIRS:
        raise CapError(f"trim plate couplings are given for {len(plates)} of {2 * PLATE_PAIRS} pairs")


def side_caps(values, side, code):
    """(Cs, Cf) of one side in hold, with the trim units that code puts on bp."""
    cs = sum(values[("cs", side, index)] for index in range(1, MAIN_UNITS + 1))
    cf = sum(values[("cf", side, index)] for index in range(1, CF_UNITS + 1))
    on_bp = {}
    for bit in range(BITS):
        selected, parked = ("wide", "narrow") if (code >> bit) & 1 else ("narrow", "wide")
        on_bp[f"{selected}{bit}"], on_bp[f"{parked}{bit}"] = True, False
        cs += values[("c" + selected, side, bit)]
        cs += values.get((f"coupling_x_{selected}", side, bit), 0.0)
        cs += values.get((f"coupling_bp_{parked}", side, bit), 0.0)
        cf += values.get((f"coupling_f_{parked}", side, bit), 0.0)
    cs += values.get(("coupling_bp", side, 0), 0.0)
    cf += values.get(("coupling_f", side, 0), 0.0)

    # plate to plate, while one plate is selected and the other parked
    for (kind, plate_side, pair), value in values.items():
        if kind == "coupling_plates" and plate_side == side and on_bp[pair[0]] != on_bp[pair[1]]:
            cs += value
    return cs, cf


def fixed_difference(values):
    """Cp_p - Cp_n from the wiring that is neither Cs nor Cf, in farad."""
    return values.get(("coupling_rest", "p", 0), 0.0) - values.get(("coupling_rest", "n", 0), 0.0)


def side_ratio(values, side, code):
    cs, cf = side_caps(values, side, code)
    return cs / cf


def ratio_error(values, side, code):
    """e = 2(Cs - Cf)/(Cs + Cf) of one side, the quantity that the FGMT reads."""
    cs, cf = side_caps(values, side, code)
    return 2 * (cs - cf) / (cs + cf)


def ratio_mismatch(values, code):
    """Returns (ratio_p, ratio_n, dR in percent) with side n at code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2**BITS:
        raise CapError(f"code {code!r} is outside 0..{2**BITS - 1}")
    check_complete(values)
    ratio_p = side_ratio(values, "p", SIDE_P_CODE)
    ratio_n = side_ratio(values, "n", code)
    return ratio_p, ratio_n, 100 * (ratio_p - ratio_n)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="file of capacitor instances and values")
    parser.add_argument("--code", type=int, required=True, help="trim code of side n")
    parser.add_argument("--name", default="dr_pct", help="name of the printed figure")
    args = parser.parse_args()
    try:
        with open(args.values) as handle:
            values = read_values(handle.readlines())
        if not values:
            raise CapError(f"{args.values} holds no capacitor")
        ratio_p, ratio_n, mismatch = ratio_mismatch(values, args.code)
    except (OSError, CapError) as error:
        print(f"ratio_from_caps: {error}", file=sys.stderr)
        return 1
    print(f"ratio_p = {ratio_p:.8f}")
    print(f"ratio_n = {ratio_n:.8f}")
    print(f"{args.name} = {mismatch:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
