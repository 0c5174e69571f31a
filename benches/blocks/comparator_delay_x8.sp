comparator delay of reset and signal decisions at the eightfold slope, five pixel steps
.param vdd=1.8
* eightfold slope at tt; the reset ramp runs its whole 64-count window, some 0.3 V past the
* crossing, so OUT1 sits near VDDV for 0.4 us before the signal window
.param slope=0.625e6 vrz='slope*160n' edge=0.5n

.include ../../build/netlist/comparator.spice

* supplies through a real source impedance
vsupply vsup 0 {vdd}
rvdda vsup vdda 2
rvssa vssa 0 2

* bias: 1 uA reference mirrored by a PMOS pair onto IB_CMP
vmirror vmir 0 {vdd}
iref nbp 0 1u
xmref nbp nbp vmir vmir sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout ib_cmp nbp vmir vmir sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pixel levels: reset level and signal step of each conversion, as in the column bench
.param r1=1.2 step1=0.78
.param r2=1.35 step2=0.6
.param r3=1.5 step3=0.4
.param r4=1.65 step4=0.2
.param r5=1.8 step5=0.05

* conversion timing in 10 ns counts: auto-zero, 16-count pre-ramp, hold, 64-count reset ramp,
* pixel step, then a signal ramp 80 mV past its crossing. Between conversions the comparator idles
* in auto-zero, and the next reset level arrives 300 ns ahead of the start, as in the column.
.param s1=200n
.param pre1='s1+120n' hold1='pre1+160n' rst1='hold1+80n' ramp1='rst1+80n' rend1='ramp1+640n'
.param sig1='rend1+300n' send1='sig1+(step1+vrz+0.08)/slope' s2='send1+320n'
.param pre2='s2+120n' hold2='pre2+160n' rst2='hold2+80n' ramp2='rst2+80n' rend2='ramp2+640n'
.param sig2='rend2+300n' send2='sig2+(step2+vrz+0.08)/slope' s3='send2+320n'
.param pre3='s3+120n' hold3='pre3+160n' rst3='hold3+80n' ramp3='rst3+80n' rend3='ramp3+640n'
.param sig3='rend3+300n' send3='sig3+(step3+vrz+0.08)/slope' s4='send3+320n'
.param pre4='s4+120n' hold4='pre4+160n' rst4='hold4+80n' ramp4='rst4+80n' rend4='ramp4+640n'
.param sig4='rend4+300n' send4='sig4+(step4+vrz+0.08)/slope' s5='send4+320n'
.param pre5='s5+120n' hold5='pre5+160n' rst5='hold5+80n' ramp5='rst5+80n' rend5='ramp5+640n'
.param sig5='rend5+300n' send5='sig5+(step5+vrz+0.08)/slope' t_stop='send5+100n'

* awake from 100 ns
vsleep sleep_d 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
vsleepb sleepb_d 0 pwl(0 0 100n 0 {100n+edge} {vdd})
rsleep sleep_d sleep 100
rsleepb sleepb_d sleep_b 100

