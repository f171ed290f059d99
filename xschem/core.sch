v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core.sch  divider and six detectors of the drawn core} -160 -860 0 0 0.4 0.4 {}
T {lane detectors} 420 -720 0 0 0.3 0.3 {}
T {dummy and replica} 420 120 0 0 0.3 0.3 {}
T {The dummy and the replica take their coupling capacitors to ground, so all six detectors load alike} -160 520 0 0 0.25 0.25 {}
T {The dummy has its own base feed (vdum), so the bias block can hold it a fixed tap above the lanes' divider} -160 550 0 0 0.25 0.25 {}
N -160 -300 -80 -300 {lab=com}
N 80 -360 140 -360 {lab=lane1}
N 140 -360 140 -630 {lab=lane1}
N 140 -630 320 -630 {lab=lane1}
N 80 -320 180 -320 {lab=lane2}
N 180 -320 180 -430 {lab=lane2}
N 180 -430 320 -430 {lab=lane2}
N 80 -280 200 -280 {lab=lane3}
N 200 -280 200 -230 {lab=lane3}
N 200 -230 320 -230 {lab=lane3}
N 80 -240 160 -240 {lab=lane4}
N 160 -240 160 -30 {lab=lane4}
N 160 -30 320 -30 {lab=lane4}
N 280 -720 280 0 {lab=vlane}
N 280 -600 320 -600 {lab=vlane}
N 280 -400 320 -400 {lab=vlane}
N 280 -200 320 -200 {lab=vlane}
N 280 0 320 0 {lab=vlane}
N 240 -760 240 430 {lab=vbn}
N 240 -570 320 -570 {lab=vbn}
N 240 -370 320 -370 {lab=vbn}
N 240 -170 320 -170 {lab=vbn}
N 240 30 320 30 {lab=vbn}
N 240 230 320 230 {lab=vbn}
N 240 430 320 430 {lab=vbn}
N 200 200 320 200 {lab=vdum}
N 200 400 320 400 {lab=vrep}
N 480 -600 560 -600 {lab=det1}
N 480 -400 560 -400 {lab=det2}
N 480 -200 560 -200 {lab=det3}
N 480 0 560 0 {lab=det4}
N 480 200 560 200 {lab=detd}
N 480 400 560 400 {lab=detr}
C {iopin.sym} -160 -300 2 0 {name=p1 lab=com}
C {iopin.sym} 140 -360 2 0 {name=p2 lab=lane1}
C {iopin.sym} 180 -320 2 0 {name=p3 lab=lane2}
C {iopin.sym} 200 -280 0 0 {name=p4 lab=lane3}
C {iopin.sym} 160 -240 0 0 {name=p5 lab=lane4}
C {ipin.sym} 280 -720 0 0 {name=p6 lab=vlane}
C {ipin.sym} 200 200 0 0 {name=p7 lab=vdum}
C {ipin.sym} 200 400 0 0 {name=p8 lab=vrep}
C {ipin.sym} 240 -760 0 0 {name=p9 lab=vbn}
C {opin.sym} 560 -600 0 0 {name=p10 lab=det1}
C {opin.sym} 560 -400 0 0 {name=p11 lab=det2}
C {opin.sym} 560 -200 0 0 {name=p12 lab=det3}
C {opin.sym} 560 0 0 0 {name=p13 lab=det4}
C {opin.sym} 560 200 0 0 {name=p14 lab=detd}
C {opin.sym} 560 400 0 0 {name=p15 lab=detr}
C {iopin.sym} -160 -720 2 0 {name=p16 lab=vdd}
C {iopin.sym} -160 -680 2 0 {name=p17 lab=vss}
C {wpd4_rc.sym} 0 -300 0 0 {name=xwpd}
C {lab_pin.sym} 0 -200 0 0 {name=l1 lab=vss}
C {peakdet.sym} 400 -600 0 0 {name=xdet1}
C {lab_pin.sym} 400 -680 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 400 -520 0 0 {name=l3 lab=vss}
C {peakdet.sym} 400 -400 0 0 {name=xdet2}
C {lab_pin.sym} 400 -480 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 400 -320 0 0 {name=l5 lab=vss}
C {peakdet.sym} 400 -200 0 0 {name=xdet3}
C {lab_pin.sym} 400 -280 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 400 -120 0 0 {name=l7 lab=vss}
C {peakdet.sym} 400 0 0 0 {name=xdet4}
C {lab_pin.sym} 400 -80 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 400 80 0 0 {name=l9 lab=vss}
C {peakdet.sym} 400 200 0 0 {name=xdetd}
C {lab_pin.sym} 400 120 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 400 280 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l12 lab=vss}
C {peakdet.sym} 400 400 0 0 {name=xdetr}
C {lab_pin.sym} 400 320 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 400 480 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 320 370 0 0 {name=l15 lab=vss}
