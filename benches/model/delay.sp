model delay: comparator decisions against pixel level, at both ramp slopes, for the model's fit
* The column (ramp source and extracted comparator) with its logic. Conversion 0 wakes the
* column and is not fitted: the first auto-zero after sleep sets a delay a few ns longer in both
* of its windows, which cancels in its code. Then two eightfold and two nominal-slope conversions
* over the pixel range: PIX about 1.8/1.1 and 1.2/0.42 V with X8, 1.8/1.1 and 1.2/1.0 V at
* nominal slope. Conversion k starts 0.3 us after its pixel's reset level is set; the signal step
* falls at the TX edge, 128 counts after the start. The model bench (scripts/model_bench.py) puts
* the corner's models and cells ahead of this deck.

.include ../column_logic.inc
.include ../bench_bias.inc
.include ../bench_pixel.inc
.include ../column_bench.inc

* logic inputs: X8 for conversions 0 to 2, nominal slope for 3
Vsleep_en sleep_en 0 0
Vx8 x8 0 pwl(0 {vdd} 11u {vdd} 11.001u 0)
Vstart start 0 pwl(0 0
+ 0.297u 0 0.2972u {vdd} 0.307u {vdd} 0.3072u 0
+ 4.297u 0 4.2972u {vdd} 4.307u {vdd} 4.3072u 0
+ 8.297u 0 8.2972u {vdd} 8.307u {vdd} 8.3072u 0
+ 12.297u 0 12.2972u {vdd} 12.307u {vdd} 12.3072u 0)

Xlogic clk rst_n start sleep_en x8 cmp az1 az1_b az2 az2_b ramp_en ramp_rst x8_r sleep sleep_b tx done ovr
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 vddd 0 column_logic
Xcolumn vdda 0 ib_cmp ib_ramp pix ramp x8_r ramp_en ramp_rst az1 az1_b az2 az2_b sleep sleep_b cmp column

* bench pixel: floating-diffusion levels (the follower puts PIX about 0.1 V above them)
Xpixel pix fd vdd_pix 0 bench_pixel
Rfd fd_src fd 1k
Vfd fd_src 0 pwl(0 1.414
+ 1.585u 1.414 1.595u 0.976 4.0u 0.976 4.01u 1.742
+ 5.585u 1.742 5.595u 1.000 8.0u 1.000 8.01u 1.085
+ 9.585u 1.085 9.595u 0.232 12.0u 0.232 12.01u 1.742
+ 13.585u 1.742 13.595u 1.000)

.save v(ramp_rst) v(az1) v(az2) v(cmp) v(pix) v(ramp) v(tx) v(done) v(x8_r)
+ v(xcolumn.xcmp.g1) v(xcolumn.xcmp.g2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 26.4u 0 2n
let g1 = v(xcolumn.xcmp.g1)
let g2 = v(xcolumn.xcmp.g2)
wrdata delay.txt v(ramp_rst) v(az1) v(az2) v(cmp) v(pix) v(ramp) v(tx) v(done) v(x8_r) g1 g2
.endc
.end
