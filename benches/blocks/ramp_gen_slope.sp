ramp_gen slope, swing, linearity, supply and sleep current
.param vdd=1.8
.param ib=8u

* supply through a real source resistance
vsup vsup 0 {vdd}
rsup vsup vdda 10

* bench bias: nfet mirror sinking IB_RAMP, fed from its own supply so its current is not counted;
* a 4:1 mirror, output W 64 L 16 at 8 uA and diode W 256 L 16 at 32 uA, as the column benches
vbench vbench 0 {vdd}
iref vbench nref {4*ib}
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 W=256 L=16 nf=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
xnmir nmir nref 0 0 sky130_fd_pr__nfet_01v8 W=64 L=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
vpin ib_ramp nmir 0

* controls: sleep to 2 us; wake with reset, pre-ramp 2.12, hold 2.28, reset 2.36, x1 ramp 2.44 to 16.5 us;
* sleep 17.5 to 20 us with X8 set; the same sequence from 20 us, x8 ramp 20.44 to 23 us
vsl sl_s 0 pwl(0 {vdd} 2u {vdd} 2.0005u 0 17.5u 0 17.5005u {vdd} 20u {vdd} 20.0005u 0)
vslb slb_s 0 pwl(0 0 2u 0 2.0005u {vdd} 17.5u {vdd} 17.5005u 0 20u 0 20.0005u {vdd})
ven en_s 0 pwl(0 0 2u 0 2.0005u {vdd} 2.28u {vdd} 2.2805u 0 2.36u 0 2.3605u {vdd} 17.5u {vdd} 17.5005u 0
+ 20u 0 20.0005u {vdd} 20.28u {vdd} 20.2805u 0 20.36u 0 20.3605u {vdd})
vrst rst_s 0 pwl(0 {vdd} 2.12u {vdd} 2.1205u 0 2.36u 0 2.3605u {vdd} 2.44u {vdd} 2.4405u 0 16.5u 0 16.5005u {vdd}
+ 20.12u {vdd} 20.1205u 0 20.36u 0 20.3605u {vdd} 20.44u {vdd} 20.4405u 0 23u 0 23.0005u {vdd})
vx8 x8_s 0 pwl(0 0 18u 0 18.0005u {vdd})
rsl sl_s sleep 100
rslb slb_s sleep_b 100
ren en_s ramp_en 100
rrst rst_s ramp_rst 100
rx8 x8_s x8 100

xdut vdda 0 ib_ramp x8 ramp_en ramp_rst sleep sleep_b ramp ramp_gen

* comparator coupling load
xcl ramp 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1

* output characteristic in x1 and x8: RAMP forced, awake, steered to RAMP
vdc vdc 0 {vdd}
vhi hi 0 {vdd}
iref1 vbench nref1 {4*ib}
xnref1 nref1 nref1 0 0 sky130_fd_pr__nfet_01v8 W=256 L=16 nf=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
xnmir1 ib1 nref1 0 0 sky130_fd_pr__nfet_01v8 W=64 L=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
iref8 vbench nref8 {4*ib}
xnref8 nref8 nref8 0 0 sky130_fd_pr__nfet_01v8 W=256 L=16 nf=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
xnmir8 ib8 nref8 0 0 sky130_fd_pr__nfet_01v8 W=64 L=16 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
vr vr 0 0.4
vam1 r1 vr 0
vam8 r8 vr 0
xdc1 vdc 0 ib1 0 hi 0 0 hi r1 ramp_gen
xdc8 vdc 0 ib8 hi hi 0 0 hi r8 ramp_gen

.csparam vsupply={vdd}
.save v(ramp) i(vsup) i(vpin) i(vam1) i(vam8) v(ib_ramp)

.control
set num_threads=1
option reltol=1e-4

* output characteristic
dc vr 0 1.9 0.005
let i1 = i(vam1)
let i8 = i(vam8)
meas dc i1_lo find i1 at=0.3
meas dc i1_mid find i1 at=0.4
meas dc i1_hi find i1 at=0.5
meas dc i8_lo find i8 at=0.3
meas dc i8_mid find i8 at=0.4
meas dc i8_hi find i8 at=0.5
let i1_ratio = i1 / i1_mid
let i8_ratio = i8 / i8_mid
meas dc vsw1_dc when i1_ratio=0.99 fall=last
meas dc vsw8_dc when i8_ratio=0.99 fall=last
let rout_x1 = 0.2 / max(i1_lo - i1_hi, 1e-15)
let rout_x8 = 0.2 / max(i8_lo - i8_hi, 1e-15)

* transient: sleep, x1 ramp, sleep, x8 ramp
tran 2n 23.5u 0 2n
let iv = -i(vsup)
let ip = i(vpin)
meas tran i_vdda_x1 avg iv from=16.9u to=17.4u
meas tran i_vdda_x8 avg iv from=23.2u to=23.5u
meas tran i_sl_vdda avg iv from=19.4u to=19.9u
meas tran i_sl_pin avg ip from=19.4u to=19.9u
meas tran v_pin_x1 avg v(ib_ramp) from=16.9u to=17.4u
meas tran v_pin_x8 avg v(ib_ramp) from=23.2u to=23.5u
meas tran v_reset_x1 avg v(ramp) from=16.9u to=17.4u
meas tran v_reset_x8 avg v(ramp) from=23.2u to=23.5u
meas tran v_rst80_x1 find v(ramp) at=16.58u
meas tran v_rst80_x8 find v(ramp) at=23.08u

