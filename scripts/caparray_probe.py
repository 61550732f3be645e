#!/usr/bin/env python3
"""Types out a .control block that writes every MIM instance of th_caparray, with its
drawn value and mismatch, to cap_values.txt in the run folder, or one that scales side p's
Cs for the trim benches with a deliberate ratio error.

With --netlist, the instances are those of the extracted th_caparray, each found by its
plates, its width and the gates of the switches on its bottom plate, and the wiring
capacitance from x to bp, to f and to every other net is written as three fixed entries
a side, with the wiring of each trim unit's bottom plate to x, bp, f and every other
trim plate of its side."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from caparray_sizes import BITS, CF_UNITS, CF_WIDTHS, MAIN_UNITS, SIDE_P_CODE, NARROW_WIDTH, wide_width  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
WIDTH_TOLERANCE = 0.005
# trim plates in the order of the row
PLATES = [f"{kind}{bit}" for bit in range(BITS) for kind in ("wide", "narrow")]


class ProbeError(Exception):
    pass


def instance_names():
    for side in "pn":
        yield from (f"xcf_{side}{index}" for index in range(1, CF_UNITS + 1))
        yield from (f"xcs_{side}{index}" for index in range(1, MAIN_UNITS + 1))
        for bit in range(BITS):
            yield f"xcwide_{side}{bit}"
            yield f"xcnarrow_{side}{bit}"


# extracted netlist

def read_cell(path, cell="th_caparray"):
    """MIM units, MOS devices and plain capacitors of the cell's subcircuit."""
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise ProbeError(f"cannot read {path}: {error}")
    text = re.sub(r"\n\+", " ", text)
    mims, mos, caps = [], [], []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] == cell
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0].startswith("x"):
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model == MIM:
                width = float(re.search(r"\bw=([0-9.e+-]+)", line).group(1))
                mims.append((words[0], words[1], words[2], width))
            elif model and "fet" in model:
                mos.append((words[0], words[1], words[2], words[3], model))
        elif words[0].startswith("c") and len(words) >= 4:
            caps.append((words[1], words[2], float(words[3])))
    if not mims:
        raise ProbeError(f"{path} defines no MIM unit of {cell}")
    return mims, mos, caps


def same_width(a, b):
    return abs(a - b) < WIDTH_TOLERANCE


def narrow_bits(side, unit_nets, mos, caps=(), wide_bits=None):
    """Bit of each narrow trim unit from the gates of the select devices on its bottom plate.
    Side p's gates are tied, so units with the same gates take their bits in the order of the
    row, each placed by the lowest wide plate that it couples to."""
    wide_bits = wide_bits or {}

    def row_place(net):
        neighbours = [wide_bits[other] for a, b, _ in caps for one, other in ((a, b), (b, a))
                      if one == net and other in wide_bits]
        return min(neighbours, default=BITS)

    bits = {}
    selected_p = [bit for bit in range(BITS) if not (SIDE_P_CODE >> bit) & 1]
    parked_p = [bit for bit in range(BITS) if (SIDE_P_CODE >> bit) & 1]
    for net in sorted(unit_nets, key=row_place):
        gates = {gate for (_, drain, gate, source, _) in mos if net in (drain, source) and f"bp_{side}" in (drain, source)}
        if side == "n":
            found = {int(gate[-1]) if re.fullmatch(r"trimb?[0-4]", gate) else None for gate in gates}
            if len(found) != 1 or None in found:
                raise ProbeError(f"narrow unit on {net} has select gates {sorted(gates)}")
            bits[net] = found.pop()
        else:
            select_n = {gate for (_, drain, gate, source, model) in mos
                        if net in (drain, source) and f"bp_{side}" in (drain, source) and "nfet" in model}
            if select_n not in ({"vdd"}, {"vss"}):
                raise ProbeError(f"narrow unit on {net} has select gates {sorted(select_n)}")
            pool = selected_p if select_n == {"vdd"} else parked_p
            if not pool:
                raise ProbeError(f"narrow unit on {net} has no bit left for its gates {sorted(select_n)}")
            bits[net] = pool.pop(0)
    return bits


