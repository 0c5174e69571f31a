buffer_loop: ramp_buffer loop gain and phase margin with the line from 100 to 300 pF
* The buffer's feedback gate is tied to RAMP_L inside the block, so the loop cannot be opened from
* outside. Its feedback factor is one: the loop gain is the output over the error,
* T = v(RAMP_L) / (v(IN) - v(RAMP_L)), with the block's own bias and the line as its load.
* Five copies of the buffer, each with its own line (300 ohm in eight sections) and load, measured
* at 10 kHz and printed as c_line_pf_CASE:
*   wire100: wire alone, 100 pF (12.5 pF a section): the range's low end
*   open: 512 columns converting and 0.5 pF of wire a section: 144 pF at tt
*   open200: 512 columns converting and 7.5 pF of wire a section: 200 pF at tt
*   closed: 512 columns auto-zeroing and 0.5 pF of wire a section: 276 pF at tt
*   closed300: 512 columns auto-zeroing and 3.5 pF of wire a section: 300 pF at tt
* The 512 columns are the bundle typed from the extracted comparator, at the line's middle, where
* one lump has the Elmore delay of columns spread evenly along it. Behind 150 ohm the lump reads
* above columns spread evenly, and lumped at the buffer's pin far below (140 pF at tt: ideal
* capacitance spread along the line 66 degrees, the bundle at the middle 79, at the pin 33).
* Wire alone at 100 pF, spread evenly, is the span's worst case. Auto-zeroing, G1 is tied to D1
* and a column loads the line with nearly its 0.5 pF; converting, G1 and G2 are held at their
* auto-zero levels through 1 Gohm, as benches/noise.sp holds one column's, and a column loads
* the line with about 0.26 pF.

.param vdd=1.8 vdd_pix=3.3
.param ib_buf=10u ib_cmp=1u
.include ../build/netlist/ramp_buffer.spice
.include ../build/array/comparator_bundle512.spice

vvddh vh 0 {vdd_pix}
vvdda vdda 0 {vdd}
vbench_b vbench_b 0 {vdd_pix}
vbench_c vbench_c 0 {vdd}
vpix pix 0 1.5

* awake
vsl sleep 0 0
vslb sleep_b 0 {vdd}
* auto-zero switches: closed for the closed cases; the open cases open after the first operating point
vazc az_c 0 {vdd}
vazc_b az_c_b 0 0
vazo azo 0 {vdd}
vazo_b azo_b 0 0

* wire100: wire alone, 100 pF (12.5 pF a section): the range's low end
rvddh_wire100 vh vddh_wire100 2
vin_wire100 in_wire100 0 dc 0.5 ac 1
iref_wire100 nref_wire100 0 {ib_buf}
xmref_wire100 nref_wire100 nref_wire100 vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmout_wire100 ib_wire100 nref_wire100 vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xbuf_wire100 vddh_wire100 vdda 0 ib_wire100 in_wire100 out_wire100 sleep sleep_b ramp_buffer
vout_wire100 out_wire100 l0_wire100 0
rl1_wire100 l0_wire100 l1_wire100 37.5
cl1_wire100 l1_wire100 0 12.5p
rl2_wire100 l1_wire100 l2_wire100 37.5
cl2_wire100 l2_wire100 0 12.5p
rl3_wire100 l2_wire100 l3_wire100 37.5
cl3_wire100 l3_wire100 0 12.5p
rl4_wire100 l3_wire100 l4_wire100 37.5
cl4_wire100 l4_wire100 0 12.5p
rl5_wire100 l4_wire100 l5_wire100 37.5
cl5_wire100 l5_wire100 0 12.5p
rl6_wire100 l5_wire100 l6_wire100 37.5
cl6_wire100 l6_wire100 0 12.5p
rl7_wire100 l6_wire100 l7_wire100 37.5
cl7_wire100 l7_wire100 0 12.5p
rl8_wire100 l7_wire100 l8_wire100 37.5
cl8_wire100 l8_wire100 0 12.5p

