import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import trim_noise  # noqa: E402

ROOT = model_bench.ROOT
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_typical.txt")


def part(status=0, ratio_p=1.001, ratio_n=1.001, e_p=None, e_n=None):
    values = {"model_done": 1.0, "model_fault": float(status != 0), "model_status": float(status),
              "model_code": 16.0, "model_ratio_p": ratio_p, "model_ratio_n": ratio_n}
    if e_p is not None:
        values["fgmt_e_p_pct"] = e_p
    if e_n is not None:
        values["fgmt_e_n_pct"] = e_n
    return values


def test_the_worst_residual_is_found_in_either_order():
    small = (True, part(ratio_n=1.0012))
    large = (False, part(ratio_n=1.0004))
    for parts in ([small, large], [large, small]):
        result = trim_noise.figures(parts)
        assert result["residual_pct"] == pytest.approx(0.06, rel=1e-6)
        assert result["trimmed"] == 2
    # a negative mismatch counts by its size
    result = trim_noise.figures([small, (False, part(ratio_n=1.0018))])
    assert result["residual_pct"] == pytest.approx(0.08, rel=1e-6)


def test_refused_parts_have_no_residual_and_are_counted():
    parts = [(True, part(status=8, ratio_n=1.03)), (True, part()), (False, part(status=3)), (False, part())]
    result = trim_noise.figures(parts)
    assert result["residual_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["refused_pct"] == 50.0
    assert result["refused_equal_pct"] == 50.0
    result = trim_noise.figures([(True, part()), (True, part()), (False, part(status=8)), (False, part(status=8))])
    assert result["refused_pct"] == 50.0
    assert result["refused_equal_pct"] == 0.0


def test_the_spread_of_e_differences():
    # the spread parts differ by their own ratios, so only the equal ones count
    parts = [(True, part(e_p=0.1, e_n=0.0)), (True, part(e_p=0.0, e_n=0.1)), (True, part(e_p=0.3)),
             (False, part(e_p=0.5, e_n=0.0))]
    assert trim_noise.figures(parts)["e_difference_spread_pct"] == pytest.approx(0.1 * 2 ** 0.5, rel=1e-9)


def test_no_trimmed_part_or_a_garbled_value_fails():
    with pytest.raises(model_bench.BenchError):
        trim_noise.figures([(True, part(status=8)), (False, part(status=2))])
    with pytest.raises(model_bench.BenchError):
        trim_noise.figures([])
    with pytest.raises(model_bench.BenchError):
        trim_noise.figures([(True, part(ratio_p=float("nan")))])


def log_text(**values):
    figures = {"model_done": 1, "model_fault": 0, "model_status": 0, "model_code": 16, "model_ratio_p": 1.001,
               "model_ratio_n": 1.0011}
    figures.update(values)
    return "fgmt_e_p_pct = 0.1\nfgmt_e_n_pct = 0.12\nmodel_ratio_n_at_0 = 0.99\n" + "".join(
        f"{name} = {value}\n" for name, value in figures.items())


def test_part_logs_are_read_or_refused():
    values = trim_noise.part_result(log_text(), "run")
    assert values["model_ratio_n"] == 1.0011
    assert values["fgmt_e_n_pct"] == 0.12
    assert "model_ratio_n_at_0" not in values
    with pytest.raises(model_bench.BenchError):
        trim_noise.part_result(log_text().replace("model_code = 16\n", ""), "run")
    with pytest.raises(model_bench.BenchError):
        trim_noise.part_result(log_text(model_code="x"), "run")
    with pytest.raises(model_bench.BenchError):
        trim_noise.part_result(log_text() + "model_code = 17\n", "run")
    with pytest.raises(model_bench.BenchError):
        trim_noise.part_result(log_text(model_done=0), "run")


def test_the_parts_are_equal_then_spread_evenly():
    scales = trim_noise.scales()
    assert scales[:trim_noise.EQUAL_PARTS] == [1.0] * trim_noise.EQUAL_PARTS
    spread = scales[trim_noise.EQUAL_PARTS:]
    assert len(spread) == trim_noise.SPREAD_PARTS
    assert min(spread) == pytest.approx(1.0 - trim_noise.SPREAD * (1.0 - 1.0 / trim_noise.SPREAD_PARTS))
    assert sum(spread) / len(spread) == pytest.approx(1.0)


def run_rig(tmp_path, records):
    binary = tmp_path / "trim.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), "-Ptrim_tb.Record=0",
                       f"-Ptrim_tb.EndNs={trim_noise.SEQUENCE_NS}"]
    compile_command += [os.path.join(ROOT, source) for source in model_bench.MODEL_SOURCES]
    subprocess.run(compile_command, check=True, cwd=tmp_path)
    command = ["vvp", "-n", str(binary), f"+model_params={PARAMS}"]
    if records is not None:
        command.append(f"+meter_noise={records}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = dict(re.findall(r"^(fgmt_\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in values.items()}


def write_records(path, count, step_ns, side_p, side_n):
    with open(path, "w") as handle:
        handle.write(f"{count} {step_ns}\n")
        for index in range(count):
            time = index * step_ns
            handle.write(f"{side_p(time):.9e} {side_n(time):.9e}\n")


def test_the_model_meter_adds_each_side_record_at_its_time(tmp_path):
    _, quiet = run_rig(tmp_path, None)
    # a drift of 1 mV/us on side n's readings only, 0.5 ns a value
    records = tmp_path / "records.txt"
    write_records(records, 44000, 0.5, lambda time: 0.0, lambda time: 1e-6 * time)
    result, noisy = run_rig(tmp_path, records)
    assert result.returncode == 0, result.stdout + result.stderr
    assert noisy["fgmt_sd_n"] - quiet["fgmt_sd_n"] == pytest.approx(1e-3, rel=0.02)
    assert noisy["fgmt_sd_p"] == pytest.approx(quiet["fgmt_sd_p"], abs=1e-6)
    # A drift adds alike to both legs of a triangle, so e moves only by the meter's rounding, which the
    # drift shifts from reading to reading (about 1e-5 of a slope).
    assert noisy["fgmt_e_n_pct"] == pytest.approx(quiet["fgmt_e_n_pct"], abs=3e-3)


def test_a_short_or_garbled_record_stops_the_model(tmp_path):
    records = tmp_path / "records.txt"
    write_records(records, 4000, 0.25, lambda time: 0.0, lambda time: 0.0)
    result, _ = run_rig(tmp_path, records)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "noise record ends" in result.stdout + result.stderr
    records.write_text("2 0.25\n0.0 0.0\n0.0\n")
    result, _ = run_rig(tmp_path, records)
    assert "ends at value" in result.stdout + result.stderr