def extracted_names(netlist):
    """Schematic instance name to extracted instance name, and x's wiring capacitance."""
    mims, mos, caps = read_cell(netlist)
    names = {}
    for side in "pn":
        x = f"x_{side}"
        units = [mim for mim in mims if x in (mim[1], mim[2])]
        plate = {mim[0]: mim[2] if mim[1] == x else mim[1] for mim in units}
        main_cs = [mim for mim in units if plate[mim[0]] == f"bp_{side}"]
        cf = [mim for mim in units if plate[mim[0]] == f"f_{side}"]
        trims = [mim for mim in units if plate[mim[0]] not in (f"bp_{side}", f"f_{side}")]
        if len(main_cs) != MAIN_UNITS or len(cf) != CF_UNITS or len(trims) != 2 * BITS:
            raise ProbeError(f"side {side}: {len(main_cs)} Cs, {len(cf)} Cf and {len(trims)} trim units")
        for index, mim in enumerate(main_cs, start=1):
            names[f"xcs_{side}{index}"] = mim[0]
        pool = list(cf)
        for index, width in enumerate(CF_WIDTHS, start=1):
            match = next((mim for mim in pool if same_width(mim[3], width)), None)
            if match is None:
                raise ProbeError(f"side {side}: no Cf unit of width {width}")
            pool.remove(match)
            names[f"xcf_{side}{index}"] = match[0]
        narrow = [mim for mim in trims if same_width(mim[3], NARROW_WIDTH)]
        for bit in range(BITS):
            match = [mim for mim in trims if same_width(mim[3], wide_width(bit))]
            if len(match) != 1:
                raise ProbeError(f"side {side}: {len(match)} wide units of bit {bit}")
            names[f"xcwide_{side}{bit}"] = match[0][0]
        wide_bits = {plate[names[f"xcwide_{side}{bit}"]]: bit for bit in range(BITS)}
        bits = narrow_bits(side, [plate[mim[0]] for mim in narrow], mos, caps, wide_bits)
        for mim in narrow:
            names[f"xcnarrow_{side}{bits[plate[mim[0]]]}"] = mim[0]
    if len(set(names.values())) != len(names) or set(names) != set(instance_names()):
        raise ProbeError("the extracted units do not map one to one onto the schematic's")

    # wiring from x, and from each trim unit's bottom plate, which is bp when the unit is
    # selected and x when it is parked
    plates = {}
    for name, device in names.items():
        match = re.fullmatch(r"xc(wide|narrow)_([pn])(\d)", name)
        if match:
            mim = next(mim for mim in mims if mim[0] == device)
            side = match.group(2)
            plates[mim[2] if mim[1] == f"x_{side}" else mim[1]] = (match.group(1) + match.group(3), side)
    wiring = {}
    for side in "pn":
        for kind in ("bp", "f", "rest"):
            wiring[f"coupling_{kind}_{side}"] = 0.0
        for plate in PLATES:
            for kind in ("x", "bp", "f"):
                wiring[f"coupling_{kind}_{plate}_{side}"] = 0.0
        for index, plate in enumerate(PLATES):
            for other in PLATES[index + 1:]:
                wiring[f"coupling_{plate}_{other}_{side}"] = 0.0
    for a, b, value in caps:
        for one, other in ((a, b), (b, a)):
            name = coupling_name(one, other, plates)
            if name:
                wiring[name] += value
    return names, wiring


def coupling_name(one, other, plates):
    """Entry that a capacitor between nets one and other adds to, seen from one, or None."""
    if re.fullmatch(r"x_[pn]", one):
        side = one[-1]
        if plates.get(other, (None, None))[1] == side:
            return f"coupling_x_{plates[other][0]}_{side}"
        if other == one:
            return None
        kind = {f"bp_{side}": "bp", f"f_{side}": "f"}.get(other, "rest")
        return f"coupling_{kind}_{side}"
    if one not in plates:
        return None
    plate, side = plates[one]
    if other == f"x_{side}":
        return None
    if other in (f"bp_{side}", f"f_{side}"):
        return f"coupling_{other[:-2]}_{plate}_{side}"
    if plates.get(other, (None, None))[1] == side:
        first, second = sorted((plate, plates[other][0]), key=PLATES.index)
        return f"coupling_{first}_{second}_{side}" if first == plate else None

    # the entries have no place for a plate coupled to the other side
    if other in plates or re.fullmatch(r"(x|bp|f)_[pn]", other):
        raise ProbeError(f"trim plate {plate}_{side} couples to {other} of the other side")
    return None


def probe(path, names=None, wiring=None):
    lines = ["* generated by scripts/caparray_probe.py", ".control", "shell rm -f cap_values.txt"]
    for name in instance_names():
        device = (names or {}).get(name, name)
        lines.append(f'echo "{name} $&@c.{path}.{device}.c1[capacitance]" >> cap_values.txt')
    for name, value in (wiring or {}).items():
        lines.append(f'echo "{name} {value:.6e}" >> cap_values.txt')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def scale_side_p(path, names=None):
    """Alter lines that scale every Cs unit of side p, main and trim, by the vector cs_p_scale."""
    lines = ["* generated by scripts/caparray_probe.py", ".control"]
    for name in instance_names():
        if name.startswith(("xcs_p", "xcwide_p", "xcnarrow_p")):
            device = f"@c.{path}.{(names or {}).get(name, name)}.c1[capacitance]"
            lines.append(f"let scaled = {device}*cs_p_scale")
            lines.append(f"alter {device} = $&scaled")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--path", default="xdut.xcore.xcap", help="instance path of th_caparray")
    parser.add_argument("--scale-cs-p", action="store_true", help="type out the alter lines instead")
    parser.add_argument("--netlist", help="extracted th_caparray whose instances are probed")
    parser.add_argument("output")
    args = parser.parse_args()
    names, wiring = None, None
    try:
        if args.netlist:
            names, wiring = extracted_names(args.netlist)
    except ProbeError as error:
        print(f"caparray_probe: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(scale_side_p(args.path, names) if args.scale_cs_p else probe(args.path, names, wiring))
    return 0


if __name__ == "__main__":
    sys.exit(main())
