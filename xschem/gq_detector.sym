v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
gq_detector.sym   Test-mode Gilbert-cell phase detector
------------------------------------------------------------} -120 -260 0 0 0.2 0.2 {}
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vdd dir=inout}
L 7 -120 -90 -100 -90 {}
T {vdd} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vss dir=inout}
L 7 -120 -60 -100 -60 {}
T {vss} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ref_in dir=in}
L 7 -120 -30 -100 -30 {}
T {ref_in} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=lo_p dir=in}
L 7 -120 0 -100 0 {}
T {lo_p} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=lo_n dir=in}
L 7 -120 30 -100 30 {}
T {lo_n} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ib_det dir=in}
L 7 -120 60 -100 60 {}
T {ib_det} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=ib_dum dir=in}
L 7 -120 90 -100 90 {}
T {ib_dum} -95 84 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=pd_p dir=out}
L 7 100 -30 120 -30 {}
T {pd_p} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=pd_n dir=out}
L 7 100 30 120 30 {}
T {pd_n} 95 24 0 1 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
