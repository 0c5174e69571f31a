comparator decisions after auto-zero, eightfold and nominal ramp slopes
.param vdd=1.8
.param slope_x8=0.625e6 slope_nom=0.078125e6 slope_slow='slope_nom/16'
.param pix_reset=1.5 pix_step=0.2

.include ../../build/netlist/comparator.spice

* supplies through a real source impedance
vsupply vsup 0 {vdd}
rvdda vsup vdda 2
rvssa vssa 0 2

* bias: 1 uA reference mirrored by a PMOS pair onto IB_CMP, on a supply of its own so that only
* the pin current is counted; the mirror stays on in sleep
vmirror vmir 0 {vdd}
iref nbp 0 1u
xmref nbp nbp vmir vmir sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout ibm nbp vmir vmir sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vib ibm ib_cmp 0

* control timing in 10 ns counts: sequence A at x8 slope, B at nominal slope with a signal
* conversion, C at a sixteenth of nominal for the static trip point. C rises 29 mV, past the
* 12.5 mV pre-ramp level by several times the extracted comparator's trip error at ss_cold
* (up to 2.8 mV at G1, 6.3 mV at the pixel, in the crossings), which a 14 mV rise left no room for
.param t_wake=100n
.param ta_pre='t_wake+120n' ta_hold='ta_pre+160n' ta_rst='ta_hold+80n' ta_ramp='ta_rst+80n' ta_end='ta_ramp+640n'
.param tb_az='ta_end+20n' tb_pre='tb_az+120n' tb_hold='tb_pre+160n' tb_rst='tb_hold+80n' tb_ramp='tb_rst+80n' tb_end='tb_ramp+640n'
* signal ramp long enough for the pixel step to cross
.param tb_sig='tb_end+300n' t_sig_ramp='(pix_step+0.06)/slope_nom' tb_send='tb_sig+t_sig_ramp'
.param tc_az='tb_send+20n' tc_pre='tc_az+120n' tc_hold='tc_pre+160n' tc_rst='tc_hold+80n' tc_ramp='tc_rst+80n' tc_end='tc_ramp+6000n'
.param az2_delay=20n az1_delay=20n edge=0.5n

* sleep until t_wake
vsleep sleep_d 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+edge} 0)
vsleepb sleepb_d 0 pwl(0 0 {t_wake} 0 {t_wake+edge} {vdd})
rsleep sleep_d sleep 100
rsleepb sleepb_d sleep_b 100

* auto-zero switches: closed from the start of each sequence, both open together
vaz2 az2_d 0 pwl(0 {vdd}
+ {ta_hold+az2_delay} {vdd} {ta_hold+az2_delay+edge} 0 {tb_az} 0 {tb_az+edge} {vdd}
+ {tb_hold+az2_delay} {vdd} {tb_hold+az2_delay+edge} 0 {tc_az} 0 {tc_az+edge} {vdd}
+ {tc_hold+az2_delay} {vdd} {tc_hold+az2_delay+edge} 0)
vaz2b az2b_d 0 pwl(0 0
+ {ta_hold+az2_delay} 0 {ta_hold+az2_delay+edge} {vdd} {tb_az} {vdd} {tb_az+edge} 0
+ {tb_hold+az2_delay} 0 {tb_hold+az2_delay+edge} {vdd} {tc_az} {vdd} {tc_az+edge} 0
+ {tc_hold+az2_delay} 0 {tc_hold+az2_delay+edge} {vdd})
vaz1 az1_d 0 pwl(0 {vdd}
+ {ta_hold+az1_delay} {vdd} {ta_hold+az1_delay+edge} 0 {tb_az} 0 {tb_az+edge} {vdd}
+ {tb_hold+az1_delay} {vdd} {tb_hold+az1_delay+edge} 0 {tc_az} 0 {tc_az+edge} {vdd}
+ {tc_hold+az1_delay} {vdd} {tc_hold+az1_delay+edge} 0)
vaz1b az1b_d 0 pwl(0 0
+ {ta_hold+az1_delay} 0 {ta_hold+az1_delay+edge} {vdd} {tb_az} {vdd} {tb_az+edge} 0
+ {tb_hold+az1_delay} 0 {tb_hold+az1_delay+edge} {vdd} {tc_az} {vdd} {tc_az+edge} 0
+ {tc_hold+az1_delay} 0 {tc_hold+az1_delay+edge} {vdd})
raz2 az2_d az2 100
raz2b az2b_d az2_b 100
raz1 az1_d az1 100
raz1b az1b_d az1_b 100

