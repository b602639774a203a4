v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_detector.sch   Test-mode Gilbert-cell phase detector
------------------------------------------------------------} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=ref_in}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=lo_p}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=lo_n}
C {ipin.sym} 0 -150 0 0 {name=p6 lab=ib_det}
C {ipin.sym} 0 -120 0 0 {name=p7 lab=ib_dum}
C {opin.sym} 0 -90 0 0 {name=p8 lab=pd_p}
C {opin.sym} 0 -60 0 0 {name=p9 lab=pd_n}
T {tail bias} 300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -200 0 0 {name=Rshift
L=6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l1 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 400 -170 0 0 {name=l2 sig_type=std_logic lab=mirror_det}
C {lab_pin.sym} 380 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {L 6: 1.6 k, 0.32 V of tail headroom above the diode} 430 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mdiode
W=32
L=0.5
nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=mirror_det}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=mirror_det}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {W 32 L 0.5: 200 uA at about 0.15 V overdrive} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mtail
W=140
L=0.5
nf=35 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l8 sig_type=std_logic lab=tail_det}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=mirror_det}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {W 140: 4.4 times the diode, 0.8 mA at 0.24 V VDS} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=Cmirror model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l12 sig_type=std_logic lab=mirror_det}
C {lab_pin.sym} 600 230 0 0 {name=l13 sig_type=std_logic lab=vss}
T {20 x 20: 0.8 pF keeps the reference off the tail} 630 240 0 0 0.2 0.2 {}
T {reference input} 1100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=Ccouple model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l14 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 1200 -170 0 0 {name=l15 sig_type=std_logic lab=ref_gate_p}
T {22 x 22: 1 pF, 5 % loss into the pair} 1230 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=Cground model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l16 sig_type=std_logic lab=ref_gate_n}
C {lab_pin.sym} 1600 -170 0 0 {name=l17 sig_type=std_logic lab=vss}
T {22 x 22: 1 pF grounds the other gate} 1630 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 200 0 0 {name=Rbias_p
L=4.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l18 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 1200 230 0 0 {name=l19 sig_type=std_logic lab=ref_gate_p}
C {lab_pin.sym} 1180 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {L 4.6: 4.9 k, settles 5 ns after enable, corner 32 MHz} 1230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 200 0 0 {name=Rbias_n
L=4.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l21 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 1600 230 0 0 {name=l22 sig_type=std_logic lab=ref_gate_n}
C {lab_pin.sym} 1580 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {L 4.6: 4.9 k, matches Rbias_p} 1630 240 0 0 0.2 0.2 {}
T {lower pair} 2000 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mref_p
W=32
L=0.15
nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l24 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 2080 0 0 0 {name=l25 sig_type=std_logic lab=ref_gate_p}
C {lab_pin.sym} 2120 30 0 0 {name=l26 sig_type=std_logic lab=tail_det}
C {lab_pin.sym} 2120 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {W 32: 0.4 mA each, gm 5 mS, cubic term 0.6 % of the reading} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=Mref_n
W=32
L=0.15
nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -30 0 0 {name=l28 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 2480 0 0 0 {name=l29 sig_type=std_logic lab=ref_gate_n}
C {lab_pin.sym} 2520 30 0 0 {name=l30 sig_type=std_logic lab=tail_det}
C {lab_pin.sym} 2520 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {W 32: matches Mref_p} 2560 40 0 0 0.2 0.2 {}
T {switching quad} 2900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mquad_1
W=20
L=0.25
nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 0 {name=l32 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2980 0 0 0 {name=l33 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 3020 30 0 0 {name=l34 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 3020 0 0 0 {name=l35 sig_type=std_logic lab=vss}
T {W 20 L 0.25: 1.85 mV sigma VT, switches 0.4 mA on 1 Vppd} 3060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=Mquad_2
W=20
L=0.25
nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 -30 0 0 {name=l36 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3380 0 0 0 {name=l37 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 3420 30 0 0 {name=l38 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 3420 0 0 0 {name=l39 sig_type=std_logic lab=vss}
T {W 20 L 0.25: 1.85 mV sigma VT, switches 0.4 mA on 1 Vppd} 3460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=Mquad_3
W=20
L=0.25
nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3820 -30 0 0 {name=l40 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3780 0 0 0 {name=l41 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 3820 30 0 0 {name=l42 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 3820 0 0 0 {name=l43 sig_type=std_logic lab=vss}
T {W 20 L 0.25: 1.85 mV sigma VT, switches 0.4 mA on 1 Vppd} 3860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=Mquad_4
W=20
L=0.25
nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 -30 0 0 {name=l44 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4180 0 0 0 {name=l45 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 4220 30 0 0 {name=l46 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 4220 0 0 0 {name=l47 sig_type=std_logic lab=vss}
T {W 20 L 0.25: 1.85 mV sigma VT, switches 0.4 mA on 1 Vppd} 4260 40 0 0 0.2 0.2 {}
T {loads and output filter} 2900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 400 0 0 {name=Rload_p_a
L=65.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 -400 0 0 {name=Rload_p_b
L=65.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 -430 0 0 {name=lbp1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 -370 0 0 {name=lbp2 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2980 -400 0 0 {name=lbp3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 370 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 430 0 0 {name=l49 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2980 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {two of L 65.3, drawn apart: 1.9 k, 0.08 % matching, 0.75 V drop} 3030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 400 0 0 {name=Cout_p model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 370 0 0 {name=l51 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3200 430 0 0 {name=l52 sig_type=std_logic lab=vss}
T {12 x 12: 0.3 pF, first pole on the 2f ripple} 3230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 700 0 0 {name=Rfilter_p
L=4.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 670 0 0 {name=l53 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3000 730 0 0 {name=l54 sig_type=std_logic lab=pd_p}
C {lab_pin.sym} 2980 700 0 0 {name=l55 sig_type=std_logic lab=vss}
T {L 4.8: 1.4 k, keeps 5 ns with the larger loads} 3030 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 700 0 0 {name=Cfilter_p model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 670 0 0 {name=l56 sig_type=std_logic lab=pd_p}
C {lab_pin.sym} 3200 730 0 0 {name=l57 sig_type=std_logic lab=vss}
T {22 x 22: 1 pF, 5 ns with the loads and 0.5 pF tester} 3230 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3800 400 0 0 {name=Rload_n_a
L=65.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 3800 -400 0 0 {name=Rload_n_b
L=65.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 -430 0 0 {name=lbn1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 -370 0 0 {name=lbn2 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3780 -400 0 0 {name=lbn3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 370 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 430 0 0 {name=l59 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3780 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {two of L 65.3, drawn apart: 1.9 k, 0.08 % matching, 0.75 V drop} 3830 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 400 0 0 {name=Cout_n model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l61 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 4000 430 0 0 {name=l62 sig_type=std_logic lab=vss}
T {12 x 12: 0.3 pF, first pole on the 2f ripple} 4030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3800 700 0 0 {name=Rfilter_n
L=4.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 670 0 0 {name=l63 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3800 730 0 0 {name=l64 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 3780 700 0 0 {name=l65 sig_type=std_logic lab=vss}
T {L 4.8: 1.4 k, keeps 5 ns with the larger loads} 3830 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 700 0 0 {name=Cfilter_n model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 670 0 0 {name=l66 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 4000 730 0 0 {name=l67 sig_type=std_logic lab=vss}
T {22 x 22: 1 pF, 5 ns with the loads and 0.5 pF tester} 4030 740 0 0 0.2 0.2 {}
T {switched dummy} 300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Mdummy_diode
W=8
L=0.5
nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l68 sig_type=std_logic lab=ib_dum}
C {lab_pin.sym} 380 700 0 0 {name=l69 sig_type=std_logic lab=ib_dum}
C {lab_pin.sym} 420 730 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l71 sig_type=std_logic lab=vss}
T {W 8 L 0.5: 50 uA, the current density of Mdiode} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Mdummy_tail
W=176
L=0.5
nf=44 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l72 sig_type=std_logic lab=tail_dummy}
C {lab_pin.sym} 780 700 0 0 {name=l73 sig_type=std_logic lab=ib_dum}
C {lab_pin.sym} 820 730 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l75 sig_type=std_logic lab=vss}
T {W 176: 1.1 mA, also offsets the load of the lower pair on ref_in} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=Mdummy_1
W=20
L=0.25
nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 700 0 0 {name=l77 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 1220 730 0 0 {name=l78 sig_type=std_logic lab=tail_dummy}
C {lab_pin.sym} 1220 700 0 0 {name=l79 sig_type=std_logic lab=vss}
T {W 20 L 0.25: the size and current of the quad} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=Mdummy_2
W=20
L=0.25
nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 700 0 0 {name=l81 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 1620 730 0 0 {name=l82 sig_type=std_logic lab=tail_dummy}
C {lab_pin.sym} 1620 700 0 0 {name=l83 sig_type=std_logic lab=vss}
T {W 20 L 0.25: the size and current of the quad} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=Mdummy_3
W=20
L=0.25
nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 670 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 700 0 0 {name=l85 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 2020 730 0 0 {name=l86 sig_type=std_logic lab=tail_dummy}
C {lab_pin.sym} 2020 700 0 0 {name=l87 sig_type=std_logic lab=vss}
T {W 20 L 0.25: the size and current of the quad} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=Mdummy_4
W=20
L=0.25
nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 670 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 700 0 0 {name=l89 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 2420 730 0 0 {name=l90 sig_type=std_logic lab=tail_dummy}
C {lab_pin.sym} 2420 700 0 0 {name=l91 sig_type=std_logic lab=vss}
T {W 20 L 0.25: the size and current of the quad} 2460 740 0 0 0.2 0.2 {}
