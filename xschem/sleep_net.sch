v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {In sleep every path from VDDA or IB_CMP to VSSA crosses two off regular-threshold devices} -60 -600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -520 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 -490 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -200 -460 0 0 {name=p3 lab=VDDV}
C {devices/iopin.sym} -200 -430 0 0 {name=p4 lab=VSSV}
C {devices/iopin.sym} -200 -250 0 0 {name=p10 lab=VDDV2}
C {devices/iopin.sym} -200 -400 0 0 {name=p5 lab=IB_CMP}
C {devices/iopin.sym} -200 -370 0 0 {name=p6 lab=NB}
C {devices/ipin.sym} -200 -340 0 0 {name=p7 lab=SLEEP}
C {devices/ipin.sym} -200 -310 0 0 {name=p8 lab=SLEEP_B}
C {devices/iopin.sym} -200 -280 0 0 {name=p9 lab=CMP}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=Mh1
L=0.15
W=12
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l2 lab=SLEEP}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l3 lab=HMID}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l4 lab=VDDA}
T {preamp header pair: about 0.4 kohm in all, 20 mV of drop at most. The preamp alone draws from VDDV, so its
supply current is the tail's and the clamp's and the G2 auto-zero loop cannot close a second loop through VDDV} 140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=Mh2
L=0.15
W=12
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l5 lab=HMID}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l6 lab=SLEEP}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l7 lab=VDDV}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=Mf1
L=0.15
W=6
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l9 lab=VSSV}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 lab=SLEEP_B}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l11 lab=FMID}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l12 lab=VSSA}
T {footer pair, same drop as the headers} 340 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=Mf2
L=0.15
W=6
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=FMID}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 lab=SLEEP_B}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=Mc1
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l17 lab=IB_CMP}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l18 lab=SLEEP_B}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l19 lab=CUT}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l20 lab=VSSA}
T {bias pin cut, stacked; W/L = 13 because its source sits at NB and body effect leaves it little overdrive at ss_cold} 540 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=Mc2
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l21 lab=CUT}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 lab=SLEEP_B}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l23 lab=NB}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=Mb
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
C {devices/lab_pin.sym} 520 -230 0 1 {name=l25 lab=NB}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l27 lab=VSSV}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l28 lab=VSSA}
T {bias diode, 1 uA, one 1.5 um finger; the tail and stage-2 load repeat the finger (6 and 3)} 540 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=Mnb
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l29 lab=NB}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l30 lab=SLEEP}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l32 lab=VSSA}
T {NB clamp: tail and load fully off in sleep} 740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=Mhold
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l33 lab=CMP}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l34 lab=SLEEP}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l36 lab=VSSA}
T {CMP hold: the logic reads low in sleep} 740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=Mh3
L=0.15
W=12
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=Mh4
L=0.15
W=12
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 80 200 0 0 {name=l41 lab=SLEEP}
C {devices/lab_pin.sym} 120 230 0 1 {name=l42 lab=HMID2}
C {devices/lab_pin.sym} 120 200 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 120 270 0 1 {name=l44 lab=HMID2}
C {devices/lab_pin.sym} 80 300 0 0 {name=l45 lab=SLEEP}
C {devices/lab_pin.sym} 120 330 0 1 {name=l46 lab=VDDV2}
C {devices/lab_pin.sym} 120 300 0 1 {name=l47 lab=VDDA}
T {stage-2 header pair, same as the preamp's: the second stage and its inverters draw a current that
follows OUT1 (their crowbar peaks at the trip point), and on their own VDDV2 it no longer moves the mirror} 140 160 0 0 0.2 0.2 {}