* ramp: pre-ramp, hold, reset, then a rising ramp; the reset falls in 5 ns
vramp ramp_d 0 pwl(0 0
+ {ta_pre} 0 {ta_hold} {slope_x8*160n} {ta_rst} {slope_x8*160n} {ta_rst+5n} 0
+ {ta_ramp} 0 {ta_end} {slope_x8*640n} {ta_end+5n} 0
+ {tb_pre} 0 {tb_hold} {slope_nom*160n} {tb_rst} {slope_nom*160n} {tb_rst+5n} 0
+ {tb_ramp} 0 {tb_end} {slope_nom*640n} {tb_end+5n} 0
+ {tb_sig} 0 {tb_send} {slope_nom*t_sig_ramp} {tb_send+5n} 0
+ {tc_pre} 0 {tc_hold} {slope_nom*160n} {tc_rst} {slope_nom*160n} {tc_rst+5n} 0
+ {tc_ramp} 0 {tc_end} {slope_slow*6000n} {tc_end+5n} 0)
rramp ramp_d ramp 1k
cramp ramp 0 5.5p

* pixel: reset level, then a signal step while the ramp is reset
vpix pix_d 0 pwl(0 {pix_reset} {tb_end+20n} {pix_reset} {tb_end+30n} {pix_reset-pix_step})
rpix pix_d pix 10k
cpix pix 0 1.5p

xdut vdda vssa ib_cmp pix ramp az1 az1_b az2 az2_b sleep sleep_b cmp comparator
cload cmp 0 5f

.save v(ramp) v(pix) v(cmp) v(vdda) v(vssa) i(vsupply) i(vib)
.save v(xdut.g1) v(xdut.g2) v(xdut.d1) v(xdut.out1) v(xdut.vddv) v(xdut.vssv) v(xdut.nb)

* gear: with the trapezoidal rule one ramp reset at ff_hot stalled on a too-small time step
.option method=gear
* 0.05 ns step: at slow_cold the third ramp reset stalled on a 0.2 ns step
.tran 0.1n {tc_end+300n} 0 0.05n

* auto-zero levels of the ramp, stored when G1's switch opens
.meas tran vrz_a find v(ramp) at={ta_hold+az1_delay+10n}
.meas tran vrz_b find v(ramp) at={tb_hold+az1_delay+10n}
.meas tran vrz_c find v(ramp) at={tc_hold+az1_delay+10n}
.meas tran pix_before find v(pix) at={tb_end}
.meas tran pix_after find v(pix) at={tb_sig}

* coupling gain from the reset step of sequence A
.meas tran g1_hold find v(xdut.g1) at={ta_rst-2n}
.meas tran g1_reset find v(xdut.g1) at={ta_ramp-2n}
.meas tran ramp_hold find v(ramp) at={ta_rst-2n}
.meas tran ramp_reset find v(ramp) at={ta_ramp-2n}

* CMP just before each ramp starts
.meas tran cmp_pre_a find v(cmp) at={ta_ramp-1n}
.meas tran cmp_pre_b find v(cmp) at={tb_ramp-1n}
.meas tran cmp_pre_sig find v(cmp) at={tb_sig-1n}
.meas tran cmp_pre_c find v(cmp) at={tc_ramp-1n}

