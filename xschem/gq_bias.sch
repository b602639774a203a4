v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_bias.sch   Reference mirrors and enable switches
------------------------------------------------------------} -620 -560 0 0 0.3 0.3 {}
T {enable inverters} -620 -400 0 0 0.4 0.4 {}
T {PMOS mirror} 280 -400 0 0 0.4 0.4 {}
T {NMOS mirror} 40 450 0 0 0.4 0.4 {}
T {test-mode switches} 1240 450 0 0 0.4 0.4 {}
T {W 1 up, W 0.5 down,
gate loads only} -440 120 0 0 0.2 0.2 {}
T {W 1 up, W 0.5 down,
gate loads only} -100 120 0 0 0.2 0.2 {}
T {W 8 L 1 LVT, low VSG at 1.62 V} 520 -270 0 0 0.2 0.2 {}
T {holds pgate high
when disabled} 340 -270 0 0 0.2 0.2 {}
T {W 8, 50 uA to the
injection pair} 720 -100 0 0 0.2 0.2 {}
T {W 8, 50 uA to the
selector} 920 -100 0 0 0.2 0.2 {}
T {W 8, 50 uA to the
output amplifier} 1120 -100 0 0 0.2 0.2 {}
T {W 32, 200 uA to the
detector} 1360 -100 0 0 0.2 0.2 {}
T {W 8, 50 uA to the
detector dummy} 1660 -100 0 0 0.2 0.2 {}
T {on in test mode} 1360 40 0 0 0.2 0.2 {}
T {on in normal mode} 1660 40 0 0 0.2 0.2 {}
T {Empties ib_det in normal mode.
The detector diode alone
would take 150 ns.} 1360 340 0 0 0.2 0.2 {}
T {empties ib_dum
in test mode} 1660 340 0 0 0.2 0.2 {}
T {holds iref low
when disabled} 160 350 0 0 0.2 0.2 {}
T {W 6 L 1, 50 uA
reference diode} 340 350 0 0 0.2 0.2 {}
T {W 6, 50 uA into
the PMOS diode} 520 350 0 0 0.2 0.2 {}
T {W 6, 50 uA sunk
from the VCO} 720 350 0 0 0.2 0.2 {}
N -620 -300 -460 -300 {lab=vdd}
N -460 -300 -120 -300 {lab=vdd}
N -120 -300 320 -300 {lab=vdd}
N 320 -300 500 -300 {lab=vdd}
N 500 -300 700 -300 {lab=vdd}
N 700 -300 900 -300 {lab=vdd}
N 900 -300 1100 -300 {lab=vdd}
N 1100 -300 1340 -300 {lab=vdd}
N 1340 -300 1640 -300 {lab=vdd}
N -620 420 -460 420 {lab=vss}
N -460 420 -120 420 {lab=vss}
N -120 420 140 420 {lab=vss}
N 140 420 320 420 {lab=vss}
N 320 420 500 420 {lab=vss}
N 500 420 700 420 {lab=vss}
N 700 420 1340 420 {lab=vss}
N 1340 420 1640 420 {lab=vss}
N -460 -300 -460 -230 {lab=vdd}
N -460 -230 -460 -200 {lab=vdd}
N -460 -170 -460 -70 {lab=en_b}
N -460 -70 -460 30 {lab=en_b}
N -460 -70 -380 -70 {lab=en_b}
N -460 60 -460 90 {lab=vss}
N -460 90 -460 420 {lab=vss}
N -500 -200 -500 -70 {lab=en}
N -500 -70 -500 60 {lab=en}
N -580 -70 -500 -70 {lab=en}
N -120 -300 -120 -230 {lab=vdd}
N -120 -230 -120 -200 {lab=vdd}
N -120 -170 -120 -70 {lab=det_en_b}
N -120 -70 -120 30 {lab=det_en_b}
N -120 -70 -40 -70 {lab=det_en_b}
N -120 60 -120 90 {lab=vss}
N -120 90 -120 420 {lab=vss}
N -160 -200 -160 -70 {lab=det_en}
N -160 -70 -160 60 {lab=det_en}
N -240 -70 -160 -70 {lab=det_en}
N 320 -300 320 -230 {lab=vdd}
N 320 -230 320 -200 {lab=vdd}
N 500 -300 500 -230 {lab=vdd}
N 500 -230 500 -200 {lab=vdd}
N 700 -300 700 -230 {lab=vdd}
N 700 -230 700 -200 {lab=vdd}
N 900 -300 900 -230 {lab=vdd}
N 900 -230 900 -200 {lab=vdd}
N 1100 -300 1100 -230 {lab=vdd}
N 1100 -230 1100 -200 {lab=vdd}
N 1340 -300 1340 -230 {lab=vdd}
N 1340 -230 1340 -200 {lab=vdd}
N 1640 -300 1640 -230 {lab=vdd}
N 1640 -230 1640 -200 {lab=vdd}
N 220 -200 280 -200 {lab=en}
N 320 -170 320 -120 {lab=pgate}
N 320 -120 460 -120 {lab=pgate}
N 460 -120 500 -120 {lab=pgate}
N 500 -120 660 -120 {lab=pgate}
N 660 -120 860 -120 {lab=pgate}
N 860 -120 1060 -120 {lab=pgate}
N 1060 -120 1300 -120 {lab=pgate}
N 1300 -120 1600 -120 {lab=pgate}
N 460 -200 460 -120 {lab=pgate}
N 660 -200 660 -120 {lab=pgate}
N 860 -200 860 -120 {lab=pgate}
N 1060 -200 1060 -120 {lab=pgate}
N 1300 -200 1300 -120 {lab=pgate}
N 1600 -200 1600 -120 {lab=pgate}
N 500 -170 500 -120 {lab=pgate}
N 500 -120 500 270 {lab=pgate}
N 700 -170 700 -40 {lab=ib_inj}
N 700 -40 760 -40 {lab=ib_inj}
N 900 -170 900 -40 {lab=ib_sel}
N 900 -40 960 -40 {lab=ib_sel}
N 1100 -170 1100 -40 {lab=ib_out}
N 1100 -40 1160 -40 {lab=ib_out}
N 140 300 140 330 {lab=vss}
N 140 330 140 420 {lab=vss}
N 320 300 320 330 {lab=vss}
N 320 330 320 420 {lab=vss}
N 500 300 500 330 {lab=vss}
N 500 330 500 420 {lab=vss}
N 700 300 700 330 {lab=vss}
N 700 330 700 420 {lab=vss}
N 40 300 100 300 {lab=en_b}
N 40 220 140 220 {lab=iref}
N 140 220 280 220 {lab=iref}
N 280 220 320 220 {lab=iref}
N 320 220 460 220 {lab=iref}
N 460 220 660 220 {lab=iref}
N 140 270 140 220 {lab=iref}
N 320 270 320 220 {lab=iref}
N 280 300 280 220 {lab=iref}
N 460 300 460 220 {lab=iref}
N 660 300 660 220 {lab=iref}
N 700 270 700 160 {lab=ib_vco}
N 700 160 780 160 {lab=ib_vco}
N 1340 -170 1340 -80 {lab=det_source}
N 1340 -80 1340 -30 {lab=det_source}
N 1640 -170 1640 -80 {lab=dummy_source}
N 1640 -80 1640 -30 {lab=dummy_source}
N 1340 0 1400 0 {lab=vdd}
N 1340 300 1340 330 {lab=vss}
N 1340 330 1340 420 {lab=vss}
N 1640 0 1700 0 {lab=vdd}
N 1640 300 1640 330 {lab=vss}
N 1640 330 1640 420 {lab=vss}
N 1240 0 1300 0 {lab=det_en_b}
N 1240 300 1300 300 {lab=det_en_b}
N 1540 0 1600 0 {lab=det_en}
N 1540 300 1600 300 {lab=det_en}
N 1340 30 1340 150 {lab=ib_det}
N 1340 150 1340 270 {lab=ib_det}
N 1340 150 1420 150 {lab=ib_det}
N 1640 30 1640 150 {lab=ib_dum}
N 1640 150 1640 270 {lab=ib_dum}
N 1640 150 1720 150 {lab=ib_dum}
C {iopin.sym} -620 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -620 420 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 220 0 1 {name=p3 lab=iref}
C {ipin.sym} -580 -70 0 0 {name=p4 lab=en}
C {ipin.sym} -240 -70 0 0 {name=p5 lab=det_en}
C {iopin.sym} 780 160 0 0 {name=p6 lab=ib_vco}
C {iopin.sym} 760 -40 0 0 {name=p7 lab=ib_inj}
C {iopin.sym} 960 -40 0 0 {name=p8 lab=ib_sel}
C {iopin.sym} 1160 -40 0 0 {name=p9 lab=ib_out}
C {iopin.sym} 1420 150 0 0 {name=p10 lab=ib_det}
C {iopin.sym} 1720 150 0 0 {name=p11 lab=ib_dum}
C {sky130_fd_pr/pfet_01v8.sym} -480 -200 0 0 {name=MENP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -480 60 0 0 {name=MENN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -140 -200 0 0 {name=MDETP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 60 0 0 {name=MDETN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MDIODE
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=MOFFN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MREFN
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MVCO
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 0 {name=MDIODEP
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MOFFP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -200 0 0 {name=MINJ
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -200 0 0 {name=MSEL
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=MOUT
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -200 0 0 {name=MDET
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -200 0 0 {name=MDUM
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=MSWDET
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=MSWDUM
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 300 0 0 {name=MOFFDET
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 300 0 0 {name=MOFFDUM
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -380 -70 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -40 -70 0 1 {name=l2 sig_type=std_logic lab=det_en_b}
C {lab_pin.sym} 220 -200 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_wire.sym} 500 -120 0 0 {name=l4 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 40 300 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 1340 -80 0 0 {name=l6 sig_type=std_logic lab=det_source}
C {lab_wire.sym} 1640 -80 0 0 {name=l7 sig_type=std_logic lab=dummy_source}
C {lab_pin.sym} 1400 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l10 sig_type=std_logic lab=det_en_b}
C {lab_pin.sym} 1240 300 0 0 {name=l11 sig_type=std_logic lab=det_en_b}
C {lab_pin.sym} 1540 0 0 0 {name=l12 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1540 300 0 0 {name=l13 sig_type=std_logic lab=det_en}
