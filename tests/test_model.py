# ----------------------------------------------------------------------------
# test_model.py  model fits, comparison and band table
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest
import skrf

from script_checks import one_line_error, write_sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "model.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model

FREQ = np.linspace(20e9, 28e9, 81)

# divider elements with every lane different
BRANCH_L = [580e-12, 600e-12, 560e-12, 590e-12]
BRANCH_R = [6.2, 6.5, 5.9, 6.3]
STAR_R = [58.0, 62.0, 55.0, 58.0]
STAR_C = 7e-15
LANE_G = [0.6e-3, 0.8e-3, 0.5e-3, 0.6e-3]
LANE_C = [92e-15, 60e-15, 120e-15, 92e-15]
COM_G = 0.05e-3
COM_C = 218e-15


def divider_y(freq, order=(0, 1, 2, 3)):
    """Y matrix of the divider, common node first, lanes in the given order."""
    w = 2 * np.pi * freq
    y = np.zeros((len(freq), 6, 6), dtype=complex)
    for port, lane in enumerate(order, start=1):
        branch = 1 / (BRANCH_R[lane] + 1j * w * BRANCH_L[lane])
        y[:, 0, 0] += branch
        y[:, port, port] += branch
        y[:, 0, port] -= branch
        y[:, port, 0] -= branch
        y[:, port, port] += LANE_G[lane] + 1j * w * LANE_C[lane]
        star = 1 / STAR_R[lane]
        y[:, port, port] += star
        y[:, 5, 5] += star
        y[:, port, 5] -= star
        y[:, 5, port] -= star
    y[:, 5, 5] += 1j * w * STAR_C
    y[:, 0, 0] += COM_G + 1j * w * COM_C
    return y[:, :5, :5] - y[:, :5, 5:] @ y[:, 5:, :5] / y[:, 5:, 5:]


