* netlist_no_subckt.spice  base devices with no .subckt around them
XMT tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1
XMPa out inp tail tail sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XMPb mir inn tail tail sg13_lv_pmos w=30u l=0.5u ng=6 m=1