* open: 512 columns converting and 0.5 pF of wire a section: 144 pF at tt
rvddh_open vh vddh_open 2
vin_open in_open 0 dc 0.5 ac 1
iref_open nref_open 0 {ib_buf}
xmref_open nref_open nref_open vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmout_open ib_open nref_open vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xbuf_open vddh_open vdda 0 ib_open in_open out_open sleep sleep_b ramp_buffer
vout_open out_open l0_open 0
rl1_open l0_open l1_open 37.5
cl1_open l1_open 0 0.5p
rl2_open l1_open l2_open 37.5
cl2_open l2_open 0 0.5p
rl3_open l2_open l3_open 37.5
cl3_open l3_open 0 0.5p
rl4_open l3_open l4_open 37.5
cl4_open l4_open 0 0.5p
rl5_open l4_open l5_open 37.5
cl5_open l5_open 0 0.5p
rl6_open l5_open l6_open 37.5
cl6_open l6_open 0 0.5p
rl7_open l6_open l7_open 37.5
cl7_open l7_open 0 0.5p
rl8_open l7_open l8_open 37.5
cl8_open l8_open 0 0.5p
iref_c_open nref_c_open 0 {ib_cmp}
xmref_c_open nref_c_open nref_c_open vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
xmout_c_open ibc_open nref_c_open vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=512
xcols_open vdda 0 ibc_open pix l4_open azo azo_b azo azo_b sleep sleep_b cmp_open comparator_bundle512
rg1_open xcols_open.g1 g1_open 1G noisy=0
vg1_open g1_open 0 0.9
rg2_open xcols_open.g2 g2_open 1G noisy=0
vg2_open g2_open 0 0.9

* open200: 512 columns converting and 7.5 pF of wire a section: 200 pF at tt
rvddh_open200 vh vddh_open200 2
vin_open200 in_open200 0 dc 0.5 ac 1
iref_open200 nref_open200 0 {ib_buf}
xmref_open200 nref_open200 nref_open200 vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmout_open200 ib_open200 nref_open200 vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xbuf_open200 vddh_open200 vdda 0 ib_open200 in_open200 out_open200 sleep sleep_b ramp_buffer
vout_open200 out_open200 l0_open200 0
rl1_open200 l0_open200 l1_open200 37.5
cl1_open200 l1_open200 0 7.5p
rl2_open200 l1_open200 l2_open200 37.5
cl2_open200 l2_open200 0 7.5p
rl3_open200 l2_open200 l3_open200 37.5
cl3_open200 l3_open200 0 7.5p
rl4_open200 l3_open200 l4_open200 37.5
cl4_open200 l4_open200 0 7.5p
rl5_open200 l4_open200 l5_open200 37.5
cl5_open200 l5_open200 0 7.5p
rl6_open200 l5_open200 l6_open200 37.5
cl6_open200 l6_open200 0 7.5p
rl7_open200 l6_open200 l7_open200 37.5
cl7_open200 l7_open200 0 7.5p
rl8_open200 l7_open200 l8_open200 37.5
cl8_open200 l8_open200 0 7.5p
iref_c_open200 nref_c_open200 0 {ib_cmp}
xmref_c_open200 nref_c_open200 nref_c_open200 vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
xmout_c_open200 ibc_open200 nref_c_open200 vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=512
xcols_open200 vdda 0 ibc_open200 pix l4_open200 azo azo_b azo azo_b sleep sleep_b cmp_open200 comparator_bundle512
rg1_open200 xcols_open200.g1 g1_open200 1G noisy=0
vg1_open200 g1_open200 0 0.9
rg2_open200 xcols_open200.g2 g2_open200 1G noisy=0
vg2_open200 g2_open200 0 0.9

* closed: 512 columns auto-zeroing and 0.5 pF of wire a section: 276 pF at tt
rvddh_closed vh vddh_closed 2
vin_closed in_closed 0 dc 0.5 ac 1
iref_closed nref_closed 0 {ib_buf}
xmref_closed nref_closed nref_closed vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmout_closed ib_closed nref_closed vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xbuf_closed vddh_closed vdda 0 ib_closed in_closed out_closed sleep sleep_b ramp_buffer
vout_closed out_closed l0_closed 0
rl1_closed l0_closed l1_closed 37.5
cl1_closed l1_closed 0 0.5p
rl2_closed l1_closed l2_closed 37.5
cl2_closed l2_closed 0 0.5p
rl3_closed l2_closed l3_closed 37.5
cl3_closed l3_closed 0 0.5p
rl4_closed l3_closed l4_closed 37.5
cl4_closed l4_closed 0 0.5p
rl5_closed l4_closed l5_closed 37.5
cl5_closed l5_closed 0 0.5p
rl6_closed l5_closed l6_closed 37.5
cl6_closed l6_closed 0 0.5p
rl7_closed l6_closed l7_closed 37.5
cl7_closed l7_closed 0 0.5p
rl8_closed l7_closed l8_closed 37.5
cl8_closed l8_closed 0 0.5p
iref_c_closed nref_c_closed 0 {ib_cmp}
xmref_c_closed nref_c_closed nref_c_closed vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
xmout_c_closed ibc_closed nref_c_closed vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=512
xcols_closed vdda 0 ibc_closed pix l4_closed az_c az_c_b az_c az_c_b sleep sleep_b cmp_closed comparator_bundle512

