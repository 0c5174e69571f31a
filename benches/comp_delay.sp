comp_delay: comparator delay in both windows of six nominal-slope conversions
* Conversion k starts on the clock edge at 0.3 + 14.2k us. The pixel's reset level is set 0.3 us
* ahead and its signal step falls at the TX edge, 128 counts after the start: PIX about
* 1.2/0.4, 1.35/0.75, 1.5/1.1, 1.65/1.45, 1.8/1.75 and 1.5/1.5 V, so the decisions span the whole
* pixel range, from a full-scale step to none.

.param vdd=1.8 vdd_pix=3.3
.include ../build/netlist/column.spice
.include column_logic.inc
.include bench_bias.inc
.include bench_pixel.inc
.include column_bench.inc

* logic inputs
Vsleep_en sleep_en 0 0
Vx8 x8 0 0
Vstart start 0 pwl(0 0
+ 0.297u 0 0.2972u {vdd} 0.307u {vdd} 0.3072u 0
+ 14.497u 0 14.4972u {vdd} 14.507u {vdd} 14.5072u 0
+ 28.697u 0 28.6972u {vdd} 28.707u {vdd} 28.7072u 0
+ 42.897u 0 42.8972u {vdd} 42.907u {vdd} 42.9072u 0
+ 57.097u 0 57.0972u {vdd} 57.107u {vdd} 57.1072u 0
+ 71.297u 0 71.2972u {vdd} 71.307u {vdd} 71.3072u 0)

* the column and its logic
Xlogic clk rst_n start sleep_en x8 cmp az1 az1_b az2 az2_b ramp_en ramp_rst x8_r sleep sleep_b tx done ovr
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 vddd 0 column_logic
Xcolumn vdda 0 ib_cmp ib_ramp pix ramp x8_r ramp_en ramp_rst az1 az1_b az2 az2_b sleep sleep_b cmp column

* bench pixel
Xpixel pix fd vdd_pix 0 bench_pixel
Rfd fd_src fd 1k
Vfd fd_src 0 pwl(0 1.085
+ 1.585u 1.085 1.595u 0.210 14.2u 0.210 14.21u 1.249
+ 15.785u 1.249 15.795u 0.593 28.4u 0.593 28.41u 1.414
+ 29.985u 1.414 29.995u 0.976 42.6u 0.976 42.61u 1.578
+ 44.185u 1.578 44.195u 1.359 56.8u 1.359 56.81u 1.742
+ 58.385u 1.742 58.395u 1.687 71.0u 1.687 71.01u 1.414)

.save v(ramp_rst) v(az2) v(cmp) v(pix) v(ramp) v(xcolumn.xcmp.g1) v(xcolumn.xcmp.g2) v(done)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 85.6u 0 2n
let g1 = v(xcolumn.xcmp.g1)
let g2 = v(xcolumn.xcmp.g2)
wrdata comp_delay.txt v(ramp_rst) v(az2) v(cmp) v(pix) v(ramp) g1 g2
.endc
.end
