# ----------------------------------------------------------------------------
# test_sizing.py  lumped Wilkinson sizing values
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import math

from sizing import size_divider, source_at_common_node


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


def test_feed_inductance_moves_the_source_at_the_common_node():
    # 36 ohm with 105 fF behind 85 pH is 27.17 - j2.66 ohm at 24 GHz, so
    # 27.43 ohm with 23.8 fF in parallel
    rs_com, cs_com = source_at_common_node(36.0, 105e-15, 85e-12, 24e9)
    z = 1 / complex(1 / rs_com, 2 * math.pi * 24e9 * cs_com)
    assert z.real == pytest.approx(27.17, abs=0.02)
    assert z.imag == pytest.approx(-2.66, abs=0.02)
    values = size_divider(ways=4, rs=36.0, cs=105e-15, lfeed=85e-12)
    assert values["rs_com_ohm"] == pytest.approx(27.43, abs=0.02)
    assert values["cs_com_ff"] == pytest.approx(23.76, abs=0.05)
    assert values["l_ph"] == pytest.approx(491.2, abs=0.1)
    assert values["c_com_net_ff"] == pytest.approx(358.1 - 23.76, abs=0.1)


def test_no_feed_keeps_the_source():
    values = size_divider(ways=4, rs=36.0, cs=105e-15)
    assert values["rs_com_ohm"] == pytest.approx(36.0, abs=1e-9)
    assert values["cs_com_ff"] == pytest.approx(105.0, abs=1e-9)
    assert values["l_ph"] == size_divider(ways=4, rs=36.0)["l_ph"]


def test_negative_feed_or_capacitance_is_refused():
    with pytest.raises(ValueError):
        size_divider(ways=4, rs=36.0, lfeed=-1e-12)
    with pytest.raises(ValueError):
        size_divider(ways=4, rs=36.0, cs=-1e-15)
