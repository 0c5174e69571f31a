ramp_buffer loop gain and phase margin with the line from 100 to 300 pF
.param vdd=1.8
.param vdd_pix=3.3
.param ib=10u
.param cline=100p

.include ../../build/netlist/ramp_buffer.spice

* supplies through a real source impedance
vvddh vh 0 {vdd_pix}
rvddh vh vddh 2
vvdda va 0 {vdd}
rvdda va vdda 2
rvssa vssa 0 2

* IB_BUF pushed in by a pfet mirror on a supply of its own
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

* IN at mid-swing through the ramp source's 1 nF
vin rsrc 0 dc 0.5 ac 1
rramp rsrc in 10
cint in 0 1n

xdut vddh vdda vssa ib_buf in ramp_l sleep sleep_b ramp_buffer

* the line: 300 ohm in eight sections, its capacitance split along it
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
* The feedback gate is tied to RAMP_L inside the block, so no series element can open the
* loop from outside. The feedback factor is one: the loop gain is the output over the error,
* T = v(ramp_l) / (v(in) - v(ramp_l)), with the block's own bias and load.
foreach c 100 200 300
  alterparam cline = {$c}p
  reset
  ac dec 50 1 1g
  let t = v(ramp_l) / (v(in) - v(ramp_l))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let g1 = -1e30
  let fu = -1e30
  let ph = -1e30
  meas ac g1 find tdb at=1
  meas ac fu when tdb=0 fall=1
  meas ac ph find tph at=fu
  if g1 < -1e29
    echo "ramp_buffer_loop: measure g1 did not run at $c pF"
    quit 1
  end
  if fu < -1e29
    echo "ramp_buffer_loop: measure fu did not run at $c pF"
    quit 1
  end
  if ph < -1e29
    echo "ramp_buffer_loop: measure ph did not run at $c pF"
    quit 1
  end
  let dc_gain_db_c{$c} = g1
  let phase_margin_deg_c{$c} = 180 + ph
  let f_unity_mhz_c{$c} = fu * 1e-6
  print dc_gain_db_c{$c} phase_margin_deg_c{$c} f_unity_mhz_c{$c}
end
.endc
.end
