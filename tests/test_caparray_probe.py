import os
import random
import re
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import caparray_probe as probe  # noqa: E402
import caparray_sizes as sizes  # noqa: E402
import ratio_from_caps  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"


def array_netlist(swap_gates_n=None, drop=None, extra=()):
    """An extracted-style th_caparray: unnamed side p units, instances in a scrambled order."""
    lines = []
    for side in "pn":
        x, bp, f = f"x_{side}", f"bp_{side}", f"f_{side}"
        lines += [f"{x} {bp} {MIM} l=7.64 w=7.87" for _ in range(sizes.MAIN_UNITS)]
        lines += [f"{x} {f} {MIM} l=7.64 w={width:.2f}" for width in sizes.CF_WIDTHS]
        for bit in range(sizes.BITS):
            for kind, width in (("wide", sizes.wide_width(bit)), ("narrow", sizes.NARROW_WIDTH)):
                unit = f"{kind}{bit}_{side}" if side == "n" else f"net_{kind}_{bit}"
                lines.append(f"{x} {unit} {MIM} l=7.64 w={width:.2f}")
                if side == "n":
                    on, off = (f"trim{bit}", f"trimb{bit}") if kind == "wide" else (f"trimb{bit}", f"trim{bit}")
                    if swap_gates_n == bit:
                        on = "trim9"
                else:
                    high = (sizes.SIDE_P_CODE >> bit) & 1
                    on, off = ("vdd", "vss") if bool(high) == (kind == "wide") else ("vss", "vdd")
                lines.append(f"{bp} {on} {unit} vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35")
                lines.append(f"{bp} {off} {unit} vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35")
                lines.append(f"{unit} {off} {x} vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35")
                lines.append(f"{unit} {on} {x} vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35")
        lines.append(f"vss vss {MIM} l=3 w=3")
    if drop is not None:
        lines.pop(drop)
    order = sorted(range(len(lines)), key=lambda index: (index * 37) % len(lines))
    body = [f"X{number} {lines[index]}" for number, index in enumerate(order)]
    body += ["C0 x_p bp_p 2e-15", "C1 x_p f_p 1e-15", "C2 x_p vss 4e-15", "C3 x_n bp_n 2.5e-15",
             "C4 x_n f_n 1e-15", "C5 x_n trim0 3e-15", "C6 bp_p vss 9e-15", "C7 narrow2_n x_n 0.7e-15",
             "C8 bp_n wide3_n 0.4e-15", "C9 f_p net_wide_1 0.3e-15"]
    body += [f"Cx{index} {a} {b} {value!r}" for index, (a, b, value) in enumerate(extra)]
    return "\n".join([".subckt th_caparray bp_p x_p f_p bp_n x_n f_n vdd vss"] + body + [".ends"]) + "\n"


def netlist_file(tmp_path, text):
    path = tmp_path / "th_caparray.spice"
    path.write_text(text)
    return str(path)


def instance_line(text, name):
    return next(line for line in text.splitlines() if line.lower().startswith(name.lower() + " "))


def test_units_map_by_plate_width_and_gate(tmp_path):
    text = array_netlist()
    names, _ = probe.extracted_names(netlist_file(tmp_path, text))
    assert set(names) == set(probe.instance_names())
    assert "w=2.99" in instance_line(text, names["xcwide_n4"])
    assert "w=1.19" in instance_line(text, names["xcwide_p0"])
    assert "narrow3_n" in instance_line(text, names["xcnarrow_n3"])
    assert "narrow1_n" in instance_line(text, names["xcnarrow_n1"])
    assert "net_narrow_4" in instance_line(text, names["xcnarrow_p4"])
    assert " bp_p " in instance_line(text, names["xcs_p7"])
    assert "w=2.99" in instance_line(text, names["xcf_n20"])


def test_wiring_is_split_into_bp_f_and_rest(tmp_path):
    _, wiring = probe.extracted_names(netlist_file(tmp_path, array_netlist()))
    assert wiring["coupling_bp_p"] == pytest.approx(2e-15, abs=0)
    assert wiring["coupling_f_p"] == pytest.approx(1e-15, abs=0)
    assert wiring["coupling_rest_p"] == pytest.approx(4e-15, abs=0)
    assert wiring["coupling_bp_n"] == pytest.approx(2.5e-15, abs=0)
    assert wiring["coupling_rest_n"] == pytest.approx(3e-15, abs=0)
    assert wiring["coupling_x_narrow2_n"] == pytest.approx(0.7e-15, abs=0)
    assert wiring["coupling_bp_wide3_n"] == pytest.approx(0.4e-15, abs=0)
    assert wiring["coupling_f_wide1_p"] == pytest.approx(0.3e-15, abs=0)
    assert wiring["coupling_bp_wide1_p"] == 0.0


def test_probe_names_the_extracted_devices(tmp_path):
    names, wiring = probe.extracted_names(netlist_file(tmp_path, array_netlist()))
    text = probe.probe("xdut.xcore.xcap", names, wiring)
    assert f'echo "xcs_p1 $&@c.xdut.xcore.xcap.{names["xcs_p1"]}.c1[capacitance]"' in text
    assert 'echo "coupling_bp_n 2.500000e-15"' in text


def test_gate_of_an_unknown_net_fails(tmp_path):
    with pytest.raises(probe.ProbeError):
        probe.extracted_names(netlist_file(tmp_path, array_netlist(swap_gates_n=2)))


