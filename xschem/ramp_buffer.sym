v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -160 120 -160 120 160 -120 160 -120 -160 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VDDH dir=inout}
L 4 -140 -120 -120 -120 {}
T {VDDH} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDDA dir=inout}
L 4 -140 -80 -120 -80 {}
T {VDDA} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VSSA dir=inout}
L 4 -140 -40 -120 -40 {}
T {VSSA} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IB_BUF dir=inout}
L 4 -140 0 -120 0 {}
T {IB_BUF} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IN dir=in}
L 4 -140 40 -120 40 {}
T {IN} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=RAMP_L dir=inout}
L 4 140 0 120 0 {}
T {RAMP_L} 115 -6 0 1 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=SLEEP dir=in}
L 4 -140 80 -120 80 {}
T {SLEEP} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=SLEEP_B dir=in}
L 4 -140 120 -120 120 {}
T {SLEEP_B} -115 114 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 60 -180 0 0 0.2 0.2 {}
