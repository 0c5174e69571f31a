array_streak: a victim column with the others deciding just before it, then far from it
* Nominal slope. Row A: the victim (c7, far end) steps 100 mV, 128 counts; the six aggressors
* c1..c6 step 1, 2, 4, 5, 7 and 8 LSB less and the bundle of 504 columns 3 LSB less, so they all
* decide 1 to 8 counts before the victim and kick the line as it nears its own decision. Row B:
* the same victim with the aggressors and the bundle stepping 300 mV more, deciding about 380
* counts after it. c0, at the buffer, converts the victim's levels in both rows. The logic is reset
* once every column has decided its signal in row A, which ends that conversion early; row B runs
* until the victim has decided. Real-valued codes come from the decision times.

.param vdd=1.8 vdd_pix=3.3
.include array_bench.inc

Vsleep_en sleep_en 0 0
Vx8 x8 0 0
Vstart start 0 pwl(0 0 0.797u 0 0.7972u {vdd} 0.807u {vdd} 0.8072u 0
+ 4.797u 0 4.7972u {vdd} 4.807u {vdd} 4.8072u 0)

* floating-diffusion levels: PIX is about 0.115 V above FD
Vfd0 fd0_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850 4.3u 1.2850 4.31u 1.3850 6.085u 1.3850 6.095u 1.2850)
Vfd1 fd1_src 0 pwl(0 1.1850 2.085u 1.1850 2.095u 1.0858 4.3u 1.0858 4.31u 1.1850 6.085u 1.1850 6.095u 0.7850)
Vfd2 fd2_src 0 pwl(0 1.2850 2.085u 1.2850 2.095u 1.1866 4.3u 1.1866 4.31u 1.2850 6.085u 1.2850 6.095u 0.8850)
Vfd3 fd3_src 0 pwl(0 1.4850 2.085u 1.4850 2.095u 1.3881 4.3u 1.3881 4.31u 1.4850 6.085u 1.4850 6.095u 1.0850)
Vfd4 fd4_src 0 pwl(0 1.5850 2.085u 1.5850 2.095u 1.4889 4.3u 1.4889 4.31u 1.5850 6.085u 1.5850 6.095u 1.1850)
Vfd5 fd5_src 0 pwl(0 1.2350 2.085u 1.2350 2.095u 1.1405 4.3u 1.1405 4.31u 1.2350 6.085u 1.2350 6.095u 0.8350)
Vfd6 fd6_src 0 pwl(0 1.4350 2.085u 1.4350 2.095u 1.3413 4.3u 1.3413 4.31u 1.4350 6.085u 1.4350 6.095u 1.0350)
Vfd7 fd7_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850 4.3u 1.2850 4.31u 1.3850 6.085u 1.3850 6.095u 1.2850)
Vfdb fdb_src 0 pwl(0 1.3350 2.085u 1.3350 2.095u 1.2373 4.3u 1.2373 4.31u 1.3350 6.085u 1.3350 6.095u 0.9350)

* row A ends early: the logic is reset after every signal decision, then idles awake
Vrst rst_n 0 pwl(0 0 47n 0 47.2n {vdd} 4.202u {vdd} 4.2022u 0 4.252u 0 4.2522u {vdd})
.ic v(sleep)={vdd} v(sleep_b)=0 v(az1)=0 v(az1_b)={vdd} v(az2)=0 v(az2_b)={vdd} v(ramp_en)=0
+ v(ramp_rst)={vdd} v(x8_r)=0

.save v(clk) v(ramp_rst) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmpb)
+ v(line0) v(line4) v(line8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 8.2u 0 2n
wrdata array_streak.txt v(clk) v(ramp_rst) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmpb)
+ v(line0) v(line4) v(line8)
.endc
.end
