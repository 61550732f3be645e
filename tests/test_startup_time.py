import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from deck_runner import run_deck  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "startup_time.sp")
ERROR = "verror error 0 pwl(0 50m 3u 50m 3.001u 1m)"


@pytest.fixture(scope="module")
def case():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(CASE) as handle:
        text = handle.read()
    assert ERROR in text
    return text


def test_known_start_up(case, tmp_path):
    # the sample read at 2985 ns misses, the one at 3185 ns holds
    result, figures = run_deck(case, tmp_path)
    assert result.returncode == 0
    assert figures["time_us"] == pytest.approx(3.09525, abs=1e-6)


def test_negative_error_counts_alike(case, tmp_path):
    text = case.replace(ERROR, "verror error 0 pwl(0 -50m 3u -50m 3.001u -1m)")
    result, figures = run_deck(text, tmp_path)
    assert figures["time_us"] == pytest.approx(3.09525, abs=1e-6)


def test_last_miss_sets_the_time(case, tmp_path):
    # a lone miss at sample 20 (read at 4185 ns) after the output has settled
    text = case.replace(ERROR, "verror error 0 pwl(0 50m 3u 50m 3.001u 1m 4.1u 1m 4.101u -20m "
                               "4.2u -20m 4.201u 1m)")
    result, figures = run_deck(text, tmp_path)
    assert figures["time_us"] == pytest.approx(4.29525, abs=1e-6)


def test_start_up_just_over_the_limit_is_a_figure(case, tmp_path):
    # the last miss at sample 24 (read at 4985 ns) leaves the five samples that the check needs
    text = case.replace(ERROR, "verror error 0 pwl(0 50m 5u 50m 5.001u 1m)")
    result, figures = run_deck(text, tmp_path)
    assert result.returncode == 0
    assert figures["time_us"] == pytest.approx(5.09525, abs=1e-6)


def test_no_miss_reads_zero(case, tmp_path):
    text = case.replace(ERROR, "verror error 0 1m")
    result, figures = run_deck(text, tmp_path)
    assert result.returncode == 0
    assert figures["time_us"] == 0.0


def test_miss_among_the_last_five_fails(case, tmp_path):
    # sample 26 is read at 5385 ns
    text = case.replace(ERROR, "verror error 0 pwl(0 50m 5.2u 50m 5.201u 1m)")
    result, figures = run_deck(text, tmp_path)
    assert result.returncode != 0
    assert "time_us" not in figures
    assert "the last five samples do not all hold" in result.stdout


def test_short_run_fails(case, tmp_path):
    text = case.replace("tran 1n 6u", "tran 1n 5.9u")
    result, figures = run_deck(text, tmp_path)
    assert result.returncode != 0
    assert "time_us" not in figures
    assert "no held sample" in result.stdout
