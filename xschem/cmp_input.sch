v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coupling capacitors: one 11 x 11 um MIM unit is about 0.25 pF} 60 -560 0 0 0.3 0.3 {}
T {Cpix = Cramp = 2 units for unity code gain} 60 -520 0 0 0.2 0.2 {}
T {Cm = 4 units, equal to Cpix + Cramp, so G2 sees the same load as G1} 60 -280 0 0 0.2 0.2 {}
T {alpha = Cpix / C(G1) is about 0.49 with the pair gate and switches} 60 -500 0 0 0.2 0.2 {}
T {Auto-zero switches} 560 -560 0 0 0.3 0.3 {}
T {Regular threshold, L 0.15: the auto-zero level sits 0.7 to 0.8 V below VDDA, so the nfet (W 4)
carries it at every corner and the pfet (W 8) helps at tt and ff; at ss_cold, with 0.78 V of Vsg, the
pfet is nearly off. Their channel charge therefore does not cancel, and the two switches open on the
same clock edge: opened 20 ns apart, G1's loop followed OUT1 after G2's switch opened and stored
2.5 mV of trip error at ss_cold, against 0.2 mV when both open together (comparator_decide, extracted).
OUT1 alone rises to within 50 mV of VDDV after a decision, so the G2 switch is split in two and its
middle node AZM is held at D1, which stays a threshold below VDDV} 560 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -520 0 0 {name=p1 lab=PIX}
C {devices/iopin.sym} -200 -490 0 0 {name=p2 lab=RAMP}
C {devices/iopin.sym} -200 -460 0 0 {name=p3 lab=G1}
C {devices/iopin.sym} -200 -430 0 0 {name=p4 lab=G2}
C {devices/iopin.sym} -200 -400 0 0 {name=p5 lab=D1}
C {devices/iopin.sym} -200 -370 0 0 {name=p6 lab=OUT1}
C {devices/ipin.sym} -200 -340 0 0 {name=p7 lab=AZ1}
C {devices/ipin.sym} -200 -310 0 0 {name=p8 lab=AZ1_B}
C {devices/ipin.sym} -200 -280 0 0 {name=p9 lab=AZ2}
C {devices/ipin.sym} -200 -250 0 0 {name=p10 lab=AZ2_B}
C {devices/iopin.sym} -200 -220 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} -200 -190 0 0 {name=p12 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -400 0 0 {name=Cpix1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l1 lab=PIX}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l2 lab=G1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=Cpix2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l3 lab=PIX}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l4 lab=G1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=Cramp1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l5 lab=RAMP}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l6 lab=G1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=Cramp2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l7 lab=RAMP}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l8 lab=G1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=Cm1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l9 lab=G2}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l10 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=Cm2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l11 lab=G2}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=Cm3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l13 lab=G2}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l14 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=Cm4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l15 lab=G2}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=Mtg1n
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 lab=D1}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 lab=AZ1}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l19 lab=G1}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mtg1p
L=0.15
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l21 lab=D1}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l22 lab=AZ1_B}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l23 lab=G1}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l24 lab=VDDA}
T {G1 to D1. Regular threshold, short and wide: at ss, 1.62 V, -20 C the pair
conducts in about 11 kohm near 0.76 V, where G1 and G2 settle, and a 1.1 V pixel step during
auto-zero is absorbed within the window (pfet twice as wide)} 660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Mtg2n
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l25 lab=OUT1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=AZ2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l27 lab=AZM}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=Mtg2p
L=0.15
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 lab=OUT1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 lab=AZ2_B}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l31 lab=AZM}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 lab=VDDA}
T {G2 to OUT1 through AZM, opens with G1's switch} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=Mtg3n
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l40 lab=AZM}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l41 lab=AZ2}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l42 lab=G2}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l43 lab=VSSA}
T {AZM to G2, same as Mtg2n} 660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=Mtg3p
L=0.15
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l44 lab=G2}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l45 lab=AZ2_B}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l46 lab=AZM}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l47 lab=VDDA}
T {AZM to G2, same as Mtg2p} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=Mhold
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l48 lab=AZM}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l49 lab=AZ2}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l50 lab=D1}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l51 lab=VDDA}
T {holds AZM at D1 while open; carries only the OUT1-side leakage. A pair, because a lone pfet is off
at ss_cold (0.76 V of Vsg), and AZM then drifts with OUT1 and moves G2 through its wiring} 1060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=Mholdn
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l55 lab=D1}
C {devices/lab_pin.sym} 980 160 0 0 {name=l56 lab=AZ2_B}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l57 lab=AZM}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l58 lab=VSSA}
