noise: pixel-referred noise of one CDS code, an estimate from .noise
* ngspice has no periodic noise analysis, so the comparator is taken as it stands after
* auto-zero: switches open, G1 and G2 held at their auto-zero levels through 1 Gohm noiseless
* resistors (a pole far below 1/(2 T_CDS)). RAMP is held by a source, whose current is the ramp
* source's output noise. The bench pixel is simulated apart and its noise only printed.
* The sweeps start two decades below 1/T_frame of the post step's two-frame difference, so the
* ramp's 1/f noise is integrated down to where the frame difference removes it.

.param vdd=1.8 vdd_pix=3.3
.include ../build/netlist/column.spice
.include bench_bias.inc
.include bench_pixel.inc

Vdda vdda 0 {vdd}
Vbias vddb 0 {vdd}
Xbias ib_cmp ib_ramp vddb 0 bench_bias icmp=1u iramp=8u

* awake, x1 mode, ramp source steered to RAMP, reset switch open
Vx8 x8 0 0
Vramp_en ramp_en 0 {vdd}
Vramp_rst ramp_rst 0 0
Vsleep sleep 0 0
Vsleep_b sleep_b 0 {vdd}
Vaz1 az1 0 {vdd}
Vaz1_b az1_b 0 0
Vaz2 az2 0 {vdd}
Vaz2_b az2_b 0 0

* pixel input and ramp node held; the ramp midway through full scale
Vpix pix 0 dc 1.5 ac 1
Vramp ramp 0 dc 0.4 ac 0
Xcolumn vdda 0 ib_cmp ib_ramp pix ramp x8 ramp_en ramp_rst az1 az1_b az2 az2_b sleep sleep_b cmp column
Rg1 xcolumn.xcmp.g1 g1_hold 1G noisy=0
Vg1 g1_hold 0 0.9
Rg2 xcolumn.xcmp.g2 g2_hold 1G noisy=0
Vg2 g2_hold 0 0.9

* ramp current to a voltage for the noise output, 1 V per A
Hramp ramp_current 0 Vramp 1
Rramp_current ramp_current 0 1 noisy=0

* IB_RAMP reference apart, its output held at the pin's operating voltage
Xref ref_cmp ref_pin vddb 0 bench_bias icmp=1u iramp=8u
Rref_cmp ref_cmp 0 100k noisy=0
Vref_pin ref_pin 0 0.5
Href ref_current 0 Vref_pin 1
Rref_current ref_current 0 1 noisy=0

* bench pixel apart
Vpix_supply vdd_pix 0 {vdd_pix}
Vfd fd 0 dc 1.55 ac 1
Xpixel pix_apart fd vdd_pix 0 bench_pixel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* auto-zero levels with the switches closed
op
let g1_level = v(xcolumn.xcmp.g1)
let g2_level = v(xcolumn.xcmp.g2)
print g1_level g2_level
let pin_level = v(ib_ramp)
alter vref_pin dc = pin_level
alter vg1 dc = g1_level
alter vg2 dc = g2_level
let high = v(vdda)
alter vaz1 dc = 0
alter vaz1_b dc = high
alter vaz2 dc = 0
alter vaz2_b dc = high
op
print v(xcolumn.xcmp.out1) v(xcolumn.xcmp.d1)

* comparator: output noise at the preamp output, and its gain from PIX as output over
* input-referred noise (each noise run makes a spectrum plot and an integrated plot, numbered in
* turn from noise2)
noise v(xcolumn.xcmp.out1) vpix dec 20 1m 10G
setplot noise2
let onoise = onoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
wrdata cmp_noise.txt onoise gain

* ramp source: short-circuit output current noise
noise v(ramp_current) vpix dec 20 1m 10G
setplot noise4
let inoise = onoise_spectrum
wrdata ramp_noise.txt inoise

* ramp node capacitance, with the comparator's coupling capacitor on it
alter @vpix[acmag] = 0
alter @vramp[acmag] = 1
ac lin 1 100k 100k
let cr_f = abs(imag(i(vramp))) / (2 * pi * 100k)
print cr_f

* bench pixel on its own
noise v(pix_apart) vfd dec 20 1m 10G
setplot noise6
let onoise = onoise_spectrum
wrdata pixel_noise.txt onoise

* IB_RAMP reference: current noise density at 1 Hz and 10 kHz
noise v(ref_current) vpix dec 4 1 10k
setplot noise8
let ib_ramp_noise_1hz_pa = onoise_spectrum[0] * 1e12
let ib_ramp_noise_10khz_pa = onoise_spectrum[16] * 1e12
print frequency[0] frequency[16]
print ib_ramp_noise_1hz_pa ib_ramp_noise_10khz_pa
.endc
.end
