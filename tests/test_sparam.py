# ----------------------------------------------------------------------------
# test_sparam.py  five-port sweep reader and figures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from script_checks import figures as printed, one_line_error

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "sparam.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, CASES)

import sparam
from gen_sparam_cases import LINE_DELAY_S, NULL_HZ, STAR_OHM

LINE     = os.path.join(CASES, "sparam_ideal_line.dat")
STAR     = os.path.join(CASES, "sparam_resistive_star.dat")
ISOLATED = os.path.join(CASES, "sparam_isolated_lanes.dat")
TANK     = os.path.join(CASES, "sparam_tank_null.dat")

LOAD_PULL_NAMES = [
    "load_pull_db", "load_pull_deg",
    "load_pull_vswr3_db", "load_pull_vswr3_deg",
    "load_pull_open_db", "load_pull_open_deg",
    "load_pull_short_db", "load_pull_short_deg",
]


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def star_s(l, k):
    """S_kl of the resistive star, every port in 50 ohm."""
    others = [STAR_OHM[m] + 50 for m in range(5) if m != l]
    conductance = sum(1 / r for r in others)
    source = 2.0
    current = source / (50 + STAR_OHM[l] + 1 / conductance)
    centre = current / conductance
    if k == l:
        port = source - 50 * current
        return 2 * port / source - 1
    return 2 * centre * 50 / (STAR_OHM[k] + 50) / source


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_matched_line_known_sparameters():
    freq, s = sparam.read_sweep(LINE)
    assert np.max(np.abs(s[:, 0, 0])) < 1e-6
    assert np.max(np.abs(s[:, 1, 1])) < 1e-6
    assert np.allclose(np.abs(s[:, 1, 0]), 1.0, atol=1e-6)
    phase = np.angle(s[:, 1, 0] * np.exp(2j * np.pi * freq * LINE_DELAY_S))
    assert np.max(np.abs(phase)) < 1e-4
    assert np.allclose(s[:, 0, 1], s[:, 1, 0], atol=1e-9)


def test_resistive_star_figures():
    freq, s = sparam.read_sweep(STAR)
    figures = sparam.figures(STAR, freq, s)
    gains = [20 * math.log10(abs(star_s(0, k))) for k in range(1, 5)]
    isolation = min(-20 * math.log10(abs(star_s(l, k)))
                    for k in range(1, 5) for l in range(1, 5) if k != l)
    assert figures["gain_min_db"] == pytest.approx(min(gains), abs=1e-3)
    assert figures["isolation_min_db"] == pytest.approx(isolation, abs=1e-3)
    assert figures["s11_24g_db"] == pytest.approx(20 * math.log10(abs(star_s(0, 0))), abs=1e-3)
    s22 = max(20 * math.log10(abs(star_s(k, k))) for k in range(1, 5))
    assert figures["s22_max_db"] == pytest.approx(s22, abs=1e-3)
    # a passive lossy network is unconditionally stable
    assert figures["mu_min"] > 1


def test_mu_of_a_known_two_port():
    # matched unilateral amplifier: mu = 1 / |S22| with S11 = S12 = 0
    s2 = np.array([[[0, 0], [3, 0.5]]], dtype=complex)
    assert sparam.mu_factor(s2)[0] == pytest.approx(2.0)
    s2 = np.array([[[0, 0.2], [3, 0.5]]], dtype=complex)
    assert sparam.mu_factor(s2)[0] == pytest.approx(1 / 1.1)


# ----------------------------------------------------------------------------
# worst cases in both orders
# ----------------------------------------------------------------------------

def test_unequal_lanes_same_worst_case_in_both_orders():
    freq, s = sparam.read_sweep(STAR)
    order = [0, 4, 3, 2, 1]
    swapped = s[:, order][:, :, order]
    first = sparam.figures(STAR, freq, s)
    second = sparam.figures(STAR, freq, swapped)
    for name in first:
        assert first[name] == pytest.approx(second[name], abs=1e-9)
    spread = sparam.imbalance(STAR, freq, s, 0.5)["imbalance_db"]
    assert spread == pytest.approx(sparam.imbalance(STAR, freq, swapped, 0.5)["imbalance_db"])
    assert spread > 0.5