* auto-zero: closed while idle, AZ2 and AZ1 open together 20 ns after the hold
vaz2 az2_d 0 pwl(0 {vdd}
+ {hold1+20n} {vdd} {hold1+20n+edge} 0 {s2-300n} 0 {s2-300n+edge} {vdd}
+ {hold2+20n} {vdd} {hold2+20n+edge} 0 {s3-300n} 0 {s3-300n+edge} {vdd}
+ {hold3+20n} {vdd} {hold3+20n+edge} 0 {s4-300n} 0 {s4-300n+edge} {vdd}
+ {hold4+20n} {vdd} {hold4+20n+edge} 0 {s5-300n} 0 {s5-300n+edge} {vdd}
+ {hold5+20n} {vdd} {hold5+20n+edge} 0)
vaz2b az2b_d 0 pwl(0 0
+ {hold1+20n} 0 {hold1+20n+edge} {vdd} {s2-300n} {vdd} {s2-300n+edge} 0
+ {hold2+20n} 0 {hold2+20n+edge} {vdd} {s3-300n} {vdd} {s3-300n+edge} 0
+ {hold3+20n} 0 {hold3+20n+edge} {vdd} {s4-300n} {vdd} {s4-300n+edge} 0
+ {hold4+20n} 0 {hold4+20n+edge} {vdd} {s5-300n} {vdd} {s5-300n+edge} 0
+ {hold5+20n} 0 {hold5+20n+edge} {vdd})
vaz1 az1_d 0 pwl(0 {vdd}
+ {hold1+20n} {vdd} {hold1+20n+edge} 0 {s2-300n} 0 {s2-300n+edge} {vdd}
+ {hold2+20n} {vdd} {hold2+20n+edge} 0 {s3-300n} 0 {s3-300n+edge} {vdd}
+ {hold3+20n} {vdd} {hold3+20n+edge} 0 {s4-300n} 0 {s4-300n+edge} {vdd}
+ {hold4+20n} {vdd} {hold4+20n+edge} 0 {s5-300n} 0 {s5-300n+edge} {vdd}
+ {hold5+20n} {vdd} {hold5+20n+edge} 0)
vaz1b az1b_d 0 pwl(0 0
+ {hold1+20n} 0 {hold1+20n+edge} {vdd} {s2-300n} {vdd} {s2-300n+edge} 0
+ {hold2+20n} 0 {hold2+20n+edge} {vdd} {s3-300n} {vdd} {s3-300n+edge} 0
+ {hold3+20n} 0 {hold3+20n+edge} {vdd} {s4-300n} {vdd} {s4-300n+edge} 0
+ {hold4+20n} 0 {hold4+20n+edge} {vdd} {s5-300n} {vdd} {s5-300n+edge} 0
+ {hold5+20n} 0 {hold5+20n+edge} {vdd})
raz2 az2_d az2 100
raz2b az2b_d az2_b 100
raz1 az1_d az1 100
raz1b az1b_d az1_b 100

* ramp: pre-ramp, hold, reset, reset ramp, reset, signal ramp; each reset falls in 5 ns
vramp ramp_d 0 pwl(0 0
+ {pre1} 0 {hold1} {vrz} {rst1} {vrz} {rst1+5n} 0 {ramp1} 0 {rend1} {slope*640n} {rend1+5n} 0
+ {sig1} 0 {send1} {slope*(send1-sig1)} {send1+5n} 0
+ {pre2} 0 {hold2} {vrz} {rst2} {vrz} {rst2+5n} 0 {ramp2} 0 {rend2} {slope*640n} {rend2+5n} 0
+ {sig2} 0 {send2} {slope*(send2-sig2)} {send2+5n} 0
+ {pre3} 0 {hold3} {vrz} {rst3} {vrz} {rst3+5n} 0 {ramp3} 0 {rend3} {slope*640n} {rend3+5n} 0
+ {sig3} 0 {send3} {slope*(send3-sig3)} {send3+5n} 0
+ {pre4} 0 {hold4} {vrz} {rst4} {vrz} {rst4+5n} 0 {ramp4} 0 {rend4} {slope*640n} {rend4+5n} 0
+ {sig4} 0 {send4} {slope*(send4-sig4)} {send4+5n} 0
+ {pre5} 0 {hold5} {vrz} {rst5} {vrz} {rst5+5n} 0 {ramp5} 0 {rend5} {slope*640n} {rend5+5n} 0
+ {sig5} 0 {send5} {slope*(send5-sig5)} {send5+5n} 0)
rramp ramp_d ramp 1k
cramp ramp 0 5.5p