meas tran v_pre_x1 find v(ramp) at=2.279u
meas tran v_hold0_x1 find v(ramp) at=2.285u
meas tran v_hold1_x1 find v(ramp) at=2.359u
meas tran v_pre_x8 find v(ramp) at=20.279u
meas tran v_hold0_x8 find v(ramp) at=20.285u
meas tran v_hold1_x8 find v(ramp) at=20.359u
meas tran t1a when v(ramp)=0.1 rise=1 from=2.44u
meas tran t1b when v(ramp)=0.7 rise=1 from=2.44u
meas tran t1e0 when v(ramp)=0.002 rise=1 from=2.44u
meas tran t1e1 when v(ramp)=0.016 rise=1 from=2.44u
meas tran t1s when v(ramp)=0.02 rise=1 from=2.44u
meas tran t1f when v(ramp)=0.8 rise=1 from=2.44u
meas tran t8a when v(ramp)=0.1 rise=1 from=20.44u
meas tran t8b when v(ramp)=0.7 rise=1 from=20.44u
meas tran t8e0 when v(ramp)=0.016 rise=1 from=20.44u
meas tran t8e1 when v(ramp)=0.128 rise=1 from=20.44u
meas tran t8s when v(ramp)=0.02 rise=1 from=20.44u
meas tran t8f when v(ramp)=0.8 rise=1 from=20.44u
let s1 = 0.6 / (t1b - t1a)
let s8 = 0.6 / (t8b - t8a)
let s1e = 0.014 / (t1e1 - t1e0)
let s8e = 0.112 / (t8e1 - t8e0)

* endpoint-line deviation over 0.02 to 0.8 V
let line1 = 0.02 + (time - t1s) * 0.78 / (t1f - t1s)
let win1 = (time ge t1s) * (time le t1f)
let nl1 = vecmax(abs(v(ramp) - line1) * win1) / (0.8 / 1024)
let line8 = 0.02 + (time - t8s) * 0.78 / (t8f - t8s)
let win8 = (time ge t8s) * (time le t8f)
let nl8 = vecmax(abs(v(ramp) - line8) * win8) / (0.8 / 128)

* highest level with the local slope within 1% of the linear slope
let sr8 = deriv(v(ramp)) / s8
meas tran v_end_x8 find v(ramp) at=22.99u
meas tran sr8_min min sr8 from=t8b to=22.99u
meas tran sr8_max max sr8 from=t8b to=22.99u
* a slow ramp at a high supply stays within 1% of its slope to the end: the swing is then
* at least the end level, which is printed in its place
if sr8_min ge 0.99
  let swing_x8_v = v_end_x8
else
  meas tran t8sw when sr8=0.99 fall=1 from=t8b to=23u
  meas tran swing_x8_v find v(ramp) at=t8sw
end

let slope_x1_mv_per_us = s1 * 1e-3
let slope_x8_mv_per_us = s8 * 1e-3
let wake_slope_err_x1_pct = (s1e / s1 - 1) * 100
let wake_slope_err_x8_pct = (s8e / s8 - 1) * 100
let c_ramp_pf = dc1.i1_mid / s1 * 1e12
let tau_out_ms = dc1.rout_x1 * c_ramp_pf * 1e-12 * 1e3
let rout_x1_gohm = dc1.rout_x1 * 1e-9
let rout_x8_gohm = dc1.rout_x8 * 1e-9
let i_ramp_x1_na = dc1.i1_mid * 1e9
let i_ramp_x8_na = dc1.i8_mid * 1e9
let i_vdda_x1_ua = i_vdda_x1 * 1e6
let i_vdda_x8_ua = i_vdda_x8 * 1e6
let p_x1_uw = i_vdda_x1 * vsupply * 1e6
let p_x8_uw = i_vdda_x8 * vsupply * 1e6
let i_sleep_vdda_na = i_sl_vdda * 1e9
let i_sleep_pin_na = i_sl_pin * 1e9
let i_sleep_na = (abs(i_sl_vdda) + abs(i_sl_pin)) * 1e9
let v_pre_x1_mv = v_pre_x1 * 1e3
let v_pre_x8_mv = v_pre_x8 * 1e3
let hold_drift_x1_uv = (v_hold1_x1 - v_hold0_x1) * 1e6
let hold_drift_x8_uv = (v_hold1_x8 - v_hold0_x8) * 1e6
let v_reset_x1_mv = v_reset_x1 * 1e3
let v_reset_x8_mv = v_reset_x8 * 1e3
let reset_err_x1_uv = abs(v_rst80_x1 - v_reset_x1) * 1e6
let reset_err_x8_uv = abs(v_rst80_x8 - v_reset_x8) * 1e6
let nonlin_x1_lsb = nl1
let nonlin_x8_lsb = nl8
let swing_x1_dc_v = dc1.vsw1_dc
let swing_x8_dc_v = dc1.vsw8_dc
print slope_x1_mv_per_us slope_x8_mv_per_us swing_x8_v swing_x1_dc_v swing_x8_dc_v
print nonlin_x1_lsb nonlin_x8_lsb wake_slope_err_x1_pct wake_slope_err_x8_pct
print i_ramp_x1_na i_ramp_x8_na c_ramp_pf rout_x1_gohm rout_x8_gohm tau_out_ms
print i_vdda_x1_ua i_vdda_x8_ua p_x1_uw p_x8_uw i_sleep_vdda_na i_sleep_pin_na i_sleep_na
let v_pin_x1_v = v_pin_x1
let v_pin_x8_v = v_pin_x8
print v_pin_x1_v v_pin_x8_v
print v_pre_x1_mv v_pre_x8_mv hold_drift_x1_uv hold_drift_x8_uv
print v_reset_x1_mv v_reset_x8_mv reset_err_x1_uv reset_err_x8_uv
.endc
.end
