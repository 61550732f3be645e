import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from deck_runner import run_deck  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "loopgain_known.sp")


def margin(gm):
    """Unity crossing and phase margin of gm * (100k || 10k || 1/(s 1.5p)) / (1 + s 1k 1p)."""
    frequency = np.logspace(5, 10, 200001)
    s = 2j * math.pi * frequency
    loop = gm / (1 / 100e3 + 1 / 10e3 + s * 1.5e-12) / (1 + s * 1e3 * 1e-12)
    index = np.argmax(np.abs(loop) < 1.0)
    return frequency[index] / 1e6, 180.0 + math.degrees(np.angle(loop[index]))


@pytest.fixture(scope="module")
def known():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(CASE) as handle:
        return handle.read()


def test_differential_and_common_mode_margins(known, tmp_path):
    _, figures = run_deck(known, tmp_path)
    dm_ugf, dm_pm = margin(1e-3)
    cm_ugf, cm_pm = margin(0.2e-3)
    assert figures["dm_pm_deg"] == pytest.approx(dm_pm, abs=0.3)
    assert figures["dm_ugf_mhz"] == pytest.approx(dm_ugf, rel=0.01)
    assert figures["dm_gain_db"] == pytest.approx(20 * math.log10(1e-3 / (1 / 100e3 + 1 / 10e3)), abs=0.05)
    assert figures["cm_pm_deg"] == pytest.approx(cm_pm, abs=0.3)
    assert figures["cm_ugf_mhz"] == pytest.approx(cm_ugf, rel=0.01)


def test_loops_are_not_confused(known, tmp_path):
    # a stronger common-mode loop must show up in the common-mode figures only
    text = known.replace("gcp ota_outp 0 cc 0 0.2m", "gcp ota_outp 0 cc 0 2m").replace(
        "gcn ota_outn 0 cc 0 0.2m", "gcn ota_outn 0 cc 0 2m")
    _, figures = run_deck(text, tmp_path)
    assert figures["cm_pm_deg"] == pytest.approx(margin(2e-3)[1], abs=0.3)
    assert figures["dm_pm_deg"] == pytest.approx(margin(1e-3)[1], abs=0.3)


def test_reversed_injection_does_not_read_the_loop(known, tmp_path):
    text = known.replace("vz_p ota_outp voutp", "vz_p voutp ota_outp").replace(
        "vz_n ota_outn voutn", "vz_n voutn ota_outn")
    _, figures = run_deck(text, tmp_path)
    assert figures.get("dm_pm_deg") is None or abs(figures["dm_pm_deg"] - margin(1e-3)[1]) > 5


def test_loop_below_unity_gives_no_margin(known, tmp_path):
    text = known.replace("gdp ota_outp 0 cd 0 1m", "gdp ota_outp 0 cd 0 0.05m").replace(
        "gdn ota_outn 0 cd 0 -1m", "gdn ota_outn 0 cd 0 -0.05m")
    _, figures = run_deck(text, tmp_path)
    assert "dm_pm_deg" not in figures
