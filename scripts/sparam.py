#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sparam.py  five-port S-parameter figures from an ngspice sweep
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import skrf

from command_line import Parser, not_negative
from wrdata import DataError, read_text

PORTS = 5
LANES = range(1, PORTS)
BAND_HZ = (22e9, 26e9)
CENTRE_HZ = 24e9
Z0 = 50.0

# mu is judged from 0.1 to 100 GHz, each end within 0.1 % of its frequency
MU_SPAN_HZ = (0.1e9, 100e9)
SPAN_TOLERANCE = 1e-3

# the isolation null is looked for well outside the band, so a detuned one shows
NULL_WINDOW_HZ = (15e9, 35e9)
LOAD_PULL_PHASES = 16


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def read_sweep(path, ports=PORTS):
    """Frequency vector and S matrices from a wrdata file of S_i_j vectors."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: file not found")
    try:
        text = read_text(path)
    except DataError as error:
        raise SweepError(f"{path}: {error}")
    lines = [line.split() for line in text.split("\n")
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise SweepError(f"{path}: file is empty")

    header = lines[0]
    if header[0] != "frequency":
        raise SweepError(f"{path}: header does not start with 'frequency'")
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns.setdefault(name, []).append(index)

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path}: line {number} has {len(fields)} fields, "
                             f"expected {len(header)} (truncated file)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}: line {number} holds a non-numeric field")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(values)
    if not rows:
        raise SweepError(f"{path}: no data rows")
    data = np.array(rows)

    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise SweepError(f"{path}: frequencies do not rise")
    s = np.zeros((len(freq), ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            name = f"S_{i + 1}_{j + 1}"
            found = columns.get(name)
            if not found or len(found) != 2:
                raise SweepError(f"{path}: vector {name} missing or not complex")
            s[:, i, j] = data[:, found[0]] + 1j * data[:, found[1]]
    return freq, s


def network(freq, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def db(values):
    # an exact zero reads as -inf dB, which the limits judge like any other value
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def band_mask(path, freq):
    mask = (freq >= BAND_HZ[0] - 1) & (freq <= BAND_HZ[1] + 1)
    if freq[0] > BAND_HZ[0] + 1 or freq[-1] < BAND_HZ[1] - 1 or mask.sum() < 2:
        raise SweepError(f"{path}: sweep does not cover 22 to 26 GHz")
    return mask


def check_mu_span(path, freq):
    low, high = MU_SPAN_HZ
    if freq[0] > low * (1 + SPAN_TOLERANCE) or freq[-1] < high * (1 - SPAN_TOLERANCE):
        raise SweepError(f"{path}: sweep runs {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz, "
                         f"mu needs {low / 1e9:g} to {high / 1e9:g} GHz")


def at_centre(path, freq, values):
    if freq[0] > CENTRE_HZ or freq[-1] < CENTRE_HZ:
        raise SweepError(f"{path}: sweep has no point at or around 24 GHz")
    return np.interp(CENTRE_HZ, freq, values)


def mu_factor(s2):
    """Edwards-Sinsky mu of two-port S matrices, shape (n, 2, 2)."""
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def figures(path, freq, s):
    ntwk = network(freq, s)
    mask = band_mask(path, freq)
    check_mu_span(path, freq)
    sb = ntwk.s[mask]

    # the load pull runs first so that a lane carrying nothing is refused on one
    # line, before the gain and mu below read it as -inf dB with numpy warnings
    pulled = {}
    for name, gammas in LOAD_PULLS.items():
        pulled[f"{name}_db"], pulled[f"{name}_deg"] = load_pull(path, freq, s, gammas)

    gain = min(db(sb[:, k, 0]).min() for k in LANES)
    isolation = min(-db(sb[:, k, l]).max() for k in LANES for l in LANES if k != l)
    s11 = at_centre(path, freq, db(ntwk.s[:, 0, 0]))
    # the other lanes stay in their 50 ohm ports, so the two-port is a plain subnetwork
    mu = min(mu_factor(ntwk.subnetwork([0, k]).s).min() for k in LANES)
    s22 = max(db(sb[:, k, k]).max() for k in LANES)
    return {
        "gain_min_db": gain,
        "isolation_min_db": isolation,
        "s11_24g_db": s11,
        "mu_min": mu,
        "s22_max_db": s22,
        **pulled,
        "null_ghz": isolation_null_ghz(path, freq, s),
        "phase_spread_deg": phase_spread_deg(path, freq, s),
    }


# ----------------------------------------------------------------------------
# load pull
# ----------------------------------------------------------------------------

def vswr_circle(vswr, phases=LOAD_PULL_PHASES):
    """Reflections of one VSWR at equally spaced phases, the first at 0 degrees."""
    magnitude = (vswr - 1) / (vswr + 1)
    return magnitude * np.exp(2j * np.pi * np.arange(phases) / phases)


# VSWR 2 and 3 on a lane, then the lane open and the lane shorted
LOAD_PULLS = {
    "load_pull":       vswr_circle(2),
    "load_pull_vswr3": vswr_circle(3),
    "load_pull_open":  np.array([1.0 + 0j]),
    "load_pull_short": np.array([-1.0 + 0j]),
}


def pulled_transmission(s, gammas):
    """S'_k1 / S_k1 with lane j terminated in each gamma, shape (n, k, j, gamma).

    Index 0 of the k and j axes is lane 1. A lane's own entry (k = j) is 1.
    """
    lanes = list(LANES)
    gammas = np.asarray(gammas, dtype=complex)
    through = s[:, lanes, 0]
    coupling = s[:, lanes][:, :, lanes]
    reflection = s[:, lanes, lanes]

    with np.errstate(divide="ignore", invalid="ignore"):
        returned = through[:, :, None] * gammas / (1 - reflection[:, :, None] * gammas)
        ratio = 1 + coupling[..., None] * returned[:, None] / through[:, :, None, None]
    own = np.eye(len(lanes), dtype=bool)[None, :, :, None]
    return np.where(own, 1, ratio)


def load_pull(path, freq, s, gammas):
    """Largest change of a lane's transmission, in dB and degrees, 22 to 26 GHz."""
    mask = band_mask(path, freq)
    band_hz = freq[mask]
    dead = np.argwhere(s[mask][:, list(LANES), 0] == 0)
    if len(dead):
        point, lane = dead[0]
        raise SweepError(f"{path}: lane {lane + 1} carries nothing from rf_in at "
                         f"{band_hz[point] / 1e9:.4g} GHz, so its load pull is undefined")

    ratio = pulled_transmission(s[mask], gammas)
    change_db = np.abs(db(ratio))

    broken = np.argwhere(~np.isfinite(change_db))
    if len(broken):
        point, k, j, phase = broken[0]
        gamma = np.asarray(gammas, dtype=complex)[phase]
        raise SweepError(f"{path}: lane {k + 1} has no finite transmission with lane {j + 1} "
                         f"in Gamma {gamma.real:.3g}{gamma.imag:+.3g}j at "
                         f"{band_hz[point] / 1e9:.4g} GHz")
    change_deg = np.abs(np.degrees(np.angle(ratio)))
    return change_db.max(), change_deg.max()


