v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_vco.sch   Cross-coupled NMOS LC oscillator core
------------------------------------------------------------} -360 -800 0 0 0.3 0.3 {}
T {current source} 60 -600 0 0 0.4 0.4 {}
T {tank} -360 -240 0 0 0.4 0.4 {}
T {varactors} 240 -60 0 0 0.4 0.4 {}
T {cross-coupled pair} 200 500 0 0 0.4 0.4 {}
T {W 2: one finger, 50 uA reference} -120 -440 0 0 0.2 0.2 {}
T {W 180: 90 fingers, 4.4 mA into ct} 470 -440 0 0 0.2 0.2 {}
T {ct feeds the centre tap of the tank coil,
which lies outside this cell (gq_tank_coil).} 540 -320 0 0 0.2 0.2 {}
T {W 30: 1.5 mA, tank DC near 0.8 V} -300 490 0 0 0.2 0.2 {}
T {matches MP} 660 490 0 0 0.2 0.2 {}
T {L 0.18 minimum: Q 16 at 2.44 GHz, 280 fingers} -60 85 0 0 0.2 0.2 {}
T {matches CVP} 490 85 0 0 0.2 0.2 {}
T {W 13, 0.35 pF: with the drawn core's 0.28 pF
a side of wiring, the band of the former 0.62 pF} -360 320 0 0 0.2 0.2 {}
T {matches CFP} 720 320 0 0 0.2 0.2 {}
T {Each varactor overrides the kit format and passes m = VM alone.
The kit line passes VM and m together, which counts the fingers twice.} -360 660 0 0 0.2 0.2 {}
T {The gate (c0) is on the tank and the n-well (c1) on vctrl. The drawn wells
are joined in columns of 14 fingers, and their junction to the substrate (about
1.5 pF a side at 0 V, simulated in gq_analog) would pull the tank below the band.} -360 710 0 0 0.2 0.2 {}
N 60 -500 180 -500 {lab=vdd}
N 180 -500 420 -500 {lab=vdd}
N 180 -500 180 -430 {lab=vdd}
N 180 -400 180 -430 {lab=vdd}
N 420 -500 420 -430 {lab=vdd}
N 420 -400 420 -430 {lab=vdd}
N 220 -400 260 -400 {lab=ib_vco}
N 260 -400 380 -400 {lab=ib_vco}
N 180 -370 180 -340 {lab=ib_vco}
N 180 -340 260 -340 {lab=ib_vco}
N 260 -340 260 -400 {lab=ib_vco}
N 180 -340 180 -300 {lab=ib_vco}
N 100 -300 180 -300 {lab=ib_vco}
N 420 -370 420 -300 {lab=ct}
N 420 -300 500 -300 {lab=ct}
N -80 -150 0 -150 {lab=tank_p}
N 0 -150 0 0 {lab=tank_p}
N 0 0 0 120 {lab=tank_p}
N 0 120 0 250 {lab=tank_p}
N 0 250 0 380 {lab=tank_p}
N 0 380 0 420 {lab=tank_p}
N 600 -150 680 -150 {lab=tank_n}
N 600 -150 600 0 {lab=tank_n}
N 600 0 600 120 {lab=tank_n}
N 600 120 600 250 {lab=tank_n}
N 600 250 600 380 {lab=tank_n}
N 600 380 600 420 {lab=tank_n}
N 220 -100 300 -100 {lab=vctrl}
N 300 -100 300 0 {lab=vctrl}
N 180 0 300 0 {lab=vctrl}
N 300 0 420 0 {lab=vctrl}
N 0 0 120 0 {lab=tank_p}
N 480 0 600 0 {lab=tank_n}
N 170 40 170 70 {lab=vss}
N 430 40 430 70 {lab=vss}
N -100 250 0 250 {lab=tank_p}
N 600 250 700 250 {lab=tank_n}
N 40 450 100 450 {lab=tank_n}
N 100 450 500 380 {lab=tank_n}
N 500 380 600 380 {lab=tank_n}
N 560 450 500 450 {lab=tank_p}
N 500 450 100 380 {lab=tank_p}
N 100 380 0 380 {lab=tank_p}
N -180 600 -100 600 {lab=vss}
N -100 600 0 600 {lab=vss}
N 0 600 600 600 {lab=vss}
N 600 600 700 600 {lab=vss}
N -100 310 -100 600 {lab=vss}
N 700 310 700 600 {lab=vss}
N 0 450 0 480 {lab=vss}
N 0 480 0 600 {lab=vss}
N 600 450 600 480 {lab=vss}
N 600 480 600 600 {lab=vss}
C {iopin.sym} 60 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -180 600 0 1 {name=p2 lab=vss}
C {iopin.sym} -80 -150 0 1 {name=p3 lab=tank_p}
C {iopin.sym} 680 -150 0 0 {name=p4 lab=tank_n}
C {iopin.sym} 500 -300 0 0 {name=p5 lab=ct}
C {ipin.sym} 220 -100 0 0 {name=p6 lab=vctrl}
C {iopin.sym} 100 -300 0 1 {name=p7 lab=ib_vco}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 1 {name=MREF
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MSRC
W=180
L=0.5
nf=90
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 450 0 1 {name=MP
W=30
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 450 0 0 {name=MN
W=30
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_var_lvt.sym} 150 0 3 0 {name=CVP model=cap_var_lvt W=2 L=0.18 VM=280 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
C {sky130_fd_pr/cap_var_lvt.sym} 450 0 1 1 {name=CVN model=cap_var_lvt W=2 L=0.18 VM=280 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 280 0 0 {name=CFP model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 280 0 0 {name=CFN model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 70 0 1 {name=l2 sig_type=std_logic lab=vss}
