# ----------------------------------------------------------------------------
# test_lane_gain.py  lane gain post script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from script_checks import figures, one_line_error

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "lane_gain.py")
CASES  = os.path.join(ROOT, "tests", "cases")
WINDOW = "0.02e-9:0.33e-9"
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lane_gain
from wrdata import DataError, read_wrdata


def run(name, *options, env=None):
    command = [sys.executable, SCRIPT, "--dat", os.path.join(CASES, name),
               "--vdd", "1.2", "--pin-dbm", "-10", "--window", WINDOW, *options]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def environment(**values):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(values)
    return env


def known_table():
    return read_wrdata(os.path.join(CASES, "lane_known.dat"), lane_gain.COLUMNS)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_gains():
    values = figures(run("lane_known.dat"))
    for lane, gain in enumerate([1.0, -2.0, 3.0, 0.5], start=1):
        assert values[f"gain_lane{lane}_db"] == pytest.approx(gain, abs=0.05)
    assert values["gain_min_db"] == pytest.approx(-2.0, abs=0.05)


def test_logic_read_at_end():
    values = figures(run("lane_known.dat"))
    assert values["test_pass"] == 0b1011
    assert values["test_done"] == 1
    assert values["lanes_ok"] == 2


def test_lane_pass_bits_in_lane_order():
    values = figures(run("lane_known.dat"))
    assert [values[f"lane{k}_pass"] for k in range(1, 5)] == [1, 1, 0, 1]


def test_window_cut_to_whole_periods():
    whole = figures(run("lane_known.dat"))
    ragged = figures(run("lane_known.dat", "--window", "0.02e-9:0.3295e-9"))
    for lane in range(1, 5):
        assert ragged[f"gain_lane{lane}_db"] == pytest.approx(
            whole[f"gain_lane{lane}_db"], abs=0.05)


def test_pin_dbm_shifts_gain():
    values = figures(run("lane_known.dat", "--pin-dbm", "-13"))
    assert values["gain_lane1_db"] == pytest.approx(4.0, abs=0.05)


def test_environment_defaults(tmp_path):
    with open(os.path.join(CASES, "lane_known.dat")) as source:
        (tmp_path / "whole.dat").write_text(source.read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
               SIGNOFF_PIN_DBM="-13")
    command = [sys.executable, SCRIPT, "--window", WINDOW]
    values = figures(subprocess.run(command, capture_output=True, text=True,
                                    env=env, cwd=ROOT))
    assert values["gain_lane1_db"] == pytest.approx(4.0, abs=0.05)
    assert values["test_pass"] == 0b1011


def test_not_done_gives_no_lanes():
    values = figures(run("lane_not_done.dat"))
    assert values["test_done"] == 0
    assert values["lanes_ok"] == 0


# ----------------------------------------------------------------------------
# Worst case in both orders
# ----------------------------------------------------------------------------

def test_worst_lane_both_orders():
    forward = figures(run("lane_order_a.dat"))
    reverse = figures(run("lane_order_b.dat"))
    assert forward["gain_min_db"] == pytest.approx(-1.5, abs=0.05)
    assert reverse["gain_min_db"] == pytest.approx(-1.5, abs=0.05)
    assert forward["lanes_ok"] == reverse["lanes_ok"] == 3


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, fault", [
    ("lane_garbled.dat", "not numeric"),
    ("lane_truncated.dat", "fields"),
    ("lane_no_lane3.dat", "missing columns lane3"),
    ("absent.dat", "cannot read"),
])
def test_bad_input_fails(name, fault):
    result = run(name)
    assert result.returncode != 0
    assert name in result.stderr and fault in result.stderr


def test_window_outside_data_fails():
    result = run("lane_known.dat", "--window", "0.2e-9:2e-9")
    assert result.returncode != 0
    assert "outside the data" in result.stderr


def test_missing_pin_dbm_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_PIN_DBM"}
    command = [sys.executable, SCRIPT, "--dat", os.path.join(CASES, "lane_known.dat"),
               "--vdd", "1.2", "--window", WINDOW]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Cut file
# ----------------------------------------------------------------------------

def test_cut_before_exponent_fails():
    # read whole, this file gives test_done 1 and lanes_ok 4
    stderr = one_line_error(run("lane_cut_exponent.dat"))
    assert "lane_cut_exponent.dat" in stderr and "newline" in stderr


