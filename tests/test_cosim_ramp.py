import os
import re
import shutil
import subprocess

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
    assert found["dac_slope"] == pytest.approx(-1.09375, rel=1e-3)
    assert found["fgmt_s1_p"] == pytest.approx(found["dac_slope"], rel=1e-3)