def run_script(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


# ----------------------------------------------------------------------------
# core fit
# ----------------------------------------------------------------------------

def test_core_fit_gives_the_elements_back():
    fit = model.fit_core(FREQ, skrf.network.y2s(divider_y(FREQ), model.Z0))
    for k in range(4):
        assert fit[f"l{k + 1}"] == pytest.approx(BRANCH_L[k], rel=1e-6)
        assert fit[f"r{k + 1}"] == pytest.approx(BRANCH_R[k], rel=1e-6)
        assert fit[f"rs{k + 1}"] == pytest.approx(STAR_R[k], rel=1e-3)
        assert fit[f"g_lane{k + 1}"] == pytest.approx(LANE_G[k], rel=1e-2)
        assert fit[f"c_lane{k + 1}"] == pytest.approx(LANE_C[k], rel=1e-3)
    assert fit["c_star"] == pytest.approx(STAR_C, rel=2e-2)
    assert fit["g_com"] == pytest.approx(COM_G, rel=1e-3)
    assert fit["c_com"] == pytest.approx(COM_C, rel=1e-3)


def test_core_fit_follows_the_lanes_in_either_order():
    order = (3, 2, 1, 0)
    fit = model.fit_core(FREQ, skrf.network.y2s(divider_y(FREQ, order), model.Z0))
    for port, lane in enumerate(order, start=1):
        assert fit[f"c_lane{port}"] == pytest.approx(LANE_C[lane], rel=1e-3)
        assert fit[f"rs{port}"] == pytest.approx(STAR_R[lane], rel=1e-3)


def test_core_fit_refuses_a_sweep_outside_the_band():
    freq = np.linspace(30e9, 40e9, 21)
    with pytest.raises(model.ModelError):
        model.fit_core(freq, skrf.network.y2s(divider_y(freq), model.Z0))


# ----------------------------------------------------------------------------
# driver fit
# ----------------------------------------------------------------------------

def test_biquad_fit_gives_a_known_biquad_back():
    b, a = [0.14, -0.004, 0.0002], [0.14, 0.02]
    p = 1j * FREQ / model.NORMAL_HZ
    y = model.biquad(p, b, a)
    error, b_fit, a_fit, order = model.fit_biquad(FREQ, y, model.in_band(FREQ))
    assert order == (2, 2)
    assert error < 1e-9
    assert b_fit == pytest.approx(b, rel=1e-6)
    assert a_fit == pytest.approx(a, rel=1e-6)


def test_biquad_fit_keeps_its_poles_stable():
    # a right-half-plane pole pair is refused in favour of a stable lower order
    p = 1j * FREQ / model.NORMAL_HZ
    y = model.biquad(p, [0.02, 0.01, 0.0], [-0.3, 0.05])
    _, _, a_fit, _ = model.fit_biquad(FREQ, y, model.in_band(FREQ))
    assert all(value >= 0 for value in a_fit)


# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------

def lanes_s(gains_db):
    s = np.zeros((len(FREQ), 5, 5), dtype=complex)
    for k, gain in enumerate(gains_db, start=1):
        s[:, k, 0] = 10 ** (gain / 20)
    s[:, 0, 0] = 0.1
    s[:, 1:, 1:] += 0.01
    return FREQ, s


@pytest.mark.parametrize("swap", [False, True])
def test_comparison_takes_the_worst_lane_in_either_order(swap):
    model_gains = [4.0, 3.0, 3.5, 3.9]
    transistor_gains = [4.1, 3.6, 3.5, 3.9]
    first, second = lanes_s(model_gains), lanes_s(transistor_gains)
    if swap:
        first, second = second, first
    result = model.compare(first, second)
    assert result["gain_error_db"] == pytest.approx(0.6, abs=1e-9)
    assert result["model_gain_db"] == pytest.approx(3.5 if swap else 3.0, abs=1e-9)
    assert result["transistor_gain_db"] == pytest.approx(3.0 if swap else 3.5, abs=1e-9)
    assert result["model_isolation_db"] == pytest.approx(40.0, abs=1e-9)


# ----------------------------------------------------------------------------
# blocks and command line
# ----------------------------------------------------------------------------

def test_top_level_blocks_are_found():
    statements = model.top_statements(os.path.join(ROOT, "spice", "quadsplit.spice"))
    for name in model.DRIVER_BLOCK + model.CORE_BLOCK:
        assert name in statements
    assert statements["xl1"].split()[1:3] == ["com", "lane1"]


def test_top_level_without_the_macro_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(model.ModelError):
        model.top_statements(str(path))


def test_bench_without_signoff_fails_on_one_line():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    assert "SIGNOFF_DIR" in one_line_error(run_script(env=env))


def band_run(folder, model_gains, transistor_gains, points=81):
    freq, s = lanes_s(model_gains)
    write_sweep(folder / "model.dat", freq[:points], s[:points])
    write_sweep(folder / "sparam.dat", *lanes_s(transistor_gains))
    return f"tt={folder}"


@pytest.mark.parametrize("swap", [False, True])
def test_band_table_reads_a_whole_sweep(tmp_path, swap):
    model_gains, transistor_gains = [4.0, 3.0, 3.5, 3.9], [4.1, 3.6, 3.5, 3.9]
    if swap:
        model_gains, transistor_gains = transistor_gains, model_gains
    result = run_script("band", band_run(tmp_path, model_gains, transistor_gains))
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if not line.startswith("#")]
    assert len(rows) == 17
    expected = ["3.500", "3.000"] if swap else ["3.000", "3.500"]
    assert rows[8][:5] == ["tt", "24.0", *expected, "0.600"]


def test_band_table_refuses_a_cut_sweep(tmp_path):
    run = band_run(tmp_path, [4.0, 3.0, 3.5, 3.9], [4.0, 3.0, 3.5, 3.9], points=60)
    assert "81 points" in one_line_error(run_script("band", run))


def test_band_table_refuses_a_run_without_transistors(tmp_path):
    run = band_run(tmp_path, [4.0, 3.0, 3.5, 3.9], [4.0, 3.0, 3.5, 3.9])
    os.remove(tmp_path / "sparam.dat")
    assert "sparam.dat" in one_line_error(run_script("band", run))
