v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_bias.sch   Reference mirrors and enable switches
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=det_en}
C {iopin.sym} -400 -410 0 0 {name=p6 lab=ib_vco}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=ib_inj}
C {iopin.sym} -400 -350 0 0 {name=p8 lab=ib_sel}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=ib_out}
C {iopin.sym} -400 -290 0 0 {name=p10 lab=ib_det}
C {iopin.sym} -400 -260 0 0 {name=p11 lab=ib_dum}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MENN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 150 0 1 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MDETP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=det_en_b}
C {lab_pin.sym} 280 0 0 1 {name=l10 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {detector enable inverter} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MDETN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 sig_type=std_logic lab=det_en_b}
C {lab_pin.sym} 280 150 0 1 {name=l14 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 320 180 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {detector enable inverter} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDIODE
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 400 0 1 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W 6 L 1: 50 uA diode} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MOFFN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 400 0 1 {name=l22 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pulls the mirror gate low when disabled} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MREFN
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 400 0 1 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {50 uA into the PMOS diode} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MVCO
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l29 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 880 400 0 1 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {50 uA sunk from the VCO} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MDIODEP
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 700 0 1 {name=l34 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 670 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {W 8 L 1: low VSG at 1.62 V} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MOFFP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l37 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 700 0 1 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 670 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 700 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {pulls the PMOS gate high when disabled} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MINJ
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l41 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 580 700 0 1 {name=l42 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 670 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 700 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {50 uA to the injection pair} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=MSEL
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 920 730 0 0 {name=l45 sig_type=std_logic lab=ib_sel}
C {lab_pin.sym} 880 700 0 1 {name=l46 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 670 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {50 uA to the selector} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=MOUT
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l49 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 1180 700 0 1 {name=l50 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 670 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {50 uA to the output amplifier} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 700 0 0 {name=MDET
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l53 sig_type=std_logic lab=det_source}
C {lab_pin.sym} 1480 700 0 1 {name=l54 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 670 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 700 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {200 uA to the detector} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 700 0 0 {name=MDUM
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l57 sig_type=std_logic lab=dummy_source}
C {lab_pin.sym} 1780 700 0 1 {name=l58 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1820 670 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 700 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {50 uA to the detector dummy} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MSWDET
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l61 sig_type=std_logic lab=det_source}
C {lab_pin.sym} 1480 1000 0 1 {name=l62 sig_type=std_logic lab=det_en_b}
C {lab_pin.sym} 1520 1030 0 0 {name=l63 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 1520 1000 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {on in test mode} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MSWDUM
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l65 sig_type=std_logic lab=dummy_source}
C {lab_pin.sym} 1780 1000 0 1 {name=l66 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1820 1030 0 0 {name=l67 sig_type=std_logic lab=ib_dum}
C {lab_pin.sym} 1820 1000 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {on in normal mode} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MOFFDET
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l69 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 1480 1300 0 1 {name=l70 sig_type=std_logic lab=det_en_b}
C {lab_pin.sym} 1520 1330 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l72 sig_type=std_logic lab=vss}
T {empties ib_det in normal mode, which the diode alone takes 150 ns to do} 1540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MOFFDUM
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l73 sig_type=std_logic lab=ib_dum}
C {lab_pin.sym} 1780 1300 0 1 {name=l74 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1820 1330 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {empties ib_dum in test mode} 1840 1340 0 0 0.2 0.2 {}
