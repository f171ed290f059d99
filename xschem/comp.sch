v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp.sch  five-transistor OTA comparator} -900 -680 0 0 0.4 0.4 {}
T {operating points at tt (1.20 V, 27 C) with test_en high, sel1 high and -10 dBm in (lane 1 passes)} -900 -620 0 0 0.2 0.2 {layer=10}
T {OTA} -900 -540 0 0 0.3 0.3 {}
T {second stage} 380 -540 0 0 0.3 0.3 {}
T {output NOR} 900 -540 0 0 0.3 0.3 {}
T {enable and bias sense} -900 280 0 0 0.3 0.3 {}
T {5/6 of the 240/1 um bias diode: 140 uA at tt and 125 uA or
more at every corner, with 0.1 V of overdrive to stay saturated
up to 0.38 V of input at ss_hot} -700 -340 0 0 0.2 0.2 {}
T {30/0.5 um pair, separate instances, n-wells on cs: 0.1 pF
of gate, under a tenth of the 1.35 pF hold, so a mux step
moves a detector by under 3 mV; W/L 60 keeps VSG low for
the input window} -860 -50 0 0 0.2 0.2 {}
T {4/1 um load: twice the 4/0.5 um area for mismatch
(offset 2.1 mV sigma at ss_hot against 3.2 mV), low in
gain on o1, so it reverses in about 3 ns at 9 mV
(16/2 um slowed the crossing to 4 ns)} -860 130 0 0 0.2 0.2 {}
T {1/6 copies of the load with a PMOS mirror
compare o1 with the diode node m, so the trip
sits at o1 = m at every corner} 380 250 0 0 0.2 0.2 {}
T {four 6/1 um units mirror 15 uA from vbp against MNw,
so ok is low when en is low or vbp is at vdd or floating} -300 640 0 0 0.2 0.2 {}
T {140 uA} -110 -190 0 0 0.2 0.2 {layer=10}
T {0.89 V} -60 -135 0 0 0.2 0.2 {layer=10}
T {0.73 V} -880 -230 0 0 0.2 0.2 {layer=10}
T {0.40 V} -880 -410 0 0 0.2 0.2 {layer=10}
T {0.34 V} -880 -110 0 0 0.2 0.2 {layer=10}
T {88 uA} -200 -30 0 0 0.2 0.2 {layer=10}
T {52 uA} 180 -40 0 0 0.2 0.2 {layer=10}
T {0.60 V} -110 -20 0 0 0.2 0.2 {layer=10}
T {0.12 V} 180 -30 0 0 0.2 0.2 {layer=10}
T {13 uA} 330 -20 0 0 0.2 0.2 {layer=10}
T {0.56 V} 450 -10 0 0 0.2 0.2 {layer=10}
T {1.20 V, MNx off} 680 -30 0 0 0.2 0.2 {layer=10}
T {0 V} 860 -30 0 0 0.2 0.2 {layer=10}
T {1.20 V} 1380 -30 0 0 0.2 0.2 {layer=10}
T {0 V} -440 440 0 0 0.2 0.2 {layer=10}
T {1.19 V} -270 410 0 0 0.2 0.2 {layer=10}
T {2.9 uA} -20 450 0 0 0.2 0.2 {layer=10}
T {0 V} 400 410 0 0 0.2 0.2 {layer=10}
N -900 -380 240 -380 {lab=inp}
N 240 -380 240 -80 {lab=inp}
N 240 -80 160 -80 {lab=inp}
N -900 -80 -160 -80 {lab=inn}
N -900 -200 -40 -200 {lab=vbp}
N 0 -230 0 -250 {lab=vdd}
N 0 -200 10 -200 {lab=vdd}
N 10 -200 10 -250 {lab=vdd}
N 10 -250 0 -250 {lab=vdd}
N 0 -170 0 -140 {}
N -120 -140 0 -140 {}
N 0 -140 120 -140 {}
N -120 -140 -120 -110 {}
N 120 -140 120 -110 {}
N -120 -80 -110 -80 {}
N -110 -80 -110 -110 {}
N -110 -110 -120 -110 {}
N 120 -80 110 -80 {}
N 110 -80 110 -110 {}
N 110 -110 120 -110 {}
N -120 -50 -120 0 {}
N -120 0 -120 30 {}
N 120 -50 120 0 {}
N 120 0 120 30 {}
N -80 60 -60 60 {}
N -60 60 0 60 {}
N 0 60 80 60 {}
N -60 60 -60 0 {}
N -60 0 -120 0 {}
N -120 90 -120 110 {lab=vss}
N -120 60 -130 60 {lab=vss}
N -130 60 -130 110 {lab=vss}
N -130 110 -120 110 {lab=vss}
N 120 90 120 110 {lab=vss}
N 120 60 130 60 {lab=vss}
N 130 60 130 110 {lab=vss}
N 130 110 120 110 {lab=vss}
N 0 60 0 220 {}
N 0 220 360 220 {}
N 360 220 360 60 {}
N 360 60 400 60 {}
N 120 0 300 0 {}
N 300 0 300 180 {}
N 300 180 600 180 {}
N 600 180 600 60 {}
N 600 60 620 60 {}
N 440 -110 440 -130 {lab=vdd}
N 440 -80 430 -80 {lab=vdd}
N 430 -80 430 -130 {lab=vdd}
N 430 -130 440 -130 {lab=vdd}
N 660 -110 660 -130 {lab=vdd}
N 660 -80 670 -80 {lab=vdd}
N 670 -80 670 -130 {lab=vdd}
N 670 -130 660 -130 {lab=vdd}
N 480 -80 520 -80 {}
N 520 -80 620 -80 {}
N 520 -80 520 -20 {}
N 520 -20 440 -20 {}
N 440 -50 440 -20 {}
N 440 -20 440 30 {}
N 440 90 440 110 {lab=vss}
N 440 60 450 60 {lab=vss}
N 450 60 450 110 {lab=vss}
N 450 110 440 110 {lab=vss}
N 660 90 660 110 {lab=vss}
N 660 60 670 60 {lab=vss}
N 670 60 670 110 {lab=vss}
N 670 110 660 110 {lab=vss}
N 660 -50 660 0 {}
N 660 0 660 30 {}
N 660 0 760 0 {}
N 800 -110 800 -130 {lab=vdd}
N 800 -80 810 -80 {lab=vdd}
N 810 -80 810 -130 {lab=vdd}
N 810 -130 800 -130 {lab=vdd}
N 800 90 800 110 {lab=vss}
N 800 60 810 60 {lab=vss}
N 810 60 810 110 {lab=vss}
N 810 110 800 110 {lab=vss}
N 760 -80 760 0 {}
N 760 0 760 60 {}
N 800 -50 800 0 {}
N 800 0 800 30 {}
N 800 0 1000 0 {}
N 1000 -110 1000 0 {}
N 1000 0 1000 60 {}
N 1000 -110 1060 -110 {}
N 1000 60 1060 60 {}
N 1100 -230 1100 -250 {lab=vdd}
N 1100 -200 1110 -200 {lab=vdd}
N 1110 -200 1110 -250 {lab=vdd}
N 1110 -250 1100 -250 {lab=vdd}
N 1100 -110 1110 -110 {lab=vdd}
N 1110 -110 1110 -200 {lab=vdd}
N 1100 -170 1100 -140 {}
N 1100 -80 1100 0 {lab=out}
N 1100 0 1100 30 {lab=out}
N 1100 0 1320 0 {lab=out}
N 1320 0 1320 30 {lab=out}
N 1320 0 1500 0 {lab=out}
N 1100 90 1100 110 {lab=vss}
N 1100 60 1110 60 {lab=vss}
N 1110 60 1110 110 {lab=vss}
N 1110 110 1100 110 {lab=vss}
N 1320 90 1320 110 {lab=vss}
N 1320 60 1330 60 {lab=vss}
N 1330 60 1330 110 {lab=vss}
N 1330 110 1320 110 {lab=vss}
N 140 440 960 440 {}
N 960 440 960 200 {}
N 960 200 960 -200 {}
N 960 -200 1060 -200 {}
N 960 200 1240 200 {}
N 1240 200 1240 60 {}
N 1240 60 1280 60 {}
N -900 480 -520 480 {lab=en}
N -520 380 -520 480 {lab=en}
N -480 350 -480 330 {lab=vdd}
N -480 380 -470 380 {lab=vdd}
N -470 380 -470 330 {lab=vdd}
N -470 330 -480 330 {lab=vdd}
N -480 510 -480 530 {lab=vss}
N -480 480 -470 480 {lab=vss}
N -470 480 -470 530 {lab=vss}
N -470 530 -480 530 {lab=vss}
N -480 410 -480 430 {}
N -480 430 -480 450 {}
N -480 430 -370 430 {}
N -370 430 -370 500 {}
N -370 500 -320 500 {}
N -280 530 -280 550 {lab=vss}
N -280 500 -270 500 {lab=vss}
N -270 500 -270 550 {lab=vss}
N -270 550 -280 550 {lab=vss}
N -160 350 -160 330 {lab=vdd}
N -160 380 -150 380 {lab=vdd}
N -150 380 -150 330 {lab=vdd}
N -150 330 -160 330 {lab=vdd}
N -40 530 -40 550 {lab=vss}
N -40 500 -30 500 {lab=vss}
N -30 500 -30 550 {lab=vss}
N -30 550 -40 550 {lab=vss}
N -280 470 -280 440 {}
N -280 440 -160 440 {}
N -160 410 -160 440 {}
N -160 440 -40 440 {}
N -40 440 -40 470 {}
N -40 440 60 440 {}
N 60 440 60 500 {}
N 60 500 100 500 {}
N 100 380 100 500 {}
N 140 350 140 330 {lab=vdd}
N 140 380 150 380 {lab=vdd}
N 150 380 150 330 {lab=vdd}
N 150 330 140 330 {lab=vdd}
N 140 530 140 550 {lab=vss}
N 140 500 150 500 {lab=vss}
N 150 500 150 550 {lab=vss}
N 150 550 140 550 {lab=vss}
N 140 410 140 440 {}
N 140 440 140 470 {}
C {ipin.sym} -900 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -200 0 0 {name=p3 lab=vbp}
C {ipin.sym} -900 480 0 0 {name=p4 lab=en}
C {opin.sym} 1500 0 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -480 0 1 {name=p6 lab=vdd}
C {iopin.sym} -900 680 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=MT l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -250 1 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -80 0 1 {name=MPa l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -80 0 0 {name=MPb l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNa l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 110 3 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 1 {name=MNb l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 110 3 0 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 380 0 0 {name=MPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 330 1 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 480 0 0 {name=MNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 530 3 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 380 0 0 {name=MPs l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 330 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} -200 380 0 0 {name=l7 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 500 0 0 {name=MNw l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 550 3 0 {name=l8 lab=vss}
C {lab_pin.sym} -80 500 0 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 500 0 0 {name=MNd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 550 3 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 380 0 0 {name=MPo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 330 1 0 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 500 0 0 {name=MNo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 550 3 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=MPn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -250 1 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -110 0 0 {name=MPn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 60 0 0 {name=MNn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 110 3 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MNn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 3 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -80 0 1 {name=MPy l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -130 1 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MNy l=1u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 110 3 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=MPx l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -130 1 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=MNx l=1u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 110 3 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -80 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -130 1 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 110 3 0 {name=l21 lab=vss}