def test_imbalance_within_flag():
    freq, s = sparam.read_sweep(STAR)
    spread = sparam.imbalance(STAR, freq, s, 100)["imbalance_db"]
    assert sparam.imbalance(STAR, freq, s, spread + 0.01)["within"] == 1
    assert sparam.imbalance(STAR, freq, s, spread - 0.01)["within"] == 0


def delayed_lanes(delays_s, freq=None, turns=0.0):
    """Five-port S with the input reaching lane k through a pure delay."""
    if freq is None:
        freq = np.linspace(23.8e9, 24.2e9, 5)
    s = np.zeros((len(freq), 5, 5), dtype=complex)
    for k, delay in enumerate(delays_s, start=1):
        s[:, k, 0] = 0.5 * np.exp(-2j * np.pi * (freq * delay + turns))
    return freq, s


def test_phase_and_group_delay_known_answer():
    delays = [30e-12, 30.05e-12, 29.9e-12, 30.1e-12]
    freq, s = delayed_lanes(delays)
    result = sparam.imbalance("delays", freq, s, 0.5)
    assert result["phase_max_deg"] == pytest.approx(360 * 24e9 * 0.2e-12, rel=1e-6)
    for k, delay in enumerate(delays, start=1):
        assert result[f"delay{k}_ps"] == pytest.approx(delay * 1e12, rel=1e-6)
    assert result["imbalance_db"] == pytest.approx(0, abs=1e-9)


def test_phase_spread_same_in_both_orders_and_across_the_wrap():
    delays = [30e-12, 30.05e-12, 29.9e-12, 30.1e-12]
    freq, s = delayed_lanes(delays)
    order = [0, 4, 3, 2, 1]
    swapped = s[:, order][:, :, order]
    first = sparam.imbalance("delays", freq, s, 0.5)["phase_max_deg"]
    assert sparam.imbalance("delays", freq, swapped, 0.5)["phase_max_deg"] == pytest.approx(first)
    # the lanes sit either side of +-180 degrees at 24 GHz: still 1.73 degrees apart
    turned = delays[:]
    freq, s = delayed_lanes(turned, turns=0.5 - 24e9 * 30e-12)
    assert sparam.imbalance("delays", freq, s, 0.5)["phase_max_deg"] == pytest.approx(first)


def test_group_delay_needs_points_either_side():
    freq, s = delayed_lanes([30e-12] * 4, freq=np.linspace(24e9, 24.4e9, 5))
    with pytest.raises(sparam.SweepError, match="both sides of 24 GHz"):
        sparam.imbalance("delays", freq, s, 0.5)


def test_command_line_figures():
    result = run_script("figures", STAR)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gain_min_db", "isolation_min_db", "s11_24g_db", "mu_min", "s22_max_db",
                     *LOAD_PULL_NAMES, "null_ghz", "phase_spread_deg"]


# ----------------------------------------------------------------------------
# load pull
# ----------------------------------------------------------------------------

def lanes_network(through, reflection, coupling, freq=None):
    """Five-port S flat in frequency, lanes numbered 1 to 4.

    through[k - 1] is S_k1, reflection[k - 1] is S_kk, coupling[(k, j)] is S_kj.
    """
    if freq is None:
        freq = np.linspace(21e9, 27e9, 13)
    s = np.zeros((len(freq), 5, 5), dtype=complex)
    for k in range(1, 5):
        s[:, k, 0] = through[k - 1]
        s[:, k, k] = reflection[k - 1]
    for (k, j), value in coupling.items():
        s[:, k, j] = value
    return freq, s


