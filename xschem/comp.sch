v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp.sch  five-transistor OTA comparator} 0 -300 0 0 0.4 0.4 {}
T {OTA} 100 -220 0 0 0.3 0.3 {}
T {Tail is 5/6 of the 240/1 um bias diode, 140 uA at tt and 125 uA or more at every corner; its 0.1 V of overdrive keeps it saturated to 0.38 V of input at ss_hot} 100 80 0 0 0.25 0.25 {}
T {30/0.5 um pair, separate instances, n-wells on cs: its 0.1 pF of gate is under a tenth of the 1.35 pF hold, so a mux step moves a detector by under 3 mV, and W/L 60 keeps VSG low for the input window} 100 110 0 0 0.25 0.25 {}
T {4/1 um load: twice the 4/0.5 um load's area for its mismatch (comparator offset 2.1 mV sigma at ss_hot against 3.2 mV), still low in gain on o1, so it reverses in about 3 ns at 9 mV; 16/2 um slowed the crossing to 4 ns} 100 140 0 0 0.25 0.25 {}
T {enable and bias sense} 700 -220 0 0 0.3 0.3 {}
T {MPs (four 6/1 um units, as the bias diode grew fourfold) mirrors 15 uA from vbp against the 0.5 uA of MNw, enough at ff_cold too, so ok is low when en is low or vbp is at vdd or floating} 700 80 0 0 0.25 0.25 {}
T {second stage and output NOR} 100 200 0 0 0.3 0.3 {}
T {o1 is compared with the load diode node m by a scaled copy of the load (1/6) with a PMOS mirror, so the trip sits at o1 = m at every corner} 100 420 0 0 0.25 0.25 {}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -90 0 0 {name=p3 lab=vbp}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=en}
C {opin.sym} -200 -30 0 0 {name=p5 lab=out}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MT l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=cs}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPa l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=cs}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=o1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPb l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=cs}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=m}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=cs}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNa l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=o1}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNb l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=m}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=m}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPs l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=ok}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNw l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=ok}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l37 lab=ok}
C {lab_pin.sym} 1080 0 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1120 30 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 1120 0 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=ok}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=off}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l45 lab=off}
C {lab_pin.sym} 1280 0 0 0 {name=l46 lab=ok}
C {lab_pin.sym} 1320 30 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 1320 0 0 0 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MPn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l50 lab=off}
C {lab_pin.sym} 120 330 0 0 {name=l51 lab=x}
C {lab_pin.sym} 120 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l53 lab=x}
C {lab_pin.sym} 180 300 0 0 {name=l54 lab=o3}
C {lab_pin.sym} 220 330 0 0 {name=l55 lab=out}
C {lab_pin.sym} 220 300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l57 lab=out}
C {lab_pin.sym} 280 300 0 0 {name=l58 lab=o3}
C {lab_pin.sym} 320 330 0 0 {name=l59 lab=gnd}
C {lab_pin.sym} 320 300 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l61 lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l62 lab=off}
C {lab_pin.sym} 420 330 0 0 {name=l63 lab=gnd}
C {lab_pin.sym} 420 300 0 0 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPy l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l66 lab=y}
C {lab_pin.sym} 620 330 0 0 {name=l67 lab=y}
C {lab_pin.sym} 620 300 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNy l=1u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l69 lab=y}
C {lab_pin.sym} 680 300 0 0 {name=l70 lab=m}
C {lab_pin.sym} 720 330 0 0 {name=l71 lab=gnd}
C {lab_pin.sym} 720 300 0 0 {name=l72 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPx l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l74 lab=y}
C {lab_pin.sym} 820 330 0 0 {name=l75 lab=o2}
C {lab_pin.sym} 820 300 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNx l=1u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l77 lab=o2}
C {lab_pin.sym} 880 300 0 0 {name=l78 lab=o1}
C {lab_pin.sym} 920 330 0 0 {name=l79 lab=gnd}
C {lab_pin.sym} 920 300 0 0 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l82 lab=o2}
C {lab_pin.sym} 1020 330 0 0 {name=l83 lab=o3}
C {lab_pin.sym} 1020 300 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l85 lab=o3}
C {lab_pin.sym} 1080 300 0 0 {name=l86 lab=o2}
C {lab_pin.sym} 1120 330 0 0 {name=l87 lab=gnd}
C {lab_pin.sym} 1120 300 0 0 {name=l88 lab=gnd}
