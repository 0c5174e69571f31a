array_position: the same pixel levels at the buffer and at the far end of the line, nominal slope
* Every simulated column converts a 100 mV step from 1.5 V, so the columns differ only by where
* they sit on the line; the bundle steps 400 mV and decides long after them. The run ends once
* every simulated column has decided its signal. Real-valued codes come from the decision times.

.param vdd=1.8 vdd_pix=3.3
.include array_bench.inc

Vsleep_en sleep_en 0 0
Vx8 x8 0 0
Vstart start 0 pwl(0 0 0.797u 0 0.7972u {vdd} 0.807u {vdd} 0.8072u 0)

* floating-diffusion levels: PIX is about 0.115 V above FD
Vfd0 fd0_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850)
Vfd1 fd1_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850)
Vfd2 fd2_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850)
Vfd3 fd3_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850)
Vfd4 fd4_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850)
Vfd5 fd5_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850)
Vfd6 fd6_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850)
Vfd7 fd7_src 0 pwl(0 1.3850 2.085u 1.3850 2.095u 1.2850)
Vfdb fdb_src 0 pwl(0 1.3350 2.085u 1.3350 2.095u 0.9350)

Vrst rst_n 0 pwl(0 0 47n 0 47.2n {vdd})
.ic v(sleep)={vdd} v(sleep_b)=0 v(az1)=0 v(az1_b)={vdd} v(az2)=0 v(az2_b)={vdd} v(ramp_en)=0
+ v(ramp_rst)={vdd} v(x8_r)=0

.save v(clk) v(ramp_rst) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmpb)
+ v(line0) v(line4) v(line8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 4.2u 0 2n
wrdata array_position.txt v(clk) v(ramp_rst) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmpb)
+ v(line0) v(line4) v(line8)
.endc
.end