def every_pair(value):
    return {(k, j): value for k in range(1, 5) for j in range(1, 5) if k != j}


def reordered(s, lanes):
    """S with lane m of the new network being lane lanes[m - 1] of the old."""
    order = [0, *lanes]
    return s[:, order][:, :, order]


def test_vswr_circle():
    gammas = sparam.vswr_circle(2)
    assert len(gammas) == 16
    assert np.allclose(np.abs(gammas), 1 / 3)
    assert gammas[0] == pytest.approx(1 / 3)
    assert gammas[4] == pytest.approx(1j / 3)
    assert np.allclose(np.abs(sparam.vswr_circle(3)), 0.5)


def test_isolated_lanes_move_nothing():
    freq, s = lanes_network([0.5, 0.4j, -0.3, 0.45], [0.2, -0.3j, 0.1, 0.5], {})
    for gammas in sparam.LOAD_PULLS.values():
        assert sparam.load_pull("isolated", freq, s, gammas) == (0, 0)

    values = printed(run_script("figures", ISOLATED))
    for name in LOAD_PULL_NAMES:
        assert values[name] == 0


def test_load_pull_known_change_of_each_pair():
    # lane 1: S_21 = 0.5,  S_22 = 0;  lane 2: S_31 = 0.25j, S_33 = 0.3j;
    # S_23 = 0.1j and S_32 = 0.05j, unequal so that a swapped pair shows;
    # Gamma = j/3 on the terminated lane
    #   lane 1, lane 2 terminated: 1 + 0.1j (j/3) 0.25j / (0.5 (1 - 0.3j j/3)) = 1 - j/66
    #   lane 2, lane 1 terminated: 1 + 0.05j (j/3) 0.5 / (0.25j (1 - 0))       = 1 + j/30
    freq, s = lanes_network([0.5, 0.25j, 0.5, 0.5], [0, 0.3j, 0, 0],
                            {(1, 2): 0.1j, (2, 1): 0.05j})
    gamma = [1j / 3]
    ratio = sparam.pulled_transmission(s, gamma)
    assert ratio.shape == (len(freq), 4, 4, 1)
    assert np.allclose(ratio[:, 0, 1, 0], 1 - 1j / 66, rtol=0, atol=1e-12)
    assert np.allclose(ratio[:, 1, 0, 0], 1 + 1j / 30, rtol=0, atol=1e-12)
    assert np.allclose(ratio[:, 2:, :, 0], 1, rtol=0, atol=1e-12)

    change_db, change_deg = sparam.load_pull("pair", freq, s, gamma)
    assert change_db == pytest.approx(10 * math.log10(1 + 1 / 30 ** 2), rel=1e-9)
    assert change_deg == pytest.approx(math.degrees(math.atan(1 / 30)), rel=1e-9)


@pytest.mark.parametrize("name, change_db, change_deg", [
    # every lane pair at S_kj = 0.3, S_k1 = 0.5, S_kk = 0: a change of 0.3 Gamma
    ("load_pull",       -20 * math.log10(1 - 0.1),  math.degrees(math.atan(0.1))),
    ("load_pull_vswr3", -20 * math.log10(1 - 0.15), math.degrees(math.atan(0.15))),
    ("load_pull_open",   20 * math.log10(1 + 0.3),  0),
    ("load_pull_short", -20 * math.log10(1 - 0.3),  0),
])
def test_load_pull_known_worst_over_the_terminations(name, change_db, change_deg):
    freq, s = lanes_network([0.5] * 4, [0] * 4, every_pair(0.3))
    result = sparam.load_pull("circle", freq, s, sparam.LOAD_PULLS[name])
    assert result[0] == pytest.approx(change_db, rel=1e-9)
    assert result[1] == pytest.approx(change_deg, rel=1e-9, abs=1e-9)


