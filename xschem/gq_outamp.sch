v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_outamp.sch   Limiting LO output amplifier
------------------------------------------------------------} 0 -440 0 0 0.3 0.3 {}
T {gate bias} 0 -320 0 0 0.4 0.4 {}
T {loads} 760 -320 0 0 0.4 0.4 {}
T {switching pair} 820 -20 0 0 0.4 0.4 {}
T {input coupling} 290 30 0 0 0.4 0.4 {}
T {input coupling} 1290 40 0 0 0.4 0.4 {}
T {tail mirror} 660 500 0 0 0.4 0.4 {}
T {L 10.5, 5.5 kohm} 40 -110 0 0 0.2 0.2 {}
T {L 20.3, 10 kohm} 40 400 0 0 0.2 0.2 {}
T {gate bias 0.65 VDD, keeps
the tail out of triode at 1.62 V} 240 -50 0 0 0.2 0.2 {}
T {10 x 10, 0.2 pF
bias decoupling} 390 350 0 0 0.2 0.2 {}
T {L 2.75, 228 ohm, 1.73 mA
drops 0.39 V: the detector
needs the LO's common mode} 790 -225 0 0 0.2 0.2 {}
T {L 2.75, 228 ohm, 1.73 mA
drops 0.39 V: the detector
needs the LO's common mode} 1040 -225 0 0 0.2 0.2 {}
T {W 70 in 8 fingers,
3.45 mA, wider
loads the selector} 790 140 0 0 0.2 0.2 {}
T {W 70, 3.45 mA, wider
loads the selector} 1030 140 0 0 0.2 0.2 {}
T {16 x 16, 0.52 pF,
loses 15 % to the gate} 270 150 0 0 0.2 0.2 {}
T {16 x 16, 0.52 pF,
loses 15 % to the gate} 1300 140 0 0 0.2 0.2 {}
T {L 20.3, 10 kohm, corner
far below the band} 575 -15 0 0 0.2 0.2 {}
T {L 20.3, 10 kohm, corner
far below the band} 1255 -15 0 0 0.2 0.2 {}
T {W 4, 50 uA
reference diode} 560 380 0 0 0.2 0.2 {}
T {W 306 in 18 fingers as drawn,
76.5 times the diode, 3.45 mA:
gain where the drive is weakest} 920 380 0 0 0.2 0.2 {}
N 0 -240 200 -240 {lab=vdd}
N 200 -240 780 -240 {lab=vdd}
N 780 -240 1020 -240 {lab=vdd}
N 0 460 200 460 {lab=vss}
N 200 460 380 460 {lab=vss}
N 380 460 680 460 {lab=vss}
N 680 460 900 460 {lab=vss}
N 200 -240 200 -170 {lab=vdd}
N 180 -140 140 -140 {lab=vss}
N 200 -110 200 -20 {lab=bias}
N 200 -20 200 220 {lab=bias}
N 200 220 200 270 {lab=bias}
N 200 -20 380 -20 {lab=bias}
N 380 -20 560 -20 {lab=bias}
N 560 -20 560 10 {lab=bias}
N 200 220 380 220 {lab=bias}
N 380 220 380 270 {lab=bias}
N 200 330 200 360 {lab=vss}
N 200 360 200 460 {lab=vss}
N 180 300 180 360 {lab=vss}
N 180 360 200 360 {lab=vss}
N 380 330 380 460 {lab=vss}
N 780 -240 780 -170 {lab=vdd}
N 1020 -240 1020 -170 {lab=vdd}
N 760 -140 720 -140 {lab=vss}
N 1040 -140 1080 -140 {lab=vss}
N 780 -110 780 -60 {lab=lo_n}
N 780 -60 780 70 {lab=lo_n}
N 780 -60 700 -60 {lab=lo_n}
N 1020 -110 1020 -60 {lab=lo_p}
N 1020 -60 1020 70 {lab=lo_p}
N 1020 -60 1100 -60 {lab=lo_p}
N 360 100 400 100 {lab=in_p}
N 460 100 560 100 {lab=gate_p}
N 560 100 740 100 {lab=gate_p}
N 560 70 560 100 {lab=gate_p}
N 540 40 500 40 {lab=vss}
N 1280 100 1360 100 {lab=in_n}
N 1060 100 1140 100 {lab=gate_n}
N 1140 100 1220 100 {lab=gate_n}
N 1140 70 1140 100 {lab=gate_n}
N 1140 10 1140 -20 {lab=bias}
N 1140 -20 1200 -20 {lab=bias}
N 1120 40 1080 40 {lab=vss}
N 780 100 900 100 {lab=vss}
N 900 100 1020 100 {lab=vss}
N 780 130 780 180 {lab=tail}
N 780 180 900 180 {lab=tail}
N 900 180 1020 180 {lab=tail}
N 1020 180 1020 130 {lab=tail}
N 900 180 900 240 {lab=tail}
N 900 240 900 300 {lab=tail}
N 600 270 680 270 {lab=ib_out}
N 680 270 800 270 {lab=ib_out}
N 800 270 800 330 {lab=ib_out}
N 680 300 680 270 {lab=ib_out}
N 720 330 800 330 {lab=ib_out}
N 800 330 860 330 {lab=ib_out}
N 680 330 680 360 {lab=vss}
N 680 360 680 460 {lab=vss}
N 900 330 900 360 {lab=vss}
N 900 360 900 460 {lab=vss}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 460 0 1 {name=p2 lab=vss}
C {ipin.sym} 360 100 0 0 {name=p3 lab=in_p}
C {ipin.sym} 1360 100 0 1 {name=p4 lab=in_n}
C {ipin.sym} 600 270 0 0 {name=p5 lab=ib_out}
C {opin.sym} 1100 -60 0 0 {name=p6 lab=lo_p}
C {opin.sym} 700 -60 0 1 {name=p7 lab=lo_n}
C {sky130_fd_pr/nfet_01v8.sym} 700 330 0 1 {name=Mdiode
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
C {sky130_fd_pr/nfet_01v8.sym} 880 330 0 0 {name=Mtail
L=0.5
W=306
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 100 0 0 {name=Mp
L=0.15
W=70
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 100 0 1 {name=Mn
L=0.15
W=70
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 430 100 3 0 {name=Ccouple_p model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 40 0 0 {name=Rgate_p
L=20.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 -140 0 1 {name=Rload_p
L=2.75
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 100 1 0 {name=Ccouple_n model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 40 0 0 {name=Rgate_n
L=20.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 -140 0 0 {name=Rload_n
L=2.75
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -140 0 0 {name=Rbias_top
L=10.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 300 0 0 {name=Rbias_bottom
L=20.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 300 0 0 {name=Cbias model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 -140 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 380 -20 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 720 -140 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 100 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 500 40 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1140 100 0 0 {name=l7 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1200 -20 0 1 {name=l8 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1080 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 240 0 0 {name=l11 sig_type=std_logic lab=tail}
