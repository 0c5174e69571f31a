* bench pixel: source follower on the pixel supply, driving a column line
* FD is the floating-diffusion level, driven by the deck through its own source resistance.
.subckt bench_pixel PIX FD VDD_PIX VSS
* native 3.3 V follower: the pixel supply is 3.0 to 3.6 V, and a native device leaves room for a 1.8 V reset level
XMsf VDD_PIX FD PIX VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
* column-line load, 10 uA from a mirror, so a 0.8 V fall settles within the 300 ns transfer phase
Iref VDD_PIX nref 10u
XMref nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMload PIX nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
* column line, 1.5 pF of wire
Cline PIX VSS 1.5p
.ends bench_pixel