* pixel: next reset level while idle, signal step while the ramp is reset
vpix pix_d 0 pwl(0 {r1}
+ {rend1+20n} {r1} {rend1+30n} {r1-step1} {s2-300n} {r1-step1} {s2-290n} {r2}
+ {rend2+20n} {r2} {rend2+30n} {r2-step2} {s3-300n} {r2-step2} {s3-290n} {r3}
+ {rend3+20n} {r3} {rend3+30n} {r3-step3} {s4-300n} {r3-step3} {s4-290n} {r4}
+ {rend4+20n} {r4} {rend4+30n} {r4-step4} {s5-300n} {r4-step4} {s5-290n} {r5}
+ {rend5+20n} {r5} {rend5+30n} {r5-step5})
rpix pix_d pix 10k
cpix pix 0 1.5p

xdut vdda vssa ib_cmp pix ramp az1 az1_b az2 az2_b sleep sleep_b cmp comparator
cload cmp 0 5f

.save v(ramp) v(cmp)

* a fine time step, so that the CMP edge is resolved to a few tens of ps
* gear: with the trapezoidal rule one ramp reset at ff_hot stalled on a too-small time step
.option method=gear
.tran 0.1n {t_stop} 0 0.2n

* crossings of the auto-zero level and CMP at VDD/2, one pair for each decision
.meas tran txr1 when v(ramp)='vrz' rise=1 td={ramp1}
.meas tran tcr1 when v(cmp)='vdd/2' rise=1 td={ramp1}
.meas tran txs1 when v(ramp)='vrz+step1' rise=1 td={sig1}
.meas tran tcs1 when v(cmp)='vdd/2' rise=1 td={sig1}
.meas tran txr2 when v(ramp)='vrz' rise=1 td={ramp2}
.meas tran tcr2 when v(cmp)='vdd/2' rise=1 td={ramp2}
.meas tran txs2 when v(ramp)='vrz+step2' rise=1 td={sig2}
.meas tran tcs2 when v(cmp)='vdd/2' rise=1 td={sig2}
.meas tran txr3 when v(ramp)='vrz' rise=1 td={ramp3}
.meas tran tcr3 when v(cmp)='vdd/2' rise=1 td={ramp3}
.meas tran txs3 when v(ramp)='vrz+step3' rise=1 td={sig3}
.meas tran tcs3 when v(cmp)='vdd/2' rise=1 td={sig3}
.meas tran txr4 when v(ramp)='vrz' rise=1 td={ramp4}
.meas tran tcr4 when v(cmp)='vdd/2' rise=1 td={ramp4}
.meas tran txs4 when v(ramp)='vrz+step4' rise=1 td={sig4}
.meas tran tcs4 when v(cmp)='vdd/2' rise=1 td={sig4}
.meas tran txr5 when v(ramp)='vrz' rise=1 td={ramp5}
.meas tran tcr5 when v(cmp)='vdd/2' rise=1 td={ramp5}
.meas tran txs5 when v(ramp)='vrz+step5' rise=1 td={sig5}
.meas tran tcs5 when v(cmp)='vdd/2' rise=1 td={sig5}

* CMP just before each ramp, and its first fall after each decision
.meas tran lr1 find v(cmp) at={ramp1-1n}
.meas tran ls1 find v(cmp) at={sig1-1n}
.meas tran lr2 find v(cmp) at={ramp2-1n}
.meas tran ls2 find v(cmp) at={sig2-1n}
.meas tran lr3 find v(cmp) at={ramp3-1n}
.meas tran ls3 find v(cmp) at={sig3-1n}
.meas tran lr4 find v(cmp) at={ramp4-1n}
.meas tran ls4 find v(cmp) at={sig4-1n}
.meas tran lr5 find v(cmp) at={ramp5-1n}
.meas tran ls5 find v(cmp) at={sig5-1n}
.meas tran fr1 when v(cmp)='vdd/2' fall=1 td={ramp1}
.meas tran fs1 when v(cmp)='vdd/2' fall=1 td={sig1}
.meas tran fr2 when v(cmp)='vdd/2' fall=1 td={ramp2}
.meas tran fs2 when v(cmp)='vdd/2' fall=1 td={sig2}
.meas tran fr3 when v(cmp)='vdd/2' fall=1 td={ramp3}
.meas tran fs3 when v(cmp)='vdd/2' fall=1 td={sig3}
.meas tran fr4 when v(cmp)='vdd/2' fall=1 td={ramp4}
.meas tran fs4 when v(cmp)='vdd/2' fall=1 td={sig4}
.meas tran fr5 when v(cmp)='vdd/2' fall=1 td={ramp5}
.meas tran fs5 when v(cmp)='vdd/2' fall=1 td={sig5}

