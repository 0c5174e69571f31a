v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -120 120 -120 120 120 -120 120 -120 -120 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDDH dir=inout}
L 4 -40 -140 -40 -120 {}
T {VDDH} -35 -135 0 0 0.2 0.2 {}
B 5 37.5 -142.5 42.5 -137.5 {name=VDDA dir=inout}
L 4 40 -140 40 -120 {}
T {VDDA} 45 -135 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSSA dir=inout}
L 4 0 140 0 120 {}
T {VSSA} 5 120 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=IB_RAMP dir=inout}
L 4 -140 -80 -120 -80 {}
T {IB_RAMP} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=X8 dir=in}
L 4 -140 -40 -120 -40 {}
T {X8} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=RAMP_EN dir=in}
L 4 -140 0 -120 0 {}
T {RAMP_EN} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=RAMP_RST dir=in}
L 4 -140 40 -120 40 {}
T {RAMP_RST} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=SLEEP dir=in}
L 4 -140 80 -120 80 {}
T {SLEEP} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=SLEEP_B dir=in}
L 4 -140 100 -120 100 {}
T {SLEEP_B} -115 94 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=RAMP_INT dir=out}
L 4 140 0 120 0 {}
T {RAMP_INT} 115 -6 0 1 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
