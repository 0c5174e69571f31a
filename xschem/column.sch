v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The column's analog blocks: the ramp source drives the comparator's ramp input. The logic is attached in the benches.} -400 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=IB_CMP}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=IB_RAMP}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=PIX}
C {devices/opin.sym} -600 -150 0 0 {name=p6 lab=RAMP}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=X8}
C {devices/ipin.sym} -600 -90 0 0 {name=p8 lab=RAMP_EN}
C {devices/ipin.sym} -600 -60 0 0 {name=p9 lab=RAMP_RST}
C {devices/ipin.sym} -600 -30 0 0 {name=p10 lab=AZ1}
C {devices/ipin.sym} -600 0 0 0 {name=p11 lab=AZ1_B}
C {devices/ipin.sym} -600 30 0 0 {name=p12 lab=AZ2}
C {devices/ipin.sym} -600 60 0 0 {name=p13 lab=AZ2_B}
C {devices/ipin.sym} -600 90 0 0 {name=p14 lab=SLEEP}
C {devices/ipin.sym} -600 120 0 0 {name=p15 lab=SLEEP_B}
C {devices/opin.sym} -600 150 0 0 {name=p16 lab=CMP}
C {ramp_gen.sym} 0 0 0 0 {name=xramp}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 0 140 0 0 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l3 lab=IB_RAMP}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l4 lab=X8}
C {devices/lab_pin.sym} -140 0 0 0 {name=l5 lab=RAMP_EN}
C {devices/lab_pin.sym} -140 40 0 0 {name=l6 lab=RAMP_RST}
C {devices/lab_pin.sym} -140 80 0 0 {name=l7 lab=SLEEP}
C {devices/lab_pin.sym} -140 100 0 0 {name=l8 lab=SLEEP_B}
C {devices/lab_pin.sym} 140 0 0 1 {name=l9 lab=RAMP}
C {comparator.sym} 500 0 0 0 {name=xcmp}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 620 100 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 380 100 0 0 {name=l12 lab=IB_CMP}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l13 lab=PIX}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l14 lab=RAMP}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l15 lab=AZ1}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l16 lab=AZ1_B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=AZ2}
C {devices/lab_pin.sym} 380 20 0 0 {name=l18 lab=AZ2_B}
C {devices/lab_pin.sym} 380 60 0 0 {name=l19 lab=SLEEP}
C {devices/lab_pin.sym} 380 80 0 0 {name=l20 lab=SLEEP_B}
C {devices/lab_pin.sym} 620 0 0 1 {name=l21 lab=CMP}
C {devices/capa.sym} 250 200 0 0 {name=Cw_RAMP value=20f m=1}
C {devices/lab_pin.sym} 250 170 0 0 {name=l22 lab=RAMP}
C {devices/lab_pin.sym} 250 230 0 0 {name=l23 lab=VSSA}
T {estimated wire load: 100 um of metal 2 from the ramp source to the coupling capacitor} 280 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 200 0 0 {name=Cw_CMP value=5f m=1}
C {devices/lab_pin.sym} 750 170 0 0 {name=l24 lab=CMP}
C {devices/lab_pin.sym} 750 230 0 0 {name=l25 lab=VSSA}
T {estimated wire load: route to the counter's synchroniser} 780 190 0 0 0.2 0.2 {}
