ramp_buffer follow: shift over the x1 ramp, returns, kick, quiescent and sleep current
.param vdd=1.8
.param vdd_pix=3.3
.param ib=10u
.param cline=140p

.include ../../build/netlist/ramp_buffer.spice

* supplies through a real source impedance
vvddh vh 0 {vdd_pix}
rvddh vh vddh 2
vvdda va 0 {vdd}
rvdda va vdda 2
rvssa vssa 0 2

* IB_BUF pushed in by a pfet mirror on a supply of its own, so only the pin current is counted
vbench vbench 0 {vdd_pix}
iref nref 0 {ib}
xmref nref nref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmout ibo nref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
vib ibo ib_buf 0

* sleep to 0.5 us and again from 23 us
vsl sl_s 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0 23u 0 23.0005u {vdd})
vslb slb_s 0 pwl(0 0 0.5u 0 0.5005u {vdd} 23u {vdd} 23.0005u 0)
rsl sl_s sleep 100
rslb slb_s sleep_b 100

* RAMP_INT: a source through 10 ohm into 1 nF, reset to VSSA in 10 ns edges
* x8 pre-ramp to 100 mV 3.00-3.16 us, hold, reset at 3.24 us;
* x1 ramp 4.00-16.16 us to 0.95 V, hold, reset at 16.5 us;
* x8 ramp 18.00-19.52 us, hold, reset at 19.8 us; 0.5 V from 21 us for the kick; reset at 22.5 us
vramp rsrc 0 pwl(0 0 3u 0 3.16u 0.1 3.24u 0.1 3.25u 0
+ 4u 0 16.16u 0.95 16.5u 0.95 16.51u 0
+ 18u 0 19.52u 0.95 19.8u 0.95 19.81u 0
+ 21u 0 21.4u 0.5 22.5u 0.5 22.6u 0)
rramp rsrc in 10
cint in 0 1n

xdut vddh vdda vssa ib_buf in ramp_l sleep sleep_b ramp_buffer

* the line: 300 ohm in eight sections, its capacitance split along it
.param rseg=37.5 cseg={cline/8}
.csparam rseg_c={rseg}
.csparam vdd_c={vdd}
.csparam vdd_pix_c={vdd_pix}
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

* the columns deciding: 3 pC into the far end in 2 ns at 22 us
ikick 0 far pwl(0 0 22u 0 22.0002u 1.5m 22.002u 1.5m 22.0022u 0)

.save v(in) v(ramp_l) v(l1) v(far) i(vvddh) i(vvdda) i(vib)

.control
set num_threads=1
option reltol=1e-4
tran 1n 25u 0 2n

* every figure starts invalid; a measure that fails leaves it so and the run exits 1
let bad = -1e30
let t01 = bad
let t09 = bad
let far01 = bad
let far09 = bad
let in01 = bad
let in09 = bad
let pre_end = bad
let pre_fin = bad
let fs1_end = bad
let fs1_fin = bad
let fs8_end = bad
let fs8_fin = bad
let kick_ref = bad
let kick_pk = bad
let kick_50 = bad
let ivh = bad
let iva = bad
let iib = bad
let ivh_sl = bad
let iva_sl = bad
let iib_sl = bad
let isrc_max = bad
let isnk_max = bad
let lvl0 = bad
let twake = bad

meas tran lvl0 avg v(far) from=2.5u to=3u
let wake_err = abs(v(far) - lvl0)
meas tran twake when wake_err=1e-3 fall=last from=0.5u to=2.9u
meas tran t01 when v(in)=0.1 rise=1 from=4u to=16.2u
meas tran t09 when v(in)=0.9 rise=1 from=4u to=16.2u
meas tran far01 find v(far) at=t01
meas tran far09 find v(far) at=t09
meas tran in01 find v(in) at=t01
meas tran in09 find v(in) at=t09
meas tran pre_end find v(far) at=3.32u
meas tran pre_fin avg v(far) from=3.8u to=3.95u
meas tran fs1_end find v(far) at=16.8u
meas tran fs1_fin avg v(far) from=17.7u to=17.95u
meas tran fs8_end find v(far) at=20.1u
meas tran fs8_fin avg v(far) from=20.7u to=20.95u
meas tran kick_ref avg v(far) from=21.9u to=21.999u
meas tran kick_pk max v(far) from=22u to=22.05u
meas tran kick_50 find v(far) at=22.05u
let ivh_t = -i(vvddh)
let iva_t = -i(vvdda)
meas tran ivh avg ivh_t from=2.5u to=3u
meas tran iva avg iva_t from=2.5u to=3u
meas tran iib avg i(vib) from=2.5u to=3u
meas tran ivh_sl avg ivh_t from=24.5u to=25u
meas tran iva_sl avg iva_t from=24.5u to=25u
meas tran iib_sl avg i(vib) from=24.5u to=25u
let iline = (v(ramp_l) - v(l1)) / rseg_c
meas tran isrc_max max iline from=3u to=22.9u
meas tran isnk_max min iline from=3u to=22.9u

foreach m lvl0 twake t01 t09 far01 far09 in01 in09 pre_end pre_fin fs1_end fs1_fin fs8_end fs8_fin kick_ref kick_pk kick_50 ivh iva iib ivh_sl iva_sl iib_sl isrc_max isnk_max
  if $m < -1e29
    echo "ramp_buffer_follow: measure $m did not run"
    quit 1
  end
end

let v_shift_01_mv = (far01 - in01) * 1e3
let v_shift_09_mv = (far09 - in09) * 1e3
let shift_change_uv = (v_shift_09_mv - v_shift_01_mv) * 1e3
let settle_pre_80ns_uv = abs(pre_end - pre_fin) * 1e6
let settle_fs_x1_300ns_uv = abs(fs1_end - fs1_fin) * 1e6
let settle_fs_x8_300ns_uv = abs(fs8_end - fs8_fin) * 1e6
let kick_peak_mv = (kick_pk - kick_ref) * 1e3
let kick_left_50ns_pct = abs(kick_50 - kick_ref) / max(abs(kick_pk - kick_ref), 1e-12) * 100
let t_wake_ns = (twake - 0.5e-6) * 1e9
let i_vddh_ua = ivh * 1e6
let i_vdda_ua = iva * 1e6
let i_ib_ua = iib * 1e6
let p_uw = (ivh + iib) * vdd_pix_c * 1e6 + iva * vdd_c * 1e6
let i_sleep_na = (ivh_sl + iva_sl + iib_sl) * 1e9
let i_line_source_max_ua = isrc_max * 1e6
let i_line_sink_max_ua = -isnk_max * 1e6
print v_shift_01_mv v_shift_09_mv shift_change_uv
print settle_pre_80ns_uv settle_fs_x1_300ns_uv settle_fs_x8_300ns_uv
print kick_peak_mv kick_left_50ns_pct
print t_wake_ns
print i_vddh_ua i_vdda_ua i_ib_ua p_uw i_sleep_na
print i_line_source_max_ua i_line_sink_max_ua
.endc
.end
