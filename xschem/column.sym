v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDDA dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSSA dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=IB_CMP dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=IB_RAMP dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=PIX dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=RAMP dir=out}
B 5 -122.5 -82.5 -117.5 -77.5 {name=X8 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RAMP_EN dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RAMP_RST dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=AZ1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=AZ1_B dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=AZ2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=AZ2_B dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=SLEEP dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=SLEEP_B dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=CMP dir=out}
T {@name} -20 -200 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
