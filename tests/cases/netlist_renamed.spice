* netlist_renamed.spice  base with every internal net renamed, devices reordered
.subckt ota inp inn vbp out vdd vss
XMNb net2 net2 vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMNa out net2 vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMT net1 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1
XMPa out inp net1 net1 sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XMPb net2 inn net1 net1 sg13_lv_pmos
+ w=30u l=0.5u ng=6 m=1
XRs net1 net3 vss rppd w=1e-6 l=3.7e-6 m=1 b=0
XCs net3 vss cap_cmim w=8e-6 l=8e-6 m=1
.ends
