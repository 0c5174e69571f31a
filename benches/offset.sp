offset: residual offset after auto-zero, from the reset decision of one nominal-slope conversion
* The run stops after the reset decision. The ramp's rise past its held level at the decision is
* printed for each mismatch sample; its spread over samples is the residual offset.

.param vdd=1.8 vdd_pix=3.3
.include ../build/netlist/column.spice
.include column_logic.inc
.include bench_bias.inc
.include bench_pixel.inc
.include column_bench.inc

* logic inputs
Vsleep_en sleep_en 0 0
Vx8 x8 0 0
Vstart start 0 pwl(0 0 0.297u 0 0.2972u {vdd} 0.307u {vdd} 0.3072u 0)

* the column and its logic
Xlogic clk rst_n start sleep_en x8 cmp az1 az1_b az2 az2_b ramp_en ramp_rst x8_r sleep sleep_b tx done ovr
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 vddd 0 column_logic
Xcolumn vdda 0 ib_cmp ib_ramp pix ramp x8_r ramp_en ramp_rst az1 az1_b az2 az2_b sleep sleep_b cmp column

* bench pixel, PIX about 1.5 V
Xpixel pix fd vdd_pix 0 bench_pixel
Rfd fd_src fd 1k
Vfd fd_src 0 1.414

.save v(ramp_rst) v(az2) v(cmp) v(pix) v(ramp) v(xcolumn.xcmp.g1) v(xcolumn.xcmp.g2) v(done)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 1.5u 0 1n
let g1 = v(xcolumn.xcmp.g1)
let g2 = v(xcolumn.xcmp.g2)
wrdata offset.txt v(ramp_rst) v(az2) v(cmp) v(pix) v(ramp) g1 g2
.endc
.end
