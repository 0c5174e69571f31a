ramp_buffer noise at the far end of the line, and its share of one CDS code
.param vdd=1.8
.param vdd_pix=3.3
.param ib=10u
.param cline=140p
.option sparse

.include ../../build/netlist/ramp_buffer.spice

* supplies through a real source impedance
vvddh vh 0 {vdd_pix}
rvddh vh vddh 2
vvdda va 0 {vdd}
rvdda va vdda 2
rvssa vssa 0 2

* IB_BUF pushed in by a pfet mirror on a supply of its own; its noise is in the figures
vbench vbench 0 {vdd_pix}
iref nref 0 {ib}
xmref nref nref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmout ibo nref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
vib ibo ib_buf 0

* awake
vsl sl_s 0 0
vslb slb_s 0 {vdd}
rsl sl_s sleep 100
rslb slb_s sleep_b 100

* IN at mid-swing; the ramp source's own noise is left out
vin in 0 dc 0.5 ac 1

xdut vddh vdda vssa ib_buf in ramp_l sleep sleep_b ramp_buffer

* the line while the columns convert: 300 ohm in eight sections, 140 pF split along it
.param rseg=37.5 cseg={cline/8}
rl1 ramp_l l1 {rseg}
cl1 l1 0 {cseg}
rl2 l1 l2 {rseg}
cl2 l2 0 {cseg}
rl3 l2 l3 {rseg}
cl3 l3 0 {cseg}
rl4 l3 l4 {rseg}
cl4 l4 0 {cseg}
rl5 l4 l5 {rseg}
cl5 l5 0 {cseg}
rl6 l5 l6 {rseg}
cl6 l6 0 {cseg}
rl7 l6 l7 {rseg}
cl7 l7 0 {cseg}
rl8 l7 far {rseg}
cl8 far 0 {cseg}

.control
set num_threads=1
* MAS, MF1 and MF2 are fully-on thick nfets, whose thermal noise the kit gives negative (nan in
* their totals); between 10 kHz and 10 MHz at tt their share of the output noise power is below 0.1%
let n = 0
noise v(far) vin dec 100 1m 100meg
setplot noise1
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
if n < 1000
  echo "ramp_buffer_noise: the sweep is short"
  quit 1
end
* one CDS code: two samples 11 us apart, each through the comparator's 25 ns pole; above
* 450 kHz the difference's weight 4 sin^2(pi f T) is taken at its mean, 2
let tcds = 11e-6
let wcds = (f lt 450e3) * 4 * sin(pi * f * tcds)^2 + (f ge 450e3) * 2
let wcmp = 1 / (1 + (2 * pi * f * 25e-9)^2)
let sw = s * wcds * wcmp
let df = f[1,n-1] - f[0,n-2]
let swm = (sw[1,n-1] + sw[0,n-2]) / 2
let sm = (s[1,n-1] + s[0,n-2]) / 2
let cds_noise_uv = sqrt(mean(swm * df) * (n - 1)) * 1e6
let out_noise_1k_10meg_uv = sqrt(mean(sm * df * (f[0,n-2] ge 1e3) * (f[1,n-1] le 10e6)) * (n - 1)) * 1e6
let nd = onoise_spectrum * 1e9
* the grid: index 100 k is 10^(k - 3) Hz
if abs(f[900] - 1e6) > 1
  echo "ramp_buffer_noise: unexpected frequency grid"
  quit 1
end
let density_nv_10hz = nd[400]
let density_nv_1khz = nd[600]
let density_nv_100khz = nd[800]
let density_nv_1mhz = nd[900]
let density_nv_10mhz = nd[1000]
print cds_noise_uv out_noise_1k_10meg_uv
print density_nv_10hz density_nv_1khz density_nv_100khz density_nv_1mhz density_nv_10mhz
* the density, ten points a decade
echo "density: f[k] in Hz, nd[k] in nV per root hertz"
foreach k 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 310 320 330 340 350 360 370 380 390 400 410 420 430 440 450 460 470 480 490 500 510 520 530 540 550 560 570 580 590 600 610 620 630 640 650 660 670 680 690 700 710 720 730 740 750 760 770 780 790 800 810 820 830 840 850 860 870 880 890 900 910 920 930 940 950 960 970 980 990 1000 1010 1020 1030 1040 1050 1060 1070 1080 1090 1100
  print f[$k] nd[$k]
end
.endc
.end
