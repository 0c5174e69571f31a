* bench bias mirrors: they stay on while the column sleeps
* IB_CMP is pushed into the comparator's nfet diode; IB_RAMP is pulled out of the ramp's pfet diode.
.subckt bench_bias IB_CMP IB_RAMP VDDB VSSB params: icmp=1u iramp=4u
Icmp_ref ncmp VSSB {icmp}
XMcmp_diode ncmp ncmp VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp_out IB_CMP ncmp VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Iramp_ref VDDB nramp {iramp}
* sized for 4 uA, so the output stays saturated with 0.24 V on the pin at ss_cold
XMramp_diode nramp nramp VSSB VSSB sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
XMramp_out IB_RAMP nramp VSSB VSSB sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
.ends bench_bias