* closed300: 512 columns auto-zeroing and 3.5 pF of wire a section: 300 pF at tt
rvddh_closed300 vh vddh_closed300 2
vin_closed300 in_closed300 0 dc 0.5 ac 1
iref_closed300 nref_closed300 0 {ib_buf}
xmref_closed300 nref_closed300 nref_closed300 vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmout_closed300 ib_closed300 nref_closed300 vbench_b vbench_b sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xbuf_closed300 vddh_closed300 vdda 0 ib_closed300 in_closed300 out_closed300 sleep sleep_b ramp_buffer
vout_closed300 out_closed300 l0_closed300 0
rl1_closed300 l0_closed300 l1_closed300 37.5
cl1_closed300 l1_closed300 0 3.5p
rl2_closed300 l1_closed300 l2_closed300 37.5
cl2_closed300 l2_closed300 0 3.5p
rl3_closed300 l2_closed300 l3_closed300 37.5
cl3_closed300 l3_closed300 0 3.5p
rl4_closed300 l3_closed300 l4_closed300 37.5
cl4_closed300 l4_closed300 0 3.5p
rl5_closed300 l4_closed300 l5_closed300 37.5
cl5_closed300 l5_closed300 0 3.5p
rl6_closed300 l5_closed300 l6_closed300 37.5
cl6_closed300 l6_closed300 0 3.5p
rl7_closed300 l6_closed300 l7_closed300 37.5
cl7_closed300 l7_closed300 0 3.5p
rl8_closed300 l7_closed300 l8_closed300 37.5
cl8_closed300 l8_closed300 0 3.5p
iref_c_closed300 nref_c_closed300 0 {ib_cmp}
xmref_c_closed300 nref_c_closed300 nref_c_closed300 vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
xmout_c_closed300 ibc_closed300 nref_c_closed300 vbench_c vbench_c sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=512
xcols_closed300 vdda 0 ibc_closed300 pix l4_closed300 az_c az_c_b az_c az_c_b sleep sleep_b cmp_closed300 comparator_bundle512

.control
set num_threads=1

* auto-zero levels, then the open cases' switches open
op
let high = v(vdda)
let g1_open = v(xcols_open.g1)
let g2_open = v(xcols_open.g2)
let g1_open200 = v(xcols_open200.g1)
let g2_open200 = v(xcols_open200.g2)
print g1_open g2_open
alter vg1_open dc = g1_open
alter vg2_open dc = g2_open
alter vg1_open200 dc = g1_open200
alter vg2_open200 dc = g2_open200
alter vazo dc = 0
alter vazo_b dc = high

* the lines' capacitance at 10 kHz: the current out of the buffer over the line's voltage
ac lin 1 10k 10k
foreach c wire100 open open200 closed closed300
  let c_line_pf_$c = abs(imag(i(vout_$c) / v(out_$c))) / (2 * pi * 10k) * 1e12
  print c_line_pf_$c
end

ac dec 50 1 1g
let worst_pm = 1e30
let worst_gain = 1e30
foreach c wire100 open open200 closed closed300
  let t = v(out_$c) / (v(in_$c) - v(out_$c))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let g = -1e30
  let fu = -1e30
  let ph = -1e30
  meas ac g find tdb at=1
  meas ac fu when tdb=0 fall=1
  meas ac ph find tph at=fu
  if g < -1e29
    echo "buffer_loop: the gain at 1 Hz did not measure for $c"
    quit 1
  end
  if fu < -1e29
    echo "buffer_loop: the unity-gain frequency did not measure for $c"
    quit 1
  end
  if ph < -1e29
    echo "buffer_loop: the phase did not measure for $c"
    quit 1
  end
  let dc_gain_db_$c = g
  let phase_margin_deg_$c = 180 + ph
  let f_unity_mhz_$c = fu * 1e-6
  print dc_gain_db_$c phase_margin_deg_$c f_unity_mhz_$c
  if phase_margin_deg_$c < worst_pm
    let worst_pm = phase_margin_deg_$c
  end
  if dc_gain_db_$c < worst_gain
    let worst_gain = dc_gain_db_$c
  end
end
let phase_margin_deg = worst_pm
let dc_gain_db = worst_gain
print phase_margin_deg dc_gain_db
.endc
.end