def test_missing_unit_fails(tmp_path):
    with pytest.raises(probe.ProbeError):
        probe.extracted_names(netlist_file(tmp_path, array_netlist(drop=3)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(probe.ProbeError):
        probe.extracted_names(str(tmp_path / "none.spice"))


def test_plate_couplings_are_summed_by_pair(tmp_path):
    extra = [("narrow0_n", "wide1_n", 0.3e-15), ("wide1_n", "narrow0_n", 0.1e-15), ("wide4_n", "narrow4_n", 0.2e-15)]
    _, wiring = probe.extracted_names(netlist_file(tmp_path, array_netlist(extra=extra)))
    assert wiring["coupling_narrow0_wide1_n"] == pytest.approx(0.4e-15, abs=0)
    assert wiring["coupling_wide4_narrow4_n"] == pytest.approx(0.2e-15, abs=0)
    assert "coupling_wide1_narrow0_n" not in wiring
    pairs = [name for name in wiring if re.fullmatch(r"coupling_(wide|narrow)\d_(wide|narrow)\d_[pn]", name)]
    assert len(pairs) == 2 * 45
    assert sum(wiring[name] for name in pairs) == pytest.approx(0.6e-15, abs=0)


def test_side_p_narrow_units_take_their_bits_in_row_order(tmp_path):
    extra = []
    for bit in range(sizes.BITS):
        extra.append((f"net_narrow_{bit}", f"net_wide_{bit}", 0.3e-15))
        if bit + 1 < sizes.BITS:
            extra.append((f"net_wide_{bit + 1}", f"net_narrow_{bit}", 0.3e-15))
    text = array_netlist(extra=extra)
    names, _ = probe.extracted_names(netlist_file(tmp_path, text))
    for bit in range(sizes.BITS):
        assert f"net_narrow_{bit} " in instance_line(text, names[f"xcnarrow_p{bit}"])


@pytest.mark.parametrize("other", ["x_p", "bp_p", "f_p", "net_wide_2"])
def test_plate_coupled_to_the_other_side_fails(tmp_path, other):
    text = array_netlist(extra=[("narrow1_n", other, 0.1e-15)])
    with pytest.raises(probe.ProbeError, match="other side"):
        probe.extracted_names(netlist_file(tmp_path, text))


# independent sum: merge the nets that conducting switches join, then add up every capacitor

def switched_caps(text, side, code):
    level = {"vdd": 1, "vss": 0}
    for bit in range(sizes.BITS):
        level[f"trim{bit}"], level[f"trimb{bit}"] = (code >> bit) & 1, 1 - ((code >> bit) & 1)
    group = {}

    def find(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    capacitors = []
    for line in text.splitlines():
        words = line.split()
        if "fet" in line:
            drain, gate, source = words[1:4]
            if level[gate] == (1 if "nfet" in line else 0):
                group[find(drain)] = find(source)
        elif MIM in words:
            width = float(re.search(r"w=([0-9.]+)", line).group(1))
            capacitors.append((words[1], words[2], sizes.unit_cap(width, "typical")))
        elif words[0].startswith("C"):
            capacitors.append((words[1], words[2], float(words[3])))
    x, bp, f = find(f"x_{side}"), find(f"bp_{side}"), find(f"f_{side}")
    cs = sum(value for a, b, value in capacitors if {find(a), find(b)} == {x, bp})
    cf = sum(value for a, b, value in capacitors if {find(a), find(b)} == {x, f})
    return cs, cf


def random_couplings(seed):
    generator = random.Random(seed)
    extra = []
    for side in "pn":
        plates = [f"{kind}{bit}_n" if side == "n" else f"net_{kind}_{bit}"
                  for bit in range(sizes.BITS) for kind in ("wide", "narrow")]
        gates = [f"trim{bit}" for bit in range(sizes.BITS)] + [f"trimb{bit}" for bit in range(sizes.BITS)]
        nets = [f"x_{side}", f"bp_{side}", f"f_{side}", "vdd", "vss"] + plates + (gates if side == "n" else [])
        for index, net in enumerate(nets):
            for other in nets[index + 1:]:
                if net in plates or other in plates or f"x_{side}" in (net, other):
                    extra.append((net, other, generator.uniform(0.05e-15, 1e-15)))
    return extra


def test_counted_wiring_matches_the_switched_netlist(tmp_path):
    text = array_netlist(extra=random_couplings(7))
    names, wiring = probe.extracted_names(netlist_file(tmp_path, text))
    widths = {line.split()[0].lower(): float(re.search(r"w=([0-9.]+)", line).group(1)) for line in text.splitlines()
              if MIM in line}
    lines = [f"{name} {sizes.unit_cap(widths[device], 'typical')!r}" for name, device in names.items()]
    values = ratio_from_caps.read_values(lines + [f"{name} {value!r}" for name, value in wiring.items()])
    ratio_from_caps.check_complete(values)
    for code in range(2**sizes.BITS):
        expected = switched_caps(text, "n", code)
        assert ratio_from_caps.side_caps(values, "n", code) == pytest.approx(expected, rel=1e-12, abs=0)
    expected = switched_caps(text, "p", 0)
    assert ratio_from_caps.side_caps(values, "p", sizes.SIDE_P_CODE) == pytest.approx(expected, rel=1e-12, abs=0)
