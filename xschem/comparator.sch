v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=IB_CMP}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=PIX}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=RAMP}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=AZ1}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=AZ1_B}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=AZ2}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=AZ2_B}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=SLEEP}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=SLEEP_B}
C {devices/opin.sym} -400 30 0 0 {name=p12 lab=CMP}
C {cmp_input.sym} 0 0 0 0 {name=xinput}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l1 lab=PIX}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l2 lab=RAMP}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l3 lab=G1}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l4 lab=G2}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l5 lab=D1}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l6 lab=OUT1}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l7 lab=AZ1}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l8 lab=AZ1_B}
C {devices/lab_pin.sym} -120 0 0 0 {name=l9 lab=AZ2}
C {devices/lab_pin.sym} -120 20 0 0 {name=l10 lab=AZ2_B}
C {devices/lab_pin.sym} -120 80 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} -120 100 0 0 {name=l12 lab=VSSA}
C {preamp.sym} 500 0 0 0 {name=xpreamp}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l13 lab=VDDV}
C {devices/lab_pin.sym} 380 80 0 0 {name=l14 lab=VSSV}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l16 lab=G1}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l17 lab=G2}
C {devices/lab_pin.sym} 380 40 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l19 lab=D1}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l20 lab=OUT1}
C {stage2.sym} 1000 0 0 0 {name=xstage2}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l21 lab=VDDV2}
C {devices/lab_pin.sym} 880 80 0 0 {name=l22 lab=VSSV}
C {devices/lab_pin.sym} 880 100 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l24 lab=OUT1}
C {devices/lab_pin.sym} 880 40 0 0 {name=l25 lab=NB}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l26 lab=CMP}
C {sleep_net.sym} 500 400 0 0 {name=xsleep}
C {devices/lab_pin.sym} 380 320 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 380 500 0 0 {name=l28 lab=VSSA}
C {devices/lab_pin.sym} 380 360 0 0 {name=l29 lab=IB_CMP}
C {devices/lab_pin.sym} 380 420 0 0 {name=l30 lab=SLEEP}
C {devices/lab_pin.sym} 380 440 0 0 {name=l31 lab=SLEEP_B}
C {devices/lab_pin.sym} 620 320 0 1 {name=l32 lab=VDDV}
C {devices/lab_pin.sym} 620 480 0 1 {name=l33 lab=VSSV}
C {devices/lab_pin.sym} 620 400 0 1 {name=l34 lab=NB}
C {devices/lab_pin.sym} 620 440 0 1 {name=l35 lab=CMP}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l36 lab=VDDV2}
C {devices/lab_pin.sym} 620 360 0 1 {name=l37 lab=VDDV2}
