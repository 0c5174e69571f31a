ramp_gen_array slope, start levels, linearity, supply and sleep current
.param vdd=1.8 vdd_pix=3.3
.param ib=120u
.include ../../build/netlist/ramp_gen_array.spice

* supplies through a real source resistance
vsuph vsuph 0 {vdd_pix}
rsuph vsuph vddh 2
vsupa vsupa 0 {vdd}
rsupa vsupa vdda 2

* bench bias: 1:1 nfet mirror pulling IB_RAMP, on its own supply so its current is not counted
vbench vbench 0 {vdd}
iref vbench nref {ib}
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=8 ad=34.8 as=39.15 pd=276.64 ps=311.22 nrd=0.0012 nrs=0.0012
xnmir nmir nref 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=8 ad=34.8 as=39.15 pd=276.64 ps=311.22 nrd=0.0012 nrs=0.0012
vpin ib_ramp nmir 0

* one conversion in each mode, counts of 10 ns from the wake at tw: wake 12, pre-ramp 16, hold 8,
* reset 8, reset window 64 (opens at tw + 0.44 us), TX and settle 22, reset 8, signal window
* (opens at tw + 1.38 us) 1248 counts at x1 and 200 at x8; asleep before and after, X8 set while asleep
.param tw1=1u tw8=16u
.param te1={tw1+13.86u} te8={tw8+3.38u}
.param tx8=15.5u
.param e=0.2n
vsl sl_s 0 pwl(0 {vdd} {tw1} {vdd} {tw1+e} 0 {te1} 0 {te1+e} {vdd} {tw8} {vdd} {tw8+e} 0 {te8} 0 {te8+e} {vdd})
vslb slb_s 0 pwl(0 0 {tw1} 0 {tw1+e} {vdd} {te1} {vdd} {te1+e} 0 {tw8} 0 {tw8+e} {vdd} {te8} {vdd} {te8+e} 0)
ven en_s 0 pwl(0 0
+ {tw1} 0 {tw1+e} {vdd} {tw1+0.28u} {vdd} {tw1+0.28u+e} 0 {tw1+0.36u} 0 {tw1+0.36u+e} {vdd}
+ {tw1+1.08u} {vdd} {tw1+1.08u+e} 0 {tw1+1.30u} 0 {tw1+1.30u+e} {vdd} {te1} {vdd} {te1+e} 0
+ {tw8} 0 {tw8+e} {vdd} {tw8+0.28u} {vdd} {tw8+0.28u+e} 0 {tw8+0.36u} 0 {tw8+0.36u+e} {vdd}
+ {tw8+1.08u} {vdd} {tw8+1.08u+e} 0 {tw8+1.30u} 0 {tw8+1.30u+e} {vdd} {te8} {vdd} {te8+e} 0)
vrst rst_s 0 pwl(0 {vdd}
+ {tw1+0.12u} {vdd} {tw1+0.12u+e} 0 {tw1+0.36u} 0 {tw1+0.36u+e} {vdd} {tw1+0.44u} {vdd} {tw1+0.44u+e} 0
+ {tw1+1.08u} 0 {tw1+1.08u+e} {vdd} {tw1+1.38u} {vdd} {tw1+1.38u+e} 0 {te1} 0 {te1+e} {vdd}
+ {tw8+0.12u} {vdd} {tw8+0.12u+e} 0 {tw8+0.36u} 0 {tw8+0.36u+e} {vdd} {tw8+0.44u} {vdd} {tw8+0.44u+e} 0
+ {tw8+1.08u} 0 {tw8+1.08u+e} {vdd} {tw8+1.38u} {vdd} {tw8+1.38u+e} 0 {te8} 0 {te8+e} {vdd})
vx8 x8_s 0 pwl(0 0 {tx8} 0 {tx8+e} {vdd})
rsl sl_s sleep 50
rslb slb_s sleep_b 50
ren en_s ramp_en 50
rrst rst_s ramp_rst 50
rx8 x8_s x8 50

xdut vddh vdda 0 ib_ramp x8 ramp_en ramp_rst sleep sleep_b ramp_int ramp_gen_array

* buffer input and its wire
cload ramp_int 0 1p

.csparam vpix={vdd_pix}
.save v(ramp_int) i(vsuph) i(vsupa) i(vpin) v(ib_ramp)

.control
set num_threads=1
option reltol=1e-4
tran 1n 22u 0 1n

