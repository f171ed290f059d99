# ----------------------------------------------------------------------------
# test_selftest_post.py  self-test post script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from script_checks import figures, one_line_error

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "selftest_post.py")
CASES  = os.path.join(ROOT, "tests", "cases")


def run(name, *options):
    command = [sys.executable, SCRIPT, "--dat", os.path.join(CASES, name),
               "--vdd", "1.2", *options]
    return subprocess.run(command, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

# The sel and comp ramps cross mid-supply 20 ps and 50 ps after they start
KNOWN = {
    "correct":         1,
    "pass_margin_mv":  12.0,
    "fail_margin_mv":  9.0,
    "dummy_margin_mv": 15.0,
    "crossing_ns":     2.13,
    "runs":            2,
}


def test_known_answer():
    values = figures(run("selftest_known.dat"))
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, abs=0.05), name


def test_wrong_expectation_is_not_correct():
    values = figures(run("selftest_known.dat", "--expect", "0101,1010"))
    assert values["correct"] == 0
    assert values["pass_margin_mv"] < 0
    assert values["fail_margin_mv"] < 0


def test_comp_never_reversing_counts_slot():
    values = figures(run("selftest_stuck.dat"))
    assert values["correct"] == 0
    assert values["crossing_ns"] == pytest.approx(4.0, abs=0.05)


def test_dummy_reading_pass_is_not_correct():
    values = figures(run("selftest_bad_dummy.dat"))
    assert values["correct"] == 0
    assert values["dummy_margin_mv"] == pytest.approx(-5.0, abs=0.05)


def test_environment_defaults(tmp_path):
    with open(os.path.join(CASES, "selftest_known.dat")) as source:
        (tmp_path / "selftest.dat").write_text(source.read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    values = figures(subprocess.run([sys.executable, SCRIPT], capture_output=True,
                                    text=True, env=env, cwd=ROOT))
    assert values["correct"] == 1
    assert values["runs"] == 2


# ----------------------------------------------------------------------------
# Worst case in both orders
# ----------------------------------------------------------------------------

def test_worst_values_both_orders():
    forward = figures(run("selftest_known.dat"))
    reverse = figures(run("selftest_swapped.dat", "--expect", "0101,1010"))
    for name, value in KNOWN.items():
        assert forward[name] == pytest.approx(value, abs=0.05), name
        assert reverse[name] == pytest.approx(value, abs=0.05), name


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, fault", [
    ("selftest_one_run.dat", "1 runs found, 2 expected"),
    ("selftest_no_comp.dat", "missing columns comp"),
    ("selftest_garbled.dat", "fields"),
    ("absent.dat", "cannot read"),
])
def test_bad_input_fails(name, fault):
    result = run(name)
    assert result.returncode != 0
    assert name in result.stderr and fault in result.stderr


def test_more_patterns_than_runs_fails():
    result = run("selftest_known.dat", "--expect", "1010,0101,1111")
    assert result.returncode != 0


def test_bad_pattern_fails():
    result = run("selftest_known.dat", "--expect", "10a0,0101")
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Cut file
# ----------------------------------------------------------------------------

def test_last_newline_both_sides(tmp_path):
    with open(os.path.join(CASES, "selftest_known.dat")) as source:
        text = source.read()
    assert text.endswith("\n")
    whole = tmp_path / "whole.dat"
    whole.write_text(text)
    cut = tmp_path / "cut.dat"
    cut.write_text(text[:-1])
    assert figures(run(str(whole)))["correct"] == 1
    assert "newline" in one_line_error(run(str(cut)))


def test_cut_before_exponent_fails(tmp_path):
    with open(os.path.join(CASES, "selftest_known.dat")) as source:
        text = source.read()
    cut = tmp_path / "cut.dat"
    cut.write_text(text[:text.rindex("e")])
    assert "newline" in one_line_error(run(str(cut)))


# ----------------------------------------------------------------------------
# Bad numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["x", "nan", "inf", "0", "-1.2", "1,2"])
def test_bad_vdd_variable_fails(value):
    env = {key: item for key, item in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_VDD"] = value
    command = [sys.executable, SCRIPT, "--dat", os.path.join(CASES, "selftest_known.dat")]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    assert "SIGNOFF_VDD" in one_line_error(result)


def test_vdd_option_overrides_bad_variable():
    env = dict(os.environ, SIGNOFF_VDD="x")
    command = [sys.executable, SCRIPT, "--dat", os.path.join(CASES, "selftest_known.dat"),
               "--vdd", "1.2"]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    assert figures(result)["correct"] == 1


@pytest.mark.parametrize("options", [
    ["--vdd", "x"],
    ["--vdd", "nan"],
    ["--vdd", "-1"],
    ["--expect", "10a0,0101"],
    ["--expect", ""],
])
def test_bad_option_value_fails(options):
    assert options[0] in one_line_error(run("selftest_known.dat", *options))
