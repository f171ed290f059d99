v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peakdet.sch  emitter-follower peak detector} 0 -300 0 0 0.4 0.4 {}
T {follower, eight separate devices} 100 -220 0 0 0.3 0.3 {}
T {Eight Nx 1 instances, never m, because each instance draws its own 10% Is mismatch and eight average it to 3.5%} 100 80 0 0 0.25 0.25 {}
T {Self-heating off (selft=0) because each device carries only 10 uA between the RF peaks, where the model's self-heating stalls} 100 110 0 0 0.25 0.25 {}
T {coupling and base bias} 100 200 0 0 0.3 0.3 {}
T {0.3 pF gives 91% coupling against the eight bases' 30 fF, which centres the -12 and -18 dBm rises on the 25 mV threshold; 1.1 pF (97%) left the fail margin at 7 mV in the cold} 100 390 0 0 0.25 0.25 {}
T {1.5 kohm keeps the base drop under 0.3 mV and the base time constant near 0.5 ns with the coupling capacitor; the detector loads its lane with 34 fF} 100 420 0 0 0.25 0.25 {}
T {hold and sink} 600 200 0 0 0.3 0.3 {}
T {1.35 pF ripples 2.5 mV at 24 GHz on 80 uA and recovers from the mux's charge sharing with 0.45 ns of time constant; 0.5 pF lost 1.5 mV of rise to droop} 600 390 0 0 0.25 0.25 {}
T {80 uA from vbn; four 10/1 um units keep 0.1 V of overdrive, so the sink stays saturated with the output at 0.18 V (ss_cold), and stay on in mission mode} 600 420 0 0 0.25 0.25 {}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=vb}
C {ipin.sym} -200 -90 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 -60 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -30 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=out}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=out}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 150 300 0 0 {name=Cc model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 270 0 0 {name=l33 lab=in}
C {lab_pin.sym} 150 330 0 0 {name=l34 lab=b}
C {sg13g2_pr/rppd.sym} 350 300 0 0 {name=Rb w=0.5e-6 l=2.75e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 270 0 0 {name=l35 lab=vb}
C {lab_pin.sym} 350 330 0 0 {name=l36 lab=b}
C {sg13g2_pr/cap_cmim.sym} 650 300 0 0 {name=Ch model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 270 0 0 {name=l37 lab=out}
C {lab_pin.sym} 650 330 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 300 0 0 {name=Msink l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 270 0 0 {name=l39 lab=out}
C {lab_pin.sym} 830 300 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 870 330 0 0 {name=l41 lab=gnd}
C {lab_pin.sym} 870 300 0 0 {name=l42 lab=gnd}
