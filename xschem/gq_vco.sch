v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_vco.sch   Cross-coupled NMOS LC oscillator core
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=tank_p}
C {iopin.sym} -400 -470 0 0 {name=p4 lab=tank_n}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=ct}
C {ipin.sym} -400 -410 0 0 {name=p6 lab=vctrl}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=ib_vco}
T {Each varactor overrides the kit format and passes m = VM alone.
The kit line passes VM and m together, which counts the fingers twice.} -400 1200 0 0 0.2 0.2 {}
T {The well side (c1) is on the tank so that the C-V step falls
near the middle of the control range.} -400 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MREF
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {W 2: one finger, 50 uA reference} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MSRC
W=180
L=0.5
nf=90
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=ct}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {W 180: 90 fingers, 4.4 mA into ct} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MP
W=30
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} -20 300 0 1 {name=l10 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 30: 1.5 mA, tank DC near 0.8 V} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN
W=30
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l13 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 280 300 0 1 {name=l14 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 320 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches MP} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 0 600 0 0 {name=CVP model=cap_var_lvt W=2 L=0.18 VM=280 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
C {lab_pin.sym} 0 570 0 0 {name=l17 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 630 0 0 {name=l18 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} -40 620 0 1 {name=l19 sig_type=std_logic lab=vss}
T {L 0.18 minimum: Q 16 at 2.44 GHz, 280 fingers} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 300 600 0 0 {name=CVN model=cap_var_lvt W=2 L=0.18 VM=280 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
C {lab_pin.sym} 300 570 0 0 {name=l20 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 300 630 0 0 {name=l21 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 260 620 0 1 {name=l22 sig_type=std_logic lab=vss}
T {matches CVP} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 600 0 0 {name=RDAMP
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l23 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 600 630 0 0 {name=l24 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 580 600 0 1 {name=l25 sig_type=std_logic lab=vss}
T {1.45 k differential: tank Q for the lock range} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CFP model=cap_mim_m3_1 W=19.3 L=19.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l26 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 0 930 0 0 {name=l27 sig_type=std_logic lab=vss}
T {0.78 pF fixed: puts the band centre mid-range} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CFN model=cap_mim_m3_1 W=19.3 L=19.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l28 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 300 930 0 0 {name=l29 sig_type=std_logic lab=vss}
T {matches CFP} 340 940 0 0 0.2 0.2 {}
