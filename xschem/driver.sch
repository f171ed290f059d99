v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch  common-emitter npn13G2 clock driver} 0 -300 0 0 0.4 0.4 {}
T {input L-match} -400 -220 0 0 0.3 0.3 {}
T {100 fF shunt with the 450 pH Lin lifts the base's 34 ohm to 50 ohm} -400 90 0 0 0.25 0.25 {}
T {1 pF DC block, 6.6 ohm at 24 GHz} -400 120 0 0 0.25 0.25 {}
T {gain stage} 0 -220 0 0 0.3 0.3 {}
T {Ten emitters at 1.4 mA each sit near peak fT (326 GHz) and mirror the Nx=1 reference 1:10} 0 90 0 0 0.25 0.25 {}
T {500 ohm feeds the base without loading it, balanced by 5 kohm in the reference} 0 120 0 0 0.25 0.25 {}
T {back termination and output} 400 -220 0 0 0.3 0.3 {}
T {50 ohm back termination, AC-coupled by 2 pF (3.3 ohm at 24 GHz)} 400 90 0 0 0.25 0.25 {}
T {2 pF output coupling to the divider's common node} 400 120 0 0 0.25 0.25 {}
T {8 ohm plus the choke's 10.8 ohm drop 0.27 V at 14 mA, so the collector sits at 1.0 V at 1.26 V} 400 150 0 0 0.25 0.25 {}
C {ipin.sym} -600 -150 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=rfb}
C {iopin.sym} -600 -90 0 0 {name=p3 lab=base}
C {iopin.sym} -600 -60 0 0 {name=p4 lab=emit}
C {iopin.sym} -600 -30 0 0 {name=p5 lab=col}
C {iopin.sym} -600 0 0 0 {name=p6 lab=feed}
C {opin.sym} -600 30 0 0 {name=p7 lab=out}
C {ipin.sym} -600 60 0 0 {name=p8 lab=vbq}
C {iopin.sym} -600 90 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=Cm model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} -400 30 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -250 0 0 0 {name=Cdc1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 -30 0 0 {name=l3 lab=rf_in}
C {lab_pin.sym} -250 30 0 0 {name=l4 lab=rfb}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=col}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=base}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=emit}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rb w=1e-6 l=1.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=vbq}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=base}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cbt model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=col}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=bt}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=Rbt w=4e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=bt}
C {lab_pin.sym} 500 30 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cdc2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=col}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=out}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=Rfeed w=30e-6 l=0.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 700 30 0 0 {name=l18 lab=feed}