.meas tran delay_reset1_ns param='(tcr1 - txr1) * 1e9'
.meas tran delay_signal1_ns param='(tcs1 - txs1) * 1e9'
.meas tran delay_reset2_ns param='(tcr2 - txr2) * 1e9'
.meas tran delay_signal2_ns param='(tcs2 - txs2) * 1e9'
.meas tran delay_reset3_ns param='(tcr3 - txr3) * 1e9'
.meas tran delay_signal3_ns param='(tcs3 - txs3) * 1e9'
.meas tran delay_reset4_ns param='(tcr4 - txr4) * 1e9'
.meas tran delay_signal4_ns param='(tcs4 - txs4) * 1e9'
.meas tran delay_reset5_ns param='(tcr5 - txr5) * 1e9'
.meas tran delay_signal5_ns param='(tcs5 - txs5) * 1e9'
.meas tran cds_delay1_ns param='delay_signal1_ns - delay_reset1_ns'
.meas tran cds_delay2_ns param='delay_signal2_ns - delay_reset2_ns'
.meas tran cds_delay3_ns param='delay_signal3_ns - delay_reset3_ns'
.meas tran cds_delay4_ns param='delay_signal4_ns - delay_reset4_ns'
.meas tran cds_delay5_ns param='delay_signal5_ns - delay_reset5_ns'

* worst CDS delay of one conversion, and the spread of all ten delays over the pixel range
.meas tran cds_delay_worst_ns param='max(max(max(abs(cds_delay1_ns), abs(cds_delay2_ns)), max(abs(cds_delay3_ns), abs(cds_delay4_ns))), abs(cds_delay5_ns))'
.meas tran delay_max_ns param='max(max(max(max(delay_reset1_ns, delay_signal1_ns), max(delay_reset2_ns, delay_signal2_ns)), max(max(delay_reset3_ns, delay_signal3_ns), max(delay_reset4_ns, delay_signal4_ns))), max(delay_reset5_ns, delay_signal5_ns))'
.meas tran delay_min_ns param='min(min(min(min(delay_reset1_ns, delay_signal1_ns), min(delay_reset2_ns, delay_signal2_ns)), min(min(delay_reset3_ns, delay_signal3_ns), min(delay_reset4_ns, delay_signal4_ns))), min(delay_reset5_ns, delay_signal5_ns))'
.meas tran delay_spread_ns param='delay_max_ns - delay_min_ns'
.meas tran cmp_low_before_ramps param='(lr1 < vdd/2) * (ls1 < vdd/2) * (lr2 < vdd/2) * (ls2 < vdd/2) * (lr3 < vdd/2) * (ls3 < vdd/2) * (lr4 < vdd/2) * (ls4 < vdd/2) * (lr5 < vdd/2) * (ls5 < vdd/2)'
.meas tran single_decisions param='(fr1 > rend1) * (fs1 > send1) * (fr2 > rend2) * (fs2 > send2) * (fr3 > rend3) * (fs3 > send3) * (fr4 > rend4) * (fs4 > send4) * (fr5 > rend5) * (fs5 > send5)'

* the deck runs in batch mode: the control block only sets the thread count
.control
set num_threads=1
.endc
.end