def test_last_newline_both_sides(tmp_path):
    with open(os.path.join(CASES, "lane_known.dat")) as source:
        text = source.read()
    assert text.endswith("\n")
    whole = tmp_path / "whole.dat"
    whole.write_text(text)
    cut = tmp_path / "cut.dat"
    cut.write_text(text[:-1])
    assert figures(run(str(whole)))["test_pass"] == 0b1011
    assert "newline" in one_line_error(run(str(cut)))


# ----------------------------------------------------------------------------
# Logic levels
# ----------------------------------------------------------------------------

def test_level_over_supply_fails():
    stderr = one_line_error(run("lane_level_over.dat"))
    assert "1.5 V" in stderr and "outside 0 to 1.2 V" in stderr


@pytest.mark.parametrize("name", ["pass2", "done"])
@pytest.mark.parametrize("value, inside", [
    (1.32 - 1e-6, True),
    (1.32 + 1e-6, False),
    (-0.12 + 1e-6, True),
    (-0.12 - 1e-6, False),
])
def test_level_margin_boundary(name, value, inside):
    table = known_table()
    table[name][200] = value
    if inside:
        lane_gain.check_levels(table, 1.2)
    else:
        with pytest.raises(DataError, match=name):
            lane_gain.check_levels(table, 1.2)


@pytest.mark.parametrize("vdd, inside", [("1.0910", True), ("1.0908", False)])
def test_level_margin_follows_vdd(vdd, inside):
    # the 1.2 V high is exactly 1.1 vdd at vdd = 1.0909 V
    result = run("lane_known.dat", "--vdd", vdd)
    if inside:
        assert figures(result)["test_pass"] == 0b1011
    else:
        assert "outside 0 to" in one_line_error(result)


@pytest.mark.parametrize("first, second", [(1.40, 1.45), (1.45, 1.40)])
def test_worst_level_named_in_both_orders(first, second):
    table = known_table()
    table["pass1"][100] = first
    table["done"][300] = second
    worst = "pass1" if first > second else "done"
    with pytest.raises(DataError, match=f"{worst} is 1.45 V"):
        lane_gain.check_levels(table, 1.2)


# ----------------------------------------------------------------------------
# Bad numbers
# ----------------------------------------------------------------------------

def run_bare(*options, env):
    command = [sys.executable, SCRIPT, "--dat", os.path.join(CASES, "lane_known.dat"),
               "--window", WINDOW, *options]
    return subprocess.run(command, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_VDD", "x"),
    ("SIGNOFF_VDD", "nan"),
    ("SIGNOFF_VDD", "inf"),
    ("SIGNOFF_VDD", "0"),
    ("SIGNOFF_VDD", "-1.2"),
    ("SIGNOFF_VDD", "1,2"),
    ("SIGNOFF_PIN_DBM", "x"),
    ("SIGNOFF_PIN_DBM", "nan"),
    ("SIGNOFF_PIN_DBM", "-10dBm"),
])
def test_bad_environment_value_fails(name, value):
    values = {"SIGNOFF_VDD": "1.2", "SIGNOFF_PIN_DBM": "-10"}
    values[name] = value
    stderr = one_line_error(run_bare(env=environment(**values)))
    assert name in stderr


def test_bad_directory_variable_fails(tmp_path):
    env = environment(SIGNOFF_DIR=str(tmp_path / "absent"), SIGNOFF_VDD="1.2",
                      SIGNOFF_PIN_DBM="-10")
    command = [sys.executable, SCRIPT, "--window", WINDOW]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    assert "cannot read" in one_line_error(result)


def test_options_override_bad_environment():
    env = environment(SIGNOFF_VDD="x", SIGNOFF_PIN_DBM="x")
    values = figures(run_bare("--vdd", "1.2", "--pin-dbm", "-13", env=env))
    assert values["gain_lane1_db"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("options", [
    ["--vdd", "x"],
    ["--vdd", "nan"],
    ["--vdd", "0"],
    ["--pin-dbm", "x"],
    ["--pin-dbm", "inf"],
    ["--freq", "x"],
    ["--freq", "0"],
    ["--freq", "-24e9"],
    ["--window", "a:b"],
    ["--window", "1e-9"],
    ["--window", "0:nan"],
    ["--window", "0.3e-9:0.1e-9"],
])
def test_bad_option_value_fails(options):
    result = run("lane_known.dat", *options)
    assert options[0] in one_line_error(result)
