import math
import os
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import caparray_probe  # noqa: E402
import caparray_sizes as sizes  # noqa: E402
import model_params as model  # noqa: E402
import ratio_from_caps  # noqa: E402
from test_caparray_probe import array_netlist  # noqa: E402

OTA = """* th_ota
.subckt th_ota xp xn voutp voutn vctrl vbp vbpc vbnc vbn vdd vss
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2288 nf=44 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XMIP foldp xp tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=374 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' nrd='0.29 / W' m=1
XMIN foldn xn tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=374 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' nrd='0.29 / W' m=1
.ends th_ota
"""
BIAS = """.subckt th_bias ibias vcmx vbp vbpc vbnc vbn vbref vdd vss
XMIP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=80 nf=2 m=1
.ends th_bias
"""


def width(text, cell, name):
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        elif inside and words[:1] == [name]:
            return float(next(word for word in words if word.startswith("w="))[2:])
    raise KeyError(name)


# netlist transform

@pytest.mark.parametrize("factor", [1.05, 1.0123457, 0.95])
def test_skew_scales_xmip_width_by_exactly_the_factor(factor):
    skewed = model.skew_ota(BIAS + OTA, factor)
    assert width(skewed, "th_ota", "XMIP") == pytest.approx(374 * factor, rel=1e-12)
    assert width(skewed, "th_ota", "XMIN") == 374
    assert width(skewed, "th_bias", "XMIP") == 80
    changed = [pair for pair in zip((BIAS + OTA).splitlines(), skewed.splitlines()) if pair[0] != pair[1]]
    assert len(changed) == 1
    assert "W/nf" in changed[0][1] and "'0.29 / W'" in changed[0][1]


def test_skew_reaches_a_width_on_a_continuation_line():
    text = OTA.replace(" l=0.35 w=374 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' nrd='0.29 / W' m=1\nXMIN",
                       "\n+ l=0.35 w=374 nf=22 m=1\nXMIN")
    assert width(model.skew_ota(text, 0.9).replace("\n+", ""), "th_ota", "XMIP") == pytest.approx(336.6, rel=1e-12)


@pytest.mark.parametrize("text", [
    OTA.replace("XMIP", "XMIQ"),
    BIAS,
    OTA.replace("w=374 nf=22 ad", "nf=22 ad", 1),
    OTA.replace("w=374 nf=22 ad", "w=374 w=300 nf=22 ad", 1),
    OTA.replace("w=374", "w=wide", 1),
])
def test_skew_without_one_plain_xmip_width_fails(text):
    with pytest.raises(model.ModelError):
        model.skew_ota(text, 1.05)


@pytest.mark.parametrize("factor", [0, -1.05, math.nan, math.inf])
def test_skew_factor_must_be_positive(factor):
    with pytest.raises(model.ModelError):
        model.skew_ota(OTA, factor)


