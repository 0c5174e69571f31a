array_x8: eight columns and the bundle converting two rows with the eightfold ramp
* The array wakes from reset and idles awake until the first START (1.5 us), taken on the clock
* edge at 1.5 us; the second row's START at 5.2 us waits for nothing, since the first row's
* latches have loaded by then. Each pixel's signal step falls at the TX edge, 128 counts after
* its START. Row A spreads the eight columns over full scale (reset levels 1.2 to 1.8 V, steps
* 0.05 to 0.78 V, so a pixel reaches 0.42 V) with the bundle at 0.4 V; row B is dark, 20 mV in
* every column. Codes are read from the bus.

.param vdd=1.8 vdd_pix=3.3
.include array_bench.inc

Vsleep_en sleep_en 0 0
Vrst rst_n 0 pwl(0 0 47n 0 47.2n {vdd})
Vx8 x8 0 {vdd}
Vstart start 0 pwl(0 0 1.497u 0 1.4972u {vdd} 1.507u {vdd} 1.5072u 0
+ 5.197u 0 5.1972u {vdd} 5.207u {vdd} 5.2072u 0)

* floating-diffusion levels: PIX is about 0.115 V above FD
Vfd0 fd0_src 0 pwl(0 1.685 2.785u 1.685 2.795u 0.905 5.200u 0.905 5.210u 1.685 6.485u 1.685 6.495u 1.665)
Vfd1 fd1_src 0 pwl(0 1.085 2.785u 1.085 2.795u 1.035 5.200u 1.035 5.210u 1.085 6.485u 1.085 6.495u 1.065)
Vfd2 fd2_src 0 pwl(0 1.385 2.785u 1.385 2.795u 0.785 5.200u 0.785 5.210u 1.385 6.485u 1.385 6.495u 1.365)
Vfd3 fd3_src 0 pwl(0 1.235 2.785u 1.235 2.795u 1.035 5.200u 1.035 5.210u 1.235 6.485u 1.235 6.495u 1.215)
Vfd4 fd4_src 0 pwl(0 1.535 2.785u 1.535 2.795u 1.085 5.200u 1.085 5.210u 1.535 6.485u 1.535 6.495u 1.515)
Vfd5 fd5_src 0 pwl(0 1.135 2.785u 1.135 2.795u 0.835 5.200u 0.835 5.210u 1.135 6.485u 1.135 6.495u 1.115)
Vfd6 fd6_src 0 pwl(0 1.585 2.785u 1.585 2.795u 0.885 5.200u 0.885 5.210u 1.585 6.485u 1.585 6.495u 1.565)
Vfd7 fd7_src 0 pwl(0 1.285 2.785u 1.285 2.795u 1.185 5.200u 1.185 5.210u 1.285 6.485u 1.285 6.495u 1.265)
Vfdb fdb_src 0 pwl(0 1.385 2.785u 1.385 2.795u 0.985 5.200u 0.985 5.210u 1.385 6.485u 1.385 6.495u 1.365)

* the logic's reset state as the operating point, so the blocks start asleep
.ic v(sleep)={vdd} v(sleep_b)=0 v(az1)=0 v(az1_b)={vdd} v(az2)=0 v(az2_b)={vdd} v(ramp_en)=0
+ v(ramp_rst)={vdd} v(x8_r)=0

.save v(clk) v(ramp_rst) v(done) v(busy) v(bus_valid) v(bus_ovr)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(bus8) v(bus9) v(bus10) v(bus11)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7)
+ v(pix0) v(pix1) v(pix2) v(pix3) v(pix4) v(pix5) v(pix6) v(pix7)
+ v(line0) v(line1) v(line2) v(line3) v(line5) v(line6) v(line7) v(line8) v(ramp_int)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 9.0u 0 2n
wrdata array_x8.txt v(clk) v(ramp_rst) v(done) v(busy) v(bus_valid) v(bus_ovr)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(bus8) v(bus9) v(bus10) v(bus11)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7)
+ v(pix0) v(pix1) v(pix2) v(pix3) v(pix4) v(pix5) v(pix6) v(pix7)
+ v(line0) v(line1) v(line2) v(line3) v(line5) v(line6) v(line7) v(line8) v(ramp_int)
.endc
.end
