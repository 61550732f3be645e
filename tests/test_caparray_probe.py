import os
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import caparray_probe as probe  # noqa: E402
import caparray_sizes as sizes  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"


def array_netlist(swap_gates_n=None, drop=None):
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
        lines.append(f"vss vss {MIM} l=3 w=3")
    if drop is not None:
        lines.pop(drop)
    order = sorted(range(len(lines)), key=lambda index: (index * 37) % len(lines))
    body = [f"X{number} {lines[index]}" for number, index in enumerate(order)]
    body += ["C0 x_p bp_p 2e-15", "C1 x_p f_p 1e-15", "C2 x_p vss 4e-15", "C3 x_n bp_n 2.5e-15",
             "C4 x_n f_n 1e-15", "C5 x_n trim0 3e-15", "C6 bp_p vss 9e-15", "C7 narrow2_n x_n 0.7e-15",
             "C8 bp_n wide3_n 0.4e-15", "C9 f_p net_wide_1 0.3e-15"]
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
    assert wiring["coupling_bp_p"] == pytest.approx(2e-15)
    assert wiring["coupling_f_p"] == pytest.approx(1e-15)
    assert wiring["coupling_rest_p"] == pytest.approx(4e-15)
    assert wiring["coupling_bp_n"] == pytest.approx(2.5e-15)
    assert wiring["coupling_rest_n"] == pytest.approx(3e-15)
    assert wiring["coupling_x_narrow2_n"] == pytest.approx(0.7e-15)
    assert wiring["coupling_bp_wide3_n"] == pytest.approx(0.4e-15)
    assert wiring["coupling_f_wide1_p"] == pytest.approx(0.3e-15)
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
