v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_inject.sch   Injection pair with 50 ohm reference termination
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=ref_in}
C {iopin.sym} -400 -470 0 0 {name=p4 lab=tank_p}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=tank_n}
C {iopin.sym} -400 -410 0 0 {name=p6 lab=ib_inj}
T {ib_inj is the gate bias node. Its 50 uA flows through RSHIFT into MREF.} -400 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -150 0 0 0 {name=RTERM_a
L=1.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -150 -30 0 0 {name=lta1 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} -150 30 0 0 {name=lta2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 0 0 1 {name=lta3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -75 0 0 0 {name=RTERM_b
L=1.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -75 -30 0 0 {name=ltb1 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} -75 30 0 0 {name=ltb2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -95 0 0 1 {name=ltb3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RTERM_c
L=1.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=ltc1 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 0 30 0 0 {name=ltc2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 1 {name=ltc3 sig_type=std_logic lab=vss}
T {three 150 ohm legs, drawn apart: 50 ohm termination} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CCOUPLE model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=gate_p}
T {1 pF: coupling, several times the gate} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CGROUND model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l6 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 600 30 0 0 {name=l7 sig_type=std_logic lab=vss}
T {1 pF: AC ground, matches CCOUPLE} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=RGP
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l8 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 0 330 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -20 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {10 k: gate bias, corner far below the band} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 300 0 0 {name=RGN
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l11 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 300 330 0 0 {name=l12 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 280 300 0 1 {name=l13 sig_type=std_logic lab=vss}
T {matches RGP} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=RSHIFT
L=6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l14 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 600 330 0 0 {name=l15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {3 k: gate bias 0.16 V above the mirror} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MREF
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 600 0 1 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W 4: 50 uA reference of the tail} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MTAIL
W=140
L=0.5
nf=35
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 600 0 1 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 630 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W 140: ratio 35, 1.5 mA at its 0.22 V VDS} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MINP
W=80
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l25 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} -20 900 0 1 {name=l26 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 930 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 900 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W 80: gm/Id near 15 for the lock range} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MINN
W=80
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l29 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 280 900 0 1 {name=l30 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 930 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 900 0 0 {name=l32 sig_type=std_logic lab=vss}
T {matches MINP} 340 940 0 0 0.2 0.2 {}
