row_noise: shared ramp source and ramp buffer with the line and 512 converting columns, .noise
* Row noise is what the shared ramp source and buffer put on every column of a row alike. Two
* spectra, each written with every device's contribution (sqrnoise, V^2/Hz or A^2/Hz) so that the
* post step checks their signs, and the comparator-referred CDS figure is made there
* (scripts/row_noise.py):
* (a) the ramp source's output current noise: RAMP_INT held at mid-swing of the x1 ramp by a source
*     whose current is that noise, with the IB_RAMP reference's noise in it;
* (b) the line's voltage noise at the far end, from the buffer, its bias, the wire and the columns;
*     the held RAMP_INT keeps the ramp source's noise out of it, as (a) counts it.
* The columns are the bundle of 512, converting (auto-zero switches open), G1 and G2 held at their
* auto-zero levels through 1 Gohm noiseless resistors as benches/noise.sp holds one column's.
* The default sparse solver: KLU breaks .noise.

.param vdd=1.8 vdd_pix=3.3
.param ib_ramp=120u ib_buf=10u ib_cmp=1u
.option sparse
.include ../build/netlist/ramp_gen_array.spice
.include ../build/netlist/ramp_buffer.spice
.include ../build/array/comparator_bundle512.spice

vvddh vddh 0 {vdd_pix}
vvdda vdda 0 {vdd}

* awake, x1, steered to RAMP_INT, reset switch open
vx8 x8 0 0
ven ramp_en 0 {vdd}
vrst ramp_rst 0 0
vsl sleep 0 0
vslb sleep_b 0 {vdd}

* IB_RAMP: the quiet reference of the block's noise bench, a degenerated 1:1 nfet mirror
vbench_r vbench_r 0 {vdd}
iref_r vbench_r nref_r {ib_ramp}
xnref_r nref_r nref_r sref_r 0 sky130_fd_pr__nfet_01v8 W=960 L=8 nf=16 ad=139.2 as=147.9 pd=1049.28 ps=1114.86 nrd=0.0003 nrs=0.0003
rsref_r sref_r 0 2.5k
xnmir_r ib_ramp nref_r smir_r 0 sky130_fd_pr__nfet_01v8 W=960 L=8 nf=16 ad=139.2 as=147.9 pd=1049.28 ps=1114.86 nrd=0.0003 nrs=0.0003
rsmir_r smir_r 0 2.5k

* IB_BUF pushed in by the pfet mirror of the buffer's block benches
vbench_b vbench_b 0 {vdd_pix}
iref_b nref_b 0 {ib_buf}
xmref_b nref_b nref_b vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmout_b ib_buf nref_b vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* IB_CMP pushed in: the column's bench mirror, 512 output devices
vbench_c vbench_c 0 {vdd}
iref_c nref_c 0 {ib_cmp}
xmref_c nref_c nref_c vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
xmout_c ib_cmp nref_c vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=512

* the ramp source, RAMP_INT held at mid-swing (0.45 V of 0.9 V); its current to a voltage, 1 V per A
xramp vddh vdda 0 ib_ramp x8 ramp_en ramp_rst sleep sleep_b ramp_int ramp_gen_array
vhold ramp_int 0 dc 0.45 ac 0
hramp ramp_current 0 vhold 1
rramp_current ramp_current 0 1 noisy=0

xbuf vddh vdda 0 ib_buf ramp_int ramp_l sleep sleep_b ramp_buffer

* the line: 300 ohm in eight sections, 0.5 pF of wire a section; the 512 columns at its middle,
* where one lump has the Elmore delay of columns spread evenly along it
rl1 ramp_l l1 37.5
cl1 l1 0 0.5p
rl2 l1 l2 37.5
cl2 l2 0 0.5p
rl3 l2 l3 37.5
cl3 l3 0 0.5p
rl4 l3 l4 37.5
cl4 l4 0 0.5p
rl5 l4 l5 37.5
cl5 l5 0 0.5p
rl6 l5 l6 37.5
cl6 l6 0 0.5p
rl7 l6 l7 37.5
cl7 l7 0 0.5p
rl8 l7 far 37.5
cl8 far 0 0.5p

* the columns: pixel level held, auto-zero first, then converting
vpix pix 0 dc 1.5 ac 1
vaz1 az1 0 {vdd}
vaz1_b az1_b 0 0
vaz2 az2 0 {vdd}
vaz2_b az2_b 0 0
xcols vdda 0 ib_cmp pix l4 az1 az1_b az2 az2_b sleep sleep_b cmp comparator_bundle512
rg1 xcols.g1 g1_hold 1G noisy=0
vg1 g1_hold 0 0.9
rg2 xcols.g2 g2_hold 1G noisy=0
vg2 g2_hold 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* auto-zero levels with the switches closed, then the switches open
op
let g1_level = v(xcols.g1)
let g2_level = v(xcols.g2)
print g1_level g2_level
alter vg1 dc = g1_level
alter vg2 dc = g2_level
let high = v(vdda)
alter vaz1 dc = 0
alter vaz1_b dc = high
alter vaz2 dc = 0
alter vaz2_b dc = high
op
let v_ramp_int_v = v(ramp_int)
let v_line_v = v(far)
let v_ib_ramp_v = v(ib_ramp)
let i_ramp_ua = i(vhold) * 1e6
print v_ramp_int_v v_line_v v_ib_ramp_v i_ramp_ua

* (a) the ramp source's output current; each run makes a spectrum plot, then an integrated one
noise v(ramp_current) vpix dec 20 1m 100meg 1
setplot previous
wrdata row_ramp_noise.txt all

* (b) the line at the far end
noise v(far) vpix dec 20 1m 100meg 1
setplot previous
wrdata row_line_noise.txt all

* capacitance at RAMP_INT: C_int with its wire and the buffer's input
alter @vpix[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 100k 100k
let c_int_f = abs(imag(i(vhold))) / (2 * pi * 100k)
print c_int_f
.endc
.end
