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
L 4 -120 -80 -100 -80 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 -120 40 -100 40 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDDV dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=VSSV dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=VSSA dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=G1 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=G2 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=D1 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT1 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=NB dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDDV2 dir=inout}
T {VDDV} -95 -86 0 0 0.15 0.15 {}
T {VSSV} -95 74 0 0 0.15 0.15 {}
T {VSSA} -95 94 0 0 0.15 0.15 {}
T {G1} -95 -46 0 0 0.15 0.15 {}
T {G2} -95 -26 0 0 0.15 0.15 {}
T {NB} -95 34 0 0 0.15 0.15 {}
T {VDDV2} -95 -66 0 0 0.15 0.15 {}
T {D1} 95 -46 0 1 0.15 0.15 {}
T {OUT1} 95 -26 0 1 0.15 0.15 {}
T {@symname} 0 130 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -140 0 0 0.2 0.2 {hcenter=true}
