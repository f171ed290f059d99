v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch  common-emitter npn13G2 clock driver} -700 -740 0 0 0.4 0.4 {}
T {operating points at tt (1.20 V, 27 C) in mission mode, with RF off or -10 dBm in where marked} -700 -680 0 0 0.2 0.2 {layer=10}
T {input L-match} -700 -600 0 0 0.3 0.3 {}
T {gain stage} -200 -600 0 0 0.3 0.3 {}
T {supply decoupling} -700 -420 0 0 0.3 0.3 {}
T {Cdec2 4 pF holds vdd at 24 GHz: with a 1 nH
supply lead no RF row moves 0.2 dB from an
ideal supply. Cdec 10 pF behind Rdec 4.5 ohm
damps the 1 to 3 GHz tank of the lead} -700 -250 0 0 0.2 0.2 {}
T {back termination and output} 300 -600 0 0 0.3 0.3 {}
T {100 fF shunt: with the 450 pH Lin it
lifts the base's 34 ohm to 50 ohm} -700 90 0 0 0.2 0.2 {}
T {1 pF DC block, 6.6 ohm at 24 GHz} -480 -90 0 0 0.2 0.2 {}
T {Lin 450 pH, outside} -285 30 0 0 0.2 0.2 {}
T {500 ohm feeds the base without
loading it, against 5 kohm in the
reference at a tenth of the current} -60 200 0 0 0.2 0.2 {}
T {Nx 10: ten emitters at 1.4 mA sit near peak fT
(326 GHz) and mirror the Nx 1 reference 1:10} 80 140 0 0 0.2 0.2 {}
T {Le 35 pH to vss, outside} 80 70 0 0 0.2 0.2 {}
T {Lck 1 nH, outside} 60 -230 0 0 0.2 0.2 {}
T {17 ohm with the choke's 1.5 ohm drops 0.26 V
at 14 mA, so the collector sits at 1.0 V at 1.26 V} 100 -540 0 0 0.2 0.2 {}
T {50 ohm back termination, AC-coupled
by 2 pF (3.3 ohm at 24 GHz), Cbt's
bottom plate on vss} 330 120 0 0 0.2 0.2 {}
T {2 pF output coupling to the
divider's common node} 480 -210 0 0 0.2 0.2 {}
T {0.20 Vpp at -10 dBm} -680 -30 0 0 0.2 0.2 {layer=10}
T {0.91 V} -680 230 0 0 0.2 0.2 {layer=10}
T {0.90 V, 0.23 Vpp at -10 dBm} -150 -30 0 0 0.2 0.2 {layer=10}
T {24 uA} -90 130 0 0 0.2 0.2 {layer=10}
T {13.4 mA, 14.5 mA at -10 dBm} 90 -10 0 0 0.2 0.2 {layer=10}
T {5 mV} -40 50 0 0 0.2 0.2 {layer=10}
T {0.95 V, 0.56 Vpp at -10 dBm} 60 -140 0 0 0.2 0.2 {layer=10}
T {1.09 V} -70 -330 0 0 0.2 0.2 {layer=10}
T {13.4 mA} -90 -410 0 0 0.2 0.2 {layer=10}
T {0.58 Vpp at -10 dBm} 600 -130 0 0 0.2 0.2 {layer=10}
N -700 -460 20 -460 {lab=vdd}
N -600 -460 -600 -430 {lab=vdd}
N -450 -460 -450 -340 {lab=vdd}
N -600 -370 -600 -340 {}
N 20 -460 20 -430 {lab=vdd}
N 20 -370 20 -300 {lab=feed}
N 20 -140 20 -100 {lab=col}
N 20 -100 20 -30 {lab=col}
N 20 -100 300 -100 {lab=col}
N 300 -100 500 -100 {lab=col}
N 560 -100 800 -100 {lab=out}
N 300 -40 300 20 {}
N 300 80 300 340 {lab=vss}
N -700 0 -500 0 {lab=rf_in}
N -500 0 -410 0 {lab=rf_in}
N -350 0 -300 0 {lab=rfb}
N -160 0 -100 0 {lab=base}
N -100 0 -20 0 {lab=base}
N -100 0 -100 200 {lab=base}
N -700 260 -100 260 {lab=vbq}
N 20 30 20 60 {lab=emit}
N 20 0 60 0 {lab=vss}
N 60 0 60 340 {lab=vss}
N -700 340 300 340 {lab=vss}
C {ipin.sym} -700 0 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -300 0 0 0 {name=p2 lab=rfb}
C {iopin.sym} -160 0 2 0 {name=p3 lab=base}
C {iopin.sym} 20 60 1 0 {name=p4 lab=emit}
C {iopin.sym} 20 -140 3 0 {name=p5 lab=col}
C {iopin.sym} 20 -300 1 0 {name=p6 lab=feed}
C {opin.sym} 800 -100 0 0 {name=p7 lab=out}
C {ipin.sym} -700 260 0 0 {name=p8 lab=vbq}
C {iopin.sym} -700 -460 2 0 {name=p9 lab=vdd}
C {iopin.sym} -700 340 2 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -500 30 0 0 {name=Cm model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 60 3 0 {name=l1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -380 0 3 0 {name=Cdc1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} -100 230 2 0 {name=Rb w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=Cbt model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -70 0 0 {name=Rbt w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 530 -100 3 0 {name=Cdc2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -400 0 0 {name=Rfeed w=30e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -400 0 0 {name=Rdec w=40e-6 l=0.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -600 -310 0 0 {name=Cdec model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -450 -310 0 0 {name=Cdec2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -450 -280 3 0 {name=l3 lab=vss}
C {lab_pin.sym} -600 -280 3 0 {name=l2 lab=vss}