def test_unequal_lanes_same_load_pull_in_both_orders():
    # lane 3 pulls lane 1 hardest; the other pairs couple four times less
    through = [0.5, 0.45, 0.4, 0.55]
    reflection = [0.1, 0.2, -0.3, 0.05]
    coupling = every_pair(0.05)
    coupling[(1, 3)] = coupling[(3, 1)] = 0.2
    freq, s = lanes_network(through, reflection, coupling)
    _, alone = lanes_network(through, reflection, {(1, 3): 0.2, (3, 1): 0.2})
    # the same lanes turned in phase, so the worst is split between dB and degrees
    _, turned = lanes_network([0.5, 0.45j, 0.4, -0.55j], [0.1, 0.2j, -0.3, 0.05j],
                              {pair: 1j * value for pair, value in coupling.items()})

    for gammas in sparam.LOAD_PULLS.values():
        worst = sparam.load_pull("unequal", freq, s, gammas)
        assert worst == pytest.approx(sparam.load_pull("alone", freq, alone, gammas), rel=1e-12)
        for network in (s, turned):
            worst = sparam.load_pull("unequal", freq, network, gammas)
            for lanes in ([4, 3, 2, 1], [3, 2, 1, 4], [2, 4, 1, 3]):
                swapped = sparam.load_pull("swapped", freq, reordered(network, lanes), gammas)
                assert swapped == pytest.approx(worst, rel=1e-12)


def test_load_pull_judges_the_band_only():
    freq = np.linspace(20e9, 28e9, 17)
    _, s = lanes_network([0.5] * 4, [0] * 4, every_pair(0.3), freq)
    s[freq < 22e9, 2, 1] = s[freq > 26e9, 2, 1] = 0.6
    assert sparam.load_pull("band", freq, s, [1])[0] == pytest.approx(20 * math.log10(1.3))


def test_lane_carrying_nothing_fails():
    freq, s = lanes_network([0.5, 0.5, 0, 0.5], [0] * 4, every_pair(0.1))
    with pytest.raises(sparam.SweepError, match="lane 3 carries nothing from rf_in"):
        sparam.load_pull("dead", freq, s, sparam.vswr_circle(2))
    stderr = one_line_error(run_script("figures", LINE))
    assert LINE in stderr and "lane 2 carries nothing from rf_in" in stderr


def test_fully_reflecting_lane_fails():
    # lane 2 open behind a lossless port: 1 - S_33 Gamma is zero
    freq, s = lanes_network([0.5] * 4, [0, 1, 0, 0], every_pair(0.1))
    with pytest.raises(sparam.SweepError, match="no finite transmission with lane 2"):
        sparam.load_pull("resonant", freq, s, sparam.LOAD_PULLS["load_pull_open"])


# ----------------------------------------------------------------------------
# isolation null and phase spread
# ----------------------------------------------------------------------------

def leaking_lanes(nulls_hz, freq=None):
    """Lanes whose pair (k, j) leaks 0.01 plus 0.02 a GHz away from its null."""
    if freq is None:
        freq = np.linspace(10e9, 40e9, 121)
    _, s = lanes_network([0.5] * 4, [0] * 4, {}, freq)
    for (k, j), null_hz in nulls_hz.items():
        s[:, k, j] = s[:, j, k] = 0.01 + 0.02 * np.abs(freq - null_hz) / 1e9
    return freq, s


@pytest.mark.parametrize("null_hz", [17e9, 24e9, 30e9])
def test_null_known_frequency(null_hz):
    freq, s = leaking_lanes({(k, j): null_hz for k, j in every_pair(0)})
    assert sparam.isolation_null_ghz("null", freq, s) == pytest.approx(null_hz / 1e9)


def test_null_between_unequal_pairs_in_both_orders():
    # lanes 1 and 2 leak least at 27 GHz, lanes 3 and 4 at 29 GHz, the rest
    # not at all: the leakier of the two is lowest halfway, at 28 GHz
    freq, s = leaking_lanes({(1, 2): 27e9, (3, 4): 29e9})
    assert sparam.isolation_null_ghz("pairs", freq, s) == pytest.approx(28)
    for lanes in ([4, 3, 2, 1], [2, 1, 4, 3], [3, 1, 4, 2]):
        assert sparam.isolation_null_ghz("pairs", freq, reordered(s, lanes)) == pytest.approx(28)


