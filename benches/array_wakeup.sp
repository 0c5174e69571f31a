array_wakeup: the array's first conversion after sleep, against the next one awake
* The array sleeps from reset (the logic's sleep state as the operating point) and is woken by the
* START taken at 0.8 us; SLEEP_EN falls during that conversion, so the array stays awake for the
* second START at 4.5 us. Both rows convert the same pixel levels with the eightfold ramp, a 0.7 V
* step in every column, so a ramp still settling after wake-up shows in the first row's codes.

.param vdd=1.8 vdd_pix=3.3
.include array_bench.inc

Vsleep_en sleep_en 0 pwl(0 {vdd} 1.3u {vdd} 1.301u 0)
Vrst rst_n 0 pwl(0 0 47n 0 47.2n {vdd})
Vx8 x8 0 {vdd}
Vstart start 0 pwl(0 0 0.797u 0 0.7972u {vdd} 0.807u {vdd} 0.8072u 0
+ 4.497u 0 4.4972u {vdd} 4.507u {vdd} 4.5072u 0)

* floating-diffusion levels: PIX is about 0.115 V above FD
Vfd0 fd0_src 0 pwl(0 1.685 2.085u 1.685 2.095u 0.985 4.5u 0.985 4.51u 1.685 5.785u 1.685 5.795u 0.985)
Vfd1 fd1_src 0 pwl(0 1.085 2.085u 1.085 2.095u 0.385 4.5u 0.385 4.51u 1.085 5.785u 1.085 5.795u 0.385)
Vfd2 fd2_src 0 pwl(0 1.385 2.085u 1.385 2.095u 0.685 4.5u 0.685 4.51u 1.385 5.785u 1.385 5.795u 0.685)
Vfd3 fd3_src 0 pwl(0 1.235 2.085u 1.235 2.095u 0.535 4.5u 0.535 4.51u 1.235 5.785u 1.235 5.795u 0.535)
Vfd4 fd4_src 0 pwl(0 1.535 2.085u 1.535 2.095u 0.835 4.5u 0.835 4.51u 1.535 5.785u 1.535 5.795u 0.835)
Vfd5 fd5_src 0 pwl(0 1.135 2.085u 1.135 2.095u 0.435 4.5u 0.435 4.51u 1.135 5.785u 1.135 5.795u 0.435)
Vfd6 fd6_src 0 pwl(0 1.585 2.085u 1.585 2.095u 0.885 4.5u 0.885 4.51u 1.585 5.785u 1.585 5.795u 0.885)
Vfd7 fd7_src 0 pwl(0 1.285 2.085u 1.285 2.095u 0.585 4.5u 0.585 4.51u 1.285 5.785u 1.285 5.795u 0.585)
Vfdb fdb_src 0 pwl(0 1.385 2.085u 1.385 2.095u 0.985 4.5u 0.985 4.51u 1.385 5.785u 1.385 5.795u 0.985)

* the logic's reset state as the operating point, so the blocks start asleep
.ic v(sleep)={vdd} v(sleep_b)=0 v(az1)=0 v(az1_b)={vdd} v(az2)=0 v(az2_b)={vdd} v(ramp_en)=0
+ v(ramp_rst)={vdd} v(x8_r)=0

.save v(sleep) v(clk) v(ramp_rst) v(done) v(busy) v(bus_valid) v(bus_ovr)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(bus8) v(bus9) v(bus10) v(bus11)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7)
+ v(pix0) v(pix1) v(pix2) v(pix3) v(pix4) v(pix5) v(pix6) v(pix7)
+ v(line0) v(line1) v(line2) v(line3) v(line5) v(line6) v(line7) v(line8) v(ramp_int)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 8.3u 0 2n
wrdata array_wakeup.txt v(sleep) v(clk) v(ramp_rst) v(done) v(busy) v(bus_valid) v(bus_ovr)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(bus8) v(bus9) v(bus10) v(bus11)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7)
+ v(pix0) v(pix1) v(pix2) v(pix3) v(pix4) v(pix5) v(pix6) v(pix7)
+ v(line0) v(line1) v(line2) v(line3) v(line5) v(line6) v(line7) v(line8) v(ramp_int)
.endc
.end
