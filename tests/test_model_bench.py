import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402


def trim_log(**changes):
    values = {name: 1.0 for name in model_bench.TRIM_FIGURES}
    values.update(model_code=19, model_ratio_p=1.0028)
    values.update(changes)
    return "fgmt_code = 19\nnoise line\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


def test_trim_figures_reads_every_printed_figure():
    figures = model_bench.trim_figures_of(trim_log(), "run")
    assert figures["model_code"] == 19.0
    assert figures["model_ratio_p"] == 1.0028
    assert "fgmt_code" not in figures


def test_trim_figures_fail_on_missing_garbled_or_twice_printed():
    text = trim_log()
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_figures_of(text.replace("model_code = 19\n", ""), "run")
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_figures_of(trim_log(model_code="nan"), "run")
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_figures_of(text + "model_code = 18\n", "run")


def test_an_unfinished_trim_fails():
    unfinished = trim_log(model_done=0, model_fault=0, model_status=0, model_code=16)
    with pytest.raises(model_bench.BenchError, match="model_done"):
        model_bench.trim_figures_of(unfinished, "run")
    with pytest.raises(model_bench.BenchError, match="model_done"):
        model_bench.trim_figures_of(unfinished.replace("model_done = 0\n", ""), "run")
    finished = model_bench.trim_figures_of(trim_log(model_done=1, model_status=0, model_code=16), "run")
    assert finished["model_status"] == 0.0


def ratios_with_steps(steps):
    ratios = [1.0]
    for step in steps:
        ratios.append(ratios[-1] + step / 100.0)
    return {f"model_ratio_n_at_{code}": value for code, value in enumerate(ratios)}


def test_code_steps_finds_the_largest_and_least_step():
    steps = [0.0935] * 31
    steps[14] = -0.28
    steps[20] = 0.467
    largest, least, _, _ = model_bench.code_steps(ratios_with_steps(steps), "run")
    assert largest == pytest.approx(0.467, rel=1e-9)
    assert least == pytest.approx(-0.28, rel=1e-9)
    steps[14], steps[20] = 0.467, -0.28
    largest, least, _, _ = model_bench.code_steps(ratios_with_steps(steps), "run")
    assert largest == pytest.approx(0.467, rel=1e-9)
    assert least == pytest.approx(-0.28, rel=1e-9)


def test_equal_steps_have_no_nonlinearity_and_a_short_step_has():
    _, _, nonlinearity, _ = model_bench.code_steps(ratios_with_steps([0.0935] * 31), "run")
    assert nonlinearity == pytest.approx(0.0, abs=1e-6)
    assert model_bench.code_steps(ratios_with_steps([0.0935] * 31), "run")[3] == pytest.approx(0.0935, rel=1e-9)
    steps = [0.0935] * 31
    steps[0] = 0.0935 * 0.8
    steps[1] = 0.0935 * 1.2
    _, _, nonlinearity, _ = model_bench.code_steps(ratios_with_steps(steps), "run")
    assert nonlinearity == pytest.approx(0.2, rel=1e-3)
    # a bit that adds nothing is a whole step short
    steps[0] = 0.0
    steps[1] = 0.0935 * 2
    _, _, nonlinearity, _ = model_bench.code_steps(ratios_with_steps(steps), "run")
    assert nonlinearity > 0.9


@pytest.mark.parametrize("where", [0, 15, 30])
def test_one_short_step_alone(where):
    # 0.6 of a step short: the mean falls to 30.4/31 of a step and the short step sits 18/30.4 below it
    steps = [0.0935] * 31
    steps[where] = 0.0935 * 0.4
    _, least, nonlinearity, mean = model_bench.code_steps(ratios_with_steps(steps), "run")
    assert mean == pytest.approx(0.0935 * 30.4 / 31, rel=1e-9)
    assert least == pytest.approx(0.0935 * 0.4, rel=1e-9)
    assert nonlinearity == pytest.approx(18 / 30.4, rel=1e-6)


@pytest.mark.parametrize("where", [0, 15, 30])
def test_one_long_step_alone(where):
    # 0.6 of a step long: the mean rises to 31.6/31 of a step and the long step sits 18/31.6 above it
    steps = [0.0935] * 31
    steps[where] = 0.0935 * 1.6
    largest, _, nonlinearity, mean = model_bench.code_steps(ratios_with_steps(steps), "run")
    assert mean == pytest.approx(0.0935 * 31.6 / 31, rel=1e-9)
    assert largest == pytest.approx(0.0935 * 1.6, rel=1e-9)
    assert nonlinearity == pytest.approx(18 / 31.6, rel=1e-6)


def test_code_steps_needs_every_code():
    figures = ratios_with_steps([0.0935] * 31)
    del figures["model_ratio_n_at_31"]
    with pytest.raises(model_bench.BenchError):
        model_bench.code_steps(figures, "run")


def paths(supply, cm, both, floor):
    return {"ripple_supply_uv": supply, "ripple_cm_uv": cm, "ripple_both_uv": both, "floor_uv": floor}


def test_floor_margin():
    model_bench.check_floor(paths(40.0, 50.0, 60.0, 12.0), "run")
    # the path nearest the floor fails, whichever it is
    for held in (paths(40.0, 50.0, 60.0, 13.0), paths(60.0, 40.0, 50.0, 13.0), paths(60.0, 50.0, 40.0, 13.0)):
        with pytest.raises(model_bench.BenchError):
            model_bench.check_floor(held, "run")


def test_agreement_of_each_path_keeps_its_sign():
    model = {"rejection_supply_db": 70.0, "rejection_cm_db": 60.0, "rejection_both_db": 58.0}
    transistors = {"rejection_supply_db": 66.0, "rejection_cm_db": 61.5, "rejection_both_db": 58.0}
    assert model_bench.agreement(model, transistors) == {"supply": 4.0, "cm": -1.5, "both": 0.0}
    assert model_bench.agreement(transistors, model) == {"supply": -4.0, "cm": 1.5, "both": 0.0}


def test_skew_mim_lands_inside_the_array():
    text = ".subckt th_ota xp xn\nX1 a b c\n.ends\n.subckt th_caparray bp_p x_p f_p\nX2 x_p f_p cap\n.ends\n"
    lines = model_bench.add_skew_mim(text).splitlines()
    assert lines.index(model_bench.SKEW_MIM) == 5
    assert lines[6] == ".ends"
    with pytest.raises(model_bench.BenchError):
        model_bench.add_skew_mim(".subckt th_ota xp xn\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.add_skew_mim(".subckt th_caparray bp_p f_p\n.ends\n")


def test_inline_deck_types_in_includes(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("r1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    outer = tmp_path / "outer.sp"
    outer.write_text("title\n.include inner.inc\n.end\n")
    text = model_bench.inline_deck("outer.sp", str(tmp_path))
    assert "r1 a b 1k" in text
    assert f"{model_bench.ROOT}/x.vvp" in text
    with pytest.raises(model_bench.BenchError):
        model_bench.inline_deck("missing.sp", str(tmp_path))
