# ----------------------------------------------------------------------------
# test_sizing.py  lumped Wilkinson sizing values
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from sizing import size_divider


@pytest.mark.parametrize("ways, l_ph, c_ff, c_com_ff", [
    (2, 469.0, 93.8, 187.6),
    (4, 663.1, 66.3, 265.3),
    (8, 937.8, 46.9, 375.1),
])
def test_values_at_50_ohm_24_ghz(ways, l_ph, c_ff, c_com_ff):
    values = size_divider(ways=ways, z0=50.0, freq=24e9)
    assert values["l_ph"] == pytest.approx(l_ph, abs=0.1)
    assert values["c_lane_ff"] == pytest.approx(c_ff, abs=0.1)
    assert values["c_com_ff"] == pytest.approx(c_com_ff, abs=0.2)
    assert values["r_star_ohm"] == 50.0


def test_series_resistance_for_q_14():
    assert size_divider(ways=4)["r_series_ohm"] == pytest.approx(7.14, abs=0.01)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        size_divider(ways=1)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sizing.py"), "--ways", "0"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "l_ph" not in result.stdout


def test_command_line_prints_four_way_values():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sizing.py")],
                            capture_output=True, text=True, check=True)
    assert "l_ph = 663.1" in result.stdout
    assert "c_lane_ff = 66.31" in result.stdout
