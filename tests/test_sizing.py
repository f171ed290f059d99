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


@pytest.mark.parametrize("ways", [2, 4, 8])
def test_source_of_z0_gives_the_plain_values(ways):
    assert size_divider(ways=ways, rs=50.0) == size_divider(ways=ways)


def test_values_for_a_36_ohm_source():
    # sqrt(4 * 50 * 36) = 84.85 ohm: 562.7 pH, 78.2 fF at each lane, 312.6 fF at com
    values = size_divider(ways=4, z0=50.0, freq=24e9, rs=36.0)
    assert values["z_branch_ohm"] == pytest.approx(84.85, abs=0.01)
    assert values["l_ph"] == pytest.approx(562.7, abs=0.1)
    assert values["c_lane_ff"] == pytest.approx(78.15, abs=0.05)
    assert values["c_com_ff"] == pytest.approx(312.6, abs=0.2)
    assert values["r_star_ohm"] == 50.0


def test_source_resistance_moves_branch_both_ways():
    low = size_divider(ways=4, rs=25.0)
    high = size_divider(ways=4, rs=100.0)
    assert low["l_ph"] < size_divider(ways=4)["l_ph"] < high["l_ph"]
    assert low["c_lane_ff"] > size_divider(ways=4)["c_lane_ff"] > high["c_lane_ff"]


def test_series_resistance_for_q_14():
    assert size_divider(ways=4)["r_series_ohm"] == pytest.approx(7.14, abs=0.01)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        size_divider(ways=1)
    with pytest.raises(ValueError):
        size_divider(ways=4, rs=0.0)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sizing.py"), "--ways", "0"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "l_ph" not in result.stdout


def test_command_line_prints_four_way_values():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sizing.py")],
                            capture_output=True, text=True, check=True)
    assert "l_ph = 663.1" in result.stdout
    assert "c_lane_ff = 66.31" in result.stdout


def test_command_line_takes_source_resistance():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sizing.py"), "--rs", "36"],
                            capture_output=True, text=True, check=True)
    assert "l_ph = 562.7" in result.stdout
