#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sizing.py  lumped Wilkinson divider sizing
# ----------------------------------------------------------------------------

import argparse
import math


def size_divider(ways=4, z0=50.0, freq=24e9, q=14.0, rs=None):
    """Lumped pi values of one quarter-wave branch fed from a source of rs.

    The N branches in parallel must turn the Z0 lane loads into rs, so each
    branch is sqrt(N Z0 rs), which is sqrt(N) Z0 for a Z0 source.
    """
    if rs is None:
        rs = z0
    if ways < 2 or z0 <= 0 or freq <= 0 or q <= 0 or rs <= 0:
        raise ValueError("ways must be 2 or more and z0, rs, freq and q positive")
    omega = 2 * math.pi * freq
    z_branch = math.sqrt(ways * z0 * rs)
    inductance = z_branch / omega
    capacitance = 1 / (omega * z_branch)
    return {
        "z_branch_ohm": z_branch,
        "l_ph": inductance * 1e12,
        "c_lane_ff": capacitance * 1e15,
        "c_com_ff": ways * capacitance * 1e15,
        "r_star_ohm": z0,
        "r_series_ohm": omega * inductance / q,
    }


def main():
    parser = argparse.ArgumentParser(description="Size an N-way lumped Wilkinson divider.")
    parser.add_argument("--ways", type=int, default=4)
    parser.add_argument("--z0", type=float, default=50.0)
    parser.add_argument("--freq", type=float, default=24e9)
    parser.add_argument("--q", type=float, default=14.0)
    parser.add_argument("--rs", type=float, default=None,
                        help="source resistance at the common node (default z0)")
    args = parser.parse_args()
    try:
        values = size_divider(args.ways, args.z0, args.freq, args.q, args.rs)
    except ValueError as error:
        parser.error(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
