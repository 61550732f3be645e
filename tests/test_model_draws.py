import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import caparray_sizes as sizes  # noqa: E402
import model_draws  # noqa: E402


def nominal(corner):
    values = {"cs_p": 0.0, "cf_p": 0.0, "cs_n0": 0.0, "cf_n0": 0.0}
    values.update({f"trim_n{bit}": 0.0 for bit in range(sizes.BITS)})
    for name, sign, capacitance, _ in model_draws.unit_list(corner):
        values[name] += sign * capacitance
    return values


@pytest.mark.parametrize("corner", sorted(sizes.KIT_CORNERS))
def test_unit_sums_match_the_array_sizes(corner):
    values = nominal(corner)
    assert values["cs_p"] == pytest.approx(sizes.cs(sizes.SIDE_P_CODE, corner), rel=1e-12, abs=0)
    assert values["cf_p"] == pytest.approx(sizes.cf(corner), rel=1e-12, abs=0)
    assert values["cf_n0"] == pytest.approx(sizes.cf(corner), rel=1e-12, abs=0)
    cs_n0 = values["cs_n0"] + sum(sizes.unit_cap(sizes.NARROW_WIDTH, corner) for _ in range(sizes.BITS))
    assert cs_n0 == pytest.approx(sizes.cs(0, corner), rel=1e-12, abs=0)
    for bit in range(sizes.BITS):
        assert values[f"trim_n{bit}"] == pytest.approx(
            sizes.unit_cap(sizes.wide_width(bit), corner) - sizes.unit_cap(sizes.NARROW_WIDTH, corner),
            rel=1e-12, abs=0)


def test_draw_spread_follows_the_kit_sigma():
    values = nominal("typical")
    units = model_draws.unit_list("typical")
    generator = random.Random(3)
    spread = []
    for _ in range(4000):
        drawn = model_draws.draw(values, units, generator)
        spread.append(drawn["cs_p"] / drawn["cf_p"] - drawn["cs_n0"] / drawn["cf_n0"])
    mean = sum(spread) / len(spread)
    sigma = (sum((value - mean) ** 2 for value in spread) / len(spread)) ** 0.5
    # side p at code 16 against side n at code 0, both from the kit's unit mismatch
    variance = 0.0
    cf_value = sizes.cf("typical")
    for name, _, capacitance, unit_sigma in units:
        if name in ("cs_p", "cs_n0", "cf_p", "cf_n0") or name.startswith("trim"):
            variance += (capacitance * unit_sigma / cf_value) ** 2
    assert sigma == pytest.approx(variance ** 0.5, rel=0.1)


def test_narrow_unit_moves_cs_n0_and_its_bit_together():
    values = nominal("typical")
    units = [("trim_n2", -1, 1e-15, 0.01)]
    drawn = model_draws.draw(values, units, random.Random(5))
    assert drawn["cs_n0"] - values["cs_n0"] == pytest.approx(-(drawn["trim_n2"] - values["trim_n2"]), rel=1e-6, abs=0)
    assert drawn["cs_n0"] != values["cs_n0"]


def test_summary_takes_the_worst_residual_by_magnitude():
    rows = [{"status": 0, "code": 16, "residual_pct": 0.02, "mid_code_pct": 0.02},
            {"status": 0, "code": 15, "residual_pct": -0.045, "mid_code_pct": 0.05},
            {"status": 4, "code": 16, "residual_pct": float("nan"), "mid_code_pct": 2.5}]
    result = model_draws.summary(rows)
    assert result["residual_worst_pct"] == -0.045
    assert result["refused"] == 1
    result = model_draws.summary(list(reversed(rows)))
    assert result["residual_worst_pct"] == -0.045
    assert (result["code_min"], result["code_max"]) == (15, 16)


def test_read_parameters_fails_on_garbled_or_missing(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# tt\ncs_p = 2e-12\ncf_p = oops\n")
    with pytest.raises(model_draws.DrawError):
        model_draws.read_parameters(str(path))
    path.write_text("cs_p = 2e-12\n")
    with pytest.raises(model_draws.DrawError):
        model_draws.read_parameters(str(path))


def draw_log(done):
    values = {name: 1.0 for name in model_draws.model_bench.TRIM_FIGURES}
    values.update(model_done=done, model_fault=0, model_status=0, model_code=16)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("done, exit_code", [(1, 0), (0, 1)])
def test_a_draw_whose_tester_never_finished_fails(tmp_path, monkeypatch, done, exit_code):
    class Finished:
        returncode = 0
        stdout = draw_log(done)

    monkeypatch.setattr(model_draws.model_bench, "run", lambda *args: "")
    monkeypatch.setattr(model_draws.subprocess, "run", lambda *args, **kwargs: Finished())
    params = os.path.join(os.path.dirname(__file__), "cases", "model_params_typical.txt")
    argv = ["--params", params, "--cap", "typical", "--draws", "2", "--jobs", "1", "--out", str(tmp_path)]
    assert model_draws.main(argv) == exit_code
