# ----------------------------------------------------------------------------
# test_plot_compression.py  lane 1 gain against input level plot
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from script_checks import one_line_error

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES  = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "plot_compression.py")
KNOWN  = os.path.join(CASES, "compression_known.txt")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_compression

# lane 1 gain in dB at -15, -12, -9 and -6 dBm, as written in compression_known.txt
KNOWN_GAINS = {
    "tt":      [4.0, 3.9, 3.5, 2.5],
    "ss_hot":  [2.6, 2.4, 2.0, 1.0],
    "ss_cold": [3.25, 3.0, 1.5, -0.5],
    "ff_cold": [5.0, 4.75, 4.25, 3.0],
}


def run(record, output):
    return subprocess.run([sys.executable, SCRIPT, str(record), str(output)],
                          capture_output=True, text=True)


def damaged(tmp_path, edit):
    with open(KNOWN) as handle:
        lines = handle.readlines()
    path = tmp_path / "record.txt"
    path.write_text("".join(edit(lines)))
    return path


def replace(old, new):
    return lambda lines: [line.replace(old, new) for line in lines]


# ----------------------------------------------------------------------------
# known answer
# ----------------------------------------------------------------------------

def test_known_gains_in_level_order():
    # ss_cold is recorded from -6 dBm down, the others from -15 dBm up
    curves = plot_compression.read_record(KNOWN)
    assert list(curves) == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    for corner, gains in KNOWN_GAINS.items():
        assert curves[corner] == pytest.approx(gains, abs=1e-9), corner


def test_plot_written(tmp_path):
    output = tmp_path / "gain.png"
    result = run(KNOWN, output)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    with open(output, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------------
# bad records
# ----------------------------------------------------------------------------

def test_missing_point_fails(tmp_path):
    stderr = one_line_error(run(os.path.join(CASES, "compression_missing.txt"), tmp_path / "gain.png"))
    assert "1 points missing, first ss_cold at -9 dBm" in stderr
    assert not (tmp_path / "gain.png").exists()


def test_garbled_line_fails(tmp_path):
    stderr = one_line_error(run(os.path.join(CASES, "compression_garbled.txt"), tmp_path / "gain.png"))
    assert "line 8" in stderr and "'2.4e' is not a number" in stderr
    assert not (tmp_path / "gain.png").exists()


@pytest.mark.parametrize("edit, fault", [
    # cut inside the line, before the gain
    (replace("lane1_pp_v=0.24, lane1_gain_db=3.9", "lane1_pp"), "line 2 is garbled"),
    (replace("lane1_gain_db=3.9", "lane1_gain=3.9"), "line 2 has no lane1_gain_db"),
    (replace("lane1_gain_db=3.9", "lane1_gain_db=none"), "'none' is not a number"),
    (replace("lane1_gain_db=3.9", "lane1_gain_db=nan"), "not finite"),
    (replace("tt pin_dbm=-12.0:", "tt pin_dbm=12.0:"), "tt at 12 dBm is not in the sweep"),
    (replace("tt pin_dbm=-12.0:", "tt pin_dbm=-15.0:"), "tt at -15 dBm is repeated"),
    (replace("power tt pin_dbm=-12.0:", "power tx pin_dbm=-12.0:"), "tx at -12 dBm is not in the sweep"),
    (replace("power tt pin_dbm=-12.0: ", "power tt pin_dbm=-12.0:"), "line 2 is garbled"),
    (lambda lines: lines[:-1] + [lines[-1].rstrip("\n")], "newline"),
    (lambda lines: [], "16 points missing"),
])
def test_damaged_record_fails(tmp_path, edit, fault):
    stderr = one_line_error(run(damaged(tmp_path, edit), tmp_path / "gain.png"))
    assert fault in stderr
    assert not (tmp_path / "gain.png").exists()


def test_missing_record_fails(tmp_path):
    assert "cannot read" in one_line_error(run(tmp_path / "absent.txt", tmp_path / "gain.png"))


def test_unwritable_output_fails(tmp_path):
    assert "absent" in one_line_error(run(KNOWN, tmp_path / "absent" / "gain.png"))
