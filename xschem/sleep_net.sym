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
L 4 -120 100 -100 100 {}
L 4 100 -80 120 -80 {}
L 4 100 80 120 80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 0 120 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 40 120 40 {}
L 4 100 -40 120 -40 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDDA dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=VSSA dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=VDDV dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=VSSV dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=VDDV2 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IB_CMP dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=NB dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=SLEEP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SLEEP_B dir=in}
B 5 117.5 37.5 122.5 42.5 {name=CMP dir=inout}
T {VDDA} -95 -86 0 0 0.15 0.15 {}
T {VSSA} -95 94 0 0 0.15 0.15 {}
T {IB_CMP} -95 -46 0 0 0.15 0.15 {}
T {SLEEP} -95 14 0 0 0.15 0.15 {}
T {SLEEP_B} -95 34 0 0 0.15 0.15 {}
T {VDDV} 95 -86 0 1 0.15 0.15 {}
T {VSSV} 95 74 0 1 0.15 0.15 {}
T {VDDV2} 95 -46 0 1 0.15 0.15 {}
T {NB} 95 -6 0 1 0.15 0.15 {}
T {CMP} 95 34 0 1 0.15 0.15 {}
T {@symname} 0 130 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -140 0 0 0.2 0.2 {hcenter=true}
