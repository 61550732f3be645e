import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
VVP = os.path.join(ROOT, "build", "tester", "mudth_tester.vvp")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def filtered_triangle_gain(tau=40e-9, step=20e-9, legs=18, skip=3, triangles=3, edge=1e-9, hold_at=16e-9,
                           dt=0.01e-9):
    """Fitted slope over true slope for the DAC's staircase through the meter's first-order filter, read where
    strobe falls, with the tester's fit: legs of up and down steps, the first skip readings left out."""
    codes = []
    for triangle in range(triangles):
        codes += list(range(legs)) + list(range(legs - 1, -1, -1))
    times = np.arange(0.0, len(codes) * step, dt)
    index = np.minimum((times // step).astype(int), len(codes) - 1)
    previous = np.array([codes[0]] + codes[:-1])[index]
    into = times - index * step
    level = np.where(into < edge, previous + (np.array(codes)[index] - previous) * into / edge, np.array(codes)[index])
    filtered = np.empty_like(level)
    state = float(codes[0])
    weight = 1.0 - np.exp(-dt / tau)
    for number, value in enumerate(level):
        state += (value - state) * weight
        filtered[number] = state
    steps = np.arange(skip, legs)
    centred = steps - steps.mean()
    up = down = 0.0
    for leg in range(2 * triangles):
        reading = filtered[np.round((leg * legs + steps) * step / dt + hold_at / dt).astype(int)]
        slope = np.dot(centred, reading) / np.dot(centred, centred)
        if leg % 2 == 0:
            up += slope / triangles
        else:
            down += slope / triangles
    return (up - down) / 2.0


def test_the_reference_gain_catches_a_filter_or_edge_slip():
    assert filtered_triangle_gain(tau=1e-12) == pytest.approx(1.0, abs=1e-4)
    assert filtered_triangle_gain() == pytest.approx(0.9713, abs=0.001)
    # a filter twice as slow moves the gain far more than the ramp test allows
    assert filtered_triangle_gain(tau=80e-9) < 0.9


def test_tester_fits_the_dac_ramp(tmp_path):
    if shutil.which("ngspice") is None or not os.path.exists(VVP):
        pytest.fail("ngspice or the compiled tester (make tester) is missing")
    # ngspice lowers the case of the vvp path, so the tester is linked under a lower-case name
    os.symlink(VVP, tmp_path / "tester.vvp")
    fragment = open(os.path.join(ROOT, "benches", "trim_tester.inc")).read()
    fragment = fragment.replace("$ROOT/build/tester/mudth_tester.vvp", str(tmp_path / "tester.vvp"))
    (tmp_path / "trim_tester.inc").write_text(fragment)
    deck = open(os.path.join(ROOT, "tests", "cases", "cosim_ramp.sp")).read()
    deck = deck.replace(".include ../../benches/trim_tester.inc", ".include trim_tester.inc")
    # the trim pins are driven by kit inverters on the macro's supply
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    if not os.path.exists(models):
        pytest.fail(f"no kit models at {models}")
    deck = deck.replace("vdd vdd 0 {vdd}", f".param vdd=1.8\n.lib {models} tt\nvdd vdd 0 {{vdd}}")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = figures(result.stdout)
    assert found["dac_slope"] == pytest.approx(1.25, rel=1e-3)
    # the meter's filter lags each leg's first readings after a turn, alike on every plate
    assert found["fgmt_s1_p"] == pytest.approx(found["dac_slope"] * filtered_triangle_gain(), rel=2e-3)
    assert found["fgmt_s2_p"] == pytest.approx(found["fgmt_s1_p"], rel=1e-4)
