v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_outamp.sch   Limiting LO output amplifier
------------------------------------------------------------} 0 0 0 0 0.3 0.3 {}
C {iopin.sym} 40 120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 160 0 0 {name=p3 lab=in_p}
C {ipin.sym} 40 180 0 0 {name=p4 lab=in_n}
C {ipin.sym} 40 200 0 0 {name=p5 lab=ib_out}
C {opin.sym} 40 220 0 0 {name=p6 lab=lo_p}
C {opin.sym} 40 240 0 0 {name=p7 lab=lo_n}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mdiode
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l1 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 220 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W 4: 50 uA reference diode} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Mtail
L=0.5
W=204
nf=51
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 500 0 0 {name=l6 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 220 530 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W 204: 51 x diode, 2.3 mA at 0.26 V} 260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=Mp
L=0.15
W=70
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l9 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 180 700 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 220 730 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 700 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 70: switches 2.3 mA on 0.3 V peak} 260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=Mn
L=0.15
W=70
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l13 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 180 900 0 0 {name=l14 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 220 930 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 900 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W 70: switches 2.3 mA on 0.3 V peak} 260 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l17 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 1130 0 0 {name=l18 sig_type=std_logic lab=gate_p}
T {16 x 16: 0.52 pF, loses 15 % to the gate} 260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1300 0 0 {name=Rgate_p
L=20.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l19 sig_type=std_logic lab=bias}
C {lab_pin.sym} 200 1330 0 0 {name=l20 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 180 1300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {0p69 L 20.3: 10 kohm, corner far below the band} 260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1500 0 0 {name=Rload_p
L=3.72
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1470 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1530 0 0 {name=l23 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 180 1500 0 0 {name=l24 sig_type=std_logic lab=vss}
T {5p73 L 3.72: 284 ohm, 1.15 mA drops 0.33 V} 260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1700 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l25 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 200 1730 0 0 {name=l26 sig_type=std_logic lab=gate_n}
T {16 x 16: 0.52 pF, loses 15 % to the gate} 260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 0 0 {name=Rgate_n
L=20.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l27 sig_type=std_logic lab=bias}
C {lab_pin.sym} 800 330 0 0 {name=l28 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 780 300 0 0 {name=l29 sig_type=std_logic lab=vss}
T {0p69 L 20.3: 10 kohm, corner far below the band} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 500 0 0 {name=Rload_n
L=3.72
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 470 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 530 0 0 {name=l31 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 780 500 0 0 {name=l32 sig_type=std_logic lab=vss}
T {5p73 L 3.72: 284 ohm, 1.15 mA drops 0.33 V} 860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 700 0 0 {name=Rbias_top
L=14.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 670 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 730 0 0 {name=l34 sig_type=std_logic lab=bias}
C {lab_pin.sym} 780 700 0 0 {name=l35 sig_type=std_logic lab=vss}
T {0p69 L 14.2: 7.2 kohm, gate bias 1.05 V} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 900 0 0 {name=Rbias_bottom
L=20.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l36 sig_type=std_logic lab=bias}
C {lab_pin.sym} 800 930 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l38 sig_type=std_logic lab=vss}
T {0p69 L 20.3: 10 kohm, gate bias 1.05 V} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=Cbias model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l39 sig_type=std_logic lab=bias}
C {lab_pin.sym} 800 1130 0 0 {name=l40 sig_type=std_logic lab=vss}
T {10 x 10: 0.2 pF bias decoupling} 860 1050 0 0 0.2 0.2 {}
