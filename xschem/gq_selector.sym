v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_selector.sym   Quadrant selector with steering cascodes
------------------------------------------------------------} -100 -90 0 0 0.2 0.2 {}
B 4 -80 -10 80 200 {}
T {@symname} -60 205 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
T {vdd} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
T {vss} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=i_p dir=in}
T {i_p} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=q_p dir=in}
T {q_p} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=i_n dir=in}
T {i_n} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=q_n dir=in}
T {q_n} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=code0 dir=in}
T {code0} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=code1 dir=in}
T {code1} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=ib_sel dir=in}
T {ib_sel} -75 164 0 0 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=ct_sel dir=inout}
T {ct_sel} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=out_p dir=out}
T {out_p} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=out_n dir=out}
T {out_n} 75 44 0 1 0.2 0.2 {}
