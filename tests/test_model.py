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
CASES = os.path.join(ROOT, "tests", "cases")

# divider elements with every lane different
FEED_L = 38e-12
FEED_R = 0.37
COM_G = 0.05e-3
COM_C = 295e-15
BRANCH_L = [510e-12, 530e-12, 560e-12, 545e-12]
BRANCH_R = [5.5, 5.9, 6.6, 6.2]
STUB_L = [78.8e-12, 71.2e-12, 90.4e-12, 84.6e-12]
STUB_R = [0.70, 0.61, 0.83, 0.75]
STAR_R = [75.0, 70.0, 68.0, 72.0]
STAR_C = 20e-15
LANE_G = [0.6e-3, 0.8e-3, 0.5e-3, 0.7e-3]
LANE_C = [92e-15, 60e-15, 120e-15, 83e-15]


def near(expected, rel=1e-6):
    # no absolute floor, which would pass any femtofarad or picohenry
    return pytest.approx(expected, rel=rel, abs=0)


def divider_y(freq, order=(0, 1, 2, 3), star_r=STAR_R):
    """Y of the divider, driver output first, lanes in the given order."""
    w = 2 * np.pi * freq
    # nodes: out, lanes 1 to 4, com, lane nodes 1 to 4, star
    out, com, star = 0, 5, 10
    y = np.zeros((len(freq), 11, 11), dtype=complex)

    def element(a, b, admittance):
        y[:, a, a] += admittance
        if b is not None:
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

    element(out, com, 1 / (FEED_R + 1j * w * FEED_L))
    element(com, None, COM_G + 1j * w * COM_C)
    for port, lane in enumerate(order, start=1):
        node = 5 + port
        element(com, port, 1 / (BRANCH_R[lane] + 1j * w * BRANCH_L[lane]))
        element(port, node, 1 / (STUB_R[lane] + 1j * w * STUB_L[lane]))
        element(node, None, LANE_G[lane] + 1j * w * LANE_C[lane])
        element(node, star, np.full(len(freq), 1 / star_r[lane]))
    element(star, None, 1j * w * STAR_C)
    inner = y[:, 5:, 5:]
    return y[:, :5, :5] - y[:, :5, 5:] @ np.linalg.solve(inner, y[:, 5:, :5])


def strips(order=(0, 1, 2, 3)):
    return {port: (STUB_L[lane], STUB_R[lane]) for port, lane in enumerate(order, start=1)}


