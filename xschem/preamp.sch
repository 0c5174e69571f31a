v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -520 0 0 {name=p1 lab=VDDV}
C {devices/iopin.sym} -200 -490 0 0 {name=p2 lab=VSSV}
C {devices/iopin.sym} -200 -460 0 0 {name=p3 lab=VSSA}
C {devices/iopin.sym} -200 -430 0 0 {name=p4 lab=G1}
C {devices/iopin.sym} -200 -400 0 0 {name=p5 lab=G2}
C {devices/iopin.sym} -200 -370 0 0 {name=p6 lab=D1}
C {devices/iopin.sym} -200 -340 0 0 {name=p7 lab=OUT1}
C {devices/iopin.sym} -200 -310 0 0 {name=p8 lab=NB}
C {devices/iopin.sym} -200 -280 0 0 {name=p9 lab=VDDV2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -500 0 0 {name=M3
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
C {devices/lab_pin.sym} 120 -530 0 1 {name=l1 lab=VDDV}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l2 lab=D1}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l3 lab=D1}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l4 lab=VDDV}
T {mirror diode, W/L = 2 at 3 uA keeps its noise share low; LVT, since a regular PMOS needs 1.1 V of Vsg at ss_cold and leaves the tail no headroom} -60 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=VDDV}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=D1}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l7 lab=OUT1}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=VDDV}
T {mirror output, same as M3} 340 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -300 0 0 {name=M1
L=1.5
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 lab=G1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l12 lab=VSSA}
T {input pair, 18 um2 of gate for low 1/f; W/L = 8 puts 3 uA near weak inversion for gm} -60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M2
L=1.5
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 lab=OUT1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=G2}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=VSSA}
T {matched to M1, drawn apart} 340 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M5
L=2
W=9
nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l19 lab=VSSV}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l20 lab=VSSA}
T {tail, six fingers of the bias diode: 6 uA} 240 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=Cband model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l21 lab=OUT1}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l22 lab=VSSA}
T {band limit, about 90 fF: sets tau1 and the noise bandwidth} 520 -300 0 0 0.2 0.2 {}
T {Output clamp. Md senses OUT1 like the stage-2 input device and Mth sinks one bias finger, so CLX
rests near VSSV until OUT1 falls some 50 to 100 mV below its auto-zero level. Beyond that Md's excess
lifts CLX and Mt passes it into OUT1. Both decisions then leave the same clamped state, whatever the
pixel step, and near the trip point the clamp is off and adds no load or noise. Md sits on stage 2's
VDDV2: its sense current follows OUT1, and on the mirror's VDDV it would close a positive loop} 700 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=Md
L=2.4
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l23 lab=VDDV2}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l24 lab=OUT1}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l25 lab=CLX}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l26 lab=VDDV2}
T {clamp sense: a fifth of the mirror W/L, about 0.75 uA at the auto-zero level} 840 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mth
L=2
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l27 lab=CLX}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l28 lab=NB}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l29 lab=VSSV}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l30 lab=VSSA}
T {clamp threshold: one bias finger, 1.1 uA, about 1.4 times the sense current at rest} 840 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=Mt
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l31 lab=CLX}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l32 lab=OUT1}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l33 lab=OUT1}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l34 lab=VDDV2}
T {clamp diode CLX to OUT1, small for little load on OUT1} 1040 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=Mk
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l35 lab=D1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l36 lab=D1}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l37 lab=OUT1}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l38 lab=VSSA}
T {D1 clamp: D1 stays within one threshold of OUT1, so the open G1 switch never sees D1 near VDDV} 1040 -230 0 0 0.2 0.2 {}
