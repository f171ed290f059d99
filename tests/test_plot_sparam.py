# ----------------------------------------------------------------------------
# test_plot_sparam.py  datasheet S-parameter plot script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "plot_sparam.py")
STAR   = os.path.join(ROOT, "tests", "cases", "sparam_resistive_star.dat")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def one_line_error(result):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.stderr


def test_plot_written(tmp_path):
    output = tmp_path / "sparam.png"
    result = run(str(output), f"tt={STAR}", f"ss_hot={STAR}")
    assert result.returncode == 0, result.stderr
    with open(output, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("sweep, fault", [
    ("tt", "is not CORNER=FILE"),
    (f"={STAR}", "is not CORNER=FILE"),
    ("tt=", "is not CORNER=FILE"),
    ("tt=absent.dat", "not found"),
])
def test_bad_sweep_fails(tmp_path, sweep, fault):
    assert fault in one_line_error(run(str(tmp_path / "sparam.png"), sweep))


def test_unwritable_output_fails(tmp_path):
    stderr = one_line_error(run(str(tmp_path / "absent" / "sparam.png"), f"tt={STAR}"))
    assert "absent" in stderr
