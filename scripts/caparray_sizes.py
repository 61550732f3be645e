#!/usr/bin/env python3
"""Unit sizes of th_caparray and the trim step they give at each capacitance corner.

With --schematic PATH the script also types out xschem/th_caparray.sch from the
same sizes, and --tcl prints them as Tcl pairs for layout/th_caparray.tcl, so the
schematic, the layout and the printed figures never disagree.
"""

import argparse
import math
import sys

# sky130 cap_mim_m3_1, typed in from the PDK's combined models:
# C = ca * (W + dw) * (L + dw), relative mismatch sigma = mm / sqrt((W + dw) * (L + dw))
KIT_CORNERS = {
    "typical": {"ca": 2.00e-15, "dw": 0.150},
    "high": {"ca": 2.23e-15, "dw": 0.245},
    "low": {"ca": 1.78e-15, "dw": 0.055},
}
KIT_MISMATCH = 4.7e-3
KIT_MIN_WIDTH = 1.0

UNIT_WIDTH = 7.87
UNIT_LENGTH = 7.64
MAIN_UNITS = 15
NARROW_WIDTH = 1.07
STEP_WIDTH = 0.12
BITS = 5
SIDE_P_CODE = 16

LSB_LIMITS_PCT = (0.090, 0.097)


def wide_width(bit):
    return NARROW_WIDTH + STEP_WIDTH * 2**bit


def trim_widths(code):
    return [wide_width(bit) if (code >> bit) & 1 else NARROW_WIDTH for bit in range(BITS)]


# Cf repeats Cs at mid code unit for unit, so the two carry the same edge and Cs/Cf at mid code
# stays 1 at every capacitance corner.
CF_WIDTHS = [UNIT_WIDTH] * MAIN_UNITS + trim_widths(SIDE_P_CODE)

# The main Cs units are drawn narrower by WIRING_WIDTH, which takes out the drawn array's wiring that
# adds to Cs in hold (x to the selected trim plates, the parked plates to bp, and x to bp beyond x to
# f), so that Cs/Cf at mid code is 1 on the extracted array at typical.
WIRING_WIDTH = 0.13
CS_UNIT_WIDTH = UNIT_WIDTH - WIRING_WIDTH
CF_UNITS = len(CF_WIDTHS)


def unit_cap(width, corner):
    kit = KIT_CORNERS[corner]
    return kit["ca"] * (width + kit["dw"]) * (UNIT_LENGTH + kit["dw"])


def unit_sigma(width, corner):
    dw = KIT_CORNERS[corner]["dw"]
    return KIT_MISMATCH / math.sqrt((width + dw) * (UNIT_LENGTH + dw))


def cf(corner):
    return sum(unit_cap(width, corner) for width in CF_WIDTHS)


def cs(code, corner):
    return sum(unit_cap(width, corner) for width in [CS_UNIT_WIDTH] * MAIN_UNITS + trim_widths(code))


def lsb(corner):
    kit = KIT_CORNERS[corner]
    return kit["ca"] * STEP_WIDTH * (UNIT_LENGTH + kit["dw"])


def ratio_sigma_pct(corner):
    """1-sigma of Cs_p/Cf_p - Cs_n/Cf_n at code 16 from the kit's area mismatch."""
    cf_value = cf(corner)
    ratio = cs(SIDE_P_CODE, corner) / cf_value
    variance = 0.0
    for width in CF_WIDTHS:
        sigma = unit_cap(width, corner) * unit_sigma(width, corner) / cf_value
        variance += sigma**2 + (ratio * sigma) ** 2
    return 100 * math.sqrt(2 * variance)


def report():
    print(f"main unit {UNIT_WIDTH} x {UNIT_LENGTH} um, Cs {MAIN_UNITS} main units plus {BITS} trim pairs, "
          f"Cf {MAIN_UNITS} main units plus the trim widths of code {SIDE_P_CODE}")
    for bit in range(BITS):
        print(f"bit {bit}: wide {wide_width(bit):.2f} um, narrow {NARROW_WIDTH:.2f} um, "
              f"length {UNIT_LENGTH} um")
    print()
    header = ("corner", "cf_pf", "lsb_ff", "lsb_pct", "span_low_pct", "span_high_pct",
              "ratio16", "sigma_pct")
    print(" ".join(f"{name:>13}" for name in header))
    failures = 0
    for corner in KIT_CORNERS:
        cf_value = cf(corner)
        lsb_pct = 100 * lsb(corner) / cf_value
        side_p = cs(SIDE_P_CODE, corner) / cf_value
        low = 100 * (cs(0, corner) / cf_value - side_p)
        high = 100 * (cs(2**BITS - 1, corner) / cf_value - side_p)
        row = (corner, f"{cf_value * 1e12:.4f}", f"{lsb(corner) * 1e15:.4f}",
               f"{lsb_pct:.5f}", f"{low:.4f}", f"{high:.4f}", f"{side_p:.5f}",
               f"{ratio_sigma_pct(corner):.4f}")
        print(" ".join(f"{item:>13}" for item in row))
        if not LSB_LIMITS_PCT[0] <= lsb_pct <= LSB_LIMITS_PCT[1]:
            print(f"lsb at cap {corner} is outside {LSB_LIMITS_PCT} %")
            failures += 1
    if NARROW_WIDTH < KIT_MIN_WIDTH:
        print(f"narrow unit is under the {KIT_MIN_WIDTH} um minimum width")
        failures += 1
    return failures


# schematic

NMOS_SELECT = {"W": 2, "L": 0.35}
PMOS_SELECT = {"W": 6, "L": 0.35}
NMOS_PARK = {"W": 0.42, "L": 0.35}
PMOS_PARK = {"W": 0.42, "L": 0.35}

