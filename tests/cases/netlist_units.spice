* netlist_units.spice  base with its sizes written in other units
.subckt ota inp inn vbp out vdd vss
XMT tail vbp vdd vdd sg13_lv_pmos w=20e-6 l=1e-6 ng=4 m=1
XMPa out inp tail tail sg13_lv_pmos w=3e-5 l=500n ng=6 m=1.0
XMPb mir inn tail tail sg13_lv_pmos w=30.0u l=0.5um ng=6 m=1
XMNa out mir vss vss sg13_lv_nmos w=4e-6 l=1u ng=1 m=1
XMNb mir mir vss vss sg13_lv_nmos w=4000n l=1u ng=1 m=1
XRs tail mid vss rppd w=1u l=3.7u m=1 b=0
XCs mid vss cap_cmim w=8u l=0.008m m=1
.ends
