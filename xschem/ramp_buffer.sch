v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VDDA}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=VSSA}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=IB_BUF}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=IN}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=RAMP_L}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=SLEEP}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=SLEEP_B}
T {Sleep} -40 -140 0 0 0.5 0.5 {}
T {In sleep every path from VDDH, VDDA or IB_BUF to VSSA crosses two off devices} -40 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIA1
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69048
nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MIA1_D sig_type=std_logic lab=SAP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MIA1_G sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MIA1_S sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MIA1_B sig_type=std_logic lab=VDDA}
T {VDDA inverter, stacked: two off devices in either state} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MIA2
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69048
nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_MIA2_D sig_type=std_logic lab=SLB_L}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MIA2_G sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_MIA2_S sig_type=std_logic lab=SAP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_MIA2_B sig_type=std_logic lab=VDDA}
T {stacked, two off devices in either state} 970 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MIA3
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69048
nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l_MIA3_D sig_type=std_logic lab=SLB_L}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l_MIA3_G sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l_MIA3_S sig_type=std_logic lab=SAN}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l_MIA3_B sig_type=std_logic lab=VSSA}
T {stacked, two off devices in either state} 1870 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MIA4
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69048
nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l_MIA4_D sig_type=std_logic lab=SAN}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l_MIA4_G sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l_MIA4_S sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l_MIA4_B sig_type=std_logic lab=VSSA}
T {stacked, two off devices in either state} 2770 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIB1
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69048
nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MIB1_D sig_type=std_logic lab=SBP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_MIB1_G sig_type=std_logic lab=SLEEP_B}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_MIB1_S sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MIB1_B sig_type=std_logic lab=VDDA}
T {VDDA inverter, stacked: two off devices in either state} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MIB2
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69048
nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l_MIB2_D sig_type=std_logic lab=SL_L}
C {devices/lab_pin.sym} 880 200 0 0 {name=l_MIB2_G sig_type=std_logic lab=SLEEP_B}
C {devices/lab_pin.sym} 920 170 0 1 {name=l_MIB2_S sig_type=std_logic lab=SBP}
C {devices/lab_pin.sym} 920 200 0 1 {name=l_MIB2_B sig_type=std_logic lab=VDDA}
T {stacked, two off devices in either state} 970 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MIB3
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69048
nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l_MIB3_D sig_type=std_logic lab=SL_L}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l_MIB3_G sig_type=std_logic lab=SLEEP_B}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l_MIB3_S sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l_MIB3_B sig_type=std_logic lab=VSSA}
T {stacked, two off devices in either state} 1870 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MIB4
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69048
nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l_MIB4_D sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l_MIB4_G sig_type=std_logic lab=SLEEP_B}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l_MIB4_S sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l_MIB4_B sig_type=std_logic lab=VSSA}
T {stacked, two off devices in either state} 2770 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=ML1
W=0.5
L=1
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_ML1_D sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_ML1_G sig_type=std_logic lab=SLH}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_ML1_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_ML1_B sig_type=std_logic lab=VDDH}
T {latch to VDDH levels, no static current; W/L 0.5 so the pull-downs win} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=ML2
W=0.5
L=1
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l_ML2_D sig_type=std_logic lab=SLH}
C {devices/lab_pin.sym} 880 400 0 0 {name=l_ML2_G sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 920 370 0 1 {name=l_ML2_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 920 400 0 1 {name=l_ML2_B sig_type=std_logic lab=VDDH}
T {latch, as ML1} 970 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=ML3
W=2
L=0.5
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l_ML3_D sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l_ML3_G sig_type=std_logic lab=SL_L}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l_ML3_S sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l_ML3_B sig_type=std_logic lab=VSSA}
T {pull-down, stacked pair, 1.62 V gate drive at ss_cold} 1870 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 400 0 0 {name=ML4
W=2
L=0.5
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l_ML4_D sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l_ML4_G sig_type=std_logic lab=SL_L}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l_ML4_S sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l_ML4_B sig_type=std_logic lab=VSSA}
T {pull-down, stacked pair} 2770 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=ML5
W=2
L=0.5
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_ML5_D sig_type=std_logic lab=SLH}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_ML5_G sig_type=std_logic lab=SLB_L}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_ML5_S sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_ML5_B sig_type=std_logic lab=VSSA}
T {pull-down, stacked pair} 70 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=ML6
W=2
L=0.5
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l_ML6_D sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l_ML6_G sig_type=std_logic lab=SLB_L}
C {devices/lab_pin.sym} 920 630 0 1 {name=l_ML6_S sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 600 0 1 {name=l_ML6_B sig_type=std_logic lab=VSSA}
T {pull-down, stacked pair} 970 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=MF1
W=100
L=0.5
nf=10
mult=1
ad=14.5
as=17.4
pd=102.9
ps=123.48
nrd=0.0029
nrs=0.0029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l_MF1_D sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l_MF1_G sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l_MF1_S sig_type=std_logic lab=FM}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l_MF1_B sig_type=std_logic lab=VSSA}
T {footer pair: 6 mV at tt; every branch but the output returns through it} 1870 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 600 0 0 {name=MF2
W=100
L=0.5
nf=10
mult=1
ad=14.5
as=17.4
pd=102.9
ps=123.48
nrd=0.0029
nrs=0.0029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l_MF2_D sig_type=std_logic lab=FM}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l_MF2_G sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l_MF2_S sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l_MF2_B sig_type=std_logic lab=VSSA}
T {footer pair, as MF1} 2770 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MC1
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_MC1_D sig_type=std_logic lab=IB_BUF}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_MC1_G sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_MC1_S sig_type=std_logic lab=CUT}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_MC1_B sig_type=std_logic lab=VSSA}
T {IB_BUF cut, stacked} 70 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=MC2
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l_MC2_D sig_type=std_logic lab=CUT}
C {devices/lab_pin.sym} 880 800 0 0 {name=l_MC2_G sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 920 830 0 1 {name=l_MC2_S sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 920 800 0 1 {name=l_MC2_B sig_type=std_logic lab=VSSA}
T {IB_BUF cut, stacked} 970 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=MNBS
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l_MNBS_D sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l_MNBS_G sig_type=std_logic lab=SLH}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l_MNBS_S sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l_MNBS_B sig_type=std_logic lab=VSSA}
T {NB clamp: sinks off in sleep} 1870 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 800 0 0 {name=MPBS
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l_MPBS_D sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l_MPBS_G sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l_MPBS_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l_MPBS_B sig_type=std_logic lab=VDDH}
T {PB clamp: tail and PB mirrors off in sleep} 2770 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MSP
W=2
L=0.5
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l_MSP_D sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l_MSP_G sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 20 970 0 1 {name=l_MSP_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l_MSP_B sig_type=std_logic lab=VDDH}
T {XP clamp: output pfet off in sleep} 70 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1000 0 0 {name=MSN
W=2
L=0.5
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l_MSN_D sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l_MSN_G sig_type=std_logic lab=SLH}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l_MSN_S sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l_MSN_B sig_type=std_logic lab=VSSA}
T {XN clamp: output nfet off in sleep} 970 940 0 0 0.2 0.2 {}
T {Bias} -40 1380 0 0 0.5 0.5 {}
T {IB_BUF: 10 uA pushed in. Every nfet sink repeats MB0 (W 10 L 4), every PB source repeats MP0 (W 22 L 4)} -40 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1520 0 0 {name=MB0
W=10
L=4
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l_MB0_D sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l_MB0_G sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l_MB0_S sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l_MB0_B sig_type=std_logic lab=VSSA}
T {IB_BUF diode, Vov 0.25 V, L 4 for matching of the folding sinks} 70 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1520 0 0 {name=MB1
W=10
L=4
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 1490 0 1 {name=l_MB1_D sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 880 1520 0 0 {name=l_MB1_G sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 920 1550 0 1 {name=l_MB1_S sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 920 1520 0 1 {name=l_MB1_B sig_type=std_logic lab=VSSA}
T {PB reference, one unit} 970 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1520 0 0 {name=MB2
W=10
L=4
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1490 0 1 {name=l_MB2_D sig_type=std_logic lab=PBC}
C {devices/lab_pin.sym} 1780 1520 0 0 {name=l_MB2_G sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 1550 0 1 {name=l_MB2_S sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 1820 1520 0 1 {name=l_MB2_B sig_type=std_logic lab=VSSA}
T {PBC reference, one unit} 1870 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1520 0 0 {name=MB3
W=10
L=4
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 1490 0 1 {name=l_MB3_D sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 2680 1520 0 0 {name=l_MB3_G sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2720 1550 0 1 {name=l_MB3_S sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 2720 1520 0 1 {name=l_MB3_B sig_type=std_logic lab=VSSA}
T {VABP stack, one unit} 2770 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1720 0 0 {name=MP0
W=22
L=4
nf=1
mult=1
ad=6.38
as=6.38
pd=44.58
ps=44.58
nrd=0.01318
nrs=0.01318
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l_MP0_D sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l_MP0_G sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l_MP0_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l_MP0_B sig_type=std_logic lab=VDDH}
T {PB diode, Vov 0.3 V} 70 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1720 0 0 {name=MPC
W=4.8
L=4
nf=1
mult=1
ad=1.392
as=1.392
pd=10.18
ps=10.18
nrd=0.06042
nrs=0.06042
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 1750 0 1 {name=l_MPC_D sig_type=std_logic lab=PBC}
C {devices/lab_pin.sym} 880 1720 0 0 {name=l_MPC_G sig_type=std_logic lab=PBC}
C {devices/lab_pin.sym} 920 1690 0 1 {name=l_MPC_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l_MPC_B sig_type=std_logic lab=VDDH}
T {PBC diode, W/L 1.2: 1.7 V below VDDH, 0.35 V left on MT1, MP3, MP4} 970 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1720 0 0 {name=MP1
W=22
L=4
nf=1
mult=1
ad=6.38
as=6.38
pd=44.58
ps=44.58
nrd=0.01318
nrs=0.01318
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1750 0 1 {name=l_MP1_D sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 1780 1720 0 0 {name=l_MP1_G sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1820 1690 0 1 {name=l_MP1_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1820 1720 0 1 {name=l_MP1_B sig_type=std_logic lab=VDDH}
T {NBC reference, one PB unit} 1870 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1720 0 0 {name=MNC
W=2.4
L=4
nf=1
mult=1
ad=0.696
as=0.696
pd=5.38
ps=5.38
nrd=0.12083
nrs=0.12083
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 1690 0 1 {name=l_MNC_D sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 2680 1720 0 0 {name=l_MNC_G sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 2720 1750 0 1 {name=l_MNC_S sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 2720 1720 0 1 {name=l_MNC_B sig_type=std_logic lab=VSSA}
T {NBC diode, W/L 0.6: 0.32 V on the folding sinks at tt, 0.27 V at ss_cold} 2770 1660 0 0 0.2 0.2 {}
T {Input pair and shift} -40 2100 0 0 0.5 0.5 {}
T {V_SHIFT = RB x (MN2 - MN1) = 24.5 kohm x 20 uA, 0.47 V at tt: the loop forces the pair currents apart by the sinks' difference. The tail enters between RA and RB, so a change of its current splits and leaves V_SHIFT nearly alone} -40 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2240 0 0 {name=MT1
W=88
L=4
nf=4
mult=1
ad=12.76
as=19.14
pd=89.16
ps=133.74
nrd=0.0033
nrs=0.0033
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l_MT1_D sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l_MT1_G sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l_MT1_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l_MT1_B sig_type=std_logic lab=VDDH}
T {tail, four PB units: 40 uA} 70 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2240 0 0 {name=MT2
W=64
L=1
nf=8
mult=1
ad=9.28
as=11.6
pd=66.32
ps=82.9
nrd=0.00453
nrs=0.00453
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l_MT2_D sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l_MT2_G sig_type=std_logic lab=PBC}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l_MT2_S sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 920 2240 0 1 {name=l_MT2_B sig_type=std_logic lab=VDDH}
T {tail cascode, W 64 for a low Vdsat: the pair's sources reach 2.7 V at full scale} 970 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 2240 0 0 {name=RA
L=105
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 2210 0 0 {name=l_RA_P sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 1800 2270 0 0 {name=l_RA_M sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1780 2240 0 0 {name=l_RA_B sig_type=std_logic lab=VSSA}
T {shift resistor, 24.5 kohm, carries M2's 10 uA} 1870 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 2240 0 0 {name=RB
L=105
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 2210 0 0 {name=l_RB_P sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 2700 2270 0 0 {name=l_RB_M sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2680 2240 0 0 {name=l_RB_B sig_type=std_logic lab=VSSA}
T {shift resistor, 24.5 kohm, carries M1's 30 uA} 2770 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2440 0 0 {name=M2
W=40
L=1
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0.00725
nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l_M2_D sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l_M2_G sig_type=std_logic lab=RAMP_L}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l_M2_S sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 2440 0 1 {name=l_M2_B sig_type=std_logic lab=S2}
T {feedback device, 10 uA; one current density with M1, body on source} 70 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2440 0 0 {name=M1
W=120
L=1
nf=12
mult=1
ad=17.4
as=20.3
pd=123.48
ps=144.06
nrd=0.00242
nrs=0.00242
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 1 {name=l_M1_D sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 880 2440 0 0 {name=l_M1_G sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 920 2410 0 1 {name=l_M1_S sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 920 2440 0 1 {name=l_M1_B sig_type=std_logic lab=S1}
T {input device, 30 uA, three M2 in W; IN drives gates only} 970 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 2440 0 0 {name=RD
L=200
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 2410 0 0 {name=l_RD_P sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1800 2470 0 0 {name=l_RD_M sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1780 2440 0 0 {name=l_RD_B sig_type=std_logic lab=VSSA}
T {46 kohm: M2's drain 0.46 V up, so both pair devices keep one Vsd and their CLM cancels over the swing} 1870 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2440 0 0 {name=CS model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2410 0 0 {name=l_CS_c0 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 2700 2470 0 0 {name=l_CS_c1 sig_type=std_logic lab=S1}
T {1.25 pF across the shift: the pair's gm returns above 5 MHz, for phase margin; larger leaves a slow tail after a return} 2770 2380 0 0 0.2 0.2 {}
C {capa.sym} 0 2640 0 0 {name=Cw_SM value=5f m=1}
C {devices/lab_pin.sym} 0 2610 0 0 {name=l_Cw_SM_p sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l_Cw_SM_m sig_type=std_logic lab=VSSA}
C {capa.sym} 900 2640 0 0 {name=Cw_S1 value=10f m=1}
C {devices/lab_pin.sym} 900 2610 0 0 {name=l_Cw_S1_p sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l_Cw_S1_m sig_type=std_logic lab=VSSA}
C {capa.sym} 1800 2640 0 0 {name=Cw_S2 value=10f m=1}
C {devices/lab_pin.sym} 1800 2610 0 0 {name=l_Cw_S2_p sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l_Cw_S2_m sig_type=std_logic lab=VSSA}
T {Folded cascode} -40 3020 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3160 0 0 {name=MN1
W=30
L=4
nf=3
mult=1
ad=5.8
as=5.8
pd=41.16
ps=41.16
nrd=0.00967
nrs=0.00967
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l_MN1_D sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} -20 3160 0 0 {name=l_MN1_G sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 3190 0 1 {name=l_MN1_S sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 20 3160 0 1 {name=l_MN1_B sig_type=std_logic lab=VSSA}
T {folding sink, three units: 30 uA} 70 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 3160 0 0 {name=MN2
W=50
L=4
nf=5
mult=1
ad=8.7
as=8.7
pd=61.74
ps=61.74
nrd=0.0058
nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 3130 0 1 {name=l_MN2_D sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 880 3160 0 0 {name=l_MN2_G sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 920 3190 0 1 {name=l_MN2_S sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 920 3160 0 1 {name=l_MN2_B sig_type=std_logic lab=VSSA}
T {folding sink, five units: 50 uA; two units more than MN1 set the shift current} 970 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 3160 0 0 {name=MN3
W=20
L=2
nf=2
mult=1
ad=2.9
as=5.8
pd=20.58
ps=41.16
nrd=0.0145
nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3130 0 1 {name=l_MN3_D sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1780 3160 0 0 {name=l_MN3_G sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 1820 3190 0 1 {name=l_MN3_S sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1820 3160 0 1 {name=l_MN3_B sig_type=std_logic lab=VSSA}
T {folding cascode, 20 uA} 1870 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 3160 0 0 {name=MN4
W=20
L=2
nf=2
mult=1
ad=2.9
as=5.8
pd=20.58
ps=41.16
nrd=0.0145
nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 3130 0 1 {name=l_MN4_D sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2680 3160 0 0 {name=l_MN4_G sig_type=std_logic lab=NBC}
C {devices/lab_pin.sym} 2720 3190 0 1 {name=l_MN4_S sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2720 3160 0 1 {name=l_MN4_B sig_type=std_logic lab=VSSA}
T {folding cascode, 20 uA} 2770 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3360 0 0 {name=MP3
W=44
L=4
nf=2
mult=1
ad=6.38
as=12.76
pd=44.58
ps=89.16
nrd=0.00659
nrs=0.00659
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l_MP3_D sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l_MP3_G sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l_MP3_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l_MP3_B sig_type=std_logic lab=VDDH}
T {mirror, Vov 0.28 V, L 4 for 1/f noise} 70 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 3360 0 0 {name=MP4
W=44
L=4
nf=2
mult=1
ad=6.38
as=12.76
pd=44.58
ps=89.16
nrd=0.00659
nrs=0.00659
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 3390 0 1 {name=l_MP4_D sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 880 3360 0 0 {name=l_MP4_G sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 920 3330 0 1 {name=l_MP4_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 920 3360 0 1 {name=l_MP4_B sig_type=std_logic lab=VDDH}
T {mirror, as MP3} 970 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 3360 0 0 {name=MP5
W=16
L=1
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3390 0 1 {name=l_MP5_D sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1780 3360 0 0 {name=l_MP5_G sig_type=std_logic lab=PBC}
C {devices/lab_pin.sym} 1820 3330 0 1 {name=l_MP5_S sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1820 3360 0 1 {name=l_MP5_B sig_type=std_logic lab=VDDH}
T {mirror cascode; the mirror gate is its drain A1} 1870 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 3360 0 0 {name=MP6
W=16
L=1
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 3390 0 1 {name=l_MP6_D sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2680 3360 0 0 {name=l_MP6_G sig_type=std_logic lab=PBC}
C {devices/lab_pin.sym} 2720 3330 0 1 {name=l_MP6_S sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2720 3360 0 1 {name=l_MP6_B sig_type=std_logic lab=VDDH}
T {mirror cascode} 2770 3300 0 0 0.2 0.2 {}
C {capa.sym} 0 3560 0 0 {name=Cw_F1 value=10f m=1}
C {devices/lab_pin.sym} 0 3530 0 0 {name=l_Cw_F1_p sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 0 3590 0 0 {name=l_Cw_F1_m sig_type=std_logic lab=VSSA}
C {capa.sym} 900 3560 0 0 {name=Cw_F2 value=10f m=1}
C {devices/lab_pin.sym} 900 3530 0 0 {name=l_Cw_F2_p sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 900 3590 0 0 {name=l_Cw_F2_m sig_type=std_logic lab=VSSA}
C {capa.sym} 1800 3560 0 0 {name=Cw_A1 value=10f m=1}
C {devices/lab_pin.sym} 1800 3530 0 0 {name=l_Cw_A1_p sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1800 3590 0 0 {name=l_Cw_A1_m sig_type=std_logic lab=VSSA}
T {Class-AB output} -40 3940 0 0 0.5 0.5 {}
T {Output rest current near 120 uA at tt, set by the loops MR2 + MR1 = MNO + MAN and MR3 + MR4 = MPO + MAP} -40 3990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4080 0 0 {name=MAN
W=5
L=1
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 4050 0 1 {name=l_MAN_D sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 4080 0 0 {name=l_MAN_G sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 20 4110 0 1 {name=l_MAN_S sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 20 4080 0 1 {name=l_MAN_B sig_type=std_logic lab=VSSA}
T {floating class-AB control, 10 uA at rest} 70 4020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 4080 0 0 {name=MAP
W=10
L=1
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 4110 0 1 {name=l_MAP_D sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 880 4080 0 0 {name=l_MAP_G sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 920 4050 0 1 {name=l_MAP_S sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 920 4080 0 1 {name=l_MAP_B sig_type=std_logic lab=VDDH}
T {floating class-AB control, 10 uA at rest} 970 4020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 4080 0 0 {name=MAS
W=10
L=0.5
nf=2
mult=1
ad=1.45
as=2.9
pd=10.58
ps=21.16
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 4050 0 1 {name=l_MAS_D sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1780 4080 0 0 {name=l_MAS_G sig_type=std_logic lab=SLH_B}
C {devices/lab_pin.sym} 1820 4110 0 1 {name=l_MAS_S sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1820 4080 0 1 {name=l_MAS_B sig_type=std_logic lab=VSSA}
T {sleep cut: with XP clamped high and XN low, MAN and MAP alone would be one off device between them} 1870 4020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 4080 0 0 {name=MP7
W=22
L=4
nf=1
mult=1
ad=6.38
as=6.38
pd=44.58
ps=44.58
nrd=0.01318
nrs=0.01318
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 4110 0 1 {name=l_MP7_D sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 2680 4080 0 0 {name=l_MP7_G sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2720 4050 0 1 {name=l_MP7_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 2720 4080 0 1 {name=l_MP7_B sig_type=std_logic lab=VDDH}
T {VABN stack, one PB unit} 2770 4020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4280 0 0 {name=MR1
W=5
L=1
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 4250 0 1 {name=l_MR1_D sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} -20 4280 0 0 {name=l_MR1_G sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 20 4310 0 1 {name=l_MR1_S sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 4280 0 1 {name=l_MR1_B sig_type=std_logic lab=VSSA}
T {replica of MAN} 70 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 4280 0 0 {name=MR2
W=12.5
L=0.5
nf=1
mult=1
ad=3.625
as=3.625
pd=25.58
ps=25.58
nrd=0.0232
nrs=0.0232
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 4250 0 1 {name=l_MR2_D sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 880 4280 0 0 {name=l_MR2_G sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 920 4310 0 1 {name=l_MR2_S sig_type=std_logic lab=VSSX}
C {devices/lab_pin.sym} 920 4280 0 1 {name=l_MR2_B sig_type=std_logic lab=VSSA}
T {replica of MNO, an eighth of its W} 970 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 4280 0 0 {name=MR3
W=25
L=0.5
nf=1
mult=1
ad=7.25
as=7.25
pd=50.58
ps=50.58
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 4310 0 1 {name=l_MR3_D sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1780 4280 0 0 {name=l_MR3_G sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1820 4250 0 1 {name=l_MR3_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1820 4280 0 1 {name=l_MR3_B sig_type=std_logic lab=VDDH}
T {replica of MPO, an eighth of its W} 1870 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 4280 0 0 {name=MR4
W=10
L=1
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2720 4310 0 1 {name=l_MR4_D sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 2680 4280 0 0 {name=l_MR4_G sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 2720 4250 0 1 {name=l_MR4_S sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 2720 4280 0 1 {name=l_MR4_B sig_type=std_logic lab=VDDH}
T {replica of MAP} 2770 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4480 0 0 {name=MPO
W=200
L=0.5
nf=20
mult=1
ad=29
as=31.9
pd=205.8
ps=226.38
nrd=0.00145
nrs=0.00145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 4510 0 1 {name=l_MPO_D sig_type=std_logic lab=RAMP_L}
C {devices/lab_pin.sym} -20 4480 0 0 {name=l_MPO_G sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 4450 0 1 {name=l_MPO_S sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 4480 0 1 {name=l_MPO_B sig_type=std_logic lab=VDDH}
T {output source: 120 uA at rest} 70 4420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 4480 0 0 {name=MNO
W=100
L=0.5
nf=10
mult=1
ad=14.5
as=17.4
pd=102.9
ps=123.48
nrd=0.0029
nrs=0.0029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 4450 0 1 {name=l_MNO_D sig_type=std_logic lab=RAMP_L}
C {devices/lab_pin.sym} 880 4480 0 0 {name=l_MNO_G sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 920 4510 0 1 {name=l_MNO_S sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 4480 0 1 {name=l_MNO_B sig_type=std_logic lab=VSSA}
T {output sink: 4 mA seen returning the line from full scale} 970 4420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4480 0 0 {name=CCP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 4450 0 0 {name=l_CCP_c0 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1800 4510 0 0 {name=l_CCP_c1 sig_type=std_logic lab=RAMP_L}
T {Miller, 70 fF; the line's 300 ohm keeps most of its capacitance out of the loop at the crossover} 1870 4420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 4480 0 0 {name=CCN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 4450 0 0 {name=l_CCN_c0 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2700 4510 0 0 {name=l_CCN_c1 sig_type=std_logic lab=RAMP_L}
T {Miller, 70 fF} 2770 4420 0 0 0.2 0.2 {}
C {capa.sym} 0 4680 0 0 {name=Cw_XP value=20f m=1}
C {devices/lab_pin.sym} 0 4650 0 0 {name=l_Cw_XP_p sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 0 4710 0 0 {name=l_Cw_XP_m sig_type=std_logic lab=VSSA}
C {capa.sym} 900 4680 0 0 {name=Cw_XN value=20f m=1}
C {devices/lab_pin.sym} 900 4650 0 0 {name=l_Cw_XN_p sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 900 4710 0 0 {name=l_Cw_XN_m sig_type=std_logic lab=VSSA}
