v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_selector.sch   Quadrant selector with steering cascodes
------------------------------------------------------------} 0 0 0 0 0.3 0.3 {}
C {iopin.sym} 40 120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 160 0 0 {name=p3 lab=i_p}
C {ipin.sym} 40 180 0 0 {name=p4 lab=q_p}
C {ipin.sym} 40 200 0 0 {name=p5 lab=i_n}
C {ipin.sym} 40 220 0 0 {name=p6 lab=q_n}
C {ipin.sym} 40 240 0 0 {name=p7 lab=code0}
C {ipin.sym} 40 260 0 0 {name=p8 lab=code1}
C {ipin.sym} 40 280 0 0 {name=p9 lab=ib_sel}
C {iopin.sym} 40 300 0 0 {name=p10 lab=ct_sel}
C {opin.sym} 40 320 0 0 {name=p11 lab=out_p}
C {opin.sym} 40 340 0 0 {name=p12 lab=out_n}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mdiode
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l1 sig_type=std_logic lab=ib_sel}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=ib_sel}
C {lab_pin.sym} 220 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W 8: 50 uA reference diode} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Mtail_i
L=0.5
W=184
nf=46
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l5 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 180 500 0 0 {name=l6 sig_type=std_logic lab=ib_sel}
C {lab_pin.sym} 220 530 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W 184: 23 x diode, 1.0 mA at 0.17 V} 260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Mtail_q
L=0.5
W=184
nf=46
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l9 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 180 700 0 0 {name=l10 sig_type=std_logic lab=ib_sel}
C {lab_pin.sym} 220 730 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 184: 23 x diode, 1.0 mA at 0.17 V} 260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=Mi_p
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l13 sig_type=std_logic lab=drain_i_p}
C {lab_pin.sym} 180 900 0 0 {name=l14 sig_type=std_logic lab=i_p}
C {lab_pin.sym} 220 930 0 0 {name=l15 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 220 900 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W 40: 0.5 mA, leaves 0.17 V on the tail} 260 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1100 0 0 {name=Mi_n
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l17 sig_type=std_logic lab=drain_i_n}
C {lab_pin.sym} 180 1100 0 0 {name=l18 sig_type=std_logic lab=i_n}
C {lab_pin.sym} 220 1130 0 0 {name=l19 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 220 1100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W 40: 0.5 mA, leaves 0.17 V on the tail} 260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=Mq_p
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l21 sig_type=std_logic lab=drain_q_p}
C {lab_pin.sym} 180 1300 0 0 {name=l22 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 220 1330 0 0 {name=l23 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 220 1300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W 40: 0.5 mA, leaves 0.17 V on the tail} 260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=Mq_n
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l25 sig_type=std_logic lab=drain_q_n}
C {lab_pin.sym} 180 1500 0 0 {name=l26 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 220 1530 0 0 {name=l27 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 220 1500 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W 40: 0.5 mA, leaves 0.17 V on the tail} 260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=Mi_p_straight
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l29 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 180 1700 0 0 {name=l30 sig_type=std_logic lab=i_straight}
C {lab_pin.sym} 220 1730 0 0 {name=l31 sig_type=std_logic lab=drain_i_p}
C {lab_pin.sym} 220 1700 0 0 {name=l32 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mi_p_cross
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=i_cross}
C {lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=drain_i_p}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=Mi_p_dump
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l38 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 820 530 0 0 {name=l39 sig_type=std_logic lab=drain_i_p}
C {lab_pin.sym} 820 500 0 0 {name=l40 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Mi_n_straight
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l41 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 780 700 0 0 {name=l42 sig_type=std_logic lab=i_straight}
C {lab_pin.sym} 820 730 0 0 {name=l43 sig_type=std_logic lab=drain_i_n}
C {lab_pin.sym} 820 700 0 0 {name=l44 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mi_n_cross
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l45 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 780 900 0 0 {name=l46 sig_type=std_logic lab=i_cross}
C {lab_pin.sym} 820 930 0 0 {name=l47 sig_type=std_logic lab=drain_i_n}
C {lab_pin.sym} 820 900 0 0 {name=l48 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=Mi_n_dump
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1100 0 0 {name=l50 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 820 1130 0 0 {name=l51 sig_type=std_logic lab=drain_i_n}
C {lab_pin.sym} 820 1100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=Mq_p_straight
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l53 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 780 1300 0 0 {name=l54 sig_type=std_logic lab=q_straight}
C {lab_pin.sym} 820 1330 0 0 {name=l55 sig_type=std_logic lab=drain_q_p}
C {lab_pin.sym} 820 1300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mq_p_cross
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l57 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 780 1500 0 0 {name=l58 sig_type=std_logic lab=q_cross}
C {lab_pin.sym} 820 1530 0 0 {name=l59 sig_type=std_logic lab=drain_q_p}
C {lab_pin.sym} 820 1500 0 0 {name=l60 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 860 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=Mq_p_dump
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1700 0 0 {name=l62 sig_type=std_logic lab=q_dump}
C {lab_pin.sym} 820 1730 0 0 {name=l63 sig_type=std_logic lab=drain_q_p}
C {lab_pin.sym} 820 1700 0 0 {name=l64 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 860 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Mq_n_straight
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l65 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1380 300 0 0 {name=l66 sig_type=std_logic lab=q_straight}
C {lab_pin.sym} 1420 330 0 0 {name=l67 sig_type=std_logic lab=drain_q_n}
C {lab_pin.sym} 1420 300 0 0 {name=l68 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 1460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=Mq_n_cross
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l69 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1380 500 0 0 {name=l70 sig_type=std_logic lab=q_cross}
C {lab_pin.sym} 1420 530 0 0 {name=l71 sig_type=std_logic lab=drain_q_n}
C {lab_pin.sym} 1420 500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 1460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=Mq_n_dump
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l74 sig_type=std_logic lab=q_dump}
C {lab_pin.sym} 1420 730 0 0 {name=l75 sig_type=std_logic lab=drain_q_n}
C {lab_pin.sym} 1420 700 0 0 {name=l76 sig_type=std_logic lab=vss}
T {W 10: 0.5 mA, holds the pair drain near 0.8 V} 1460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=Mcode0_invert_up
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l77 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 1380 900 0 0 {name=l78 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1420 870 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 900 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {W 2: drives two cascode gates} 1460 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=Mcode0_invert_down
L=0.15
W=1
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
C {lab_pin.sym} 1420 1070 0 0 {name=l81 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 1380 1100 0 0 {name=l82 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1420 1130 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=l84 sig_type=std_logic lab=vss}
T {W 1: drives two cascode gates} 1460 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=Mcode1_invert_up
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 0 {name=l85 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 1380 1300 0 0 {name=l86 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1420 1270 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1300 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {W 2: drives two cascode gates} 1460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=Mcode1_invert_down
L=0.15
W=1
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
C {lab_pin.sym} 1420 1470 0 0 {name=l89 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 1380 1500 0 0 {name=l90 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1420 1530 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1500 0 0 {name=l92 sig_type=std_logic lab=vss}
T {W 1: drives two cascode gates} 1460 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=Mi_dump_up
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=l93 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 1380 1700 0 0 {name=l94 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 1420 1670 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1700 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {W 2: drives two cascode gates} 1460 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mi_dump_down
L=0.15
W=1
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
C {lab_pin.sym} 2020 270 0 0 {name=l97 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 1980 300 0 0 {name=l98 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2020 330 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l100 sig_type=std_logic lab=vss}
T {W 1: drives two cascode gates} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=Mq_dump_up
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l101 sig_type=std_logic lab=q_dump}
C {lab_pin.sym} 1980 500 0 0 {name=l102 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 2020 470 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 500 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {W 2: drives two cascode gates} 2060 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=Mq_dump_down
L=0.15
W=1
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
C {lab_pin.sym} 2020 670 0 0 {name=l105 sig_type=std_logic lab=q_dump}
C {lab_pin.sym} 1980 700 0 0 {name=l106 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 2020 730 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l108 sig_type=std_logic lab=vss}
T {W 1: drives two cascode gates} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=Mi_straight_top
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l109 sig_type=std_logic lab=i_straight_stack}
C {lab_pin.sym} 1980 900 0 0 {name=l110 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2020 870 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {W 4: series pull-up} 2060 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=Mi_straight_bottom
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 0 {name=l113 sig_type=std_logic lab=i_straight}
C {lab_pin.sym} 1980 1100 0 0 {name=l114 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2020 1070 0 0 {name=l115 sig_type=std_logic lab=i_straight_stack}
C {lab_pin.sym} 2020 1100 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {W 4: series pull-up} 2060 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=Mi_straight_first
L=0.15
W=1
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
C {lab_pin.sym} 2020 1270 0 0 {name=l117 sig_type=std_logic lab=i_straight}
C {lab_pin.sym} 1980 1300 0 0 {name=l118 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2020 1330 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l120 sig_type=std_logic lab=vss}
T {W 1: parallel pull-down} 2060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=Mi_straight_second
L=0.15
W=1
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
C {lab_pin.sym} 2020 1470 0 0 {name=l121 sig_type=std_logic lab=i_straight}
C {lab_pin.sym} 1980 1500 0 0 {name=l122 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2020 1530 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {W 1: parallel pull-down} 2060 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1700 0 0 {name=Mi_cross_top
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 0 {name=l125 sig_type=std_logic lab=i_cross_stack}
C {lab_pin.sym} 1980 1700 0 0 {name=l126 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2020 1670 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1700 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {W 4: series pull-up} 2060 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=Mi_cross_bottom
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 330 0 0 {name=l129 sig_type=std_logic lab=i_cross}
C {lab_pin.sym} 2580 300 0 0 {name=l130 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2620 270 0 0 {name=l131 sig_type=std_logic lab=i_cross_stack}
C {lab_pin.sym} 2620 300 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {W 4: series pull-up} 2660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=Mi_cross_first
L=0.15
W=1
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
C {lab_pin.sym} 2620 470 0 0 {name=l133 sig_type=std_logic lab=i_cross}
C {lab_pin.sym} 2580 500 0 0 {name=l134 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2620 530 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {W 1: parallel pull-down} 2660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=Mi_cross_second
L=0.15
W=1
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
C {lab_pin.sym} 2620 670 0 0 {name=l137 sig_type=std_logic lab=i_cross}
C {lab_pin.sym} 2580 700 0 0 {name=l138 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2620 730 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 700 0 0 {name=l140 sig_type=std_logic lab=vss}
T {W 1: parallel pull-down} 2660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=Mq_straight_top
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 930 0 0 {name=l141 sig_type=std_logic lab=q_straight_stack}
C {lab_pin.sym} 2580 900 0 0 {name=l142 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2620 870 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 900 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {W 4: series pull-up} 2660 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=Mq_straight_bottom
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 1130 0 0 {name=l145 sig_type=std_logic lab=q_straight}
C {lab_pin.sym} 2580 1100 0 0 {name=l146 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2620 1070 0 0 {name=l147 sig_type=std_logic lab=q_straight_stack}
C {lab_pin.sym} 2620 1100 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {W 4: series pull-up} 2660 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=Mq_straight_first
L=0.15
W=1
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
C {lab_pin.sym} 2620 1270 0 0 {name=l149 sig_type=std_logic lab=q_straight}
C {lab_pin.sym} 2580 1300 0 0 {name=l150 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2620 1330 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1300 0 0 {name=l152 sig_type=std_logic lab=vss}
T {W 1: parallel pull-down} 2660 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=Mq_straight_second
L=0.15
W=1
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
C {lab_pin.sym} 2620 1470 0 0 {name=l153 sig_type=std_logic lab=q_straight}
C {lab_pin.sym} 2580 1500 0 0 {name=l154 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2620 1530 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1500 0 0 {name=l156 sig_type=std_logic lab=vss}
T {W 1: parallel pull-down} 2660 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1700 0 0 {name=Mq_cross_top
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 1730 0 0 {name=l157 sig_type=std_logic lab=q_cross_stack}
C {lab_pin.sym} 2580 1700 0 0 {name=l158 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2620 1670 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1700 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {W 4: series pull-up} 2660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=Mq_cross_bottom
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3220 330 0 0 {name=l161 sig_type=std_logic lab=q_cross}
C {lab_pin.sym} 3180 300 0 0 {name=l162 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 3220 270 0 0 {name=l163 sig_type=std_logic lab=q_cross_stack}
C {lab_pin.sym} 3220 300 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {W 4: series pull-up} 3260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=Mq_cross_first
L=0.15
W=1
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
C {lab_pin.sym} 3220 470 0 0 {name=l165 sig_type=std_logic lab=q_cross}
C {lab_pin.sym} 3180 500 0 0 {name=l166 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 3220 530 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 500 0 0 {name=l168 sig_type=std_logic lab=vss}
T {W 1: parallel pull-down} 3260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=Mq_cross_second
L=0.15
W=1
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
C {lab_pin.sym} 3220 670 0 0 {name=l169 sig_type=std_logic lab=q_cross}
C {lab_pin.sym} 3180 700 0 0 {name=l170 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 3220 730 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 700 0 0 {name=l172 sig_type=std_logic lab=vss}
T {W 1: parallel pull-down} 3260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 900 0 0 {name=Rcentre
W=4
L=3.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3200 870 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 930 0 0 {name=l174 sig_type=std_logic lab=ct_sel}
C {lab_pin.sym} 3180 900 0 0 {name=l175 sig_type=std_logic lab=vss}
T {L 3.1: 355 ohm, drop above the peak output swing} 3260 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1100 0 0 {name=Ccentre model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1070 0 0 {name=l176 sig_type=std_logic lab=ct_sel}
C {lab_pin.sym} 3200 1130 0 0 {name=l177 sig_type=std_logic lab=vss}
T {20 x 20: 0.8 pF centre tap decoupling} 3260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1300 0 0 {name=Ctune_a model=cap_mim_m3_1 W=13.8 L=13.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1270 0 0 {name=l178 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3200 1330 0 0 {name=l179 sig_type=std_logic lab=out_n}
T {13.8 x 13.8: 0.39 pF, tunes the load to 2.44 GHz} 3260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1500 0 0 {name=Ctune_b model=cap_mim_m3_1 W=13.8 L=13.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1470 0 0 {name=l181 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3200 1530 0 0 {name=l182 sig_type=std_logic lab=out_p}
T {13.8 x 13.8: reversed twin, plate parasitics alike} 3260 1450 0 0 0.2 0.2 {}
