* bench bias mirrors: they stay on while the column sleeps
* IB_CMP is pushed into the comparator's nfet diode; IB_RAMP is pulled out of the ramp's pfet diode.
.subckt bench_bias IB_CMP IB_RAMP VDDB VSSB params: icmp=1u iramp=8u
Icmp_ref ncmp VSSB {icmp}
XMcmp_diode ncmp ncmp VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp_out IB_CMP ncmp VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Iramp_ref VDDB nramp {iramp}
* sized for 8 uA: with the pin at 0.22 V at ss_cold its current is 2% below its value at 0.5 V
XMramp_diode nramp nramp VSSB VSSB sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
XMramp_out IB_RAMP nramp VSSB VSSB sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
.ends bench_bias
