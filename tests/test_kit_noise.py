# ------------------------------------------------------------
# test_kit_noise.py  Kit resistor noise against 4kTR
# ------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


def _models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be read")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        pytest.fail(f"no kit models at {models}")
    return models


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("kit_noise")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    models = _models()
    osdi = models.parent / "osdi" / "r3_cmc.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck = (CASES / "resistor_noise.sp").read_text().replace("{models}", str(models))
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    printed = dict(re.findall(r"^(\w+) = (\S+)", result.stdout, flags=re.M))
    for name in ("r_poly_ohm", "vn_poly", "vn_quiet"):
        if name not in printed:
            pytest.fail(f"ngspice printed no {name}:\n{result.stdout}\n{result.stderr}")
    return {name: float(text) for name, text in printed.items()}


def test_rppd_noise_is_thermal(values):
    resistance = values["r_poly_ohm"]
    assert 800 < resistance < 1000
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert values["vn_poly"] == pytest.approx(expected, rel=0.02)


def test_noiseless_resistor_is_silent(values):
    assert values["vn_quiet"] < 1e-3 * math.sqrt(4 * BOLTZMANN * 300.15 * 900)
