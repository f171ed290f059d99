v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peakdet.sch  emitter-follower peak detector} -300 -560 0 0 0.4 0.4 {}
T {coupling and base bias} -300 -460 0 0 0.3 0.3 {}
T {followers, eight separate devices} 160 -460 0 0 0.3 0.3 {}
T {hold and sink} 1860 -460 0 0 0.3 0.3 {}
T {1.1 pF: 97% coupling against the bases' 30 fF
lifts the -12 and -18 dBm rises by 4 and 2 mV
over 0.3 pF, which widens the decision window} -300 -60 0 0 0.2 0.2 {}
T {1.5 kohm: under 0.3 mV of base drop; the
1.7 ns base time constant with Cc has settled
long before a run, as the bias stays on} 60 -400 0 0 0.2 0.2 {}
T {Nx 1 each and never m, since every instance draws its own 10% Is mismatch
and eight average it to 3.5%. selft=0 because each carries only 10 uA between
the RF peaks, where the model's self-heating stalls.} 500 -400 0 0 0.2 0.2 {}
T {1.35 pF: 2.5 mV of ripple at 24 GHz on
80 uA, 0.45 ns to recover from the mux's
charge sharing (0.5 pF lost 1.5 mV of rise)} 2160 -60 0 0 0.2 0.2 {}
T {four 10/1 um units at 0.1 V of overdrive
stay saturated down to 0.18 V out (ss_cold)
and stay on in mission mode} 1860 300 0 0 0.2 0.2 {}
T {operating points at tt (1.20 V, 27 C) in mission mode, with RF off or -10 dBm in where marked} -300 -500 0 0 0.2 0.2 {layer=10}
T {1.10 V} -280 -290 0 0 0.2 0.2 {layer=10}
T {0.31 Vpp at -10 dBm} -280 -230 0 0 0.2 0.2 {layer=10}
T {1.10 V, 0.27 Vpp at -10 dBm} 1200 -140 0 0 0.2 0.2 {layer=10}
T {12 uA each, 12.7 uA at -10 dBm} 1660 30 0 0 0.2 0.2 {layer=10}
T {0.38 V, 0.47 V at -10 dBm
with 4.9 mVpp of ripple} 1700 110 0 0 0.2 0.2 {layer=10}
T {98 uA} 1870 200 0 0 0.2 0.2 {layer=10}
T {0.33 V} -280 140 0 0 0.2 0.2 {layer=10}
N -300 -200 -120 -200 {lab=in}
N -120 -140 -120 -110 {}
N -300 -260 0 -260 {lab=vb}
N 0 -200 0 -110 {}
N -120 -110 0 -110 {}
N 0 -110 1580 -110 {}
N 180 -110 180 0 {}
N 380 -110 380 0 {}
N 580 -110 580 0 {}
N 780 -110 780 0 {}
N 980 -110 980 0 {}
N 1180 -110 1180 0 {}
N 1380 -110 1380 0 {}
N 1580 -110 1580 0 {}
N 220 -30 220 -60 {lab=vdd}
N 420 -30 420 -60 {lab=vdd}
N 620 -30 620 -60 {lab=vdd}
N 820 -30 820 -60 {lab=vdd}
N 1020 -30 1020 -60 {lab=vdd}
N 1220 -30 1220 -60 {lab=vdd}
N 1420 -30 1420 -60 {lab=vdd}
N 1620 -30 1620 -60 {lab=vdd}
N 220 0 280 0 {lab=vss}
N 420 0 480 0 {lab=vss}
N 620 0 680 0 {lab=vss}
N 820 0 880 0 {lab=vss}
N 1020 0 1080 0 {lab=vss}
N 1220 0 1280 0 {lab=vss}
N 1420 0 1480 0 {lab=vss}
N 1620 0 1680 0 {lab=vss}
N 220 30 220 100 {lab=out}
N 420 30 420 100 {lab=out}
N 620 30 620 100 {lab=out}
N 820 30 820 100 {lab=out}
N 1020 30 1020 100 {lab=out}
N 1220 30 1220 100 {lab=out}
N 1420 30 1420 100 {lab=out}
N 1620 30 1620 100 {lab=out}
N 220 100 1960 100 {lab=out}
N 1960 100 2120 100 {lab=out}
N 2120 100 2280 100 {lab=out}
N 1960 100 1960 140 {lab=out}
N -300 170 1920 170 {lab=vbn}
N 1960 200 1960 260 {lab=vss}
N 1960 170 2000 170 {lab=vss}
N 2000 170 2000 260 {lab=vss}
N 2120 160 2120 260 {lab=vss}
N -300 260 2120 260 {lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=vb}
C {ipin.sym} -300 170 0 0 {name=p3 lab=vbn}
C {opin.sym} 2280 100 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -340 2 0 {name=p5 lab=vdd}
C {iopin.sym} -300 260 2 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 -170 0 0 {name=Cc model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -230 0 0 {name=Rb w=0.5e-6 l=2.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 220 -60 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 0 2 0 {name=l2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 420 -60 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 480 0 2 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 620 -60 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 680 0 2 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 820 -60 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 880 0 2 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 -60 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1080 0 2 0 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1220 -60 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1280 0 2 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1420 -60 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1480 0 2 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1620 -60 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1680 0 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 170 0 0 {name=Msink l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 130 0 0 {name=Ch model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
