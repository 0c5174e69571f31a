ramp_gen_array noise: output current noise at mid-swing, x1 and x8
* Two copies of the block, awake and steered to RAMP_INT with the reset switch open, RAMP_INT held
* at mid-swing by a source whose current is the source's output noise. Copy a takes IB_RAMP from a
* quiet bench mirror, copy b from a noiseless ideal source: its noise is the block's
* own, and its ac gain from that source is the transfer of the reference's noise. The default
* sparse solver is used: KLU breaks .noise.
.param vdd=1.8 vdd_pix=3.3
.param ib=120u
.include ../../build/netlist/ramp_gen_array.spice

vsuph vddh 0 {vdd_pix}
vsupa vdda 0 {vdd}

* awake, steered to RAMP_INT, reset open
vx8 x8 0 0
ven ramp_en 0 {vdd}
vrst ramp_rst 0 0
vsl sleep 0 0
vslb sleep_b 0 {vdd}

* copy a: a quiet bench reference, a degenerated 1:1 nfet mirror of large gate area (0.3 V on
* each 2.5 kohm cuts its 1/f by (1 + gm R)^2); it needs 0.45 V at the pin
vbench vbench 0 {vdd}
iref vbench nref {ib}
xnref nref nref sref 0 sky130_fd_pr__nfet_01v8 W=960 L=8 nf=16 ad=139.2 as=147.9 pd=1049.28 ps=1114.86 nrd=0.0003 nrs=0.0003
rsref sref 0 2.5k
xnmir iba nref smir 0 sky130_fd_pr__nfet_01v8 W=960 L=8 nf=16 ad=139.2 as=147.9 pd=1049.28 ps=1114.86 nrd=0.0003 nrs=0.0003
rsmir smir 0 2.5k
vra ra 0 dc 0.45 ac 0
xa vddh vdda 0 iba x8 ramp_en ramp_rst sleep sleep_b ra ramp_gen_array
ha cur_a 0 vra 1
rha cur_a 0 1 noisy=0

* copy b: noiseless reference
iib ibb 0 dc {ib} ac 0
vrb rb 0 dc 0.45 ac 0
xb vddh vdda 0 ibb x8 ramp_en ramp_rst sleep sleep_b rb ramp_gen_array
hb cur_b 0 vrb 1
rhb cur_b 0 1 noisy=0

* bench mirror alone, its output held at the pin's level
vbench2 vbench2 0 {vdd}
iref2 vbench2 nref2 {ib}
xnref2 nref2 nref2 sref2 0 sky130_fd_pr__nfet_01v8 W=960 L=8 nf=16 ad=139.2 as=147.9 pd=1049.28 ps=1114.86 nrd=0.0003 nrs=0.0003
rsref2 sref2 0 2.5k
xnmir2 pin2 nref2 smir2 0 sky130_fd_pr__nfet_01v8 W=960 L=8 nf=16 ad=139.2 as=147.9 pd=1049.28 ps=1114.86 nrd=0.0003 nrs=0.0003
rsmir2 smir2 0 2.5k
vpin2 pin2 0 0.6
hr cur_r 0 vpin2 1
rhr cur_r 0 1 noisy=0

.csparam vhigh={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let v_pin_v = v(iba)
print v_pin_v
alter vpin2 dc = v_pin_v

* x1: output current noise, with the bench mirror and alone (A/rtHz, 1 V per A)
noise v(cur_a) vrb dec 20 1m 100meg
setplot previous
let inoise = onoise_spectrum
wrdata ramp_array_noise_x1.txt inoise
noise v(cur_b) vrb dec 20 1m 100meg
setplot previous
let inoise = onoise_spectrum
wrdata ramp_array_noise_own_x1.txt inoise

* reference transfer: output current over IB_RAMP current
alter @iib[acmag] = 1
ac dec 1 1 10meg
let ref_gain = abs(i(vrb)) / 1
let ref_gain_x1_1hz = ref_gain[0]
let ref_gain_x1_100khz = ref_gain[5]
let ref_gain_x1_10mhz = ref_gain[7]
print ref_gain_x1_1hz ref_gain_x1_100khz ref_gain_x1_10mhz
alter @iib[acmag] = 0

* node capacitance at RAMP_INT, the block alone
alter @vrb[acmag] = 1
ac lin 1 100k 100k
let c_int_f = abs(imag(i(vrb))) / (2 * pi * 100k)
print c_int_f
alter @vrb[acmag] = 0

* bench mirror's current noise at 1 Hz and 10 kHz
noise v(cur_r) vrb dec 4 1 10k
setplot previous
let ib_ramp_noise_1hz_pa = onoise_spectrum[0] * 1e12
let ib_ramp_noise_10khz_pa = onoise_spectrum[16] * 1e12
print ib_ramp_noise_1hz_pa ib_ramp_noise_10khz_pa

* x8: all eight branches into RAMP_INT
alter vx8 dc = vhigh
op
noise v(cur_a) vrb dec 20 1m 100meg
setplot previous
let inoise = onoise_spectrum
wrdata ramp_array_noise_x8.txt inoise
noise v(cur_b) vrb dec 20 1m 100meg
setplot previous
let inoise = onoise_spectrum
wrdata ramp_array_noise_own_x8.txt inoise
.endc
.end