def test_null_of_the_tank_network():
    values = printed(run_script("figures", TANK))
    assert values["null_ghz"] == pytest.approx(NULL_HZ / 1e9, rel=1e-6)
    assert values["load_pull_db"] > 0


@pytest.mark.parametrize("low_hz, high_hz", [(20e9, 40e9), (10e9, 34e9)])
def test_null_needs_its_window(low_hz, high_hz):
    freq, s = leaking_lanes({(1, 2): 30e9}, np.linspace(low_hz, high_hz, 41))
    with pytest.raises(sparam.SweepError, match="isolation null needs 15 to 35 GHz"):
        sparam.isolation_null_ghz("short", freq, s)


def test_sweep_cut_before_the_null_prints_nothing(tmp_path):
    with open(TANK) as handle:
        lines = handle.readlines()
    path = tmp_path / "cut.dat"
    path.write_text("".join(rows_between(0, 30e9)(lines)))
    stderr = one_line_error(run_script("figures", str(path)))
    assert str(path) in stderr


@pytest.mark.parametrize("phases_deg, spread_deg", [
    ([10, -5, 20, 3], 25),
    ([20, 3, -5, 10], 25),
    ([179, -179, 178, -178], 4),
    ([-178, 178, -179, 179], 4),
])
def test_phase_spread_known_lane_phases(phases_deg, spread_deg):
    freq, s = lanes_network(0.5 * np.exp(1j * np.radians(phases_deg)), [0] * 4, {})
    assert sparam.phase_spread_deg("phases", freq, s) == pytest.approx(spread_deg)


def test_phase_spread_matches_imbalance_mode():
    delays = [30e-12, 30.05e-12, 29.9e-12, 30.1e-12]
    freq, s = delayed_lanes(delays)
    spread = sparam.phase_spread_deg("delays", freq, s)
    assert spread == pytest.approx(360 * 24e9 * 0.2e-12, rel=1e-6)
    assert spread == sparam.imbalance("delays", freq, s, 0.5)["phase_max_deg"]


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------

def damaged(tmp_path, edit):
    with open(STAR) as handle:
        lines = handle.readlines()
    lines = edit(lines)
    path = tmp_path / "damaged.dat"
    path.write_text("".join(lines))
    return str(path)


def test_truncated_file_fails(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2] + "\n"])
    result = run_script("figures", path)
    assert result.returncode != 0
    assert path in result.stderr and "truncated" in result.stderr
    assert result.stdout == ""


def test_short_sweep_fails(tmp_path):
    path = damaged(tmp_path, lambda lines: lines[:20])
    result = run_script("figures", path)
    assert result.returncode != 0
    assert path in result.stderr and "22 to 26 GHz" in result.stderr


def test_garbled_file_fails(tmp_path):
    def garble(lines):
        fields = lines[30].split()
        fields[7] = "1.2x3e-01"
        lines[30] = " ".join(fields) + "\n"
        return lines
    path = damaged(tmp_path, garble)
    result = run_script("figures", path)
    assert result.returncode != 0
    assert path in result.stderr and "non-numeric" in result.stderr
    assert result.stdout == ""


def test_nan_fails(tmp_path):
    def poison(lines):
        fields = lines[40].split()
        fields[3] = "nan"
        lines[40] = " ".join(fields) + "\n"
        return lines
    result = run_script("figures", damaged(tmp_path, poison))
    assert result.returncode != 0
    assert "NaN" in result.stderr


