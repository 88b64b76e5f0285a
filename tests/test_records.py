# ------------------------------------------------------------
# test_records.py  Model cards of the long records
# ------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import records  # noqa: E402

CARD = """* card
.model kosbal_fit kosbal
+ gin   = 1.0e-02
+ b1_dm = 3.5e-02
+ b2_dm = -1.2e-02
+ b3_dm = -4.2e-02
+ b1_cm = 6.0e-04
+ b2_cm = -9.5e-03
+ b3_cm = 1.2e-02
"""


def outputs(parameters, order):
    dm, cm = parameters[f"b{order}_dm"], parameters[f"b{order}_cm"]
    return cm + dm / 2, cm - dm / 2


@pytest.mark.parametrize("step", [0.05, -0.08])
def test_scaled_card_scales_each_output_at_every_order(tmp_path, step):
    path = tmp_path / "card.spice"
    path.write_text(CARD)
    text, parameters = records.read_card(path)

    scaled = tmp_path / "scaled.spice"
    scaled.write_text(records.scaled_card(text, parameters, step))
    _, changed = records.read_card(scaled)

    assert changed["gin"] == parameters["gin"]
    for order in (1, 2, 3):
        plus, minus = outputs(parameters, order)
        new_plus, new_minus = outputs(changed, order)
        assert new_plus == pytest.approx((1 + step) * plus, rel=1e-6)
        assert new_minus == pytest.approx((1 - step) * minus, rel=1e-6)


def test_card_without_parameters_fails(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text("* card\n.model kosbal_fit kosbal\n")

    with pytest.raises(SystemExit, match="no model parameters"):
        records.read_card(path)


def test_missing_card_fails(tmp_path):
    with pytest.raises(SystemExit, match="file not found"):
        records.read_card(tmp_path / "absent.spice")
