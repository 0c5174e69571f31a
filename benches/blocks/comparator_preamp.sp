comparator preamp gain, band limit and gate-referred noise at the auto-zero point
.param vdd=1.8
.param pix_reset=1.5


vsupply vsup 0 {vdd}
rvdda vsup vdda 2
rvssa vssa 0 2

vmirror vmir 0 {vdd}
iref nbp 0 1u
xmref nbp nbp vmir vmir sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout ib_cmp nbp vmir vmir sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* awake, both auto-zero switches open; 10 Gohm bench resistors hold G1 at D1 and G2 at OUT1
* for the operating point only (poles below 20 Hz), so the preamp runs open loop above 1 kHz.
* The four blocks are placed here as in the comparator, so that the inner nets are reachable.
vsleep sleep 0 0
vsleepb sleep_b 0 {vdd}
vaz az 0 0
vazb az_b 0 {vdd}
rdc1 d1 g1 10G
rdc2 out1 g2 10G

vramp ramp_d 0 0 ac 1
rramp ramp_d ramp 1k
cramp ramp 0 5.5p
vpix pix_d 0 {pix_reset}
rpix pix_d pix 10k
cpix pix 0 1.5p

xinput pix ramp g1 g2 d1 out1 az az_b az az_b vdda vssa cmp_input
xpreamp vddv vssv vssa g1 g2 d1 out1 nb vddv2 preamp
xstage2 vddv2 vssv vssa out1 cmp nb stage2
xsleep vdda vssa vddv vssv vddv2 ib_cmp nb sleep sleep_b cmp sleep_net
cw_g1 g1 vssa 4f
cw_g2 g2 vssa 4f
cw_d1 d1 vssa 2f
cw_out1 out1 vssa 3f
cw_nb nb vssa 3f
cw_vddv vddv vssa 5f
cw_vddv2 vddv2 vssa 5f
cw_vssv vssv vssa 5f
cload cmp 0 5f

* single pole: |A(f)| = A1 / sqrt(1 + (2 pi f tau1)^2), read at 10 MHz; the noise is integrated
* from a half CDS period up and referred to G1 by the low-frequency gain
.control
set num_threads=1
ac dec 20 1k 1G
meas ac out1_low find vm(out1) at=10k
meas ac g1_low find vm(g1) at=10k
meas ac out1_10m find vm(out1) at=10meg
meas ac g1_10m find vm(g1) at=10meg
let a1_gain = out1_low / g1_low
let tau1_ns = sqrt((a1_gain * g1_10m / out1_10m)^2 - 1) / (2 * pi * 10e6) * 1e9
noise v(out1) vramp dec 20 33k 1G
let a1_gain = ac1.a1_gain
let tau1_ns = ac1.tau1_ns
let noise_g1_uv = noise2.onoise_total / a1_gain * 1e6
print a1_gain tau1_ns noise_g1_uv
.endc
.end
