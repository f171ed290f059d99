v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wpd4_rc.sch  four-way Wilkinson capacitors and star resistors} -300 -300 0 0 0.4 0.4 {}
T {common node} -300 -140 0 0 0.3 0.3 {}
T {lanes and star} 200 -140 0 0 0.3 0.3 {}
T {The branches (about 560 pH with the
drawn strips) join com to the lane pins
outside this cell; each capacitor sits
behind its 95 um lane strip.} -300 -90 0 0 0.2 0.2 {}
T {181 fF: 4C for a 36 ohm source (313 fF)
less the driver (105 fF), four inductor
ends (23 fF) and the core wiring (14 fF),
plus 10 fF to centre the band} -60 300 0 0 0.2 0.2 {}
T {21 fF (C3, C4) centres the isolation null at
24 GHz with the coupled strips and the detectors'
1.1 pF coupling capacitors; C1 and C2 take 12 fF
more, which with 50 pH less spiral evens lanes
1 and 2 against the feed's coupling} 200 -90 0 0 0.2 0.2 {}
T {58 ohm each (4/0.62 um with heads): above
50 ohm for the inductor loss and detector load} 620 -90 0 0 0.2 0.2 {}
T {0.58 Vpp at tt in mission mode with -10 dBm in} -300 160 0 0 0.2 0.2 {layer=10}
T {0.31 Vpp} 720 -20 0 0 0.2 0.2 {layer=10}
T {0.31 Vpp} 720 180 0 0 0.2 0.2 {layer=10}
T {0.31 Vpp} 720 380 0 0 0.2 0.2 {layer=10}
T {0.31 Vpp} 720 580 0 0 0.2 0.2 {layer=10}
T {star 0.31 Vpp in phase with
the lanes, 19 uApp in each
of R1 to R4} 60 750 0 0 0.2 0.2 {layer=10}
N -300 200 -60 200 {lab=com}
N -60 260 -60 400 {lab=vss}
N -300 400 -60 400 {lab=vss}
N 300 0 600 0 {lab=lane1}
N 600 0 900 0 {lab=lane1}
N 300 200 600 200 {lab=lane2}
N 600 200 900 200 {lab=lane2}
N 300 400 600 400 {lab=lane3}
N 600 400 900 400 {lab=lane3}
N 300 600 600 600 {lab=lane4}
N 600 600 900 600 {lab=lane4}
N 600 60 600 130 {}
N 200 130 600 130 {}
N 600 260 600 330 {}
N 200 330 600 330 {}
N 600 460 600 530 {}
N 200 530 600 530 {}
N 600 660 600 730 {}
N 200 730 600 730 {}
N 200 130 200 730 {}
C {iopin.sym} -300 200 2 0 {name=p1 lab=com}
C {iopin.sym} 900 0 0 0 {name=p2 lab=lane1}
C {iopin.sym} 900 200 0 0 {name=p3 lab=lane2}
C {iopin.sym} 900 400 0 0 {name=p4 lab=lane3}
C {iopin.sym} 900 600 0 0 {name=p5 lab=lane4}
C {iopin.sym} -300 400 2 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -60 230 0 0 {name=Ccom model=cap_cmim w=11.49e-6 l=11.49e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 30 0 0 {name=C1 model=cap_cmim w=4.7e-6 l=4.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 60 3 0 {name=l1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 230 0 0 {name=C2 model=cap_cmim w=4.7e-6 l=4.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 260 3 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 430 0 0 {name=C3 model=cap_cmim w=3.75e-6 l=3.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 460 3 0 {name=l3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 630 0 0 {name=C4 model=cap_cmim w=3.75e-6 l=3.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 660 3 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 600 30 0 0 {name=R1 w=4e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 230 0 0 {name=R2 w=4e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 430 0 0 {name=R3 w=4e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 630 0 0 {name=R4 w=4e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