def test_missing_vector_fails(tmp_path):
    path = damaged(tmp_path, lambda lines: [line.replace("S_3_2", "S_3_9") for line in lines])
    result = run_script("figures", path)
    assert result.returncode != 0
    assert "S_3_2" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_script("figures", str(tmp_path / "none.dat"))
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_imbalance_needs_its_limit():
    result = run_script("imbalance", STAR)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# cut file
# ----------------------------------------------------------------------------

def test_last_newline_both_sides(tmp_path):
    whole = damaged(tmp_path, lambda lines: lines)
    assert run_script("figures", whole).returncode == 0
    cut = damaged(tmp_path, lambda lines: lines[:-1] + [lines[-1].rstrip("\n")])
    assert "newline" in one_line_error(run_script("figures", cut))


def test_cut_before_exponent_fails(tmp_path):
    def cut(lines):
        last = lines[-1].rstrip()
        return lines[:-1] + [last[:last.rindex("e")]]
    path = damaged(tmp_path, cut)
    stderr = one_line_error(run_script("figures", path))
    assert path in stderr and "newline" in stderr


# ----------------------------------------------------------------------------
# mu span
# ----------------------------------------------------------------------------

def rows_between(low_hz, high_hz):
    """Keep the comment, the header and the rows from low_hz to high_hz."""
    def keep(lines):
        head = [line for line in lines if line.lstrip().startswith(("#", "frequency"))]
        rows = [line for line in lines[len(head):] if low_hz <= float(line.split()[0]) <= high_hz]
        return head + rows
    return keep


def test_case_sweeps_span_mu_range():
    freq, _ = sparam.read_sweep(STAR)
    assert freq[0] == pytest.approx(0.1e9)
    assert freq[-1] == pytest.approx(100e9)


def test_sweep_cut_at_26_5_ghz_fails(tmp_path):
    path = damaged(tmp_path, rows_between(0, 26.5e9))
    stderr = one_line_error(run_script("figures", path))
    assert path in stderr and "0.1 to 100 GHz" in stderr


def test_sweep_starting_late_fails(tmp_path):
    path = damaged(tmp_path, rows_between(0.5e9, 100e9))
    assert "0.1 to 100 GHz" in one_line_error(run_script("figures", path))


@pytest.mark.parametrize("end, value, inside", [
    (0, 0.1e9 * 1.0009, True),
    (0, 0.1e9 * 1.0011, False),
    (-1, 100e9 * 0.9991, True),
    (-1, 100e9 * 0.9989, False),
])
def test_mu_span_boundary(end, value, inside):
    freq, s = sparam.read_sweep(STAR)
    freq = freq.copy()
    freq[end] = value
    if inside:
        assert sparam.figures(STAR, freq, s)["mu_min"] > 1
    else:
        with pytest.raises(sparam.SweepError, match="mu needs 0.1 to 100 GHz"):
            sparam.figures(STAR, freq, s)


def test_imbalance_needs_no_span(tmp_path):
    path = damaged(tmp_path, rows_between(21e9, 27e9))
    result = run_script("imbalance", path, "--max-db", "100")
    assert result.returncode == 0, result.stderr
    assert "imbalance_db = " in result.stdout and "within = 1" in result.stdout
    assert "mu needs" in one_line_error(run_script("figures", path))


# ----------------------------------------------------------------------------
# bad numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["x", "nan", "inf", "-0.001"])
def test_bad_imbalance_limit_fails(value):
    stderr = one_line_error(run_script("imbalance", STAR, "--max-db", value))
    assert "--max-db" in stderr


def test_imbalance_limit_of_zero_is_read():
    result = run_script("imbalance", STAR, "--max-db", "0")
    assert result.returncode == 0, result.stderr
    assert "within = 0" in result.stdout


def test_empty_imbalance_limit_fails():
    # an unset $SIGNOFF_IMBALANCE_MAX_DB leaves --max-db without its value
    assert "--max-db" in one_line_error(run_script("imbalance", STAR, "--max-db"))


def test_directory_variable_names_the_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert "sparam.dat: file not found" in one_line_error(result)
