* bench bias mirrors: they stay on while the column sleeps
* IB_CMP is pushed into the comparator's nfet diode; IB_RAMP is pulled out of the ramp's pfet diode.
.subckt bench_bias IB_CMP IB_RAMP VDDB VSSB params: icmp=1u iramp=8u
Icmp_ref ncmp VSSB {icmp}
XMcmp_diode ncmp ncmp VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp_out IB_CMP ncmp VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
* IB_RAMP from a 4:1 nfet mirror of large gate area, for the 1/f noise that the ramp source asks of
* its reference. Output W 64 L 16: at 8 uA with the pin at 0.22 V (ss_cold) it is 2% below its
* current at 0.5 V. The diode is four times as wide at four times the current, so its noise reaches
* the pin at a quarter of the power, and its gate recovers within the wake-up from the pin's collapse
* in sleep (a 1:1 mirror of this area left the ramp slope 0.16% off after wake-up at ss_cold).
Iramp_ref VDDB nramp {4*iramp}
XMramp_diode nramp nramp VSSB VSSB sky130_fd_pr__nfet_01v8 W=256 L=16 nf=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0 m=1
XMramp_out IB_RAMP nramp VSSB VSSB sky130_fd_pr__nfet_01v8 W=64 L=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 m=1
.ends bench_bias
