# ----------------------------------------------------------------------------
# test_touchstone.py  Touchstone writer for the five-port sweeps
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest
import skrf

from script_checks import one_line_error, write_sweep

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES  = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "touchstone.py")
LINE   = os.path.join(CASES, "sparam_ideal_line.dat")
sys.path.insert(0, CASES)

from gen_sparam_cases import LINE_DELAY_S

PORT_NAMES = ["rf_in", "lane1", "lane2", "lane3", "lane4"]
CASE_POINTS = "100"


def run(outdir, *sweeps, points=CASE_POINTS):
    command = [sys.executable, SCRIPT, str(outdir), *sweeps]
    if points is not None:
        command += ["--points", points]
    return subprocess.run(command, capture_output=True, text=True)


def written(outdir):
    if not os.path.isdir(outdir):
        return []
    return sorted(os.listdir(outdir))


def damaged(tmp_path, edit):
    with open(LINE) as handle:
        lines = handle.readlines()
    path = tmp_path / "damaged.dat"
    path.write_text("".join(edit(lines)))
    return str(path)


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_matched_line_read_back(tmp_path):
    result = run(tmp_path, f"tt={LINE}")
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == ["quadsplit_tt.s5p"]

    ntwk = skrf.Network(str(tmp_path / "quadsplit_tt.s5p"))
    assert ntwk.nports == 5
    assert np.all(ntwk.z0 == 50)
    assert len(ntwk.f) == 100
    assert ntwk.f[0] == pytest.approx(0.1e9)
    assert ntwk.f[-1] == pytest.approx(100e9)

    # port 1 to port 2 through the line, every other entry zero
    expect = np.zeros((len(ntwk.f), 5, 5), dtype=complex)
    expect[:, 1, 0] = expect[:, 0, 1] = np.exp(-2j * np.pi * ntwk.f * LINE_DELAY_S)
    assert np.max(np.abs(ntwk.s - expect)) < 1e-6


def test_entries_keep_their_ports(tmp_path):
    # every entry distinct, S_ij = i + j/10 scaled by a phase, so a swap or
    # transpose of any two ports changes the file
    freq = np.linspace(0.1e9, 100e9, 100)
    s = np.array([[[(i + j / 10) / 10 * np.exp(1j * point / 50e9) for j in range(1, 6)]
                   for i in range(1, 6)] for point in freq])
    path = tmp_path / "distinct.dat"
    write_sweep(path, freq, s)

    outdir = tmp_path / "out"
    result = run(outdir, f"ss_hot={path}")
    assert result.returncode == 0, result.stderr
    ntwk = skrf.Network(str(outdir / "quadsplit_ss_hot.s5p"))
    for i in range(1, 6):
        for j in range(1, 6):
            value = (i + j / 10) / 10 * np.exp(1j * ntwk.f / 50e9)
            assert np.max(np.abs(ntwk.s[:, i - 1, j - 1] - value)) < 1e-7, f"S_{i}_{j}"


def test_comment_lines_name_ports_corner_and_source(tmp_path):
    assert run(tmp_path, f"ff_cold={LINE}").returncode == 0
    path = tmp_path / "quadsplit_ff_cold.s5p"
    comments = [line for line in path.read_text().splitlines() if line.startswith("!")]
    text = "\n".join(comments)
    assert "corner ff_cold" in text
    assert LINE in text
    assert "scripts/touchstone.py" in text and "do not edit" in text
    assert "1 rf_in, 2 lane1, 3 lane2, 4 lane3, 5 lane4" in text
    assert skrf.Network(str(path)).port_names == PORT_NAMES


def test_one_file_per_corner(tmp_path):
    result = run(tmp_path, f"tt={LINE}", f"ss_cold={LINE}")
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == ["quadsplit_ss_cold.s5p", "quadsplit_tt.s5p"]
    assert "corner ss_cold" in (tmp_path / "quadsplit_ss_cold.s5p").read_text()


# ----------------------------------------------------------------------------
# bad input writes nothing
# ----------------------------------------------------------------------------

def test_truncated_file_fails(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2] + "\n"])
    stderr = one_line_error(run(tmp_path / "out", f"tt={path}"))
    assert path in stderr and "truncated" in stderr
    assert written(tmp_path / "out") == []


def test_cut_without_newline_fails(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:-1] + [lines[-1].rstrip("\n")])
    assert "newline" in one_line_error(run(tmp_path / "out", f"tt={path}"))
    assert written(tmp_path / "out") == []


def test_garbled_file_fails(tmp_path):
    def garble(lines):
        fields = lines[30].split()
        fields[7] = "9.9x7e-01"
        lines[30] = " ".join(fields) + "\n"
        return lines
    path = damaged(tmp_path, garble)
    stderr = one_line_error(run(tmp_path / "out", f"tt={path}"))
    assert path in stderr and "non-numeric" in stderr
    assert written(tmp_path / "out") == []


def test_missing_vector_fails(tmp_path):
    path = damaged(tmp_path, lambda lines: [line.replace("S_4_5", "S_4_9") for line in lines])
    assert "S_4_5" in one_line_error(run(tmp_path / "out", f"tt={path}"))
    assert written(tmp_path / "out") == []


def test_short_sweep_fails(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:-3])
    assert "97 points, 100 expected" in one_line_error(run(tmp_path / "out", f"tt={path}"))
    assert written(tmp_path / "out") == []


def test_default_count_refuses_the_short_case(tmp_path):
    stderr = one_line_error(run(tmp_path / "out", f"tt={LINE}", points=None))
    assert "100 points, 1000 expected" in stderr
    assert written(tmp_path / "out") == []


def test_sweep_off_span_fails(tmp_path):
    def scale(lines):
        head = [line for line in lines if line.lstrip().startswith(("#", "frequency"))]
        rows = []
        for line in lines[len(head):]:
            fields = line.split()
            fields[0] = f"{float(fields[0]) * 0.5:.8e}"
            rows.append(" ".join(fields) + "\n")
        return head + rows
    path = damaged(tmp_path, scale)
    stderr = one_line_error(run(tmp_path / "out", f"tt={path}"))
    assert "0.05 to 50 GHz" in stderr
    assert written(tmp_path / "out") == []


def test_bad_second_sweep_writes_no_file(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:-1] + [lines[-1][:30] + "\n"])
    one_line_error(run(tmp_path / "out", f"tt={LINE}", f"ss_hot={path}"))
    assert written(tmp_path / "out") == []


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sweep, fault", [
    ("tt", "is not CORNER=FILE"),
    (f"={LINE}", "is not CORNER=FILE"),
    ("tt=", "is not CORNER=FILE"),
    (f"t/t={LINE}", "is not CORNER=FILE"),
    ("tt=absent.dat", "not found"),
])
def test_bad_sweep_argument_fails(tmp_path, sweep, fault):
    assert fault in one_line_error(run(tmp_path / "out", sweep))
    assert written(tmp_path / "out") == []


def test_repeated_corner_fails(tmp_path):
    stderr = one_line_error(run(tmp_path / "out", f"tt={LINE}", f"tt={LINE}"))
    assert "tt given twice" in stderr
    assert written(tmp_path / "out") == []


def test_unwritable_folder_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    stderr = one_line_error(run(blocker / "out", f"tt={LINE}"))
    assert str(blocker) in stderr
