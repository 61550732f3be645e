import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cm_step_figures  # noqa: E402
import ratio_from_caps  # noqa: E402
from test_ratio_from_caps import as_lines, nominal  # noqa: E402

STEP = 50e-3


def values(extra_rest_p=0.0):
    lines = as_lines(nominal())
    for side in ("p", "n"):
        lines.append(f"coupling_bp_{side} 0.0")
        lines.append(f"coupling_f_{side} 0.0")
    lines.append(f"coupling_rest_p {extra_rest_p:.6e}")
    lines.append("coupling_rest_n 0.0")
    return ratio_from_caps.read_values(lines)


def samples(gains, k=0.47, x0=0.55):
    """Held samples whose step gain is gains[code] (fraction of the step) and whose x moves by -k of it."""
    rows = {}
    for code in cm_step_figures.CODES:
        for index in cm_step_figures.BEFORE:
            rows[(code, index)] = (1e-4, x0)
        for index in cm_step_figures.AFTER:
            rows[(code, index)] = (1e-4 + gains[code] * STEP, x0 - k * STEP)
    return rows


def test_matched_array_predicts_the_ratio_term():
    cap_values = values()
    k = 0.47
    gains = {code: (1 - k) * ratio_from_caps.ratio_mismatch(cap_values, code)[2] / 100 for code in cm_step_figures.CODES}
    result = cm_step_figures.figures(samples(gains, k), cap_values, STEP)
    assert result["prediction_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["fixed_diff_ff"] == pytest.approx(0.0, abs=1e-6)
    assert result["k_code16"] == pytest.approx(k, rel=1e-9)
    assert result["cm_gain_pct_code0"] > 0.5 > -0.5 > result["cm_gain_pct_code31"]


def test_fixed_difference_reads_back_in_femtofarad():
    cap_values = values()
    k = 0.47
    _, cf = ratio_from_caps.side_caps(cap_values, "n", 16)
    # 2 fF more at x_p: the step's gain drops by k * 2 fF / Cf
    gains = {code: (1 - k) * ratio_from_caps.ratio_mismatch(cap_values, code)[2] / 100 - k * 2e-15 / cf
             for code in cm_step_figures.CODES}
    result = cm_step_figures.figures(samples(gains, k), cap_values, STEP)
    assert result["fixed_diff_ff"] == pytest.approx(2.0, rel=1e-3)
    assert result["prediction_error_pct"] == pytest.approx(100 * k * 2e-15 / cf, rel=1e-3)
    # the same 2 fF drawn in the array is predicted, and no longer an error
    result = cm_step_figures.figures(samples(gains, k), values(2e-15), STEP)
    assert result["prediction_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_worst_code_is_taken_in_either_order():
    cap_values = values()
    k = 0.47
    base = {code: (1 - k) * ratio_from_caps.ratio_mismatch(cap_values, code)[2] / 100 for code in cm_step_figures.CODES}
    for worst in (0, 31):
        gains = dict(base)
        gains[worst] -= 3e-5
        gains[31 - worst] -= 1e-5
        result = cm_step_figures.figures(samples(gains, k), cap_values, STEP)
        assert result["prediction_error_pct"] == pytest.approx(3e-3, rel=1e-3)


@pytest.mark.parametrize("worst", cm_step_figures.CODES)
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_fixed_difference_in_any_code_and_sign(worst, sign):
    # 3 fF at one code against 2 fF of the other sign and 1 fF of the same sign at the others
    cap_values = values()
    k = 0.47
    others = [code for code in cm_step_figures.CODES if code != worst]
    fixed = {worst: 3e-15 * sign, others[0]: -2e-15 * sign, others[1]: 1e-15 * sign}
    gains = {}
    for code in cm_step_figures.CODES:
        _, cf = ratio_from_caps.side_caps(cap_values, "n", code)
        gains[code] = (1 - k) * ratio_from_caps.ratio_mismatch(cap_values, code)[2] / 100 - k * fixed[code] / cf
    result = cm_step_figures.figures(samples(gains, k), cap_values, STEP)
    for code in cm_step_figures.CODES:
        assert result[f"fixed_diff_ff_code{code}"] == pytest.approx(fixed[code] * 1e15, rel=1e-6)
    assert result["fixed_diff_ff"] == pytest.approx(3.0, rel=1e-6)


def test_missing_or_garbled_samples_fail(tmp_path):
    cap_values = values()
    rows = samples({code: 0.0 for code in cm_step_figures.CODES})
    del rows[(16, 12)]
    with pytest.raises(cm_step_figures.StepError):
        cm_step_figures.figures(rows, cap_values, STEP)
    path = tmp_path / "cm_samples.txt"
    path.write_text("16 7 0.1\n")
    with pytest.raises(cm_step_figures.StepError):
        cm_step_figures.read_samples(str(path))


def test_x_that_does_not_move_is_not_a_hold():
    rows = samples({code: 0.0 for code in cm_step_figures.CODES}, k=0.0)
    with pytest.raises(cm_step_figures.StepError):
        cm_step_figures.figures(rows, values(), STEP)