let ih = -i(vsuph)
let ia = -i(vsupa)
let ip = i(vpin)
meas tran i_h_x1 avg ih from=9u to=14u
meas tran i_h_x8 avg ih from=18.4u to=19.3u
meas tran i_sl_h avg ih from=21u to=22u
meas tran i_sl_a avg ia from=21u to=22u
meas tran i_sl_p avg ip from=21u to=22u
meas tran v_pin_x1 avg v(ib_ramp) from=9u to=14u
meas tran v_pin_x8 avg v(ib_ramp) from=18.4u to=19.3u

* slopes over 0.1 to 0.7 V of the signal windows, and over the reset windows
meas tran t1a when v(ramp_int)=0.1 rise=1 from=2.38u
meas tran t1b when v(ramp_int)=0.7 rise=1 from=2.38u
meas tran t8a when v(ramp_int)=0.1 rise=1 from=17.38u
meas tran t8b when v(ramp_int)=0.7 rise=1 from=17.38u
meas tran r1a find v(ramp_int) at=1.50u
meas tran r1b find v(ramp_int) at=2.05u
meas tran r8a find v(ramp_int) at=16.50u
meas tran r8b find v(ramp_int) at=17.05u
let s1 = 0.6 / (t1b - t1a)
let s8 = 0.6 / (t8b - t8a)
let s1r = (r1b - r1a) / 0.55u
let s8r = (r8b - r8a) / 0.55u

* start levels a fixed 30 ns after each window opens, past the release step
meas tran v_rw1 find v(ramp_int) at=1.47u
meas tran v_sw1 find v(ramp_int) at=2.41u
meas tran v_rw8 find v(ramp_int) at=16.47u
meas tran v_sw8 find v(ramp_int) at=17.41u
meas tran v_rs1 find v(ramp_int) at=1.436u
meas tran v_rs8 find v(ramp_int) at=16.436u
meas tran v_pre1 find v(ramp_int) at=1.279u
meas tran v_pre8 find v(ramp_int) at=16.279u

* endpoint-line deviation of the x1 signal ramp over 0.02 to 0.8 V
meas tran t1s when v(ramp_int)=0.02 rise=1 from=2.38u
meas tran t1f when v(ramp_int)=0.8 rise=1 from=2.38u
let line1 = 0.02 + (time - t1s) * 0.78 / (t1f - t1s)
let win1 = (time ge t1s) * (time le t1f)
let nl1 = vecmax(abs(v(ramp_int) - line1) * win1) / (0.8 / 1024)
meas tran t8s when v(ramp_int)=0.02 rise=1 from=17.38u
meas tran t8f when v(ramp_int)=0.8 rise=1 from=17.38u
let line8 = 0.02 + (time - t8s) * 0.78 / (t8f - t8s)
let win8 = (time ge t8s) * (time le t8f)
let nl8 = vecmax(abs(v(ramp_int) - line8) * win8) / (0.8 / 128)

let slope_x1_mv_per_us = s1 * 1e-3
let slope_x8_mv_per_us = s8 * 1e-3
let wake_slope_err_x1_pct = (s1r / s1 - 1) * 100
let wake_slope_err_x8_pct = (s8r / s8 - 1) * 100
let start_diff_x1_uv = (v_sw1 - v_rw1) * 1e6
let start_diff_x8_uv = (v_sw8 - v_rw8) * 1e6
let start_x1_mv = v_rw1 * 1e3
let start_x8_mv = v_rw8 * 1e3
let pre_x1_mv = v_pre1 * 1e3
let pre_x8_mv = v_pre8 * 1e3
let reset_level_x8_mv = v_rs8 * 1e3
let nonlin_x1_lsb = nl1
let nonlin_x8_lsb = nl8
let i_vddh_x1_ua = i_h_x1 * 1e6
let i_vddh_x8_ua = i_h_x8 * 1e6
let p_x8_mw = i_h_x8 * vpix * 1e3
let i_sleep_vddh_na = i_sl_h * 1e9
let i_sleep_vdda_na = i_sl_a * 1e9
let i_sleep_pin_na = i_sl_p * 1e9
let i_sleep_na = (abs(i_sl_h) + abs(i_sl_a) + abs(i_sl_p)) * 1e9
let v_pin_x1_v = v_pin_x1
let v_pin_x8_v = v_pin_x8
print slope_x1_mv_per_us slope_x8_mv_per_us wake_slope_err_x1_pct wake_slope_err_x8_pct
print start_diff_x1_uv start_diff_x8_uv start_x1_mv start_x8_mv pre_x1_mv pre_x8_mv reset_level_x8_mv
print nonlin_x1_lsb nonlin_x8_lsb
print i_vddh_x1_ua i_vddh_x8_ua p_x8_mw
print i_sleep_vddh_na i_sleep_vdda_na i_sleep_pin_na i_sleep_na
print v_pin_x1_v v_pin_x8_v
.endc
.end