# ngspice output

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
ron_s2 = 1.281117835478602e+02
c_total_p           =  4.204022347900799e-12
leak_450 = -4.76702011198427e-15
"""


def test_parser_reads_printed_values():
    values = model.parse_values(LOG, ["ron_s2", "c_total_p", "leak_450"])
    assert values == {"ron_s2": 128.1117835478602, "c_total_p": 4.204022347900799e-12,
                      "leak_450": -4.76702011198427e-15}


@pytest.mark.parametrize("log", [
    LOG.replace("ron_s2 = 1.281117835478602e+02", ""),
    LOG.replace("1.281117835478602e+02", "failed"),
    LOG.replace("1.281117835478602e+02", "nan"),
    LOG.replace("1.281117835478602e+02", "inf"),
    LOG.replace("1.281117835478602e+02", "1.28e+02, 3.0e+00"),
    LOG + "ron_s2 = 1.5e+02\n",
])
def test_parser_fails_on_a_missing_or_bad_value(log):
    with pytest.raises(model.ModelError):
        model.parse_values(log, ["ron_s2", "c_total_p"])


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(x_p) v(voutn)\n 0 0.5 0.8\n 1e-9 0.51 0.81\n")
    table = model.read_table(str(path), ["time", "v(voutn)"])
    assert list(table["v(voutn)"]) == [0.8, 0.81]


@pytest.mark.parametrize("body", [" 0 0.5 0.8\n 1e-9 0.51\n", " 0 0.5 x\n", " 0 0.5 nan\n", ""])
def test_table_fails_on_a_garbled_or_empty_file(tmp_path, body):
    path = tmp_path / "table.txt"
    path.write_text(" time v(x_p) v(voutn)\n" + body)
    with pytest.raises(model.ModelError):
        model.read_table(str(path), ["time", "v(voutn)"])


def test_table_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(x_p)\n 0 0.5\n")
    with pytest.raises(model.ModelError):
        model.read_table(str(path), ["time", "v(voutn)"])


# equivalent input error

def test_equivalent_error_of_known_output():
    assert float(model.equivalent_error(1e-3, 1000, 2.0)) == pytest.approx(5.01e-4, rel=1e-12)
    assert float(model.equivalent_error(-1e-3, 1000, 2.0)) == pytest.approx(-5.01e-4, rel=1e-12)


@pytest.mark.parametrize("v_eq", [3e-3, -2e-4])
def test_equivalent_error_inverts_the_held_loop(v_eq):
    gain, noise_gain = 800.0, 2.3
    # x_d = vd / NG in hold, so vd = -A (vd / NG - v_eq)
    vd = gain * v_eq / (1 + gain / noise_gain)
    assert float(model.equivalent_error(vd, gain, noise_gain)) == pytest.approx(v_eq, rel=1e-12)


@pytest.mark.parametrize("gain, noise_gain", [(0, 2.0), (-800, 2.0), (800, 0.5), (math.nan, 2.0)])
def test_equivalent_error_needs_a_gain_and_a_noise_gain(gain, noise_gain):
    with pytest.raises(model.ModelError):
        model.equivalent_error(1e-3, gain, noise_gain)


# tone fit

def tone(phase, amplitude=2e-6, start=2e-6):
    times = np.linspace(2.2e-6, 4.2e-6, 8001)
    values = 5e-6 + 40.0 * (times - 3e-6) + amplitude * np.sin(2 * np.pi * 1e6 * (times - start) + phase)
    return times, values


@pytest.mark.parametrize("phase", [0.3, -0.3, 1.2, -1.2, 2.5])
def test_tone_components_of_a_known_phase(phase):
    in_phase, quadrature = model.tone_components(*tone(phase), 1e6, 2e-6)
    assert in_phase == pytest.approx(2e-6 * math.cos(phase), abs=1e-12)
    assert quadrature == pytest.approx(2e-6 * math.sin(phase), abs=1e-12)


def test_tone_leading_reads_positive_quadrature():
    assert model.tone_components(*tone(0.5), 1e6, 2e-6)[1] > 0
    assert model.tone_components(*tone(-0.5), 1e6, 2e-6)[1] < 0


def test_tone_reference_is_the_start_of_the_ripple():
    times, values = tone(0.0, start=2.25e-6)
    in_phase, quadrature = model.tone_components(times, values, 1e6, 2e-6)
    assert in_phase == pytest.approx(0.0, abs=1e-12)
    assert quadrature == pytest.approx(-2e-6, abs=1e-12)


@pytest.mark.parametrize("record", [
    (np.linspace(0, 2e-6, 5), np.zeros(5)),
    (np.linspace(0, 0.5e-6, 100), np.zeros(100)),
    (np.linspace(0, 2e-6, 100), np.r_[np.zeros(99), np.nan]),
    (np.linspace(0, 2e-6, 100), np.zeros(99)),
])
def test_tone_fit_fails_on_a_short_or_broken_record(record):
    with pytest.raises(model.ModelError):
        model.tone_components(*record, 1e6, 0.0)


# loop and slopes

def test_unity_crossing_of_a_single_pole_loop():
    frequency = np.logspace(4, 10, 241)
    magnitude = np.abs(2000 / (1 + 1j * frequency / 2e4))
    expected = 2e4 * math.sqrt(2000**2 - 1)
    assert model.first_fall_through_one(frequency, magnitude)[0] == pytest.approx(expected, rel=1e-4)


def test_loop_that_never_falls_through_unity_fails():
    with pytest.raises(model.ModelError):
        model.first_fall_through_one(np.logspace(4, 10, 241), np.full(241, 0.5))


def slewing_output(rates, sign):
    """An output that slews at rates[0] after the first large step and rates[1] after the second."""
    times = np.linspace(4.7e-6, 5.3e-6, 60001)
    level = np.zeros_like(times)
    for edge, rate, direction in zip(model.SLEW_EDGES, rates, (sign, -sign)):
        level += direction * np.clip((times - edge) * rate, 0, 0.4)
    return times, level


@pytest.mark.parametrize("slow_p, slow_n", [(30e6, 50e6), (50e6, 30e6)])
def test_slew_is_the_slowest_output_edge(slow_p, slow_n):
    times, outp = slewing_output((slow_p, 60e6), 1)
    _, outn = slewing_output((70e6, slow_n), -1)
    assert model.slowest_slew(times, outp, outn) == pytest.approx(min(slow_p, slow_n), rel=1e-6)


def test_slew_against_the_step_fails():
    times, outp = slewing_output((50e6, 50e6), -1)
    _, outn = slewing_output((50e6, 50e6), -1)
    with pytest.raises(model.ModelError):
        model.slowest_slew(times, outp, outn)


def test_follower_slope_of_a_line():
    x = np.linspace(0.48, 0.62, 500)
    assert model.crossing_fit(x, 0.1 + 0.997 * x, 0.525, 0.575) == pytest.approx(0.997, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.crossing_fit(x[x < 0.56], x[x < 0.56], 0.525, 0.575)


def test_mean_over_levels():
    levels = np.arange(450, 651, 10)
    assert model.mean_over(levels, 2e-12 * levels / 1000) == pytest.approx(1.1e-12, rel=1e-12, abs=0)
    with pytest.raises(model.ModelError):
        model.mean_over(levels[::-1], levels)


# capacitor array

def values_with_wiring():
    rows = []
    for side, scale in (("p", 1.0), ("n", 1.003)):
        rows += [(f"xcf_{side}{index}", sizes.unit_cap(width, "typical"))
                 for index, width in enumerate(sizes.CF_WIDTHS, start=1)]
        rows += [(f"xcs_{side}{index}", sizes.unit_cap(sizes.CS_UNIT_WIDTH, "typical") * scale)
                 for index in range(1, sizes.MAIN_UNITS + 1)]
        for bit in range(sizes.BITS):
            rows.append((f"xcwide_{side}{bit}", sizes.unit_cap(sizes.wide_width(bit), "typical") * scale))
            rows.append((f"xcnarrow_{side}{bit}", sizes.unit_cap(sizes.NARROW_WIDTH, "typical") * scale))
            for kind in ("wide", "narrow"):
                for place, value in (("x", 2.7e-15), ("bp", 1.2e-15), ("f", 0.1e-15)):
                    share = (1 + 0.1 * bit) * (1.5 if kind == "wide" else 1)
                    rows.append((f"coupling_{place}_{kind}{bit}_{side}", value * share))
        rows += [(f"coupling_bp_{side}", 55e-15), (f"coupling_f_{side}", 44e-15), (f"coupling_rest_{side}", 54e-15)]
        plates = [f"{kind}{bit}" for bit in range(sizes.BITS) for kind in ("wide", "narrow")]
        for index, plate in enumerate(plates):
            for step, other in enumerate(plates[index + 1:], start=1):
                rows.append((f"coupling_{plate}_{other}_{side}", 0.4e-15 / step + 0.01e-15 * index))
    return ratio_from_caps.read_values([f"{name} {value!r}" for name, value in rows])


@pytest.mark.parametrize("code", range(2**sizes.BITS))
def test_side_n_sums_agree_with_ratio_from_caps(code):
    values = values_with_wiring()
    caps = model.array_caps(values)
    cs, cf = ratio_from_caps.side_caps(values, "n", code)
    assert model.cs_n(caps, code) == pytest.approx(cs, rel=1e-14, abs=0)
    assert model.cf_n(caps, code) == pytest.approx(cf, rel=1e-14, abs=0)


def test_side_p_and_cf_agree_with_ratio_from_caps():
    values = values_with_wiring()
    caps = model.array_caps(values)
    assert (caps["cs_p"], caps["cf_p"]) == ratio_from_caps.side_caps(values, "p", sizes.SIDE_P_CODE)
    assert caps["cf_n0"] == ratio_from_caps.side_caps(values, "n", 0)[1]
    ratio_p, ratio_n, _ = ratio_from_caps.ratio_mismatch(values, 16)
    assert caps["cs_p"] / caps["cf_p"] == pytest.approx(ratio_p, rel=1e-14)
    assert model.cs_n(caps, 16) / model.cf_n(caps, 16) == pytest.approx(ratio_n, rel=1e-14)


@pytest.mark.parametrize("low, high", [(0, 1), (1, 2), (3, 4)])
def test_bit_pairs_carry_the_plate_couplings(low, high):
    values = values_with_wiring()
    caps = model.array_caps(values)

    # a wide and a narrow plate are apart while their bits are equal, two of a kind while they differ,
    # and [equal] = 1 - a - b + 2ab
    expected = 0.0
    for first in ("wide", "narrow"):
        for second in ("wide", "narrow"):
            pair = tuple(sorted((f"{first}{low}", f"{second}{high}")))
            expected += (2 if first != second else -2) * values[("coupling_plates", "n", pair)]
    assert caps[f"pair_n{low}{high}"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert abs(expected) > 0.1e-15


def test_array_sum_with_a_term_of_three_bits_fails(monkeypatch):
    values = values_with_wiring()
    side_caps = ratio_from_caps.side_caps

    def with_triple(values, side, code):
        cs, cf = side_caps(values, side, code)
        return cs + (1e-15 if side == "n" and code & 7 == 7 else 0.0), cf

    monkeypatch.setattr(model.ratio_from_caps, "side_caps", with_triple)
    with pytest.raises(model.ModelError, match="departs"):
        model.array_caps(values)


def test_trim_steps_are_binary_lsbs_without_wiring():
    values = {key: value for key, value in values_with_wiring().items() if not key[0].startswith("coupling_")}
    caps = model.array_caps(values)
    for bit in range(sizes.BITS):
        assert caps[f"trim_n{bit}"] == pytest.approx(1.003 * 2**bit * sizes.lsb("typical"), rel=1e-9, abs=0)


def test_array_map_leaves_out_a_capacitor_from_x_to_ground(tmp_path):
    text = array_netlist().replace(".ends", f"Xextra x_p vss {model.MIM} l=10 w=10\n.ends")
    raw = tmp_path / "raw.spice"
    raw.write_text(text)
    with pytest.raises(caparray_probe.ProbeError):
        caparray_probe.extracted_names(str(raw))
    path = tmp_path / "units.spice"
    path.write_text(model.array_units(text))
    names, _ = caparray_probe.extracted_names(str(path))
    assert set(names) == set(caparray_probe.instance_names())
    assert "xextra" not in path.read_text().lower()
    assert path.read_text().lower().count(model.MIM) == text.lower().count(model.MIM) - 1


def test_array_map_needs_the_cell():
    with pytest.raises(model.ModelError):
        model.array_units(OTA)


# corner

def test_corner_label_from_the_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    header = (".include /pdk/continuous/parameters_fet_ss.spice\n"
              ".include /pdk/rescap/res_high__cap_high.spice\n.option seed=1\n.temp -40\n.param vdd=1.62\n")
    assert model.corner_label(header) == "process ss, vdd 1.62 V, -40 C, res high, cap high"
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert model.corner_label(header).startswith("ss_cold: process ss")
    with pytest.raises(model.ModelError):
        model.corner_label(header.replace(".temp -40\n", ""))