def run_script(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


# ----------------------------------------------------------------------------
# core fit
# ----------------------------------------------------------------------------

def test_core_fit_gives_the_elements_back():
    fit = model.fit_core(FREQ, divider_y(FREQ), strips())
    assert fit["l_feed"] == near(FEED_L)
    assert fit["r_feed"] == near(FEED_R)
    assert fit["g_com"] == near(COM_G)
    assert fit["c_com"] == near(COM_C)
    for k in range(4):
        assert fit[f"l{k + 1}"] == near(BRANCH_L[k])
        assert fit[f"r{k + 1}"] == near(BRANCH_R[k])
        assert fit[f"l_stub{k + 1}"] == STUB_L[k]
        assert fit[f"r_stub{k + 1}"] == STUB_R[k]
        assert fit[f"rs{k + 1}"] == near(STAR_R[k])
        assert fit[f"g_lane{k + 1}"] == near(LANE_G[k])
        assert fit[f"c_lane{k + 1}"] == near(LANE_C[k])
    assert fit["c_star"] == near(STAR_C)


def test_core_fit_follows_the_lanes_in_either_order():
    order = (3, 2, 1, 0)
    fit = model.fit_core(FREQ, divider_y(FREQ, order), strips(order))
    for port, lane in enumerate(order, start=1):
        assert fit[f"l{port}"] == near(BRANCH_L[lane])
        assert fit[f"r{port}"] == near(BRANCH_R[lane])
        assert fit[f"rs{port}"] == near(STAR_R[lane])
        assert fit[f"g_lane{port}"] == near(LANE_G[lane])
        assert fit[f"c_lane{port}"] == near(LANE_C[lane])


def test_core_fit_takes_each_lanes_own_stub_out():
    # a neighbour's stub leaves the difference in the lane node's shunt
    fit = model.fit_core(FREQ, divider_y(FREQ), strips((1, 0, 3, 2)))
    assert abs(fit["g_lane3"] / LANE_G[2] - 1) > 0.3
    assert abs(fit["c_lane3"] / LANE_C[2] - 1) > 0.005


@pytest.mark.parametrize("start, stop", [(30e9, 40e9), (20e9, 24e9), (24e9, 28e9)])
def test_block_fits_refuse_a_sweep_cut_short_of_the_band(start, stop):
    freq = np.linspace(start, stop, 41)
    with pytest.raises(model.ModelError, match="22 to 26 GHz"):
        model.fit_core(freq, divider_y(freq), strips())
    with pytest.raises(model.ModelError, match="22 to 26 GHz"):
        model.fit_driver(freq, divider_y(freq)[:, :2, :2])


def test_core_fit_refuses_a_negative_star_resistor():
    y = divider_y(FREQ, star_r=[75.0, 70.0, -68.0, 72.0])
    with pytest.raises(model.ModelError, match="at or below zero"):
        model.fit_core(FREQ, y, strips())


# ----------------------------------------------------------------------------
# block runs
# ----------------------------------------------------------------------------

def test_ground_return_is_taken_out_of_a_block_run():
    resistance, inductance = 0.02, 10e-12
    y = divider_y(FREQ)
    z_return = resistance + 2j * np.pi * FREQ * inductance
    s = skrf.network.z2s(np.linalg.inv(y) + z_return[:, None, None], model.Z0)
    assert np.allclose(model.without_return(FREQ, s, resistance, inductance), y, rtol=1e-8)
    # left in, the return is not small against the divider
    assert not np.allclose(model.without_return(FREQ, s, 0, 0), y, rtol=1e-2)


@pytest.mark.parametrize("deck", ["model_driver.sp", "model_core.sp", "model_sparam.sp"])
def test_block_and_model_benches_return_vss_alike(deck):
    path = os.path.join(ROOT, "benches", deck)
    assert model.ground_return(path) == near((20e-3, 10e-12))


def test_bench_without_a_ground_return_is_refused(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\nlret vss vret 10p\n.control\nrret vret 0 20m\n.endc\n.end\n")
    with pytest.raises(model.ModelError, match="ground return"):
        model.ground_return(str(path))


def test_lane_strips_are_read_from_the_routes():
    found = model.lane_strips(os.path.join(CASES, "model_routes.spice"))
    assert found == {1: near((78.83e-12, 0.6951)), 2: near((71.20e-12, 0.6120)),
                     3: near((90.40e-12, 0.8250)), 4: near((84.60e-12, 0.7510))}


@pytest.mark.parametrize("case, message", [("model_routes_no_lane3.spice", "lane3 to cap3"),
                                           ("model_routes_garbled.spice", "llane2 has no usable value"),
                                           ("model_routes_none.spice", "No such file")])
def test_lane_strips_refuse_a_missing_or_garbled_strip(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.lane_strips(os.path.join(CASES, case))


def test_drawn_routes_have_a_strip_per_lane():
    found = model.lane_strips(os.path.join(ROOT, "spice", "routes.spice"))
    assert sorted(found) == [1, 2, 3, 4]
    assert all(20e-12 < l < 200e-12 and 0 < r < 5 for l, r in found.values())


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


def test_biquad_fit_keeps_a_port_from_going_negative_at_dc():
    # fitted as given for a transfer, held at zero for a port's own admittance
    b, a = [-0.03, 0.08, 0.03], [4.6, 0.0]
    p = 1j * FREQ / model.NORMAL_HZ
    y = model.biquad(p, b, a)
    _, b_fit, a_fit, _ = model.fit_biquad(FREQ, y, model.in_band(FREQ))
    assert b_fit == pytest.approx(b, rel=1e-6)
    assert a_fit == pytest.approx(a, rel=1e-6)
    error, b_fit, _, _ = model.fit_biquad(FREQ, y, model.in_band(FREQ), own=True)
    assert b_fit[0] == 0
    assert error < 0.1


def test_driver_fit_holds_only_the_ports_own_admittances_at_dc():
    p = 1j * FREQ / model.NORMAL_HZ
    negative = model.biquad(p, [-0.03, 0.08, 0.03], [4.6, 0.0])
    y = np.zeros((len(FREQ), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = y[:, 1, 0] = negative
    y[:, 0, 1] = 0.1 * negative
    fits = model.fit_driver(FREQ, y)
    assert fits["y11"][1][0] == 0
    assert fits["y22"][1][0] == 0
    assert fits["y21"][1][0] == pytest.approx(-0.03, rel=1e-6)
    assert fits["y12"][1][0] == pytest.approx(-0.003, rel=1e-6)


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
    # the driver's block ends where the core's routes start, feed first
    assert statements["xdrive"].split()[2] == statements["xroutes"].split()[1] == "out"
    assert statements["xroutes"].split()[2] == statements["xcore"].split()[1] == "com"


def test_blocks_meet_at_the_driver_output(tmp_path):
    model.write_blocks(ROOT, str(tmp_path))
    text = (tmp_path / "blocks.spice").read_text()
    assert ".subckt driver_alone rf_in out " in text
    assert ".subckt core_alone out lane1 lane2 lane3 lane4 " in text
    driver = text.split(".subckt driver_alone")[1].split(".ends")[0]
    assert "xroutes" not in driver and "xfeed" not in driver


def test_top_level_without_the_macro_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(model.ModelError):
        model.top_statements(str(path))


def test_bench_without_signoff_fails_on_one_line():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    assert "SIGNOFF_DIR" in one_line_error(run_script(env=env))


def test_bench_with_a_failing_block_run_fails_on_one_line(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
               SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    assert "model_driver.sp" in one_line_error(run_script(env=env))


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