# ----------------------------------------------------------------------------
# isolation null and phase spread
# ----------------------------------------------------------------------------

def isolation_null_ghz(path, freq, s):
    """Frequency in 15 to 35 GHz where the leakiest lane pair leaks least."""
    low, high = NULL_WINDOW_HZ
    if freq[0] > low + 1 or freq[-1] < high - 1:
        raise SweepError(f"{path}: sweep runs {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz, "
                         f"the isolation null needs {low / 1e9:g} to {high / 1e9:g} GHz")
    window = (freq >= low - 1) & (freq <= high + 1)

    lanes = list(LANES)
    others = ~np.eye(len(lanes), dtype=bool)
    leak = np.abs(s[window][:, lanes][:, :, lanes])[:, others]
    # a null at the window's edge means the isolation only rises or only falls across it
    return freq[window][np.argmin(leak.max(axis=1))] / 1e9


def phase_spread_deg(path, freq, s):
    """Largest minus smallest lane phase at 24 GHz, in degrees."""
    phases = [lane_phase_deg(s, k) for k in LANES]
    # each lane's phase is referred to lane 1 before it is unwrapped again, so a
    # wrap at +-180 degrees between two lanes reads as their true small difference
    relative = [at_centre(path, freq, np.degrees(np.unwrap(np.radians(p - phases[0]))))
                for p in phases]
    relative = [(r + 180.0) % 360.0 - 180.0 for r in relative]
    return max(relative) - min(relative)


def lane_phase_deg(s, lane):
    """Unwrapped phase of S(lane, input) in degrees over the sweep."""
    return np.degrees(np.unwrap(np.angle(s[:, lane, 0])))


def group_delay_ps(path, freq, phase_deg):
    """-d(phase)/d(omega) at 24 GHz, from the two points either side of it."""
    below = np.nonzero(freq < CENTRE_HZ)[0]
    above = np.nonzero(freq > CENTRE_HZ)[0]
    if len(below) == 0 or len(above) == 0:
        raise SweepError(f"{path}: group delay needs points on both sides of 24 GHz")
    i, j = below[-1], above[0]
    slope = (phase_deg[j] - phase_deg[i]) / (freq[j] - freq[i])
    return -slope / 360.0 * 1e12


def imbalance(path, freq, s, max_db):
    """Lane-to-lane amplitude and phase spread at 24 GHz, and each lane's group delay."""
    gains = [at_centre(path, freq, db(s[:, k, 0])) for k in LANES]
    spread = max(gains) - min(gains)
    result = {"imbalance_db": spread, "within": 1 if spread <= max_db else 0,
              "phase_max_deg": phase_spread_deg(path, freq, s)}
    for k in LANES:
        result[f"delay{k}_ps"] = group_delay_ps(path, freq, lane_phase_deg(s, k))
    return result


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main():
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sparam.dat")
    parser = Parser(description="S-parameter figures of the five-port sweep.")
    parser.add_argument("mode", nargs="?", choices=["figures", "imbalance"], default="figures")
    parser.add_argument("file", nargs="?", default=default)
    parser.add_argument("--max-db", type=not_negative, default=None)
    args = parser.parse_args()

    try:
        freq, s = read_sweep(args.file)
        if args.mode == "figures":
            result = figures(args.file, freq, s)
        else:
            if args.max_db is None:
                raise SweepError("imbalance needs --max-db")
            result = imbalance(args.file, freq, s, args.max_db)
    except SweepError as error:
        print(f"sparam.py: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
