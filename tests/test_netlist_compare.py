# ----------------------------------------------------------------------------
# test_netlist_compare.py  device-for-device netlist compare
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from script_checks import one_line_error

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT    = os.path.join(ROOT, "scripts", "netlist_compare.py")
CASES     = os.path.join(ROOT, "tests", "cases")
BUILT     = os.path.join(ROOT, "build", "xschem")
REFERENCE = os.path.join(CASES, "leaf_netlists")
LEAVES    = ["driver", "bias", "wpd4_rc", "peakdet", "tgmux", "comp"]


def case(name):
    return os.path.join(CASES, f"netlist_{name}.spice")


def run(first, second, *options):
    command = [sys.executable, SCRIPT, first, second, *options]
    return subprocess.run(command, capture_output=True, text=True)


def same(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "same netlist" in result.stdout
    return result.stdout


def differences(result):
    """The difference lines of a run that found some."""
    assert result.returncode != 0
    assert result.stderr == ""
    lines = result.stdout.strip().splitlines()
    assert lines
    return lines


# ----------------------------------------------------------------------------
# Same netlist
# ----------------------------------------------------------------------------

def test_same_file_passes():
    assert "7 devices" in same(run(case("base"), case("base")))


def test_renamed_internal_nets_pass_both_orders():
    same(run(case("base"), case("renamed")))
    same(run(case("renamed"), case("base")))


def test_units_compared_as_values():
    same(run(case("base"), case("units")))


def test_named_subckt_of_a_larger_file(tmp_path):
    with open(case("base")) as source:
        text = source.read()
    other = text.replace(".subckt ota", ".subckt other").replace("w=4u", "w=5u")
    path = tmp_path / "two.spice"
    path.write_text(other + text)
    same(run(case("base"), str(path), "--subckt", "ota"))
    assert differences(run(case("base"), str(path)))


# ----------------------------------------------------------------------------
# Differences
# ----------------------------------------------------------------------------

def test_swapped_pins_fail():
    lines = differences(run(case("base"), case("swapped")))
    assert all(line.startswith("ota: ") for line in lines)
    assert any("XRs pin 1" in line for line in lines)


def test_drain_and_source_swapped_fail():
    lines = differences(run(case("base"), case("drain_source")))
    assert any("XMNa pin 1 is on out" in line and "on vss" in line for line in lines)
    assert any("XMNa pin 3 is on vss" in line and "on out" in line for line in lines)


def test_changed_width_fails():
    lines = differences(run(case("base"), case("width")))
    assert len(lines) == 1
    assert "XMPb w is 30u" in lines[0] and "32u" in lines[0]


@pytest.mark.parametrize("first, second, only_in", [
    ("base", "missing", "base"),
    ("missing", "base", "base"),
])
def test_missing_device_fails_both_orders(first, second, only_in):
    lines = differences(run(case(first), case(second)))
    assert lines == [f"ota: XCs only in {case(only_in)}"]


@pytest.mark.parametrize("first, second", [("base", "merged"), ("merged", "base")])
def test_merged_nets_fail_both_orders(first, second):
    lines = differences(run(case(first), case(second)))
    assert any("is both mir and mid" in line for line in lines)


def test_port_order_fails():
    lines = differences(run(case("base"), case("ports")))
    assert lines == [f"ota: ports are 'inp inn vbp out vdd vss' in {case('base')} "
                     f"and 'inn inp vbp out vdd vss' in {case('ports')}"]


@pytest.mark.parametrize("old, new, fault", [
    ("XCs mid vss cap_cmim", "XCs mid vss cap_rfcmim", "XCs is cap_cmim"),
    ("ng=6 m=1\nXMNa", "ng=6\nXMNa", "XMPb m=1 only in"),
    (".subckt ota", ".subckt ota2", "subckt is ota"),
    ("XMNb mir mir vss vss", "XMNb mir mir vdd vss", "XMNb pin 3 is on vss"),
    ("XMT tail vbp vdd vdd", "XMT tail vbp vdd", "XMT has 4 pins"),
    ("XMT tail", "XMT0 tail", "XMT only in"),
])
def test_other_changes_fail(tmp_path, old, new, fault):
    with open(case("base")) as source:
        text = source.read()
    assert old in text
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(old, new, 1))
    assert any(fault in line for line in differences(run(case("base"), str(path))))


def test_internal_net_against_a_port_fails(tmp_path):
    with open(case("base")) as source:
        text = source.read()
    path = tmp_path / "tied.spice"
    path.write_text(text.replace("XCs mid vss", "XCs out vss"))
    differences(run(case("base"), str(path)))


# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, fault", [
    ("garbled", "line 9 has an unbalanced brace"),
    ("truncated", "no .ends for ota (file cut short)"),
    ("no_subckt", "no .subckt"),
    ("absent", "cannot read"),
])
@pytest.mark.parametrize("order", ["first", "second"])
def test_bad_file_fails_with_one_line(name, fault, order):
    files = [case("base"), case(name)]
    if order == "first":
        files.reverse()
    stderr = one_line_error(run(*files))
    assert case(name) in stderr and fault in stderr


@pytest.mark.parametrize("text, fault", [
    ("", "empty file"),
    ("\n* only a comment line\n\n", "no .subckt"),
    (".subckt ota a b\nXR1 a b rppd w=\nXC1 a b cap_cmim\n.ends\n", "bad parameter"),
    (".subckt ota a b\nXR1 rppd\n.ends\n", "no nodes or no model"),
    (".subckt ota a b\n%%% a b\n.ends\n", "not a device line"),
    (".subckt ota a b\nXR1 a b rppd\nXR1 a b rppd\n.ends\n", "repeats the device XR1"),
    (".subckt ota a b\n.subckt inner a\n.ends\n", "inside ota"),
    ("+ w=1u\n.subckt ota a b\n.ends\n", "continues nothing"),
])
def test_garbled_text_fails_with_one_line(tmp_path, text, fault):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    assert fault in one_line_error(run(case("base"), str(path)))


def test_binary_file_fails_with_one_line(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\x00\xff\xfe.subckt\x00")
    assert "not a text file" in one_line_error(run(case("base"), str(path)))


# ----------------------------------------------------------------------------
# Leaf sheets against their references
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_netlist_matches_reference(cell):
    built = os.path.join(BUILT, f"{cell}.spice")
    if not os.path.isfile(built):
        pytest.fail(f"{built} is missing: make netlists must run first")
    result = run(os.path.join(REFERENCE, f"{cell}.spice"), built)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"{cell}: same netlist")
