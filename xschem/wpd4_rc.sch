v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wpd4_rc.sch  four-way Wilkinson capacitors and star resistors} 0 -260 0 0 0.4 0.4 {}
T {common node} 0 -200 0 0 0.3 0.3 {}
T {181 fF is 4C for a 36 ohm source (313 fF) less the driver's 105 fF at 24 GHz, four 5.8 fF inductor ends and the drawn core's 14 fF on com, with 10 fF more to centre the band at the cap corners} 0 100 0 0 0.25 0.25 {}
T {lane shunt C} 300 -200 0 0 0.3 0.3 {}
T {26.2 fF is C for a 36 ohm source (78.2 fF) less the detector's 34.2 fF, an inductor end of 5.8 fF and the drawn core's 12.6 fF on each lane} 300 100 0 0 0.25 0.25 {}
T {star resistors} 900 -200 0 0 0.3 0.3 {}
T {4/0.62 um of rppd gives 58 ohm, head resistance included: Z0 raised for the inductor loss and detector loading} 900 100 0 0 0.25 0.25 {}
C {iopin.sym} -200 -150 0 0 {name=p1 lab=com}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=lane1}
C {iopin.sym} -200 -90 0 0 {name=p3 lab=lane2}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=lane3}
C {iopin.sym} -200 -30 0 0 {name=p5 lab=lane4}
C {iopin.sym} -200 0 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=Ccom model=cap_cmim w=10.93e-6 l=10.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=com}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=4.13e-6 l=4.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=lane1}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C2 model=cap_cmim w=4.13e-6 l=4.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l5 lab=lane2}
C {lab_pin.sym} 450 30 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=4.13e-6 l=4.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=lane3}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C4 model=cap_cmim w=4.13e-6 l=4.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l9 lab=lane4}
C {lab_pin.sym} 750 30 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=4e-6 l=0.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=lane1}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=star}
C {sg13g2_pr/rppd.sym} 1050 0 0 0 {name=R2 w=4e-6 l=0.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -30 0 0 {name=l13 lab=lane2}
C {lab_pin.sym} 1050 30 0 0 {name=l14 lab=star}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=4e-6 l=0.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=lane3}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=star}
C {sg13g2_pr/rppd.sym} 1350 0 0 0 {name=R4 w=4e-6 l=0.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -30 0 0 {name=l17 lab=lane4}
C {lab_pin.sym} 1350 30 0 0 {name=l18 lab=star}
