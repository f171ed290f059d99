v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgmux.sch  5:1 transmission-gate test mux} 0 -300 0 0 0.4 0.4 {}
T {Each gate is 2/0.13 um a side: 0.3 kohm on the comparator's 0.1 pF input settles 1 mV in well under 1 ns, with little charge kicked back into the 1.35 pF holds} 0 420 0 0 0.25 0.25 {}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=in0}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=in1}
C {ipin.sym} -200 -90 0 0 {name=p3 lab=in2}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=in3}
C {ipin.sym} -200 -30 0 0 {name=p5 lab=in4}
C {ipin.sym} -200 0 0 0 {name=p6 lab=sel0}
C {ipin.sym} -200 30 0 0 {name=p7 lab=sel1}
C {ipin.sym} -200 60 0 0 {name=p8 lab=sel2}
C {ipin.sym} -200 90 0 0 {name=p9 lab=sel3}
C {ipin.sym} -200 120 0 0 {name=p10 lab=sel4}
C {opin.sym} -200 150 0 0 {name=p11 lab=out}
C {iopin.sym} -200 180 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 210 0 0 {name=p13 lab=gnd}
T {dummy (rest input)} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPi0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=selb0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNi0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=selb0}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=sel0}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=in0}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=out}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=in0}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=selb0}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=out}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=vdd}
T {lane 1} 300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPi1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=selb1}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=selb1}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=gnd}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=in1}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=out}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=in1}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=selb1}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=out}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
T {lane 2} 600 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=sel2}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=selb2}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNi2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l37 lab=selb2}
C {lab_pin.sym} 680 0 0 0 {name=l38 lab=sel2}
C {lab_pin.sym} 720 30 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 720 0 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=in2}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=sel2}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=out}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l45 lab=in2}
C {lab_pin.sym} 680 200 0 0 {name=l46 lab=selb2}
C {lab_pin.sym} 720 230 0 0 {name=l47 lab=out}
C {lab_pin.sym} 720 200 0 0 {name=l48 lab=vdd}
T {lane 3} 900 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPi3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=sel3}
C {lab_pin.sym} 920 30 0 0 {name=l51 lab=selb3}
C {lab_pin.sym} 920 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNi3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=selb3}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=sel3}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=gnd}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=in3}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=sel3}
C {lab_pin.sym} 920 230 0 0 {name=l59 lab=out}
C {lab_pin.sym} 920 200 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=in3}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=selb3}
C {lab_pin.sym} 1020 230 0 0 {name=l63 lab=out}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vdd}
T {lane 4} 1200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPi4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=sel4}
C {lab_pin.sym} 1220 30 0 0 {name=l67 lab=selb4}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNi4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l69 lab=selb4}
C {lab_pin.sym} 1280 0 0 0 {name=l70 lab=sel4}
C {lab_pin.sym} 1320 30 0 0 {name=l71 lab=gnd}
C {lab_pin.sym} 1320 0 0 0 {name=l72 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l73 lab=in4}
C {lab_pin.sym} 1180 200 0 0 {name=l74 lab=sel4}
C {lab_pin.sym} 1220 230 0 0 {name=l75 lab=out}
C {lab_pin.sym} 1220 200 0 0 {name=l76 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l77 lab=in4}
C {lab_pin.sym} 1280 200 0 0 {name=l78 lab=selb4}
C {lab_pin.sym} 1320 230 0 0 {name=l79 lab=out}
C {lab_pin.sym} 1320 200 0 0 {name=l80 lab=vdd}
