v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  driver base bias and test-path currents} -900 -640 0 0 0.4 0.4 {}
T {operating points at tt (1.20 V, 27 C) with test_en high, sel1 high, ith at 0.41 V through 50 ohm and -10 dBm in} -900 -580 0 0 0.2 0.2 {layer=10}
T {driver base reference} -900 -520 0 0 0.3 0.3 {}
T {test-path reference} -300 -520 0 0 0.3 0.3 {}
T {threshold generator} 1100 -520 0 0 0.3 0.3 {}
T {detector base bias} 400 -520 0 0 0.3 0.3 {}
T {test_en is not used inside,
since the bias stays on
in mission mode} -880 -210 0 0 0.2 0.2 {}
T {Qref: Nx 1 at 1.4 mA, a tenth of the driver
Rpin: 50 ohm from the ibias pin, the same node at DC
Rbb: 5 kohm, the driver's 500 ohm at a tenth of the
current, so the 1:10 mirror keeps its ratio
Cbq: 2 pF keeps driver base noise and RF off vbq} -900 560 0 0 0.2 0.2 {}
T {Qt: degenerated for 150 uA and on in mission mode, so the
detector bias never starts up inside the wake; selft=0, since
self-heating only adds start-up trouble at 150 uA
MP0: 240/1 um diode near 0.1 V of overdrive at 150 uA; the
comparator tail (200/1 um) is 5/6 of it
MP1, MN0: 160 uA into eight 10/1 um units, 20 uA each, so a
four-unit detector sink takes 80 uA; vbn stays up in mission
mode, so the detectors are biased before the wake} -300 560 0 0 0.2 0.2 {}
T {Rrep: 950 ohm carrying the four mirror units (125 uA) and the
generator's chain with ith (14 uA), which puts vr0 0.14 V below vdd at tt
MR1 to MR4: their PTAT current lowers vr0 as the detectors'
VBE falls, which keeps the detector outputs inside the sinks'
headroom at ss_cold and the comparator's input window at ss_hot} 400 560 0 0 0.2 0.2 {}
T {Qf hangs the chain a VBE below vr0, and MPp's PTAT current in Rp
takes 0.19 V of it back, so the chain carries (VBE - PTAT)/50 kohm
and the threshold in RT falls 16 percent from -5 to 85 C, with the
detectors' conversion; the supply drops out and rppd's spread cancels
RT1, RT2: 2.1 kohm in all for 29 mV at 27 C (tt); the dummy sits at
their middle, so it fails by half the threshold at every temperature
Ri: 300 kohm from vlane to ith adds 4.5 mV at 0.41 V, the 25 mV
setting, and 1 mV for every 0.15 V lower; an open or grounded ith
leaves the generator's threshold, so the test still decides
MF: 40 uA, so Qf keeps 20 uA after the chain and MPp
Rm: 3.85 kohm, since vlane feeds four detector bases and vrep one} 1100 560 0 0 0.2 0.2 {}
T {0.98 V} -880 -350 0 0 0.2 0.2 {layer=10}
T {1.4 mA} -700 -300 0 0 0.2 0.2 {layer=10}
T {0.91 V} -270 -140 0 0 0.2 0.2 {layer=10}
T {0.90 V} -800 -20 0 0 0.2 0.2 {layer=10}
T {1.37 mA} -580 50 0 0 0.2 0.2 {layer=10}
T {171 uA} -60 -210 0 0 0.2 0.2 {layer=10}
T {0.10 V} -90 100 0 0 0.2 0.2 {layer=10}
T {0.73 V} -240 -200 0 0 0.2 0.2 {layer=10}
T {171 uA} -310 -340 0 0 0.2 0.2 {layer=10}
T {190 uA} 210 -340 0 0 0.2 0.2 {layer=10}
T {0.33 V} 150 -130 0 0 0.2 0.2 {layer=10}
T {190 uA} 200 40 0 0 0.2 0.2 {layer=10}
T {31 uA each} 620 180 0 0 0.2 0.2 {layer=10}
T {137 uA} 410 -420 0 0 0.2 0.2 {layer=10}
T {1.063 V} 300 -130 0 0 0.2 0.2 {layer=10}
T {0.13 uA} 1320 -120 0 0 0.2 0.2 {layer=10}
T {14 uA} 1170 -40 0 0 0.2 0.2 {layer=10}
T {1.049 V} 1220 20 0 0 0.2 0.2 {layer=10}
T {1.034 V} 1220 180 0 0 0.2 0.2 {layer=10}
T {0.84 V} 1200 330 0 0 0.2 0.2 {layer=10}
T {6.3 uA} 1420 330 0 0 0.2 0.2 {layer=10}
T {0.31 V} 1520 40 0 0 0.2 0.2 {layer=10}
T {41 uA} 1720 130 0 0 0.2 0.2 {layer=10}
T {0.41 V, 2.1 uA out of the pin} -880 450 0 0 0.2 0.2 {layer=10}
N -900 -440 1500 -440 {lab=vdd}
N -900 400 100 400 {lab=vss}
N -900 480 1000 480 {lab=ith}
N -900 -320 -600 -320 {lab=ibias}
N -600 -260 -600 -200 {lab=vbq}
N -600 -200 -600 -150 {lab=vbq}
N -600 -150 -600 -30 {lab=vbq}
N -600 -200 -720 -200 {lab=vbq}
N -720 -200 -720 -130 {lab=vbq}
N -720 -70 -720 0 {}
N -720 0 -640 0 {}
N -600 30 -600 400 {lab=vss}
N -600 0 -540 0 {lab=vss}
N -600 -150 -480 -150 {lab=vbq}
N -480 -150 -300 -150 {lab=vbq}
N -300 -150 -140 -150 {lab=vbq}
N -300 -150 -300 -180 {lab=vbq}
N -480 -90 -480 400 {lab=vss}
N -100 -360 -100 -440 {lab=vdd}
N 100 -360 100 -440 {lab=vdd}
N -100 -330 -110 -330 {lab=vdd}
N -110 -330 -110 -390 {lab=vdd}
N -110 -390 -100 -390 {lab=vdd}
N 100 -330 110 -330 {lab=vdd}
N 110 -330 110 -390 {lab=vdd}
N 110 -390 100 -390 {lab=vdd}
N -60 -330 -20 -330 {lab=vbp}
N -20 -330 60 -330 {lab=vbp}
N -20 -330 -20 -280 {lab=vbp}
N -20 -280 -100 -280 {lab=vbp}
N -100 -300 -100 -280 {lab=vbp}
N -100 -280 -100 -220 {lab=vbp}
N -100 -220 -100 -180 {lab=vbp}
N -100 -220 -160 -220 {lab=vbp}
N -100 -150 -40 -150 {lab=vss}
N -100 -120 -100 170 {}
N -100 230 -100 400 {lab=vss}
N 100 -300 100 -100 {lab=vbn}
N 100 -100 100 0 {lab=vbn}
N 100 0 100 30 {lab=vbn}
N 60 60 40 60 {lab=vbn}
N 40 60 40 0 {lab=vbn}
N 40 0 100 0 {lab=vbn}
N 100 90 100 400 {lab=vss}
N 100 60 110 60 {lab=vss}
N 110 60 110 120 {lab=vss}
N 110 120 100 120 {lab=vss}
N 100 -100 300 -100 {lab=vbn}
N 300 -100 300 140 {lab=vbn}
N 300 140 990 140 {lab=vbn}
N 300 140 300 160 {lab=vbn}
N 540 60 540 140 {lab=vbn}
N 690 60 690 140 {lab=vbn}
N 840 60 840 140 {lab=vbn}
N 990 60 990 140 {lab=vbn}
N 500 -150 500 -60 {}
N 500 -150 440 -150 {}
N 500 -60 1150 -60 {}
N 1150 -60 1300 -60 {}
N 580 30 580 -60 {}
N 730 30 730 -60 {}
N 880 30 880 -60 {}
N 1030 30 1030 -60 {}
N 580 90 580 110 {lab=vss}
N 580 60 590 60 {lab=vss}
N 590 60 590 110 {lab=vss}
N 590 110 580 110 {lab=vss}
N 730 90 730 110 {lab=vss}
N 730 60 740 60 {lab=vss}
N 740 60 740 110 {lab=vss}
N 740 110 730 110 {lab=vss}
N 880 90 880 110 {lab=vss}
N 880 60 890 60 {lab=vss}
N 890 60 890 110 {lab=vss}
N 890 110 880 110 {lab=vss}
N 1030 90 1030 110 {lab=vss}
N 1030 60 1040 60 {lab=vss}
N 1040 60 1040 110 {lab=vss}
N 1040 110 1030 110 {lab=vss}
N 1300 -80 1300 -60 {}
N 1300 -140 1300 -170 {lab=vrep}
N 1740 -200 1800 -200 {lab=vbq}
N 1740 -150 1800 -150 {lab=vrep}
N 1740 -100 1800 -100 {lab=vlane}
N 1740 300 1800 300 {lab=vbn}
N 1740 350 1800 350 {lab=vbp}
C {ipin.sym} -900 -320 0 0 {name=p1 lab=ibias}
C {ipin.sym} -900 480 0 0 {name=p2 lab=ith}
C {ipin.sym} -900 -240 0 0 {name=p3 lab=test_en}
C {opin.sym} 1800 -200 0 0 {name=p4 lab=vbq}
C {opin.sym} 1800 -150 0 0 {name=p5 lab=vrep}
C {opin.sym} 1800 -100 0 0 {name=p6 lab=vlane}
C {opin.sym} 1800 100 0 0 {name=p11 lab=vdum}
C {opin.sym} 1800 300 0 0 {name=p7 lab=vbn}
C {opin.sym} 1800 350 0 0 {name=p8 lab=vbp}
C {iopin.sym} -900 -440 0 1 {name=p9 lab=vdd}
C {iopin.sym} -900 400 0 1 {name=p10 lab=vss}
C {lab_pin.sym} 1740 -200 0 0 {name=l1 lab=vbq}
C {lab_pin.sym} 1740 -150 0 0 {name=l2 lab=vrep}
C {lab_pin.sym} 1740 -100 0 0 {name=l3 lab=vlane}
C {lab_pin.sym} 1740 300 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 1740 350 0 0 {name=l5 lab=vbp}
C {sg13g2_pr/rppd.sym} -600 -290 0 0 {name=Rpin w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -720 -100 0 0 {name=Rbb w=0.5e-6 l=9.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -620 0 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -540 0 2 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -480 -120 0 0 {name=Cbq model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -180 1 0 {name=l7 lab=vbq}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -330 0 1 {name=MP0 l=1u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -330 0 0 {name=MP1 l=1u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -220 0 0 {name=l8 lab=vbp}
C {sg13g2_pr/npn13G2.sym} -120 -150 0 0 {name=Qt model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -40 -150 2 0 {name=l9 lab=vss}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=Re w=1e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=MN0 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 160 3 0 {name=l10 lab=vbn}
C {sg13g2_pr/rppd.sym} 500 -410 0 0 {name=Rrep w=2e-6 l=7.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -150 0 0 {name=l12 lab=vr0}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MR1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 110 3 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 60 0 0 {name=MR2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 110 3 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 60 0 0 {name=MR3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 110 3 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 60 0 0 {name=MR4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 110 3 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -110 2 0 {name=Rm w=1e-6 l=14.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -170 1 0 {name=l18 lab=vrep}
N 500 -380 500 -150 {}
N 1300 -60 1460 -60 {}
N 1150 0 1150 50 {lab=vdum}
N 1150 50 1150 100 {lab=vdum}
N 1150 50 1210 50 {lab=vdum}
N 1150 160 1150 210 {lab=vlane}
N 1150 210 1150 260 {lab=vlane}
N 1150 210 1210 210 {lab=vlane}
N 1150 210 1000 210 {lab=vlane}
N 1000 210 1000 270 {lab=vlane}
N 1000 330 1000 480 {lab=ith}
N 1150 320 1400 320 {}
N 1400 320 1500 320 {}
N 1500 -90 1500 -440 {lab=vdd}
N 1500 -60 1540 -60 {lab=vss}
N 1500 -30 1500 100 {}
N 1500 100 1500 260 {}
N 1500 100 1700 100 {}
N 1700 100 1700 170 {}
N 1660 200 1640 200 {lab=vbn}
N 1700 230 1700 250 {lab=vss}
N 1700 200 1710 200 {lab=vss}
N 1710 200 1710 250 {lab=vss}
N 1710 250 1700 250 {lab=vss}
N 1400 260 1400 240 {lab=vdd}
N 1400 290 1410 290 {lab=vdd}
N 1410 290 1410 240 {lab=vdd}
N 1410 240 1400 240 {lab=vdd}
N 1360 290 1340 290 {lab=vbp}
N 1740 100 1800 100 {lab=vdum}
C {sg13g2_pr/rppd.sym} 1150 -30 0 0 {name=RT1 w=2e-6 l=8.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1150 130 0 0 {name=RT2 w=2e-6 l=8.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1150 290 0 0 {name=Rth w=1e-6 l=66.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Ri w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 290 0 0 {name=Rp w=1e-6 l=119e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1480 -60 0 0 {name=Qf model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MF l=1u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 290 0 0 {name=MPp l=1u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1210 50 2 0 {name=l17 lab=vdum}
C {lab_pin.sym} 1210 210 2 0 {name=l19 lab=vlane}
C {lab_pin.sym} 1540 -60 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 1640 200 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 1700 250 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 1400 240 1 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1340 290 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 1740 100 0 0 {name=l25 lab=vdum}
