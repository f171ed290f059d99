v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgmux.sch  5:1 transmission-gate test mux} -700 -300 0 0 0.4 0.4 {}
T {operating points at tt (1.20 V, 27 C) with test_en high, sel1 high and -10 dBm in} -700 -240 0 0 0.2 0.2 {layer=10}
T {Each gate is 2/0.13 um a side: 0.3 kohm on the comparator's
0.1 pF input settles 1 mV in well under 1 ns, with little
charge kicked back into the 1.35 pF holds} 460 200 0 0 0.2 0.2 {}
T {minimum inverters, each
loaded by one 2/0.13 um gate} -100 -60 0 0 0.2 0.2 {}
T {dummy (rest input)} -700 10 0 0 0.3 0.3 {}
T {lane 1} -700 450 0 0 0.3 0.3 {}
T {lane 2} -700 890 0 0 0.3 0.3 {}
T {lane 3} -700 1330 0 0 0.3 0.3 {}
T {lane 4} -700 1770 0 0 0.3 0.3 {}
T {0 V} -680 150 0 0 0.2 0.2 {layer=10}
T {1.20 V} 100 100 0 0 0.2 0.2 {layer=10}
T {0.32 V} -680 250 0 0 0.2 0.2 {layer=10}
T {1.20 V} -680 590 0 0 0.2 0.2 {layer=10}
T {0 V} 100 540 0 0 0.2 0.2 {layer=10}
T {0.40 V} -680 690 0 0 0.2 0.2 {layer=10}
T {0 V} -680 1030 0 0 0.2 0.2 {layer=10}
T {1.20 V} 100 980 0 0 0.2 0.2 {layer=10}
T {0.40 V} -680 1130 0 0 0.2 0.2 {layer=10}
T {0 V} -680 1470 0 0 0.2 0.2 {layer=10}
T {1.20 V} 100 1420 0 0 0.2 0.2 {layer=10}
T {0.40 V} -680 1570 0 0 0.2 0.2 {layer=10}
T {0 V} -680 1910 0 0 0.2 0.2 {layer=10}
T {1.20 V} 100 1860 0 0 0.2 0.2 {layer=10}
T {0.40 V} -680 2010 0 0 0.2 0.2 {layer=10}
T {0.40 V, lane 1 passed to
the comparator} 620 1290 0 0 0.2 0.2 {layer=10}
N -700 280 20 280 {lab=in0}
N 20 280 320 280 {lab=in0}
N 20 280 20 310 {lab=in0}
N 320 280 320 310 {lab=in0}
N 20 370 20 400 {lab=out}
N 320 370 320 400 {lab=out}
N 20 400 320 400 {lab=out}
N 320 400 600 400 {lab=out}
N -700 180 -300 180 {lab=sel0}
N -300 80 -300 180 {lab=sel0}
N -300 180 -300 340 {lab=sel0}
N -300 340 -20 340 {lab=sel0}
N -260 110 -260 130 {}
N -260 130 -260 150 {}
N -260 130 400 130 {}
N 400 130 400 340 {}
N 400 340 360 340 {}
N -260 50 -260 30 {lab=vdd}
N -260 80 -250 80 {lab=vdd}
N -250 80 -250 30 {lab=vdd}
N -260 30 -250 30 {lab=vdd}
N -260 210 -260 230 {lab=vss}
N -260 180 -250 180 {lab=vss}
N -250 180 -250 230 {lab=vss}
N -260 230 -250 230 {lab=vss}
N 20 340 120 340 {lab=vss}
N 220 340 320 340 {lab=vdd}
N -700 720 20 720 {lab=in1}
N 20 720 320 720 {lab=in1}
N 20 720 20 750 {lab=in1}
N 320 720 320 750 {lab=in1}
N 20 810 20 840 {lab=out}
N 320 810 320 840 {lab=out}
N 20 840 320 840 {lab=out}
N 320 840 600 840 {lab=out}
N -700 620 -300 620 {lab=sel1}
N -300 520 -300 620 {lab=sel1}
N -300 620 -300 780 {lab=sel1}
N -300 780 -20 780 {lab=sel1}
N -260 550 -260 570 {}
N -260 570 -260 590 {}
N -260 570 400 570 {}
N 400 570 400 780 {}
N 400 780 360 780 {}
N -260 490 -260 470 {lab=vdd}
N -260 520 -250 520 {lab=vdd}
N -250 520 -250 470 {lab=vdd}
N -260 470 -250 470 {lab=vdd}
N -260 650 -260 670 {lab=vss}
N -260 620 -250 620 {lab=vss}
N -250 620 -250 670 {lab=vss}
N -260 670 -250 670 {lab=vss}
N 20 780 120 780 {lab=vss}
N 220 780 320 780 {lab=vdd}
N -700 1160 20 1160 {lab=in2}
N 20 1160 320 1160 {lab=in2}
N 20 1160 20 1190 {lab=in2}
N 320 1160 320 1190 {lab=in2}
N 20 1250 20 1280 {lab=out}
N 320 1250 320 1280 {lab=out}
N 20 1280 320 1280 {lab=out}
N 320 1280 600 1280 {lab=out}
N -700 1060 -300 1060 {lab=sel2}
N -300 960 -300 1060 {lab=sel2}
N -300 1060 -300 1220 {lab=sel2}
N -300 1220 -20 1220 {lab=sel2}
N -260 990 -260 1010 {}
N -260 1010 -260 1030 {}
N -260 1010 400 1010 {}
N 400 1010 400 1220 {}
N 400 1220 360 1220 {}
N -260 930 -260 910 {lab=vdd}
N -260 960 -250 960 {lab=vdd}
N -250 960 -250 910 {lab=vdd}
N -260 910 -250 910 {lab=vdd}
N -260 1090 -260 1110 {lab=vss}
N -260 1060 -250 1060 {lab=vss}
N -250 1060 -250 1110 {lab=vss}
N -260 1110 -250 1110 {lab=vss}
N 20 1220 120 1220 {lab=vss}
N 220 1220 320 1220 {lab=vdd}
N -700 1600 20 1600 {lab=in3}
N 20 1600 320 1600 {lab=in3}
N 20 1600 20 1630 {lab=in3}
N 320 1600 320 1630 {lab=in3}
N 20 1690 20 1720 {lab=out}
N 320 1690 320 1720 {lab=out}
N 20 1720 320 1720 {lab=out}
N 320 1720 600 1720 {lab=out}
N -700 1500 -300 1500 {lab=sel3}
N -300 1400 -300 1500 {lab=sel3}
N -300 1500 -300 1660 {lab=sel3}
N -300 1660 -20 1660 {lab=sel3}
N -260 1430 -260 1450 {}
N -260 1450 -260 1470 {}
N -260 1450 400 1450 {}
N 400 1450 400 1660 {}
N 400 1660 360 1660 {}
N -260 1370 -260 1350 {lab=vdd}
N -260 1400 -250 1400 {lab=vdd}
N -250 1400 -250 1350 {lab=vdd}
N -260 1350 -250 1350 {lab=vdd}
N -260 1530 -260 1550 {lab=vss}
N -260 1500 -250 1500 {lab=vss}
N -250 1500 -250 1550 {lab=vss}
N -260 1550 -250 1550 {lab=vss}
N 20 1660 120 1660 {lab=vss}
N 220 1660 320 1660 {lab=vdd}
N -700 2040 20 2040 {lab=in4}
N 20 2040 320 2040 {lab=in4}
N 20 2040 20 2070 {lab=in4}
N 320 2040 320 2070 {lab=in4}
N 20 2130 20 2160 {lab=out}
N 320 2130 320 2160 {lab=out}
N 20 2160 320 2160 {lab=out}
N 320 2160 600 2160 {lab=out}
N -700 1940 -300 1940 {lab=sel4}
N -300 1840 -300 1940 {lab=sel4}
N -300 1940 -300 2100 {lab=sel4}
N -300 2100 -20 2100 {lab=sel4}
N -260 1870 -260 1890 {}
N -260 1890 -260 1910 {}
N -260 1890 400 1890 {}
N 400 1890 400 2100 {}
N 400 2100 360 2100 {}
N -260 1810 -260 1790 {lab=vdd}
N -260 1840 -250 1840 {lab=vdd}
N -250 1840 -250 1790 {lab=vdd}
N -260 1790 -250 1790 {lab=vdd}
N -260 1970 -260 1990 {lab=vss}
N -260 1940 -250 1940 {lab=vss}
N -250 1940 -250 1990 {lab=vss}
N -260 1990 -250 1990 {lab=vss}
N 20 2100 120 2100 {lab=vss}
N 220 2100 320 2100 {lab=vdd}
N 600 400 600 1280 {lab=out}
N 600 1280 600 2160 {lab=out}
N 600 1280 800 1280 {lab=out}
C {ipin.sym} -700 280 0 0 {name=p1 lab=in0}
C {ipin.sym} -700 720 0 0 {name=p2 lab=in1}
C {ipin.sym} -700 1160 0 0 {name=p3 lab=in2}
C {ipin.sym} -700 1600 0 0 {name=p4 lab=in3}
C {ipin.sym} -700 2040 0 0 {name=p5 lab=in4}
C {ipin.sym} -700 180 0 0 {name=p6 lab=sel0}
C {ipin.sym} -700 620 0 0 {name=p7 lab=sel1}
C {ipin.sym} -700 1060 0 0 {name=p8 lab=sel2}
C {ipin.sym} -700 1500 0 0 {name=p9 lab=sel3}
C {ipin.sym} -700 1940 0 0 {name=p10 lab=sel4}
C {opin.sym} 800 1280 0 0 {name=p11 lab=out}
C {iopin.sym} -700 -100 0 1 {name=p12 lab=vdd}
C {iopin.sym} -700 2240 0 1 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 80 0 0 {name=MPi0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 30 1 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 180 0 0 {name=MNi0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 230 3 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 340 2 0 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 340 0 1 {name=MP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 340 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 520 0 0 {name=MPi1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 470 1 0 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 620 0 0 {name=MNi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 670 3 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 780 2 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 780 0 1 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 780 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 960 0 0 {name=MPi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 910 1 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 1060 0 0 {name=MNi2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 1110 3 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1220 2 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1220 0 1 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1220 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 1400 0 0 {name=MPi3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 1350 1 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 1500 0 0 {name=MNi3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 1550 3 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1660 2 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1660 0 1 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1660 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 1840 0 0 {name=MPi4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 1790 1 0 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 1940 0 0 {name=MNi4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 1990 3 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2100 2 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2100 0 1 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2100 0 0 {name=l20 lab=vdd}