PORTS = (
    [("iopin", f"{net}_{side}") for side in "pn" for net in ("bp", "x", "f")]
    + [("ipin", f"trim{bit}") for bit in reversed(range(BITS))]
    + [("ipin", f"trimb{bit}") for bit in reversed(range(BITS))]
    + [("iopin", "vdd"), ("iopin", "vss")]
)

MOS_ATTRIBUTES = (
    "nf=1 mult=1\n"
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}",
                      "S {}", "E {}"]
        self.label_count = 0

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.15 0.15 {{}}")

    def label(self, x, y, net):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label_count} lab={net}}}")

    def pin(self, kind, x, y, index, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def mim(self, x, y, name, width, top, bottom, reason):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W={width:.2f} L={UNIT_LENGTH} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(x + 10, y + 35, reason)

    def mos(self, x, y, kind, name, size, drain, gate, source, body, reason):
        model = f"{kind}fet_01v8_lvt"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={size['W']} "
            f"L={size['L']} {MOS_ATTRIBUTES} model={model} spiceprefix=X}}")
        drain_y, source_y = (-30, 30) if kind == "n" else (30, -30)
        self.label(x + 20, y + drain_y, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + source_y, source)
        self.label(x + 20, y, body)
        self.text(x + 30, y + 35, reason)


def side_gates(side, bit):
    if side == "n":
        return f"trim{bit}", f"trimb{bit}"
    if (SIDE_P_CODE >> bit) & 1:
        return "vdd", "vss"
    return "vss", "vdd"


def trim_switches(sheet, x, y, side, bit, unit, selected, deselected):
    """Select TG from bp to the unit's bottom plate, park TG from there to x."""
    bp, top = f"bp_{side}", f"x_{side}"
    sheet.mos(x, y, "n", f"M{side}_select_{unit}{bit}_n", NMOS_SELECT, bp, selected, f"{unit}{bit}_{side}",
              "vss", "lvt, under 4.2k at ss_cold")
    sheet.mos(x + 160, y, "p", f"M{side}_select_{unit}{bit}_p", PMOS_SELECT, bp, deselected,
              f"{unit}{bit}_{side}", "vdd", "wide p covers 0.8 v and up")
    sheet.mos(x + 320, y, "n", f"M{side}_park_{unit}{bit}_n", NMOS_PARK, f"{unit}{bit}_{side}", deselected,
              top, "vss", "minimum, carries no charge")
    sheet.mos(x + 480, y, "p", f"M{side}_park_{unit}{bit}_p", PMOS_PARK, f"{unit}{bit}_{side}", selected,
              top, "vdd", "minimum, carries no charge")


def schematic():
    sheet = Sheet()
    sheet.text(-400, 0, "generated by scripts/caparray_sizes.py --schematic")
    for index, (kind, net) in enumerate(PORTS, start=1):
        sheet.pin(kind, -400, 40 * index, index, net)

    for row, side in enumerate("pn"):
        base = 1200 * row
        sheet.text(0, base - 120, f"side {side}" + (f", code tied to {SIDE_P_CODE}" if side == "p" else ""))
        for index, width in enumerate(CF_WIDTHS):
            reason = "cf main unit" if index < MAIN_UNITS else "as cs trim unit at mid code"
            sheet.mim(140 * index, base, f"Cf_{side}{index + 1}", width, f"x_{side}", f"f_{side}", reason)
        for index in range(MAIN_UNITS):
            sheet.mim(140 * index, base + 200, f"Cs_{side}{index + 1}", CS_UNIT_WIDTH, f"x_{side}", f"bp_{side}",
                      "cs unit, narrower by the wiring at x")
        for bit in range(BITS):
            selected, deselected = side_gates(side, bit)
            y = base + 400 + 140 * bit
            sheet.mim(0, y, f"Cwide_{side}{bit}", wide_width(bit), f"x_{side}", f"wide{bit}_{side}",
                      f"narrow + {2**bit} lsb")
            sheet.mim(140, y, f"Cnarrow_{side}{bit}", NARROW_WIDTH, f"x_{side}", f"narrow{bit}_{side}",
                      "1.07 um, over capm minimum")
            trim_switches(sheet, 400, y, side, bit, "wide", selected, deselected)
            trim_switches(sheet, 1100, y, side, bit, "narrow", deselected, selected)
    return "\n".join(sheet.lines) + "\n"


def tcl_sizes():
    """Sizes for the layout script, trim units in tile order (bit 0 wide, bit 0 narrow, ...)."""
    cs_trim = []
    for bit in range(BITS):
        cs_trim += [wide_width(bit), NARROW_WIDTH]
    cf_trim = CF_WIDTHS[MAIN_UNITS:]
    pairs = [("UNIT_WIDTH", f"{UNIT_WIDTH}"), ("CS_UNIT_WIDTH", f"{CS_UNIT_WIDTH:.2f}"),
             ("UNIT_LENGTH", f"{UNIT_LENGTH}"),
             ("SIDE_P_CODE", f"{SIDE_P_CODE}"),
             ("CS_TRIM_WIDTHS", "{" + " ".join(f"{width:.2f}" for width in cs_trim) + "}"),
             ("CF_TRIM_WIDTHS", "{" + " ".join(f"{width:.2f}" for width in cf_trim) + "}")]
    return " ".join(f"{name} {value}" for name, value in pairs)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", metavar="PATH", help="write the xschem schematic")
    parser.add_argument("--tcl", action="store_true", help="print the sizes for the layout script only")
    args = parser.parse_args()
    if args.tcl:
        print(tcl_sizes())
        return 0
    failures = report()
    if args.schematic:
        with open(args.schematic, "w") as handle:
            handle.write(schematic())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
