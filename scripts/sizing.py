#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sizing.py  lumped Wilkinson divider sizing
# ----------------------------------------------------------------------------

import argparse
import math


def source_at_common_node(rs, cs, lfeed, freq):
    """Parallel R and C that a source of rs with cs, behind a series feed
    inductance, presents at the common node."""
    omega = 2 * math.pi * freq
    z = 1 / complex(1 / rs, omega * cs) + complex(0, omega * lfeed)
    y = 1 / z
    if y.real <= 0:
        raise ValueError("the source has no positive resistance at the common node")
    return 1 / y.real, y.imag / omega


def size_divider(ways=4, z0=50.0, freq=24e9, q=14.0, rs=None, cs=0.0, lfeed=0.0):
    """Lumped pi values of one quarter-wave branch fed from a source of rs.

    The N branches in parallel must turn the Z0 lane loads into the source
    resistance at the common node, so each branch is sqrt(N Z0 rs), which
    is sqrt(N) Z0 for a Z0 source. A feed inductance between the source and
    the common node moves both the resistance and the capacitance that the
    common node sees, and c_com_net_ff is 4C less that capacitance.
    """
    if rs is None:
        rs = z0
    if ways < 2 or z0 <= 0 or freq <= 0 or q <= 0 or rs <= 0 or cs < 0 or lfeed < 0:
        raise ValueError("ways must be 2 or more, z0, rs, freq and q positive, cs and lfeed not negative")
    omega = 2 * math.pi * freq
    rs_com, cs_com = source_at_common_node(rs, cs, lfeed, freq)
    z_branch = math.sqrt(ways * z0 * rs_com)
    inductance = z_branch / omega
    capacitance = 1 / (omega * z_branch)
    return {
        "z_branch_ohm": z_branch,
        "l_ph": inductance * 1e12,
        "c_lane_ff": capacitance * 1e15,
        "c_com_ff": ways * capacitance * 1e15,
        "rs_com_ohm": rs_com,
        "cs_com_ff": cs_com * 1e15,
        "c_com_net_ff": (ways * capacitance - cs_com) * 1e15,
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
                        help="source resistance (default z0)")
    parser.add_argument("--cs", type=float, default=0.0,
                        help="source capacitance in parallel with rs, fF")
    parser.add_argument("--lfeed", type=float, default=0.0,
                        help="feed inductance from the source to the common node, pH")
    args = parser.parse_args()
    try:
        values = size_divider(args.ways, args.z0, args.freq, args.q, args.rs,
                              args.cs * 1e-15, args.lfeed * 1e-12)
    except ValueError as error:
        parser.error(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