* crossings
.meas tran tx_a when v(ramp)='slope_x8*160n' rise=1 td={ta_ramp}
.meas tran tc_a when v(cmp)='vdd/2' rise=1 td={ta_ramp}
.meas tran tx_b when v(ramp)='slope_nom*160n' rise=1 td={tb_ramp}
.meas tran tc_b when v(cmp)='vdd/2' rise=1 td={tb_ramp}
.meas tran tx_sig when v(ramp)='slope_nom*160n+pix_step' rise=1 td={tb_sig}
.meas tran tc_sig when v(cmp)='vdd/2' rise=1 td={tb_sig}
.meas tran tc_c when v(cmp)='vdd/2' rise=1 td={tc_ramp}
.meas tran ramp_at_c find v(ramp) when v(cmp)='vdd/2' rise=1 td={tc_ramp}
.meas tran t10_b when v(cmp)='0.1*vdd' rise=1 td={tb_ramp}
.meas tran t90_b when v(cmp)='0.9*vdd' rise=1 td={tb_ramp}

* first fall after each decision; it must come only when the ramp resets
.meas tran tf_a when v(cmp)='vdd/2' fall=1 td={ta_ramp}
.meas tran tf_b when v(cmp)='vdd/2' fall=1 td={tb_ramp}
.meas tran tf_sig when v(cmp)='vdd/2' fall=1 td={tb_sig}
.meas tran tf_c when v(cmp)='vdd/2' fall=1 td={tc_ramp}

* supply while awake with CMP low, and the rail drops; also early in the signal ramp, where the
* output clamp carries the whole tail current
.meas tran i_vdda avg i(vsupply) from={tb_ramp} to={tb_ramp+500n}
.meas tran i_vdda_sig avg i(vsupply) from={tb_sig+100n} to={tb_sig+600n}
.meas tran i_ib_sig avg i(vib) from={tb_sig+100n} to={tb_sig+600n}
.meas tran i_ib avg i(vib) from={tb_ramp} to={tb_ramp+500n}
.meas tran vddv_avg avg v(xdut.vddv) from={tb_ramp} to={tb_ramp+500n}
.meas tran vdda_avg avg v(vdda) from={tb_ramp} to={tb_ramp+500n}
.meas tran vssv_avg avg v(xdut.vssv) from={tb_ramp} to={tb_ramp+500n}
.meas tran vssa_avg avg v(vssa) from={tb_ramp} to={tb_ramp+500n}

.meas tran alpha param='(g1_hold - g1_reset) / (ramp_hold - ramp_reset)'
.meas tran delay_x8_ns param='(tc_a - tx_a) * 1e9'
.meas tran delay_nom_ns param='(tc_b - tx_b) * 1e9'
.meas tran delay_signal_ns param='(tc_sig - tx_sig) * 1e9'
.meas tran cmp_low_before_ramp param='(cmp_pre_a < vdd/2) * (cmp_pre_b < vdd/2) * (cmp_pre_sig < vdd/2) * (cmp_pre_c < vdd/2)'
.meas tran clean_decisions param='(tf_a > ta_end) * (tf_b > tb_end) * (tf_sig > tb_send) * (tf_c > tc_end)'
.meas tran trip_error_mv param='alpha * (ramp_at_c - vrz_c) * 1000'
.meas tran cmp_edge_ns param='(t90_b - t10_b) * 1e9'
.meas tran supply_ua param='(i_ib - i_vdda) * 1e6'
.meas tran power_uw param='vdd * (i_ib - i_vdda) * 1e6'
.meas tran power_clamped_uw param='vdd * (i_ib_sig - i_vdda_sig) * 1e6'
.meas tran rail_drop_mv param='(vdda_avg - vddv_avg + vssv_avg - vssa_avg) * 1000'

* the deck runs in batch mode: the control block only sets the thread count
.control
set num_threads=1
.endc
.end
