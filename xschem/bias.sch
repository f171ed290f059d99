v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  driver base bias and test-path currents} 0 -300 0 0 0.4 0.4 {}
T {driver base reference} 100 -220 0 0 0.3 0.3 {}
T {Nx 1 at 1.4 mA, one tenth of the driver's ten emitters} 100 80 0 0 0.25 0.25 {}
T {Rpin (50 ohm) joins the ibias pin to vbq, which is the same node at DC} 100 -160 0 0 0.25 0.25 {}
T {5 kohm carries the reference's base current and matches the driver's 500 ohm base resistor at ten times the current, so the 1:10 mirror keeps its ratio} 100 110 0 0 0.25 0.25 {}
T {2 pF keeps driver base noise and RF off vbq} 100 140 0 0 0.25 0.25 {}
T {test-path reference} 600 -220 0 0 0.3 0.3 {}
T {Degenerated npn off vbq gives 150 uA and stays on in mission mode, so the detector bias never has to start up inside the wake} 600 80 0 0 0.25 0.25 {}
T {Self-heating off (selft=0) on Qt, a 150 uA reference where the model's self-heating only adds start-up trouble} 600 110 0 0 0.25 0.25 {}
T {sinks and comparator tail} 100 200 0 0 0.3 0.3 {}
T {240/1 um diode at 150 uA keeps the mirrors' overdrive near 0.1 V; the comparator tail (200/1 um) is 5/6 of it and stays on, since the comparator output is clamped by test_en} 100 420 0 0 0.25 0.25 {}
T {MN0 is eight 10/1 um units at 160 uA, so each unit carries 20 uA near 0.1 V of overdrive and each four-unit detector sink 80 uA; vbn stays up in mission mode, so the detectors are biased before the wake} 100 450 0 0 0.25 0.25 {}
T {detector base bias} 700 200 0 0 0.3 0.3 {}
T {Four sink units (80 uA) and the two threshold dividers (50 uA) in Rrep and Rtap (800 ohm) put vr0 0.15 V below vdd at tt; the units' PTAT current lowers vr0 as the detectors' VBE falls, which keeps the detector outputs inside the sinks' headroom at ss_cold and the comparator's input window at ss_hot} 700 420 0 0 0.25 0.25 {}
T {RT (1 kohm) and Rth (22.6 kohm) divide vr0 - v(ith), so the threshold is 4.4 percent of it, a ratio of like resistors; vr0 falls with temperature, which gives the threshold its slight negative temperature coefficient} 700 450 0 0 0.25 0.25 {}
T {Rm (3.85 kohm) is four times RT || Rth, because vlane carries four detectors' base currents and vrep one; it also gives the replica base the lane bases' time constant} 700 480 0 0 0.25 0.25 {}
T {dummy offset} 100 560 0 0 0.3 0.3 {}
T {Rtap (73 ohm) lifts vr0p 10 to 12.5 mV above vr0, and the dummy's own RTd and Rthd divider hangs from vr0p, so the dummy sits half a threshold below the replica with ith and half a threshold above without it, and an absent ith or one at vdd fails the dummy check; a reversed ith only raises the threshold} 100 780 0 0 0.25 0.25 {}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=ibias}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=ith}
C {ipin.sym} -200 -90 0 0 {name=p3 lab=test_en}
C {opin.sym} -200 -60 0 0 {name=p4 lab=vbq}
C {opin.sym} -200 -30 0 0 {name=p5 lab=vrep}
C {opin.sym} -200 0 0 0 {name=p6 lab=vlane}
C {opin.sym} -200 15 0 0 {name=p11 lab=vdum}
C {opin.sym} -200 30 0 0 {name=p7 lab=vbn}
C {opin.sym} -200 60 0 0 {name=p8 lab=vbp}
C {iopin.sym} -200 90 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/rppd.sym} 40 -100 0 0 {name=Rpin w=4e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -130 0 0 {name=l0 lab=ibias}
C {lab_pin.sym} 40 -70 0 0 {name=l00 lab=vbq}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 -30 0 0 {name=l1 lab=vbq}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=vbb}
C {lab_pin.sym} 160 30 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 160 0 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rbb w=0.5e-6 l=9.45e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vbq}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vbb}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cbq model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vbq}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Qt model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbq}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=qe}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=Re w=1e-6 l=2.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=qe}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MP0 l=1u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 120 330 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 120 300 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP1 l=1u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN0 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 380 300 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l41 lab=gnd}
C {lab_pin.sym} 420 300 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=Rrep w=2e-6 l=5.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 700 330 0 0 {name=l48 lab=vr0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MR1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=vr0}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l51 lab=gnd}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MR2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l53 lab=vr0}
C {lab_pin.sym} 880 300 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 920 330 0 0 {name=l55 lab=gnd}
C {lab_pin.sym} 920 300 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MR3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l57 lab=vr0}
C {lab_pin.sym} 980 300 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1020 330 0 0 {name=l59 lab=gnd}
C {lab_pin.sym} 1020 300 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MR4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l61 lab=vr0}
C {lab_pin.sym} 1080 300 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1120 330 0 0 {name=l63 lab=gnd}
C {lab_pin.sym} 1120 300 0 0 {name=l64 lab=gnd}
C {sg13g2_pr/rppd.sym} 1250 300 0 0 {name=RT w=1e-6 l=3.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 270 0 0 {name=l65 lab=vr0}
C {lab_pin.sym} 1250 330 0 0 {name=l66 lab=vlane}
C {sg13g2_pr/rppd.sym} 1350 300 0 0 {name=Rm w=1e-6 l=14.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 270 0 0 {name=l67 lab=vr0}
C {lab_pin.sym} 1350 330 0 0 {name=l68 lab=vrep}
C {sg13g2_pr/rppd.sym} 700 450 0 0 {name=Rtap w=4e-6 l=0.85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 420 0 0 {name=l93 lab=vr0p}
C {lab_pin.sym} 700 480 0 0 {name=l94 lab=vr0}
C {sg13g2_pr/rppd.sym} 1250 450 0 0 {name=Rth w=1e-6 l=86.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 420 0 0 {name=l95 lab=vlane}
C {lab_pin.sym} 1250 480 0 0 {name=l96 lab=ith}
C {sg13g2_pr/rppd.sym} 200 650 0 0 {name=RTd w=1e-6 l=3.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 620 0 0 {name=l97 lab=vr0p}
C {lab_pin.sym} 200 680 0 0 {name=l98 lab=vdum}
C {sg13g2_pr/rppd.sym} 350 650 0 0 {name=Rthd w=1e-6 l=86.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 620 0 0 {name=l99 lab=vdum}
C {lab_pin.sym} 350 680 0 0 {name=l100 lab=ith}
