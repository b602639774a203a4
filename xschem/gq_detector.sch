v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_detector.sch   Test-mode Gilbert-cell phase detector
------------------------------------------------------------} 200 -720 0 0 0.3 0.3 {}
T {loads} 560 -600 0 0 0.4 0.4 {}
T {loads} 1740 -600 0 0 0.4 0.4 {}
T {output filter} 0 -340 0 0 0.4 0.4 {}
T {output filter} 2020 -340 0 0 0.4 0.4 {}
T {switching quad} 1140 -120 0 0 0.4 0.4 {}
T {lower pair} 1120 140 0 0 0.4 0.4 {}
T {reference input} 440 100 0 0 0.4 0.4 {}
T {tail bias} 960 700 0 0 0.4 0.4 {}
T {switched dummy} 2660 -600 0 0 0.4 0.4 {}
T {two legs of L 65.3 drawn apart,
1.9 k, 0.08 % matching, 0.75 V drop} 520 -480 0 0 0.2 0.2 {}
T {two legs of L 65.3 drawn apart,
1.9 k, 0.08 % matching, 0.75 V drop} 1760 -480 0 0 0.2 0.2 {}
T {12 x 12, 0.3 pF,
first pole on the 2f ripple} 400 -100 0 0 0.2 0.2 {}
T {L 4.8, 1.4 k, keeps 5 ns
with the larger loads} 200 -300 0 0 0.2 0.2 {}
T {22 x 22, 1 pF, 5 ns with the
loads and 0.5 pF tester} 40 -100 0 0 0.2 0.2 {}
T {12 x 12, 0.3 pF,
first pole on the 2f ripple} 1900 -40 0 0 0.2 0.2 {}
T {L 4.8, 1.4 k, keeps 5 ns
with the larger loads} 2080 -260 0 0 0.2 0.2 {}
T {22 x 22, 1 pF, 5 ns with the
loads and 0.5 pF tester} 2200 -40 0 0 0.2 0.2 {}
T {W 20 L 0.25 in all four,
1.85 mV sigma VT, switches
0.4 mA on 1 Vppd} 1140 -80 0 0 0.2 0.2 {}
T {W 32, 0.4 mA each, gm 5 mS,
cubic term 0.6 % of the reading} 1000 240 0 0 0.2 0.2 {}
T {W 32, matches Mref_p} 1360 240 0 0 0.2 0.2 {}
T {22 x 22, 1 pF,
5 % loss into the pair} 440 240 0 0 0.2 0.2 {}
T {L 4.6, 4.9 k, settles 5 ns
after enable, corner 32 MHz} 560 400 0 0 0.2 0.2 {}
T {22 x 22, 1 pF grounds
the other gate} 1900 270 0 0 0.2 0.2 {}
T {L 4.6, matches Rbias_p} 1740 370 0 0 0.2 0.2 {}
T {L 6, 1.6 k, 0.32 V of tail
headroom above the diode} 990 360 0 0 0.2 0.2 {}
T {W 32 L 0.5, 200 uA at
about 0.15 V overdrive} 700 580 0 0 0.2 0.2 {}
T {20 x 20, 0.8 pF keeps the
reference off the tail} 1020 620 0 0 0.2 0.2 {}
T {W 140, 4.4 times the diode,
0.8 mA at 0.24 V VDS} 1260 580 0 0 0.2 0.2 {}
T {W 20 L 0.25 in all four,
the size and current of the quad} 2740 -100 0 0 0.2 0.2 {}
T {W 8 L 0.5, 50 uA at the
current density of Mdiode} 2680 360 0 0 0.2 0.2 {}
T {W 176, 1.1 mA, also offsets the
load of the lower pair on ref_in} 3140 360 0 0 0.2 0.2 {}
N 0 -500 500 -500 {lab=vdd}
N 500 -500 740 -500 {lab=vdd}
N 740 -500 1740 -500 {lab=vdd}
N 1740 -500 1980 -500 {lab=vdd}
N 1980 -500 2720 -500 {lab=vdd}
N 2720 -500 3000 -500 {lab=vdd}
N 3000 -500 3280 -500 {lab=vdd}
N 3280 -500 3560 -500 {lab=vdd}
N 0 660 860 660 {lab=vss}
N 860 660 1000 660 {lab=vss}
N 1000 660 1240 660 {lab=vss}
N 1240 660 1880 660 {lab=vss}
N 1880 660 2880 660 {lab=vss}
N 2880 660 3120 660 {lab=vss}
N 500 -500 500 -430 {lab=vdd}
N 480 -400 440 -400 {lab=vss}
N 740 -500 740 -430 {lab=vdd}
N 720 -400 680 -400 {lab=vss}
N 1740 -500 1740 -430 {lab=vdd}
N 1720 -400 1680 -400 {lab=vss}
N 1980 -500 1980 -430 {lab=vdd}
N 1960 -400 1920 -400 {lab=vss}
N 500 -370 500 -320 {lab=out_p}
N 500 -320 620 -320 {lab=out_p}
N 620 -320 740 -320 {lab=out_p}
N 740 -320 740 -370 {lab=out_p}
N 620 -320 620 -220 {lab=out_p}
N 1740 -370 1740 -320 {lab=out_n}
N 1740 -320 1860 -320 {lab=out_n}
N 1860 -320 1980 -320 {lab=out_n}
N 1980 -320 1980 -370 {lab=out_n}
N 1860 -320 1860 -160 {lab=out_n}
N 290 -220 420 -220 {lab=out_p}
N 420 -220 620 -220 {lab=out_p}
N 620 -220 720 -220 {lab=out_p}
N 720 -220 820 -220 {lab=out_p}
N 820 -220 1660 -220 {lab=out_p}
N 230 -220 100 -220 {lab=pd_p}
N 100 -220 0 -220 {lab=pd_p}
N 100 -160 100 -130 {lab=vss}
N 420 -160 420 -130 {lab=vss}
N 260 -200 260 -130 {lab=vss}
N 1100 -160 1240 -160 {lab=out_n}
N 1240 -160 1380 -160 {lab=out_n}
N 1380 -160 1860 -160 {lab=out_n}
N 1860 -160 1960 -160 {lab=out_n}
N 1960 -160 2090 -160 {lab=out_n}
N 2150 -160 2240 -160 {lab=pd_n}
N 2240 -160 2360 -160 {lab=pd_n}
N 1960 -100 1960 -70 {lab=vss}
N 2240 -100 2240 -70 {lab=vss}
N 2120 -140 2120 -70 {lab=vss}
N 740 0 780 0 {lab=lo_p}
N 1020 0 1060 0 {lab=lo_n}
N 1300 0 1340 0 {lab=lo_p}
N 1580 0 1620 0 {lab=lo_n}
N 820 0 860 0 {lab=vss}
N 1100 0 1140 0 {lab=vss}
N 1380 0 1420 0 {lab=vss}
N 1660 0 1700 0 {lab=vss}
N 820 -220 820 -30 {lab=out_p}
N 1660 -220 1660 -30 {lab=out_p}
N 1100 -160 1100 -30 {lab=out_n}
N 1380 -160 1380 -30 {lab=out_n}
N 820 30 820 80 {lab=source_a}
N 820 80 960 80 {lab=source_a}
N 960 80 1100 80 {lab=source_a}
N 1100 80 1100 30 {lab=source_a}
N 960 80 960 120 {lab=source_a}
N 960 120 960 170 {lab=source_a}
N 1380 30 1380 80 {lab=source_b}
N 1380 80 1520 80 {lab=source_b}
N 1520 80 1660 80 {lab=source_b}
N 1660 80 1660 30 {lab=source_b}
N 1520 80 1520 120 {lab=source_b}
N 1520 120 1520 170 {lab=source_b}
N 960 200 1000 200 {lab=vss}
N 1520 200 1480 200 {lab=vss}
N 960 230 960 280 {lab=tail_det}
N 960 280 1240 280 {lab=tail_det}
N 1240 280 1520 280 {lab=tail_det}
N 1520 280 1520 230 {lab=tail_det}
N 1240 280 1240 380 {lab=tail_det}
N 1240 380 1240 490 {lab=tail_det}
N 480 200 570 200 {lab=ref_in}
N 630 200 760 200 {lab=ref_gate_p}
N 760 200 920 200 {lab=ref_gate_p}
N 760 260 760 350 {lab=ib_det}
N 780 230 820 230 {lab=vss}
N 1560 200 1720 200 {lab=ref_gate_n}
N 1720 200 1880 200 {lab=ref_gate_n}
N 1720 260 1720 350 {lab=ib_det}
N 1720 350 1660 350 {lab=ib_det}
N 1740 230 1780 230 {lab=vss}
N 1880 260 1880 660 {lab=vss}
N 480 350 760 350 {lab=ib_det}
N 760 350 860 350 {lab=ib_det}
N 860 350 860 370 {lab=ib_det}
N 840 400 800 400 {lab=vss}
N 860 430 860 460 {lab=mirror_det}
N 860 460 860 490 {lab=mirror_det}
N 860 460 900 460 {lab=mirror_det}
N 900 460 940 460 {lab=mirror_det}
N 940 460 940 520 {lab=mirror_det}
N 900 520 940 520 {lab=mirror_det}
N 940 520 1000 520 {lab=mirror_det}
N 1000 520 1200 520 {lab=mirror_det}
N 1000 580 1000 660 {lab=vss}
N 860 520 860 550 {lab=vss}
N 860 550 860 660 {lab=vss}
N 1240 520 1240 550 {lab=vss}
N 1240 550 1240 660 {lab=vss}
N 2720 -500 2720 -30 {lab=vdd}
N 2720 0 2760 0 {lab=vss}
N 3000 -500 3000 -30 {lab=vdd}
N 3000 0 3040 0 {lab=vss}
N 3280 -500 3280 -30 {lab=vdd}
N 3280 0 3320 0 {lab=vss}
N 3560 -500 3560 -30 {lab=vdd}
N 3560 0 3600 0 {lab=vss}
N 2640 0 2680 0 {lab=lo_p}
N 2920 0 2960 0 {lab=lo_n}
N 3200 0 3240 0 {lab=lo_p}
N 3480 0 3520 0 {lab=lo_n}
N 2720 30 2720 80 {lab=tail_dummy}
N 2720 80 3000 80 {lab=tail_dummy}
N 3000 80 3120 80 {lab=tail_dummy}
N 3120 80 3280 80 {lab=tail_dummy}
N 3280 80 3560 80 {lab=tail_dummy}
N 3560 80 3560 30 {lab=tail_dummy}
N 3000 30 3000 80 {lab=tail_dummy}
N 3280 30 3280 80 {lab=tail_dummy}
N 3120 80 3120 160 {lab=tail_dummy}
N 3120 160 3120 270 {lab=tail_dummy}
N 2800 240 2880 240 {lab=ib_dum}
N 2880 240 3000 240 {lab=ib_dum}
N 3000 240 3000 300 {lab=ib_dum}
N 2880 270 2880 240 {lab=ib_dum}
N 2920 300 3000 300 {lab=ib_dum}
N 3000 300 3080 300 {lab=ib_dum}
N 2880 300 2880 330 {lab=vss}
N 2880 330 2880 660 {lab=vss}
N 3120 300 3120 330 {lab=vss}
N 3120 330 3120 660 {lab=vss}
C {iopin.sym} 0 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 660 0 1 {name=p2 lab=vss}
C {ipin.sym} 480 200 0 0 {name=p3 lab=ref_in}
C {ipin.sym} 740 0 0 0 {name=p4 lab=lo_p}
C {ipin.sym} 1020 0 0 0 {name=p5 lab=lo_n}
C {ipin.sym} 480 350 0 0 {name=p6 lab=ib_det}
C {ipin.sym} 2800 240 0 0 {name=p7 lab=ib_dum}
C {opin.sym} 0 -220 0 1 {name=p8 lab=pd_p}
C {opin.sym} 2360 -160 0 0 {name=p9 lab=pd_n}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 400 0 0 {name=Rshift
L=6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 1 {name=Mdiode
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 520 0 0 {name=Mtail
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 550 0 0 {name=Cmirror model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 3 0 {name=Ccouple model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 230 0 0 {name=Cground model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 230 2 0 {name=Rbias_p
L=4.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 230 2 0 {name=Rbias_n
L=4.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=Mref_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1540 200 0 1 {name=Mref_n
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mquad_1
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=Mquad_2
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=Mquad_3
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=Mquad_4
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
C {sky130_fd_pr/res_high_po_5p73.sym} 500 -400 0 0 {name=Rload_p_a
L=65.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 740 -400 0 0 {name=Rload_p_b
L=65.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -190 0 0 {name=Cout_p model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 -220 1 1 {name=Rfilter_p
L=4.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -190 0 0 {name=Cfilter_p model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 1740 -400 0 0 {name=Rload_n_a
L=65.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1980 -400 0 0 {name=Rload_n_b
L=65.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -130 0 0 {name=Cout_n model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 -160 3 0 {name=Rfilter_n
L=4.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -130 0 0 {name=Cfilter_n model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 1 {name=Mdummy_diode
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=Mdummy_tail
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mdummy_1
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
C {sky130_fd_pr/nfet_01v8.sym} 2980 0 0 0 {name=Mdummy_2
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
C {sky130_fd_pr/nfet_01v8.sym} 3260 0 0 0 {name=Mdummy_3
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
C {sky130_fd_pr/nfet_01v8.sym} 3540 0 0 0 {name=Mdummy_4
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
C {lab_pin.sym} 440 -400 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -400 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 720 -220 0 0 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 100 -130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -130 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1240 -160 0 0 {name=l9 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1960 -70 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 -70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -70 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l13 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 860 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 960 120 0 0 {name=l19 sig_type=std_logic lab=source_a}
C {lab_wire.sym} 1520 120 0 0 {name=l20 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 1000 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1240 380 0 0 {name=l23 sig_type=std_logic lab=tail_det}
C {lab_wire.sym} 760 200 0 0 {name=l24 sig_type=std_logic lab=ref_gate_p}
C {lab_pin.sym} 820 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1720 200 0 0 {name=l26 sig_type=std_logic lab=ref_gate_n}
C {lab_pin.sym} 1660 350 0 0 {name=l27 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 1780 230 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 460 0 0 {name=l30 sig_type=std_logic lab=mirror_det}
C {lab_pin.sym} 2760 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 0 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 0 0 0 {name=l35 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 2920 0 0 0 {name=l36 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 3200 0 0 0 {name=l37 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 3480 0 0 0 {name=l38 sig_type=std_logic lab=lo_n}
C {lab_wire.sym} 3120 160 0 0 {name=l39 sig_type=std_logic lab=tail_dummy}
