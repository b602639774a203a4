v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_selector.sch   Quadrant selector with steering cascodes
------------------------------------------------------------} -760 -200 0 0 0.3 0.3 {}
T {centre tap} -640 0 0 0 0.4 0.4 {}
T {steering cascodes} 200 0 0 0 0.4 0.4 {}
T {load tuning} 3480 0 0 0 0.4 0.4 {}
T {input pairs} 60 390 0 0 0.4 0.4 {}
T {tail mirror} 1300 650 0 0 0.4 0.4 {}
T {code decoder} 100 820 0 0 0.4 0.4 {}
T {Both pairs stay biased in every code. The code steers each drain
current straight, crossed or to vdd through one of its three cascodes.} 440 0 0 0 0.2 0.2 {}
T {W 5.73, L 5.8: 401 ohm, outputs under 1.90 V at ff, 1.98 V,
cascodes still saturated in the ss, 1.62 V trough} -640 140 0 0 0.2 0.2 {}
T {30 x 30, both: 3.6 pF, holds ct_sel through a code step} -160 410 0 0 0.2 0.2 {}
T {At a code step the leaving pair's output cascode turns off before the
entering pair's dump cascode does, so for about 0.3 ns the coil draws
less current and ct_sel rises. The outputs peak then, not in steady state.} -640 750 0 0 0.2 0.2 {}
T {W 10, all twelve: 0.5 mA, holds the pair drain near 0.8 V} 560 395 0 0 0.2 0.2 {}
T {W 20: 0.5 mA per side, switched hard by the filter} 520 495 0 0 0.2 0.2 {}
T {W 20: 0.5 mA per side, switched hard by the filter} 2280 495 0 0 0.2 0.2 {}
T {W 184: 23 x diode, 1.0 mA at 0.17 V} 600 650 0 0 0.2 0.2 {}
T {W 8: 50 uA reference diode} 1840 665 0 0 0.2 0.2 {}
T {W 184: 23 x diode, 1.0 mA at 0.17 V} 2700 665 0 0 0.2 0.2 {}
T {Ctune_a 13.8 x 13.8: 0.39 pF, tunes the load to 2.44 GHz} 3480 240 0 0 0.2 0.2 {}
T {Ctune_b 13.8 x 13.8: reversed twin, plate parasitics alike} 3480 265 0 0 0.2 0.2 {}
T {W 2 up, W 1 down in all four inverters: drives two cascode gates} 100 1480 0 0 0.2 0.2 {}
T {W 4: series pull-up (all NOR gates)} 1580 1050 0 0 0.2 0.2 {}
T {W 1: parallel pull-down (all NOR gates)} 1550 1395 0 0 0.2 0.2 {}
T {i_straight = NOR(code1, code0)} 1550 1265 0 0 0.2 0.2 {}
T {i_cross = NOR(code1_bar, code0)} 2070 1265 0 0 0.2 0.2 {}
T {q_straight = NOR(code1, code0_bar)} 2590 1265 0 0 0.2 0.2 {}
T {q_cross = NOR(code1_bar, code0_bar)} 3110 1265 0 0 0.2 0.2 {}
T {gate bias} 3980 330 0 0 0.4 0.4 {}
T {L 31.05 over L 73.95: 0.70 VDD, 34 uA} 4220 440 0 0 0.2 0.2 {}
T {10 x 10: 0.2 pF, holds bias_sel} 4300 600 0 0 0.2 0.2 {}
T {11 x 11, all four: 0.25 pF, 10 % lost to the gate} 100 570 0 0 0.2 0.2 {}
T {L 40, all four: 20 kohm from bias_sel} 100 595 0 0 0.2 0.2 {}
T {The pairs are switched hard, and with little headroom on the tail
they turn the tank's common-mode second harmonic (about 30 mV,
passed alike to all four filter outputs) into phase errors of
opposite sign on I and Q: 5 deg at ss_cold with the gates at the
tank's 0.9 V. Held at 0.70 VDD, tail and input device both stay
saturated and the error is under 0.6 deg.} 3980 780 0 0 0.2 0.2 {}
N -760 80 -700 80 {lab=vdd}
N -700 80 -300 80 {lab=vdd}
N -300 80 780 80 {lab=vdd}
N 780 80 1620 80 {lab=vdd}
N 1620 80 2540 80 {lab=vdd}
N 2540 80 3380 80 {lab=vdd}
N 3380 80 4060 80 {lab=vdd}
N -700 80 -700 900 {lab=vdd}
N 500 140 1060 140 {lab=out_p}
N 1060 140 2260 140 {lab=out_p}
N 2260 140 2820 140 {lab=out_p}
N 2820 140 3520 140 {lab=out_p}
N 3520 140 3720 140 {lab=out_p}
N 3720 140 3880 140 {lab=out_p}
N 220 200 1340 200 {lab=out_n}
N 1340 200 1980 200 {lab=out_n}
N 1980 200 3100 200 {lab=out_n}
N 3100 200 3520 200 {lab=out_n}
N 3520 200 3720 200 {lab=out_n}
N 3720 200 3880 200 {lab=out_n}
N 220 270 220 200 {lab=out_n}
N 500 270 500 140 {lab=out_p}
N 780 270 780 80 {lab=vdd}
N 1060 270 1060 140 {lab=out_p}
N 1340 270 1340 200 {lab=out_n}
N 1620 270 1620 80 {lab=vdd}
N 1980 270 1980 200 {lab=out_n}
N 2260 270 2260 140 {lab=out_p}
N 2540 270 2540 80 {lab=vdd}
N 2820 270 2820 140 {lab=out_p}
N 3100 270 3100 200 {lab=out_n}
N 3380 270 3380 80 {lab=vdd}
N 180 300 160 300 {lab=i_straight}
N 460 300 440 300 {lab=i_cross}
N 740 300 720 300 {lab=i_dump}
N 1020 300 1000 300 {lab=i_straight}
N 1300 300 1280 300 {lab=i_cross}
N 1580 300 1560 300 {lab=i_dump}
N 1940 300 1920 300 {lab=q_straight}
N 2220 300 2200 300 {lab=q_cross}
N 2500 300 2480 300 {lab=q_dump}
N 2780 300 2760 300 {lab=q_straight}
N 3060 300 3040 300 {lab=q_cross}
N 3340 300 3320 300 {lab=q_dump}
N 220 300 300 300 {lab=vss}
N 500 300 580 300 {lab=vss}
N 780 300 860 300 {lab=vss}
N 1060 300 1140 300 {lab=vss}
N 1340 300 1420 300 {lab=vss}
N 1620 300 1700 300 {lab=vss}
N 1980 300 2060 300 {lab=vss}
N 2260 300 2340 300 {lab=vss}
N 2540 300 2620 300 {lab=vss}
N 2820 300 2900 300 {lab=vss}
N 3100 300 3180 300 {lab=vss}
N 3380 300 3460 300 {lab=vss}
N 220 330 220 360 {lab=drain_i_p}
N 500 330 500 360 {lab=drain_i_p}
N 780 330 780 360 {lab=drain_i_p}
N 220 360 500 360 {lab=drain_i_p}
N 500 360 640 360 {lab=drain_i_p}
N 640 360 780 360 {lab=drain_i_p}
N 500 430 500 360 {lab=drain_i_p}
N 1060 330 1060 360 {lab=drain_i_n}
N 1340 330 1340 360 {lab=drain_i_n}
N 1620 330 1620 360 {lab=drain_i_n}
N 1060 360 1340 360 {lab=drain_i_n}
N 1340 360 1480 360 {lab=drain_i_n}
N 1480 360 1620 360 {lab=drain_i_n}
N 1340 430 1340 360 {lab=drain_i_n}
N 1980 330 1980 360 {lab=drain_q_p}
N 2260 330 2260 360 {lab=drain_q_p}
N 2540 330 2540 360 {lab=drain_q_p}
N 1980 360 2260 360 {lab=drain_q_p}
N 2260 360 2400 360 {lab=drain_q_p}
N 2400 360 2540 360 {lab=drain_q_p}
N 2260 430 2260 360 {lab=drain_q_p}
N 2820 330 2820 360 {lab=drain_q_n}
N 3100 330 3100 360 {lab=drain_q_n}
N 3380 330 3380 360 {lab=drain_q_n}
N 2820 360 3100 360 {lab=drain_q_n}
N 3100 360 3240 360 {lab=drain_q_n}
N 3240 360 3380 360 {lab=drain_q_n}
N 3100 430 3100 360 {lab=drain_q_n}
N 500 460 920 460 {lab=vss}
N 920 460 1340 460 {lab=vss}
N 2260 460 2680 460 {lab=vss}
N 2680 460 3100 460 {lab=vss}
N 500 490 500 530 {lab=tail_i}
N 1340 490 1340 530 {lab=tail_i}
N 500 530 700 530 {lab=tail_i}
N 700 530 920 530 {lab=tail_i}
N 920 530 1340 530 {lab=tail_i}
N 920 590 920 530 {lab=tail_i}
N 2260 490 2260 530 {lab=tail_q}
N 3100 490 3100 530 {lab=tail_q}
N 2260 530 2460 530 {lab=tail_q}
N 2460 530 2680 530 {lab=tail_q}
N 2680 530 3100 530 {lab=tail_q}
N 2680 590 2680 530 {lab=tail_q}
N 960 620 1760 620 {lab=ib_sel}
N 1760 620 1780 620 {lab=ib_sel}
N 1820 590 1820 570 {lab=ib_sel}
N 1760 570 1820 570 {lab=ib_sel}
N 1760 570 1760 620 {lab=ib_sel}
N 1600 570 1760 570 {lab=ib_sel}
N 1820 570 2620 570 {lab=ib_sel}
N 2620 570 2620 620 {lab=ib_sel}
N 2620 620 2640 620 {lab=ib_sel}
N 920 620 920 650 {lab=vss}
N 920 650 920 720 {lab=vss}
N 1820 620 1820 650 {lab=vss}
N 1820 650 1820 720 {lab=vss}
N 2680 620 2680 650 {lab=vss}
N 2680 650 2680 720 {lab=vss}
N -660 720 -340 720 {lab=vss}
N -340 720 -300 720 {lab=vss}
N -300 720 -200 720 {lab=vss}
N -200 720 920 720 {lab=vss}
N 920 720 1820 720 {lab=vss}
N 1820 720 2680 720 {lab=vss}
N 2680 720 3900 720 {lab=vss}
N 3900 720 4060 720 {lab=vss}
N 4060 720 4200 720 {lab=vss}
N 3900 720 3900 1440 {lab=vss}
N -300 80 -300 170 {lab=vdd}
N -300 230 -300 260 {lab=ct_sel}
N -300 260 -200 260 {lab=ct_sel}
N -300 260 -300 370 {lab=ct_sel}
N -300 430 -300 720 {lab=vss}
N -200 260 -200 370 {lab=ct_sel}
N -200 430 -200 720 {lab=vss}
N -320 200 -340 200 {lab=vss}
N -340 200 -340 720 {lab=vss}
N -700 900 220 900 {lab=vdd}
N 220 900 500 900 {lab=vdd}
N 500 900 780 900 {lab=vdd}
N 780 900 1180 900 {lab=vdd}
N 1180 900 1540 900 {lab=vdd}
N 1540 900 2060 900 {lab=vdd}
N 2060 900 2580 900 {lab=vdd}
N 2580 900 3100 900 {lab=vdd}
N 220 1440 500 1440 {lab=vss}
N 500 1440 780 1440 {lab=vss}
N 780 1440 1180 1440 {lab=vss}
N 1180 1440 1540 1440 {lab=vss}
N 1540 1440 1800 1440 {lab=vss}
N 1800 1440 2060 1440 {lab=vss}
N 2060 1440 2320 1440 {lab=vss}
N 2320 1440 2580 1440 {lab=vss}
N 2580 1440 2840 1440 {lab=vss}
N 2840 1440 3100 1440 {lab=vss}
N 3100 1440 3360 1440 {lab=vss}
N 3360 1440 3900 1440 {lab=vss}
N 220 970 220 900 {lab=vdd}
N 220 1000 220 970 {lab=vdd}
N 220 1340 220 1370 {lab=vss}
N 220 1370 220 1440 {lab=vss}
N 220 1030 220 1170 {lab=code0_bar}
N 220 1170 220 1310 {lab=code0_bar}
N 180 1000 160 1000 {lab=code0}
N 160 1000 160 1170 {lab=code0}
N 160 1170 160 1340 {lab=code0}
N 160 1340 180 1340 {lab=code0}
N 100 1170 160 1170 {lab=code0}
N 220 1170 330 1170 {lab=code0_bar}
N 330 1170 440 1170 {lab=code0_bar}
N 500 970 500 900 {lab=vdd}
N 500 1000 500 970 {lab=vdd}
N 500 1340 500 1370 {lab=vss}
N 500 1370 500 1440 {lab=vss}
N 500 1030 500 1170 {lab=i_dump}
N 500 1170 500 1310 {lab=i_dump}
N 460 1000 440 1000 {lab=code0_bar}
N 440 1000 440 1170 {lab=code0_bar}
N 440 1170 440 1340 {lab=code0_bar}
N 440 1340 460 1340 {lab=code0_bar}
N 500 1170 610 1170 {lab=i_dump}
N 610 1170 720 1170 {lab=i_dump}
N 780 970 780 900 {lab=vdd}
N 780 1000 780 970 {lab=vdd}
N 780 1340 780 1370 {lab=vss}
N 780 1370 780 1440 {lab=vss}
N 780 1030 780 1170 {lab=q_dump}
N 780 1170 780 1310 {lab=q_dump}
N 740 1000 720 1000 {lab=i_dump}
N 720 1000 720 1170 {lab=i_dump}
N 720 1170 720 1340 {lab=i_dump}
N 720 1340 740 1340 {lab=i_dump}
N 780 1170 860 1170 {lab=q_dump}
N 1180 970 1180 900 {lab=vdd}
N 1180 1000 1180 970 {lab=vdd}
N 1180 1340 1180 1370 {lab=vss}
N 1180 1370 1180 1440 {lab=vss}
N 1180 1030 1180 1170 {lab=code1_bar}
N 1180 1170 1180 1310 {lab=code1_bar}
N 1140 1000 1120 1000 {lab=code1}
N 1120 1000 1120 1170 {lab=code1}
N 1120 1170 1120 1340 {lab=code1}
N 1120 1340 1140 1340 {lab=code1}
N 1060 1170 1120 1170 {lab=code1}
N 1180 1170 1260 1170 {lab=code1_bar}
N 1540 970 1540 900 {lab=vdd}
N 1540 1000 1540 970 {lab=vdd}
N 1500 1000 1480 1000 {lab=code1}
N 1540 1030 1540 1060 {lab=i_straight_stack}
N 1540 1060 1540 1090 {lab=i_straight_stack}
N 1540 1120 1620 1120 {lab=vdd}
N 1500 1120 1480 1120 {lab=code0}
N 1540 1150 1540 1250 {lab=i_straight}
N 1540 1250 1540 1310 {lab=i_straight}
N 1540 1250 1800 1250 {lab=i_straight}
N 1800 1250 1800 1310 {lab=i_straight}
N 1800 1250 1860 1250 {lab=i_straight}
N 1540 1340 1540 1370 {lab=vss}
N 1540 1370 1540 1440 {lab=vss}
N 1500 1340 1480 1340 {lab=code1}
N 1800 1340 1800 1370 {lab=vss}
N 1800 1370 1800 1440 {lab=vss}
N 1760 1340 1740 1340 {lab=code0}
N 2060 970 2060 900 {lab=vdd}
N 2060 1000 2060 970 {lab=vdd}
N 2020 1000 2000 1000 {lab=code1_bar}
N 2060 1030 2060 1060 {lab=i_cross_stack}
N 2060 1060 2060 1090 {lab=i_cross_stack}
N 2060 1120 2140 1120 {lab=vdd}
N 2020 1120 2000 1120 {lab=code0}
N 2060 1150 2060 1250 {lab=i_cross}
N 2060 1250 2060 1310 {lab=i_cross}
N 2060 1250 2320 1250 {lab=i_cross}
N 2320 1250 2320 1310 {lab=i_cross}
N 2320 1250 2380 1250 {lab=i_cross}
N 2060 1340 2060 1370 {lab=vss}
N 2060 1370 2060 1440 {lab=vss}
N 2020 1340 2000 1340 {lab=code1_bar}
N 2320 1340 2320 1370 {lab=vss}
N 2320 1370 2320 1440 {lab=vss}
N 2280 1340 2260 1340 {lab=code0}
N 2580 970 2580 900 {lab=vdd}
N 2580 1000 2580 970 {lab=vdd}
N 2540 1000 2520 1000 {lab=code1}
N 2580 1030 2580 1060 {lab=q_straight_stack}
N 2580 1060 2580 1090 {lab=q_straight_stack}
N 2580 1120 2660 1120 {lab=vdd}
N 2540 1120 2520 1120 {lab=code0_bar}
N 2580 1150 2580 1250 {lab=q_straight}
N 2580 1250 2580 1310 {lab=q_straight}
N 2580 1250 2840 1250 {lab=q_straight}
N 2840 1250 2840 1310 {lab=q_straight}
N 2840 1250 2900 1250 {lab=q_straight}
N 2580 1340 2580 1370 {lab=vss}
N 2580 1370 2580 1440 {lab=vss}
N 2540 1340 2520 1340 {lab=code1}
N 2840 1340 2840 1370 {lab=vss}
N 2840 1370 2840 1440 {lab=vss}
N 2800 1340 2780 1340 {lab=code0_bar}
N 3100 970 3100 900 {lab=vdd}
N 3100 1000 3100 970 {lab=vdd}
N 3060 1000 3040 1000 {lab=code1_bar}
N 3100 1030 3100 1060 {lab=q_cross_stack}
N 3100 1060 3100 1090 {lab=q_cross_stack}
N 3100 1120 3180 1120 {lab=vdd}
N 3060 1120 3040 1120 {lab=code0_bar}
N 3100 1150 3100 1250 {lab=q_cross}
N 3100 1250 3100 1310 {lab=q_cross}
N 3100 1250 3360 1250 {lab=q_cross}
N 3360 1250 3360 1310 {lab=q_cross}
N 3360 1250 3420 1250 {lab=q_cross}
N 3100 1340 3100 1370 {lab=vss}
N 3100 1370 3100 1440 {lab=vss}
N 3060 1340 3040 1340 {lab=code1_bar}
N 3360 1340 3360 1370 {lab=vss}
N 3360 1370 3360 1440 {lab=vss}
N 3320 1340 3300 1340 {lab=code0_bar}
N 460 460 380 460 {lab=gate_i_p}
N 380 460 320 460 {lab=gate_i_p}
N 260 460 220 460 {lab=i_p}
N 380 520 380 540 {lab=bias_sel}
N 360 490 340 490 {lab=vss}
N 1380 460 1460 460 {lab=gate_i_n}
N 1460 460 1520 460 {lab=gate_i_n}
N 1580 460 1620 460 {lab=i_n}
N 1460 520 1460 540 {lab=bias_sel}
N 1480 490 1500 490 {lab=vss}
N 2220 460 2140 460 {lab=gate_q_p}
N 2140 460 2080 460 {lab=gate_q_p}
N 2020 460 1980 460 {lab=q_p}
N 2140 520 2140 540 {lab=bias_sel}
N 2120 490 2100 490 {lab=vss}
N 3140 460 3220 460 {lab=gate_q_n}
N 3220 460 3280 460 {lab=gate_q_n}
N 3340 460 3380 460 {lab=q_n}
N 3220 520 3220 540 {lab=bias_sel}
N 3240 490 3260 490 {lab=vss}
N 4060 80 4060 420 {lab=vdd}
N 4060 480 4060 520 {lab=bias_sel}
N 4060 520 4060 550 {lab=bias_sel}
N 4060 520 4200 520 {lab=bias_sel}
N 4200 520 4200 550 {lab=bias_sel}
N 4060 610 4060 720 {lab=vss}
N 4200 610 4200 720 {lab=vss}
N 4040 450 4020 450 {lab=vss}
N 4040 580 4020 580 {lab=vss}
C {iopin.sym} -760 80 0 1 {name=p1 lab=vdd}
C {iopin.sym} -660 720 0 1 {name=p2 lab=vss}
C {ipin.sym} 220 460 0 0 {name=p3 lab=i_p}
C {ipin.sym} 1980 460 0 0 {name=p4 lab=q_p}
C {ipin.sym} 1620 460 0 1 {name=p5 lab=i_n}
C {ipin.sym} 3380 460 0 1 {name=p6 lab=q_n}
C {ipin.sym} 100 1170 0 0 {name=p7 lab=code0}
C {ipin.sym} 1060 1170 0 0 {name=p8 lab=code1}
C {ipin.sym} 1600 570 0 0 {name=p9 lab=ib_sel}
C {iopin.sym} -200 260 0 0 {name=p10 lab=ct_sel}
C {opin.sym} 3880 140 0 0 {name=p11 lab=out_p}
C {opin.sym} 3880 200 0 0 {name=p12 lab=out_n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 620 0 0 {name=Mdiode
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
C {sky130_fd_pr/nfet_01v8.sym} 940 620 0 1 {name=Mtail_i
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
C {sky130_fd_pr/nfet_01v8.sym} 2660 620 0 0 {name=Mtail_q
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 460 0 0 {name=Mi_p
L=0.15
W=20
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 460 0 1 {name=Mi_n
L=0.15
W=20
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 460 0 0 {name=Mq_p
L=0.15
W=20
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 460 0 1 {name=Mq_n
L=0.15
W=20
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
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mi_p_straight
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
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=Mi_p_cross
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
C {sky130_fd_pr/nfet_01v8.sym} 760 300 0 0 {name=Mi_p_dump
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=Mi_n_straight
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 300 0 0 {name=Mi_n_cross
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mi_n_dump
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 300 0 0 {name=Mq_p_straight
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=Mq_p_cross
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
C {sky130_fd_pr/nfet_01v8.sym} 2520 300 0 0 {name=Mq_p_dump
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
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=Mq_n_straight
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
C {sky130_fd_pr/nfet_01v8.sym} 3080 300 0 0 {name=Mq_n_cross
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
C {sky130_fd_pr/nfet_01v8.sym} 3360 300 0 0 {name=Mq_n_dump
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
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=Mcode0_invert_up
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
C {sky130_fd_pr/nfet_01v8.sym} 200 1340 0 0 {name=Mcode0_invert_down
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 1000 0 0 {name=Mcode1_invert_up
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 1340 0 0 {name=Mcode1_invert_down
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
C {sky130_fd_pr/pfet_01v8.sym} 480 1000 0 0 {name=Mi_dump_up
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
C {sky130_fd_pr/nfet_01v8.sym} 480 1340 0 0 {name=Mi_dump_down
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
C {sky130_fd_pr/pfet_01v8.sym} 760 1000 0 0 {name=Mq_dump_up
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
C {sky130_fd_pr/nfet_01v8.sym} 760 1340 0 0 {name=Mq_dump_down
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 1000 0 0 {name=Mi_straight_top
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 1120 0 0 {name=Mi_straight_bottom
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
C {sky130_fd_pr/nfet_01v8.sym} 1520 1340 0 0 {name=Mi_straight_first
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
C {sky130_fd_pr/nfet_01v8.sym} 1780 1340 0 0 {name=Mi_straight_second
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
C {sky130_fd_pr/pfet_01v8.sym} 2040 1000 0 0 {name=Mi_cross_top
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
C {sky130_fd_pr/pfet_01v8.sym} 2040 1120 0 0 {name=Mi_cross_bottom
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
C {sky130_fd_pr/nfet_01v8.sym} 2040 1340 0 0 {name=Mi_cross_first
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 1340 0 0 {name=Mi_cross_second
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
C {sky130_fd_pr/pfet_01v8.sym} 2560 1000 0 0 {name=Mq_straight_top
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
C {sky130_fd_pr/pfet_01v8.sym} 2560 1120 0 0 {name=Mq_straight_bottom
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 1340 0 0 {name=Mq_straight_first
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
C {sky130_fd_pr/nfet_01v8.sym} 2820 1340 0 0 {name=Mq_straight_second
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
C {sky130_fd_pr/pfet_01v8.sym} 3080 1000 0 0 {name=Mq_cross_top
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
C {sky130_fd_pr/pfet_01v8.sym} 3080 1120 0 0 {name=Mq_cross_bottom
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
C {sky130_fd_pr/nfet_01v8.sym} 3080 1340 0 0 {name=Mq_cross_first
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
C {sky130_fd_pr/nfet_01v8.sym} 3340 1340 0 0 {name=Mq_cross_second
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
C {sky130_fd_pr/res_high_po_5p73.sym} -300 200 0 0 {name=Rcentre
L=5.8
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 400 0 0 {name=Ccentre_a model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 400 0 0 {name=Ccentre_b model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 170 0 0 {name=Ctune_a model=cap_mim_m3_1 W=13.8 L=13.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 170 2 0 {name=Ctune_b model=cap_mim_m3_1 W=13.8 L=13.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 300 0 0 {name=l1 sig_type=std_logic lab=i_straight}
C {lab_pin.sym} 440 300 0 0 {name=l2 sig_type=std_logic lab=i_cross}
C {lab_pin.sym} 720 300 0 0 {name=l3 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 1000 300 0 0 {name=l4 sig_type=std_logic lab=i_straight}
C {lab_pin.sym} 1280 300 0 0 {name=l5 sig_type=std_logic lab=i_cross}
C {lab_pin.sym} 1560 300 0 0 {name=l6 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 1920 300 0 0 {name=l7 sig_type=std_logic lab=q_straight}
C {lab_pin.sym} 2200 300 0 0 {name=l8 sig_type=std_logic lab=q_cross}
C {lab_pin.sym} 2480 300 0 0 {name=l9 sig_type=std_logic lab=q_dump}
C {lab_pin.sym} 2760 300 0 0 {name=l10 sig_type=std_logic lab=q_straight}
C {lab_pin.sym} 3040 300 0 0 {name=l11 sig_type=std_logic lab=q_cross}
C {lab_pin.sym} 3320 300 0 0 {name=l12 sig_type=std_logic lab=q_dump}
C {lab_pin.sym} 300 300 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 640 360 0 0 {name=l25 sig_type=std_logic lab=drain_i_p}
C {lab_wire.sym} 1480 360 0 0 {name=l26 sig_type=std_logic lab=drain_i_n}
C {lab_wire.sym} 2400 360 0 0 {name=l27 sig_type=std_logic lab=drain_q_p}
C {lab_wire.sym} 3240 360 0 0 {name=l28 sig_type=std_logic lab=drain_q_n}
C {lab_wire.sym} 920 460 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2680 460 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 530 0 0 {name=l31 sig_type=std_logic lab=tail_i}
C {lab_wire.sym} 2460 530 0 0 {name=l32 sig_type=std_logic lab=tail_q}
C {lab_wire.sym} 330 1170 0 0 {name=l33 sig_type=std_logic lab=code0_bar}
C {lab_wire.sym} 610 1170 0 0 {name=l34 sig_type=std_logic lab=i_dump}
C {lab_pin.sym} 860 1170 0 1 {name=l35 sig_type=std_logic lab=q_dump}
C {lab_pin.sym} 1260 1170 0 1 {name=l36 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 1480 1000 0 0 {name=l37 sig_type=std_logic lab=code1}
C {lab_wire.sym} 1540 1060 0 0 {name=l38 sig_type=std_logic lab=i_straight_stack}
C {lab_pin.sym} 1620 1120 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1120 0 0 {name=l40 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1860 1250 0 1 {name=l41 sig_type=std_logic lab=i_straight}
C {lab_pin.sym} 1480 1340 0 0 {name=l42 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1740 1340 0 0 {name=l43 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2000 1000 0 0 {name=l44 sig_type=std_logic lab=code1_bar}
C {lab_wire.sym} 2060 1060 0 0 {name=l45 sig_type=std_logic lab=i_cross_stack}
C {lab_pin.sym} 2140 1120 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1120 0 0 {name=l47 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2380 1250 0 1 {name=l48 sig_type=std_logic lab=i_cross}
C {lab_pin.sym} 2000 1340 0 0 {name=l49 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2260 1340 0 0 {name=l50 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2520 1000 0 0 {name=l51 sig_type=std_logic lab=code1}
C {lab_wire.sym} 2580 1060 0 0 {name=l52 sig_type=std_logic lab=q_straight_stack}
C {lab_pin.sym} 2660 1120 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 1120 0 0 {name=l54 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2900 1250 0 1 {name=l55 sig_type=std_logic lab=q_straight}
C {lab_pin.sym} 2520 1340 0 0 {name=l56 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2780 1340 0 0 {name=l57 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 3040 1000 0 0 {name=l58 sig_type=std_logic lab=code1_bar}
C {lab_wire.sym} 3100 1060 0 0 {name=l59 sig_type=std_logic lab=q_cross_stack}
C {lab_pin.sym} 3180 1120 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 1120 0 0 {name=l61 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 3420 1250 0 1 {name=l62 sig_type=std_logic lab=q_cross}
C {lab_pin.sym} 3040 1340 0 0 {name=l63 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 3300 1340 0 0 {name=l64 sig_type=std_logic lab=code0_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 460 3 0 {name=Ccouple_i_p model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 380 490 2 1 {name=Rgate_i_p
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 460 1 0 {name=Ccouple_i_n model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1460 490 2 0 {name=Rgate_i_n
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 460 3 0 {name=Ccouple_q_p model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 2140 490 2 1 {name=Rgate_q_p
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3310 460 1 0 {name=Ccouple_q_n model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3220 490 2 0 {name=Rgate_q_n
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 4060 450 0 0 {name=Rbias_top
L=31.05
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 4060 580 0 0 {name=Rbias_bottom
L=73.95
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 580 0 0 {name=Cbias model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 540 3 0 {name=l65 sig_type=std_logic lab=bias_sel}
C {lab_pin.sym} 340 490 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 540 3 0 {name=l67 sig_type=std_logic lab=bias_sel}
C {lab_pin.sym} 1500 490 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 540 3 0 {name=l69 sig_type=std_logic lab=bias_sel}
C {lab_pin.sym} 2100 490 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 540 3 0 {name=l71 sig_type=std_logic lab=bias_sel}
C {lab_pin.sym} 3260 490 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 450 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 580 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4130 520 0 0 {name=l75 sig_type=std_logic lab=bias_sel}
C {lab_wire.sym} 420 460 0 0 {name=l76 sig_type=std_logic lab=gate_i_p}
C {lab_wire.sym} 1420 460 0 0 {name=l77 sig_type=std_logic lab=gate_i_n}
C {lab_wire.sym} 2180 460 0 0 {name=l78 sig_type=std_logic lab=gate_q_p}
C {lab_wire.sym} 3180 460 0 0 {name=l79 sig_type=std_logic lab=gate_q_n}
