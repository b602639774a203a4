v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_ppf.sch   Two-stage RC-CR polyphase filter
------------------------------------------------------------} 40 -240 0 0 0.3 0.3 {}
T {first stage} 300 -100 0 0 0.4 0.4 {}
T {second stage} 800 -100 0 0 0.4 0.4 {}
T {Each row takes its capacitor from the row above,
and the top row from the bottom row of the other sign.} 40 1080 0 0 0.2 0.2 {}
T {res_high_po_2p85 L 6.5, all four: 884 ohm} 460 235 0 0 0.2 0.2 {}
T {6.5 x 6.5, all four: 88 fF, pole 2.04 GHz with 884 ohm} 560 100 0 0 0.2 0.2 {}
T {res_high_po_2p85 L 5, all four: 713 ohm} 960 235 0 0 0.2 0.2 {}
T {6 x 6, all four: 76 fF, pole 2.95 GHz with 713 ohm, lower under the gate load} 1060 100 0 0 0.2 0.2 {}
N 140 200 260 200 {lab=in_p}
N 260 200 320 200 {lab=in_p}
N 320 200 370 200 {lab=in_p}
N 260 200 260 440 {lab=in_p}
N 260 440 320 440 {lab=in_p}
N 320 440 370 440 {lab=in_p}
N 140 680 260 680 {lab=in_n}
N 260 680 320 680 {lab=in_n}
N 320 680 370 680 {lab=in_n}
N 260 680 260 920 {lab=in_n}
N 260 920 370 920 {lab=in_n}
N 300 50 500 50 {lab=in_n}
N 500 110 500 200 {lab=first_i_p}
N 320 200 320 290 {lab=in_p}
N 320 290 500 290 {lab=in_p}
N 500 350 500 440 {lab=first_q_p}
N 320 440 320 530 {lab=in_p}
N 320 530 500 530 {lab=in_p}
N 500 590 500 680 {lab=first_i_n}
N 320 680 320 770 {lab=in_n}
N 320 770 500 770 {lab=in_n}
N 500 830 500 920 {lab=first_q_n}
N 430 200 500 200 {lab=first_i_p}
N 500 200 620 200 {lab=first_i_p}
N 620 200 820 200 {lab=first_i_p}
N 820 200 870 200 {lab=first_i_p}
N 430 440 500 440 {lab=first_q_p}
N 500 440 620 440 {lab=first_q_p}
N 620 440 820 440 {lab=first_q_p}
N 820 440 870 440 {lab=first_q_p}
N 430 680 500 680 {lab=first_i_n}
N 500 680 620 680 {lab=first_i_n}
N 620 680 820 680 {lab=first_i_n}
N 820 680 870 680 {lab=first_i_n}
N 430 920 500 920 {lab=first_q_n}
N 500 920 620 920 {lab=first_q_n}
N 620 920 870 920 {lab=first_q_n}
N 800 50 1000 50 {lab=first_q_n}
N 1000 110 1000 200 {lab=i_p}
N 820 200 820 290 {lab=first_i_p}
N 820 290 1000 290 {lab=first_i_p}
N 1000 350 1000 440 {lab=q_p}
N 820 440 820 530 {lab=first_q_p}
N 820 530 1000 530 {lab=first_q_p}
N 1000 590 1000 680 {lab=i_n}
N 820 680 820 770 {lab=first_i_n}
N 820 770 1000 770 {lab=first_i_n}
N 1000 830 1000 920 {lab=q_n}
N 930 200 1000 200 {lab=i_p}
N 1000 200 1080 200 {lab=i_p}
N 930 440 1000 440 {lab=q_p}
N 1000 440 1080 440 {lab=q_p}
N 930 680 1000 680 {lab=i_n}
N 1000 680 1080 680 {lab=i_n}
N 930 920 1000 920 {lab=q_n}
N 1000 920 1080 920 {lab=q_n}
N 400 220 400 260 {lab=vss}
N 400 460 400 500 {lab=vss}
N 400 700 400 740 {lab=vss}
N 400 940 400 1020 {lab=vss}
N 900 220 900 260 {lab=vss}
N 900 460 900 500 {lab=vss}
N 900 700 900 740 {lab=vss}
N 900 940 900 1020 {lab=vss}
N 140 1020 400 1020 {lab=vss}
N 400 1020 900 1020 {lab=vss}
C {iopin.sym} 140 1020 0 1 {name=p1 lab=vss}
C {ipin.sym} 140 200 0 0 {name=p2 lab=in_p}
C {ipin.sym} 140 680 0 0 {name=p3 lab=in_n}
C {opin.sym} 1080 200 0 0 {name=p4 lab=i_p}
C {opin.sym} 1080 440 0 0 {name=p5 lab=q_p}
C {opin.sym} 1080 680 0 0 {name=p6 lab=i_n}
C {opin.sym} 1080 920 0 0 {name=p7 lab=q_n}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 200 3 0 {name=Rfirst_i_p
L=6.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 440 3 0 {name=Rfirst_q_p
L=6.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 680 3 0 {name=Rfirst_i_n
L=6.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 920 3 0 {name=Rfirst_q_n
L=6.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 80 0 0 {name=Cfirst_i_p model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 320 0 0 {name=Cfirst_q_p model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 560 0 0 {name=Cfirst_i_n model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=Cfirst_q_n model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 200 3 0 {name=Rsecond_i_p
L=5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 440 3 0 {name=Rsecond_q_p
L=5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 680 3 0 {name=Rsecond_i_n
L=5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 920 3 0 {name=Rsecond_q_n
L=5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 80 0 0 {name=Csecond_i_p model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=Csecond_q_p model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 560 0 0 {name=Csecond_i_n model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=Csecond_q_n model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 50 0 0 {name=l1 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 800 50 0 0 {name=l2 sig_type=std_logic lab=first_q_n}
C {lab_wire.sym} 620 200 0 0 {name=l3 sig_type=std_logic lab=first_i_p}
C {lab_wire.sym} 620 440 0 0 {name=l4 sig_type=std_logic lab=first_q_p}
C {lab_wire.sym} 620 680 0 0 {name=l5 sig_type=std_logic lab=first_i_n}
C {lab_wire.sym} 620 920 0 0 {name=l6 sig_type=std_logic lab=first_q_n}
C {lab_pin.sym} 400 260 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 500 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 740 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 260 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 500 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 740 0 0 {name=l12 sig_type=std_logic lab=vss}
