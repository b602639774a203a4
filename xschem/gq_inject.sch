v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_inject.sch   Injection pair with 50 ohm reference termination
------------------------------------------------------------} -40 -300 0 0 0.3 0.3 {}
T {reference termination} -40 80 0 0 0.4 0.4 {}
T {injection pair} 760 -160 0 0 0.4 0.4 {}
T {gate bias} 480 -100 0 0 0.4 0.4 {}
T {tail mirror} 680 640 0 0 0.4 0.4 {}
T {no device on vdd} 0 -130 0 0 0.2 0.2 {}
T {three 150 ohm legs drawn apart,
50 ohm together} -40 120 0 0 0.2 0.2 {}
T {1 pF, several times
the gate load} 420 140 0 0 0.2 0.2 {}
T {10 k, corner far
below the band} 650 20 0 0 0.2 0.2 {}
T {matches RGP} 1170 140 0 0 0.2 0.2 {}
T {1 pF AC ground,
matches CCOUPLE} 1320 310 0 0 0.2 0.2 {}
T {3 k, gate bias 0.16 V
above the mirror} 700 370 0 0 0.2 0.2 {}
T {W 4, 50 uA reference
of the tail} 520 530 0 0 0.2 0.2 {}
T {W 140, ratio 35,
1.5 mA at 0.22 V VDS} 920 530 0 0 0.2 0.2 {}
T {W 80, gm/Id near 15
for the lock range} 800 -20 0 0 0.2 0.2 {}
T {matches MINP} 1040 -20 0 0 0.2 0.2 {}
T {ib_inj is the gate bias node.
Its 50 uA flows through RSHIFT into MREF.} -40 680 0 0 0.2 0.2 {}
N -40 600 40 600 {lab=vss}
N 40 600 200 600 {lab=vss}
N 200 600 360 600 {lab=vss}
N 360 600 680 600 {lab=vss}
N 680 600 900 600 {lab=vss}
N 900 600 1300 600 {lab=vss}
N -40 200 40 200 {lab=ref_in}
N 40 200 200 200 {lab=ref_in}
N 200 200 360 200 {lab=ref_in}
N 360 200 470 200 {lab=ref_in}
N 40 200 40 370 {lab=ref_in}
N 40 430 40 460 {lab=vss}
N 40 460 40 600 {lab=vss}
N 20 400 20 460 {lab=vss}
N 20 460 40 460 {lab=vss}
N 200 200 200 370 {lab=ref_in}
N 200 430 200 460 {lab=vss}
N 200 460 200 600 {lab=vss}
N 180 400 180 460 {lab=vss}
N 180 460 200 460 {lab=vss}
N 360 200 360 370 {lab=ref_in}
N 360 430 360 460 {lab=vss}
N 360 460 360 600 {lab=vss}
N 340 400 340 460 {lab=vss}
N 340 460 360 460 {lab=vss}
N 530 200 640 200 {lab=gate_p}
N 640 200 740 200 {lab=gate_p}
N 640 150 640 200 {lab=gate_p}
N 640 90 640 60 {lab=ib_inj}
N 640 60 580 60 {lab=ib_inj}
N 620 120 580 120 {lab=vss}
N 1060 200 1140 200 {lab=gate_n}
N 1140 200 1300 200 {lab=gate_n}
N 1140 150 1140 200 {lab=gate_n}
N 1300 230 1300 200 {lab=gate_n}
N 1300 290 1300 600 {lab=vss}
N 1140 90 1140 60 {lab=ib_inj}
N 1140 60 1200 60 {lab=ib_inj}
N 1160 120 1200 120 {lab=vss}
N 780 170 780 -40 {lab=tank_n}
N 780 -40 720 -40 {lab=tank_n}
N 1020 170 1020 -40 {lab=tank_p}
N 1020 -40 1080 -40 {lab=tank_p}
N 780 200 900 200 {lab=vss}
N 900 200 1020 200 {lab=vss}
N 780 230 780 280 {lab=tail}
N 780 280 900 280 {lab=tail}
N 900 280 1020 280 {lab=tail}
N 1020 280 1020 230 {lab=tail}
N 900 280 900 380 {lab=tail}
N 900 380 900 450 {lab=tail}
N 680 310 680 280 {lab=ib_inj}
N 680 280 600 280 {lab=ib_inj}
N 660 340 620 340 {lab=vss}
N 680 370 680 420 {lab=mirror}
N 680 420 680 450 {lab=mirror}
N 680 420 760 420 {lab=mirror}
N 760 420 800 420 {lab=mirror}
N 800 420 800 480 {lab=mirror}
N 720 480 800 480 {lab=mirror}
N 800 480 860 480 {lab=mirror}
N 680 480 680 510 {lab=vss}
N 680 510 680 600 {lab=vss}
N 900 480 900 510 {lab=vss}
N 900 510 900 600 {lab=vss}
C {iopin.sym} -40 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 600 0 1 {name=p2 lab=vss}
C {ipin.sym} -40 200 0 0 {name=p3 lab=ref_in}
C {iopin.sym} 1080 -40 0 0 {name=p4 lab=tank_p}
C {iopin.sym} 720 -40 0 1 {name=p5 lab=tank_n}
C {iopin.sym} 600 280 0 1 {name=p6 lab=ib_inj}
C {sky130_fd_pr/res_high_po_5p73.sym} 40 400 0 0 {name=RTERM_a
L=1.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 400 0 0 {name=RTERM_b
L=1.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 400 0 0 {name=RTERM_c
L=1.4
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 3 0 {name=CCOUPLE model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 260 0 0 {name=CGROUND model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 120 0 0 {name=RGP
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 120 0 1 {name=RGN
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 680 340 0 0 {name=RSHIFT
L=6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 1 {name=MREF
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 480 0 0 {name=MTAIL
W=140
L=0.5
nf=35
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MINP
W=80
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 1 {name=MINN
W=80
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_wire.sym} 640 200 0 0 {name=l1 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 580 60 0 0 {name=l2 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 580 120 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1140 200 0 0 {name=l4 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1200 60 0 1 {name=l5 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 1200 120 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 380 0 0 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 340 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 760 420 0 0 {name=l10 sig_type=std_logic lab=mirror}
