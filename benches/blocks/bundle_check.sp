bundle check: seven simulated comparators against the bundle typed at seven, on equal ramp lines
* Line a carries seven extracted comparators, each with its own pixel and bias mirror; line b
* carries the bundle of seven (scripts/bundle_netlist.py, every device at m=7) with one pixel and
* one mirror scaled the same way. Both lines are driven from one x8 ramp through 150 ohm, the
* half-line resistance of the array's buffer end, with the comparators' auto-zero, hold, reset ramp
* and a ramp on which all of them decide at once. The kick is each line's departure from a copy of
* it whose pixels do not step, so that nobody on it decides; at rest, the supply current of the
* bundle is held to seven times one comparator's.

.param vdd=1.8 vdd_pix=3.3
.param slope=0.625e6 pix_reset=1.5
.include ../../build/array/comparator_bundle7.spice
.include ../../build/array/bench_pixel_bundle7.spice
.include ../bench_pixel.inc

* supplies through a real source impedance, one for each side, and one for a lone comparator
vsupa sa 0 {vdd}
rsupa sa vdda_a 0.5
vsupb sb 0 {vdd}
rsupb sb vdda_b 0.5
vsupc sc 0 {vdd}
rsupc sc vdda_c 0.5
vsupd sd 0 {vdd}
rsupd sd vdda_d 0.5
vsup1 s1 0 {vdd}
rsup1 s1 vdda_1 2
vpixs vdd_pix 0 {vdd_pix}

* IB_CMP: 1 uA a column from one pfet mirror
vmir vmir 0 {vdd}
iref nbp 0 1u
xmref nbp nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xma1 iba1 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xma2 iba2 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xma3 iba3 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xma4 iba4 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xma5 iba5 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xma6 iba6 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xma7 iba7 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmb ibb nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=7
xmc1 ibc1 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmc2 ibc2 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmc3 ibc3 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmc4 ibc4 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmc5 ibc5 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmc6 ibc6 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmc7 ibc7 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmd ibd nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=7
xm1 ib1 nbp vmir vmir sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* controls through 100 ohm: awake from 100 ns, auto-zero to 1.30 us, the ramp 1.0 to 1.16 us (pre-ramp),
* held, reset at 1.38 us, then rising from 1.46 us
.param e=0.5n
vsl sl_d 0 pwl(0 {vdd} 100n {vdd} {100n+e} 0)
vslb slb_d 0 pwl(0 0 100n 0 {100n+e} {vdd})
vaz az_d 0 pwl(0 {vdd} 1.30u {vdd} {1.30u+e} 0)
vazb azb_d 0 pwl(0 0 1.30u 0 {1.30u+e} {vdd})
rsl sl_d sleep 100
rslb slb_d sleep_b 100
raz az_d az 100
razb azb_d az_b 100

* one x8 ramp, two lines: 150 ohm and 1 pF of wire for each column on it
vramp ramp_d 0 pwl(0 0.5 1.0u 0.5 1.16u {0.5+slope*160n} 1.38u {0.5+slope*160n} 1.385u 0.5 1.46u 0.5
+ 2.74u {0.5+slope*1.28u})
rla ramp_d la 150
cla la 0 7p
rlb ramp_d lb 150
clb lb 0 7p
rlc ramp_d lc 150
clc lc 0 7p
rld ramp_d ld 150
cld ld 0 7p
rl1 ramp_d l1 1050
cl1 l1 0 1p

* pixels: every column the same 0.4 V step at 1.40 us, so all decide together about 0.64 us into the ramp
.param step=0.4
vfd fd_d 0 pwl(0 {pix_reset-0.115} 1.40u {pix_reset-0.115} 1.41u {pix_reset-0.115-step})
xpa1 pa1 fda vdd_pix 0 bench_pixel
xpa2 pa2 fda vdd_pix 0 bench_pixel
xpa3 pa3 fda vdd_pix 0 bench_pixel
xpa4 pa4 fda vdd_pix 0 bench_pixel
xpa5 pa5 fda vdd_pix 0 bench_pixel
xpa6 pa6 fda vdd_pix 0 bench_pixel
xpa7 pa7 fda vdd_pix 0 bench_pixel
rfda fd_d fda 1k
xpb pb fdb vdd_pix 0 bench_pixel_bundle7
rfdb fd_d fdb 143
vfd0 fd0_d 0 {pix_reset-0.115}
xpc1 pc1 fdc vdd_pix 0 bench_pixel
xpc2 pc2 fdc vdd_pix 0 bench_pixel
xpc3 pc3 fdc vdd_pix 0 bench_pixel
xpc4 pc4 fdc vdd_pix 0 bench_pixel
xpc5 pc5 fdc vdd_pix 0 bench_pixel
xpc6 pc6 fdc vdd_pix 0 bench_pixel
xpc7 pc7 fdc vdd_pix 0 bench_pixel
rfdc fd0_d fdc 1k
xpd pd fdd vdd_pix 0 bench_pixel_bundle7
rfdd fd0_d fdd 143
xp1 p1 fd1 vdd_pix 0 bench_pixel
rfd1 fd_d fd1 1k

