* netlist_swapped.spice  base with the two ends of XRs swapped
.subckt ota inp inn vbp out vdd vss
XMT tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1
XMPa out inp tail tail sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XMPb mir inn tail tail sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XMNa out mir vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMNb mir mir vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XRs mid tail vss rppd w=1e-6 l=3.7e-6 m=1 b=0
XCs mid vss cap_cmim w=8e-6 l=8e-6 m=1
.ends
