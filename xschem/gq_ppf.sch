v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_ppf.sch   Two-stage RC-CR polyphase filter
------------------------------------------------------------} 0 0 0 0 0.3 0.3 {}
C {iopin.sym} 40 120 0 0 {name=p1 lab=vss}
C {ipin.sym} 40 140 0 0 {name=p2 lab=in_p}
C {ipin.sym} 40 160 0 0 {name=p3 lab=in_n}
C {opin.sym} 40 180 0 0 {name=p4 lab=i_p}
C {opin.sym} 40 200 0 0 {name=p5 lab=q_p}
C {opin.sym} 40 220 0 0 {name=p6 lab=i_n}
C {opin.sym} 40 240 0 0 {name=p7 lab=q_n}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 300 0 0 {name=Rfirst_i_p
L=6.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 330 0 0 {name=l2 sig_type=std_logic lab=first_i_p}
C {lab_pin.sym} 180 300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {L 6.5: 870 ohm, pole 2.06 GHz} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 500 0 0 {name=Rfirst_q_p
L=6.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l4 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 530 0 0 {name=l5 sig_type=std_logic lab=first_q_p}
C {lab_pin.sym} 180 500 0 0 {name=l6 sig_type=std_logic lab=vss}
T {L 6.5: 870 ohm, pole 2.06 GHz} 260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 700 0 0 {name=Rfirst_i_n
L=6.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 670 0 0 {name=l7 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 200 730 0 0 {name=l8 sig_type=std_logic lab=first_i_n}
C {lab_pin.sym} 180 700 0 0 {name=l9 sig_type=std_logic lab=vss}
T {L 6.5: 870 ohm, pole 2.06 GHz} 260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 900 0 0 {name=Rfirst_q_n
L=6.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 870 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 200 930 0 0 {name=l11 sig_type=std_logic lab=first_q_n}
C {lab_pin.sym} 180 900 0 0 {name=l12 sig_type=std_logic lab=vss}
T {L 6.5: 870 ohm, pole 2.06 GHz} 260 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=Cfirst_i_p model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l13 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 200 1130 0 0 {name=l14 sig_type=std_logic lab=first_i_p}
T {6.5 x 6.5: pole 2.06 GHz with 870 ohm} 260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=Cfirst_q_p model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l15 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 1330 0 0 {name=l16 sig_type=std_logic lab=first_q_p}
T {6.5 x 6.5: pole 2.06 GHz with 870 ohm} 260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=Cfirst_i_n model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l17 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 1530 0 0 {name=l18 sig_type=std_logic lab=first_i_n}
T {6.5 x 6.5: pole 2.06 GHz with 870 ohm} 260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1700 0 0 {name=Cfirst_q_n model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l19 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 200 1730 0 0 {name=l20 sig_type=std_logic lab=first_q_n}
T {6.5 x 6.5: pole 2.06 GHz with 870 ohm} 260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 300 0 0 {name=Rsecond_i_p
L=5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l21 sig_type=std_logic lab=first_i_p}
C {lab_pin.sym} 800 330 0 0 {name=l22 sig_type=std_logic lab=i_p}
C {lab_pin.sym} 780 300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {L 5: 700 ohm, pole 2.99 GHz} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 500 0 0 {name=Rsecond_q_p
L=5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 470 0 0 {name=l24 sig_type=std_logic lab=first_q_p}
C {lab_pin.sym} 800 530 0 0 {name=l25 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 780 500 0 0 {name=l26 sig_type=std_logic lab=vss}
T {L 5: 700 ohm, pole 2.99 GHz} 860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 700 0 0 {name=Rsecond_i_n
L=5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 670 0 0 {name=l27 sig_type=std_logic lab=first_i_n}
C {lab_pin.sym} 800 730 0 0 {name=l28 sig_type=std_logic lab=i_n}
C {lab_pin.sym} 780 700 0 0 {name=l29 sig_type=std_logic lab=vss}
T {L 5: 700 ohm, pole 2.99 GHz} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 900 0 0 {name=Rsecond_q_n
L=5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l30 sig_type=std_logic lab=first_q_n}
C {lab_pin.sym} 800 930 0 0 {name=l31 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 780 900 0 0 {name=l32 sig_type=std_logic lab=vss}
T {L 5: 700 ohm, pole 2.99 GHz} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=Csecond_i_p model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l33 sig_type=std_logic lab=first_q_n}
C {lab_pin.sym} 800 1130 0 0 {name=l34 sig_type=std_logic lab=i_p}
T {6 x 6: pole 2.99 GHz with 700 ohm} 860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=Csecond_q_p model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l35 sig_type=std_logic lab=first_i_p}
C {lab_pin.sym} 800 1330 0 0 {name=l36 sig_type=std_logic lab=q_p}
T {6 x 6: pole 2.99 GHz with 700 ohm} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=Csecond_i_n model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l37 sig_type=std_logic lab=first_q_p}
C {lab_pin.sym} 800 1530 0 0 {name=l38 sig_type=std_logic lab=i_n}
T {6 x 6: pole 2.99 GHz with 700 ohm} 860 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1700 0 0 {name=Csecond_q_n model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=l39 sig_type=std_logic lab=first_i_n}
C {lab_pin.sym} 800 1730 0 0 {name=l40 sig_type=std_logic lab=q_n}
T {6 x 6: pole 2.99 GHz with 700 ohm} 860 1650 0 0 0.2 0.2 {}
