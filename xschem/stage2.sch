v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip point tracks the auto-zero level of OUT1: M6 runs at the current density of the preamp mirror PMOS
and M7 is a fixed ratio of the preamp tail, so M6 and M7 balance exactly where OUT1 rests after auto-zero} -60 -600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -520 0 0 {name=p1 lab=VDDV}
C {devices/iopin.sym} -200 -490 0 0 {name=p2 lab=VSSV}
C {devices/iopin.sym} -200 -460 0 0 {name=p3 lab=VSSA}
C {devices/iopin.sym} -200 -430 0 0 {name=p4 lab=OUT1}
C {devices/opin.sym} -200 -400 0 0 {name=p5 lab=CMP}
C {devices/iopin.sym} -200 -370 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=M6
L=2
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 lab=VDDV}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 lab=OUT1}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3 lab=N2}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=VDDV}
T {same as the mirror PMOS: 3 uA at the auto-zero level} 140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M7
L=2
W=4.5
nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l5 lab=N2}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l7 lab=VSSV}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l8 lab=VSSA}
T {three fingers of the bias diode, half the tail: 3 uA} 140 -240 0 0 0.2 0.2 {}
T {Output inverters: three in a row, so that the CMP edge stays under 2 ns at the nominal slope.
N2 rests near the first trip point during auto-zero, so the first two are long to limit their
crowbar current: its step on VDDV, when the comparator decides at the opening of AZ2, moved D1
while G1 was still tied to it} 260 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M8
L=2
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=VDDV}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l11 lab=N3}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l12 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M9
L=2
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 lab=N3}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=N2}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 lab=VSSV}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M10
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l17 lab=VDDV}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l18 lab=N3}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l19 lab=N4}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l20 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M11
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 lab=N4}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 lab=N3}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 lab=VSSV}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M12
L=0.15
W=1.68
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l25 lab=VDDV}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l26 lab=N4}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l27 lab=CMP}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l28 lab=VDDV}
T {drives CMP: logic input and the sleep hold} 740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=M13
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l29 lab=CMP}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l30 lab=N4}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l31 lab=VSSV}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l32 lab=VSSA}