xa1 vdda_a 0 iba1 pa1 la az az_b az az_b sleep sleep_b ca1 comparator
xa2 vdda_a 0 iba2 pa2 la az az_b az az_b sleep sleep_b ca2 comparator
xa3 vdda_a 0 iba3 pa3 la az az_b az az_b sleep sleep_b ca3 comparator
xa4 vdda_a 0 iba4 pa4 la az az_b az az_b sleep sleep_b ca4 comparator
xa5 vdda_a 0 iba5 pa5 la az az_b az az_b sleep sleep_b ca5 comparator
xa6 vdda_a 0 iba6 pa6 la az az_b az az_b sleep sleep_b ca6 comparator
xa7 vdda_a 0 iba7 pa7 la az az_b az az_b sleep sleep_b ca7 comparator
xb vdda_b 0 ibb pb lb az az_b az az_b sleep sleep_b cb comparator_bundle7
* the same without a decision
xc1 vdda_c 0 ibc1 pc1 lc az az_b az az_b sleep sleep_b cc1 comparator
xc2 vdda_c 0 ibc2 pc2 lc az az_b az az_b sleep sleep_b cc2 comparator
xc3 vdda_c 0 ibc3 pc3 lc az az_b az az_b sleep sleep_b cc3 comparator
xc4 vdda_c 0 ibc4 pc4 lc az az_b az az_b sleep sleep_b cc4 comparator
xc5 vdda_c 0 ibc5 pc5 lc az az_b az az_b sleep sleep_b cc5 comparator
xc6 vdda_c 0 ibc6 pc6 lc az az_b az az_b sleep sleep_b cc6 comparator
xc7 vdda_c 0 ibc7 pc7 lc az az_b az az_b sleep sleep_b cc7 comparator
xd vdda_d 0 ibd pd ld az az_b az az_b sleep sleep_b cd comparator_bundle7
ccc1 cc1 0 5f
ccc2 cc2 0 5f
ccc3 cc3 0 5f
ccc4 cc4 0 5f
ccc5 cc5 0 5f
ccc6 cc6 0 5f
ccc7 cc7 0 5f
ccd cd 0 35f
x1 vdda_1 0 ib1 p1 l1 az az_b az az_b sleep sleep_b c1 comparator
cca1 ca1 0 5f
cca2 ca2 0 5f
cca3 ca3 0 5f
cca4 ca4 0 5f
cca5 ca5 0 5f
cca6 ca6 0 5f
cca7 ca7 0 5f
ccb cb 0 35f
cc1 c1 0 5f

.csparam half={vdd/2}
.save v(la) v(lb) v(lc) v(ld) v(ca1) v(cb) i(vsupa) i(vsupb) i(vsup1)

.control
set num_threads=1
tran 0.2n 2.6u 0 1n
meas tran ib_rest avg i(vsupb) from=0.9u to=1.0u
meas tran i1_rest avg i(vsup1) from=0.9u to=1.0u
meas tran ta when v(ca1)=$&half rise=1 td=1.46u
meas tran tb when v(cb)=$&half rise=1 td=1.46u
let kick_a = v(la) - v(lc)
let kick_b = v(lb) - v(ld)
meas tran kick_a_max max kick_a from=1.9u to=2.6u
meas tran kick_a_min min kick_a from=1.9u to=2.6u
meas tran kick_b_max max kick_b from=1.9u to=2.6u
meas tran kick_b_min min kick_b from=1.9u to=2.6u
let i_bundle_ua = -ib_rest * 1e6
let i_seven_ua = -7 * i1_rest * 1e6
let rest_ratio = i_bundle_ua / i_seven_ua
let kick_pp_a_mv = (kick_a_max - kick_a_min) * 1000
let kick_pp_b_mv = (kick_b_max - kick_b_min) * 1000
let kick_ratio = kick_pp_b_mv / kick_pp_a_mv
let t_decide_a_ns = ta * 1e9
let t_decide_b_ns = tb * 1e9
print i_bundle_ua i_seven_ua rest_ratio kick_pp_a_mv kick_pp_b_mv kick_ratio t_decide_a_ns t_decide_b_ns
.endc
.end
