v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=PIX dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=RAMP dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=G1 dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=G2 dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=D1 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=OUT1 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=AZ1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=AZ1_B dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=AZ2 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=AZ2_B dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=VDDA dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=VSSA dir=inout}
T {PIX} -95 -106 0 0 0.15 0.15 {}
T {RAMP} -95 -86 0 0 0.15 0.15 {}
T {AZ1} -95 -46 0 0 0.15 0.15 {}
T {AZ1_B} -95 -26 0 0 0.15 0.15 {}
T {AZ2} -95 -6 0 0 0.15 0.15 {}
T {AZ2_B} -95 14 0 0 0.15 0.15 {}
T {VDDA} -95 74 0 0 0.15 0.15 {}
T {VSSA} -95 94 0 0 0.15 0.15 {}
T {G1} 95 -106 0 1 0.15 0.15 {}
T {G2} 95 -86 0 1 0.15 0.15 {}
T {D1} 95 -66 0 1 0.15 0.15 {}
T {OUT1} 95 -46 0 1 0.15 0.15 {}
T {@symname} 0 130 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -140 0 0 0.2 0.2 {hcenter=true}
